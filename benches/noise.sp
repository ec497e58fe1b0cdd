* noise: input-referred noise current, 10 to 600 MHz, 50 uA held, code 10000
.include benches/supply.inc
.include benches/photodiode.inc
.include benches/load.inc

Xafe iin ibias en span code4 code3 code2 code1 code0 half cmp_clk q outp outn vdd 0 aurtide_afe
.include spice/aurtide_afe.spice

* STATIC PINS
Ven en 0 {vdd}
Vspan span 0 {vdd}
Vc4 code4 0 {vdd}
Vc3 code3 0 0
Vc2 code2 0 0
Vc1 code1 0 0
Vc0 code0 0 0
Vhalf half 0 0
Vclk cmp_clk 0 0
Iph vdd_pd iin dc 50u ac 1

* BLEED SENSE
* A copy of XMB outside the IP, held at the bleed's own terminal voltages,
* whose saturation voltage is read at the operating point. The drawn top is
* extracted flat, so the IP's own devices cannot be probed by name.
Esense_bd sense_bd 0 xafe.rgc_out 0 1
Esense_bg sense_bg 0 xafe.vbb 0 1
Esense_bs sense_bs 0 xafe.xrgc.bsrc 0 1
Xsense_bleed sense_bd sense_bg sense_bs vdd sky130_fd_pr__pfet_01v8 w=80 l=0.35 nf=8 ad=11.6 as=14.5 pd=85.5 ps=107

.control
op

* BLEED HEADROOM
let bleed_margin_v = v(xafe.xrgc.bsrc) - v(xafe.rgc_out) - @m.xsense_bleed.msky130_fd_pr__pfet_01v8[vdsat]
echo "bleed_margin_v = $&bleed_margin_v"

noise v(outp,outn) Iph lin 591 1e7 6e8 1

* SPECTRUM FOR THE DATASHEET
setplot noise1
wrdata inoise_spectrum.txt inoise_spectrum
setplot noise2

* inoise_total is the rms input current over the band
let in_avg_pa = inoise_total/sqrt(590e6)*1e12
echo "in_avg_pa = $&in_avg_pa"

* CONTRIBUTIONS
* noise_top.py groups the integrated vectors by device and prints the largest.
print all > noise_contrib.txt
.endc
.end
