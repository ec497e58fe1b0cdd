.subckt aurtide_aux in out vbc vdd vss

* CASCODE AMPLIFIER
XM2 mid in vss vss sky130_fd_pr__nfet_01v8 w=80 l=0.15 nf=16 ad=11.6 as=13.1 pd=91 ps=103  ; gm 4.4 mS at 250 uA sets the loop gain with RB; Cgd sees 1 + gm2/gm3 = 1.96
XM3 out vbc mid vss sky130_fd_pr__nfet_01v8 w=80 l=0.15 nf=16 ad=11.6 as=13.1 pd=91 ps=103  ; cascode as wide as M2, so gm3 = 4.6 mS holds M2 drain gain near 1
XRB vdd out vss sky130_fd_pr__res_high_po w=2.85 l=11.26  ; 1.4 kOhm, loop gain 6 and rgc.g at 1.46 V
XCC out vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12  ; 0.3 pF dominant pole, 63 deg of loop margin at tt
.ends
