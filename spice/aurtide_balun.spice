.subckt aurtide_balun in bp bn vbg en vdd vss

* COMMON GATE
XMCG bp vbg in in sky130_fd_pr__pfet_01v8 w=55 l=0.15 nf=11 ad=7.98 as=9.57 pd=63 ps=75  ; gm 2.2 mS at 200 uA sets x = gm RD near 3.5; own well at its source

* COMMON SOURCE
XMSF vdd in csg vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=23 ps=34.8  ; level shift of rgc_out for the common-source gate
XRSF csg sfoot vss sky130_fd_pr__res_high_po w=0.5 l=40  ; 15 uA follower load
XMCS bn csg vdd vdd sky130_fd_pr__pfet_01v8 w=2.7 l=0.15 nf=1 ad=0.78 as=0.78 pd=5.98 ps=5.98  ; I_CS within 15% of I_CG at tt with VSG 1.37 V

* LOADS
XRLP bp vss vss sky130_fd_pr__res_high_po w=5 l=26.4  ; 1.9 kOhm, bp at 0.44 V; w=5 for matching
XRLN bn vss vss sky130_fd_pr__res_high_po w=5 l=26.4  ; same as XRLP

* VBG REPLICA
XRDR vdd rep vss sky130_fd_pr__res_high_po w=0.5 l=137.4  ; replica of the RD drop at 8 uA
XMPR stack stack rep rep sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; replica of the common-gate VSG at 8 uA
XRR stack sfoot vss sky130_fd_pr__res_high_po w=0.5 l=37.4  ; replica branch drop, vbg near 0.22 V
XMSFT sfoot en vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=11.6 ps=23.2  ; footer of the follower and replica, 1 mV drop

* VBG FILTER
XRF stack vbg vss sky130_fd_pr__res_high_po w=0.35 l=20  ; vbg filter resistor, 10 MHz pole with CF
XCF vbg vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22  ; 1 pF vbg filter capacitor
XMGU vbg en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; pulls vbg to vdd with en low so MCG is off
.ends
