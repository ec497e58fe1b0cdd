.subckt aurtide_aux in out vbc vdd vss

* CASCODE AMPLIFIER
XM2 mid in vss vss sky130_fd_pr__nfet_01v8 w=80 l=0.15 nf=16 ad=11.6 as=13.1 pd=91 ps=103
XM3 out vbc mid vss sky130_fd_pr__nfet_01v8 w=80 l=0.15 nf=16 ad=11.6 as=13.1 pd=91 ps=103
XRB vdd out vss sky130_fd_pr__res_high_po w=4 l=15.8
XCC out vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12
.ends
