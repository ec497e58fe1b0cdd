.subckt aurtide_comp inp inn clk q vdd vss

* KICKBACK FILTER
* The tail's fall draws the input pair's channel charge from the inputs. On
* outp and outn that common-mode kick turns partly differential, because bp
* drives bn through the balun's common-gate device and coupled common-source
* gate but not the reverse. Local caps supply the charge, and the series
* resistors keep its fast part off the buffer outputs.
* Each decision also leaves a differential kick on the gates, mostly while
* the falling latch output discharges into dp or dn. What the filter has not
* drained by the next rising edge sets that decision against the last one,
* so the filter's time constant, the input pair's gate included, is kept
* short: with 9.5 kOhm, 210 fF and the pair at L 2 the gates held 0.46 mV of
* the last decision at ss_hot, 20 ns later.
XRFP inp filtered_p vss sky130_fd_pr__res_high_po w=1.41 l=30  ; 7.2 kOhm; 4.9 kOhm put the data path's bandwidth at ss_hot at 799 MHz
XRFN inn filtered_n vss sky130_fd_pr__res_high_po w=1.41 l=30  ; matched to XRFP
XCFP filtered_p vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7  ; 100 fF holds the gate through the kick; 53 fF slowed the decision at ss_hot by 0.3 ns (pair at L 2)
XCFN filtered_n vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7  ; matched to XCFP

* INPUT PAIR AND TAIL
* Every matched device is drawn as two halves, one on each side of the
* cell's axis, in the order p, n, p, n, so that the two sides see the same
* wiring.
XM1A dp filtered_p tail vss sky130_fd_pr__nfet_01v8 w=8 l=1.5 nf=2 ad=1.74 as=1.74 pd=12.87 ps=12.87  ; half of XM1, W 16 in all: 24 um2 for 1.1 mV of comparator sigma; L 2 held a third more gate and its kick, L 1 gave 1.4 mV of sigma
XM1B dp filtered_p tail vss sky130_fd_pr__nfet_01v8 w=8 l=1.5 nf=2 ad=1.74 as=1.74 pd=12.87 ps=12.87  ; other half of XM1
XM2A dn filtered_n tail vss sky130_fd_pr__nfet_01v8 w=8 l=1.5 nf=2 ad=1.74 as=1.74 pd=12.87 ps=12.87  ; half of XM2, matched to XM1
XM2B dn filtered_n tail vss sky130_fd_pr__nfet_01v8 w=8 l=1.5 nf=2 ad=1.74 as=1.74 pd=12.87 ps=12.87  ; other half of XM2
XM0A tail clk vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16  ; half of the tail switch, W 12 in all: the tail falls faster under its extracted wiring
XM0B tail clk vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16  ; other half of the tail switch

* LATCH
XM3A on op dp vss sky130_fd_pr__nfet_01v8 w=8 l=0.25 nf=2 ad=1.74 as=1.74 pd=12.87 ps=12.87  ; half of XM3, W 16 in all: sets the offset, and wider than 16 loads dp and raises it; L 0.25 regenerates 0.25 ns faster at ss_cold than L 0.5 under the extracted wiring
XM3B on op dp vss sky130_fd_pr__nfet_01v8 w=8 l=0.25 nf=2 ad=1.74 as=1.74 pd=12.87 ps=12.87  ; other half of XM3
XM4A op on dn vss sky130_fd_pr__nfet_01v8 w=8 l=0.25 nf=2 ad=1.74 as=1.74 pd=12.87 ps=12.87  ; half of XM4, matched to XM3
XM4B op on dn vss sky130_fd_pr__nfet_01v8 w=8 l=0.25 nf=2 ad=1.74 as=1.74 pd=12.87 ps=12.87  ; other half of XM4
XM5A on op vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.87 as=0.87 pd=6.87 ps=6.87  ; half of XM5, W 8 in all: holds the latch common mode above the output inverters' threshold while it regenerates
XM5B on op vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.87 as=0.87 pd=6.87 ps=6.87  ; other half of XM5
XM6A op on vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.87 as=0.87 pd=6.87 ps=6.87  ; half of XM6, matched to XM5
XM6B op on vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.87 as=0.87 pd=6.87 ps=6.87  ; other half of XM6

* PRECHARGE
XM7 on clk vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; resets on and op within the 2.5 ns low phase
XM8 op clk vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; resets on and op within the 2.5 ns low phase
XM9 dp clk vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; resets dp within the low phase
XM10 dn clk vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; resets dn within the low phase

* OUTPUT INVERTERS
XM19 onb on vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1  ; weak pfet, as wide as the nfet, puts the threshold below the latch's common-mode dip
XM20 onb on vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1  ; three times minimum to drive onb and its wire
XM21 opb op vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1  ; same as XM19
XM22 opb op vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1  ; same as XM20
XM23 set_n onb vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 nf=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62  ; twice the nfet for a midrail threshold
XM24 set_n onb vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1  ; pulls set_n down, the edge that sets q
XM25 reset_n opb vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 nf=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62  ; same as XM23
XM26 reset_n opb vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1  ; same as XM24

* NAND LATCH
XM11 q set_n vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58  ; pulls q up as set_n falls; three times minimum for the wire to the pin and the buffer behind it
XM12 q qb vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58  ; sized as XM11
XM13 q qb sq vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58  ; series pair sized as XM11
XM14 sq set_n vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58  ; series pair sized as XM11
XM15 qb reset_n vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58  ; same as XM11
XM16 qb q vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58  ; same as XM12
XM17 qb q sqb vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58  ; same as XM13
XM18 sqb reset_n vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58  ; same as XM14
.ends
