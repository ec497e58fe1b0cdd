.subckt aurtide_rgc iin out g en vbb vdd vss

* INPUT DEVICE
XM1 out g iin vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 nf=6 ad=3.63 as=5.08 pd=33.5 ps=40.2  ; lvt for 0.35 V of VDS at iin 0.71 V; W for gm 4.4 mS at 260 uA

* LOADS
XRD vdd out vss sky130_fd_pr__res_high_po w=5.73 l=26.7  ; 1.6 kOhm, rgc_out at 1.37 V with M1, the balun and the bleed; widest drawn width for matching
XRS iin foot vss sky130_fd_pr__res_high_po w=5.73 l=27.6  ; 1.6 kOhm, sinks M1 plus 160 uA of input at iin 0.71 V; widest drawn width for matching

* BLEED
* Supplies 160 uA of M1's current from a supply-referred source, so that RD's
* drop leaves room under the common-gate device for vbg's sink. Degenerated,
* since an undegenerated source of this current under 0.45 V of headroom was
* the largest noise source at the input.
XMB out vbb bsrc vdd sky130_fd_pr__pfet_01v8 w=80 l=0.35 nf=8 ad=11.6 as=14.5 pd=85.5 ps=107  ; L 0.35 for a low saturation voltage, 60 mV of VSD margin at ss_hot under XRBS's drop
XRBS vdd bsrc vss sky130_fd_pr__res_high_po w=5.73 l=22  ; 1.3 kOhm, 0.21 V at 160 uA, so the bleed's noise approaches 4kT/R

* ENABLE
XMF foot en vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=23 ps=34.8  ; footer, 13 mV drop at 420 uA
XMC iin en vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=11.6 ps=23.2  ; returns 100 uA of photocurrent to vdd with en low, under 50 mV at ss_cold
.ends
