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

.control
op

* BLEED HEADROOM
* The bleed's replica in the bias block runs at XMB's density, so its
* saturation voltage stands for the bleed's.
let bleed_margin_v = v(xafe.xrgc.bsrc) - v(xafe.rgc_out) - @m.xafe.xbias.xmbr.msky130_fd_pr__pfet_01v8[vdsat]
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
