.subckt aurtide_bias ibias en span hold vbc vbf vbd vbp vbb vdd vss

* REFERENCE
XMN0 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=40 l=2 nf=4 ad=5.8 as=8.7 pd=42.8 ps=64.1  ; ibias diode at 1.25 uA/um, so that the balun's replica sink copies it saturated at 0.15 V; L 2 for output resistance
XMN1 vbf ibias nfoot vss sky130_fd_pr__nfet_01v8 w=40 l=2 nf=4 ad=5.8 as=8.7 pd=42.8 ps=64.1  ; copies 50 uA into the follower reference

* FOLLOWER BIAS
XMPF vbf vbf vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.25 nf=1 ad=2.32 as=2.32 pd=16.6 ps=16.6  ; follower source reference, 1:10 to MSP in W/L

* ENABLE
* With en low the follower reference is cut and vbf is pulled to vdd, which
* turns off the buffer sources and the cascode bias behind it.
XMNS nfoot en vss vss sky130_fd_pr__nfet_01v8 w=30 l=0.15 nf=6 ad=4.35 as=5.8 pd=34.8 ps=46.4  ; footer of three 50 uA copies, 3 mV so that each errs by 1%
XMFU vbf en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; pulls vbf to vdd with en low

* SUPPLY-REFERRED SOURCE BIAS
* vbp sits a fixed VSG below vdd, so that the sources it biases carry the same
* current whatever vdd does.
* Its copies carry 18 times the reference current, so the reference's noise
* and XRVP's own are filtered far below the band, mostly by XCVP to vdd.
XMN2 vbpd ibias nfoot vss sky130_fd_pr__nfet_01v8 w=40 l=2 nf=4 ad=5.8 as=8.7 pd=42.8 ps=64.1  ; copies 50 uA into the source reference
XMPB vbpd vbpd vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=21.4 ps=42.8  ; reference diode at 2.5 uA/um, so that its copies saturate near 0.17 V
XRVP vbpd vbp vss sky130_fd_pr__res_high_po w=0.35 l=142  ; 130 kOhm, 450 kHz pole with XCVP and the 0.4 pF of XMPL's gates
XCVP1 vbp vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30  ; with XCVP2 2.3 pF to vdd (34 x 34 um), holds the copies' VSG above the pole and takes the bypass charge; two caps since the generator stops at 30 um a side
XCVP2 vbp vdd sky130_fd_pr__cap_mim_m3_1 w=16 l=16  ; rest of XCVP's area
XMBU vbpd en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; pulls vbp to vdd with en low; W 1, the narrowest whose drain and source bars draw apart
* The filter takes about 1 us to settle, so XMPH bypasses XRVP while hold is
* high (reset and search) and vbp settles from en before the first decision.
XMPH vbpd hold vbp vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; bypass, its release charge lands on XCVP

* BLEED BIAS
* The bleed is degenerated, so its gate comes from a replica with the same
* degeneration, filtered out of the band.
XMN3 vbbd ibias nfoot vss sky130_fd_pr__nfet_01v8 w=40 l=2 nf=4 ad=5.8 as=8.7 pd=42.8 ps=64.1  ; copies 50 uA into the bleed reference
XMBR vbbd vbbd bref vdd sky130_fd_pr__pfet_01v8 w=22.5 l=0.35 nf=5 ad=3.26 as=3.92 pd=25.9 ps=31.0  ; replica of XMB at 47 uA and the bleed's density, so that its saturation voltage stands for the bleed's
XRBR vdd bref vss sky130_fd_pr__res_high_po w=5.73 l=84  ; XRBS's drop at the replica's current, sets the bleed at 160 uA
XRVB vbbd vbb vss sky130_fd_pr__res_high_po w=0.35 l=220  ; 200 kOhm, 300 kHz pole with XCVB, XCBS and XMB's gates, so that the split below holds from 1 MHz up
XCVB vbb vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30  ; 1.8 pF to vdd, so that the replica's noise is out of the band
* About a sixth of the filter goes to vss, so that vbb follows vdd at about
* 0.85 above the pole. The bleed's current then rises with vdd and makes up
* for rgc_out falling short of vdd. With the whole filter on vdd,
* psrr_10mhz rose to -12.9 dB at ss_hot.
XCBS vbb vss sky130_fd_pr__cap_mim_m3_1 w=14 l=14  ; 0.39 pF, set by psrr_1mhz at ss_cold and psrr_100mhz at ff_cold
* The filter settles with about 600 ns, so XMBH bypasses XRVB while hold is
* high and the bleed settles from en before the first decision.
XMBH vbbd hold vbb vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; bypass, its release charge lands on XCVB
XMBBU vbbd en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; pulls vbb to vdd with en low; W 1 as XMBU

* CASCODE BIAS
XMPC vbc vbf vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.25 nf=1 ad=2.32 as=2.32 pd=16.6 ps=16.6  ; cascode bias current, 46 uA
XRC vbc cdiode vss sky130_fd_pr__res_high_po w=1.41 l=28.7  ; 6.6 kOhm, lifts vbc by 0.3 V above the diode for M3 headroom
XMNC cdiode cdiode vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  ; vbc diode, tracks VGS of M3
* XMPC's and XMN1's noise reaches the input through M3's gate. The filter
* capacitor goes to vdd, since with vbc following vdd above the pole the
* 100 MHz supply figure is 3 to 5 dB lower at tt and the slow corners than
* with the capacitor on vss.
XCBC vbc vdd sky130_fd_pr__cap_mim_m3_1 w=18 l=18  ; 0.65 pF, 25 MHz pole with XRC and the diode, so that vbc settles from en within the wait

* DAC REFERENCE
* The reference current is (vdd - VGS)/R through an nfet diode. A pfet diode
* at the unit density leaves only 0.18 to 0.29 V across R, and that falls by
* 30% at ss_cold, taking the trim span with it.
XRD vdd dref vss sky130_fd_pr__res_high_po w=0.35 l=109  ; 11.1 uA at tt, same material as the balun loads so that the res corner cancels in the span
XMR0 dref dref dfoot vss sky130_fd_pr__nfet_01v8 w=20 l=4 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58  ; reference diode, L 4 for matching, W 20 narrows the span spread over corners against W 5
XMR1 dref dref dfoot vss sky130_fd_pr__nfet_01v8 w=20 l=4 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58  ; as XMR0
XMR2 dref dref dfoot vss sky130_fd_pr__nfet_01v8 w=20 l=4 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58  ; as XMR0
XMR3 dref dref dfoot vss sky130_fd_pr__nfet_01v8 w=20 l=4 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58  ; as XMR0
XMM0 vbdd dref dfoot vss sky130_fd_pr__nfet_01v8 w=20 l=4 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58  ; copies the XRD current into the DAC reference diodes, one to each of XMR0 to XMR3
XMM1 vbdd dref dfoot vss sky130_fd_pr__nfet_01v8 w=20 l=4 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58  ; as XMM0
XMM2 vbdd dref dfoot vss sky130_fd_pr__nfet_01v8 w=20 l=4 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58  ; as XMM0
XMM3 vbdd dref dfoot vss sky130_fd_pr__nfet_01v8 w=20 l=4 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58  ; as XMM0
* Four diodes of the unit's size carry the whole XRD current, so that vbd
* slews from vdd to its level within 150 ns of en against the 1 pF of the
* unit gates. With one diode at a quarter of the current it took 500 ns at
* ss_hot, and the search saw the trim still growing.
XMD0 vbdd vbdd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; DAC unit reference, L 4 for low gm/ID and matching
XMD1 vbdd vbdd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; as XMD0
XMD2 vbdd vbdd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; as XMD0
XMD3 vbdd vbdd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; as XMD0
XMDF dfoot en vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.3  ; en footer, 3 mV drop at 22 uA
XMDU vbdd en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; pulls vbd to vdd with en low and turns every unit off; W 1 as XMBU

* SPAN SELECT
* With span low a second set of reference diodes joins XMD0 to XMD3, so
* every unit carries half its current.
XSPAN dsrc span vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.3  ; joins the second set of reference diodes with span low
XDIODE0 vbdd vbdd dsrc vdd sky130_fd_pr__pfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; second set of reference diodes halves the unit current
XDIODE1 vbdd vbdd dsrc vdd sky130_fd_pr__pfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; as XDIODE0
XDIODE2 vbdd vbdd dsrc vdd sky130_fd_pr__pfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; as XDIODE0
XDIODE3 vbdd vbdd dsrc vdd sky130_fd_pr__pfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; as XDIODE0

* DAC GATE FILTER
* The reference current is (vdd - VGS)/R, so it follows the supply and a
* trimmed offset would return with it. Above 160 kHz the unit gates hold their
* VSG on their own capacitance to vdd instead. XMDH bypasses the filter while
* hold is high (reset and search), so vbd settles from en and span as before.
XRDF vbdd vbd vss sky130_fd_pr__res_high_po w=0.35 l=1100  ; 1 MOhm against the 1 pF of the unit gates
XMDH vbdd hold vbd vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; bypass, small so that its charge moves the trim by under 0.3 mV when hold falls

* DUMMIES
* Off fingers in the drawn mirrors, gates on the guard ring. LVS keeps them,
* since their drain and source are not one net.
XDMS0 nfoot vss vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58  ; between the copies' fingers and XMN0's, drain on nfoot and source on vss
XDMS1 vss vss nfoot vss sky130_fd_pr__nfet_01v8 w=10 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58  ; the other side of XMN0
XDME0 nfoot vss nfoot vss sky130_fd_pr__nfet_01v8 w=10 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58  ; end finger of the ibias mirror, both sides on nfoot
XDME1 nfoot vss nfoot vss sky130_fd_pr__nfet_01v8 w=10 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58  ; the mirror's other end finger
XDDE0 dfoot vss dfoot vss sky130_fd_pr__nfet_01v8 w=20 l=4 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58  ; end finger of the DAC reference mirror, both sides on dfoot
XDDE1 dfoot vss dfoot vss sky130_fd_pr__nfet_01v8 w=20 l=4 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58  ; the DAC mirror's other end finger
.ends
