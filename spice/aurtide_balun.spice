.subckt aurtide_balun in bp bn vbg en vdd vss

* COMMON GATE
XMCG bp vbg in in sky130_fd_pr__pfet_01v8 w=55 l=0.15 nf=11 ad=7.98 as=9.57 pd=63 ps=75

* COMMON SOURCE
XMSF vdd in csg vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=23 ps=34.8
XRSF csg sfoot vss sky130_fd_pr__res_high_po w=0.5 l=40
XMCS bn csg vdd vdd sky130_fd_pr__pfet_01v8 w=2.7 l=0.15 nf=1 ad=0.78 as=0.78 pd=5.98 ps=5.98

* LOADS
XRLP bp vss vss sky130_fd_pr__res_high_po w=5 l=26.4
XRLN bn vss vss sky130_fd_pr__res_high_po w=5 l=26.4

* VBG REPLICA
XRDR vdd rep vss sky130_fd_pr__res_high_po w=0.5 l=137.4
XMPR stack stack rep rep sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRR stack sfoot vss sky130_fd_pr__res_high_po w=0.5 l=37.4
XMSFT sfoot en vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=11.6 ps=23.2

* VBG FILTER
XRF stack vbg vss sky130_fd_pr__res_high_po w=0.35 l=20
XCF vbg vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XMGU vbg en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends
