.subckt aurtide_aux in out vbc vdd vss

* CASCODE AMPLIFIER
XM2 mid in vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=46 ps=57.5
XM3 out vbc mid vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=46 ps=57.5
XRB vdd out vss sky130_fd_pr__res_high_po w=2 l=16
.ends
