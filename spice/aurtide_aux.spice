.subckt aurtide_aux in out vbc vbp vdd vss

* CASCODE AMPLIFIER
XM2 mid in vss vss sky130_fd_pr__nfet_01v8 w=80 l=0.15 nf=16 ad=11.6 as=13.1 pd=91 ps=103  ; gm 4.4 mS at 250 uA with XCC sets the loop's unity gain; Cgd sees 1 + gm2/gm3 = 1.96
XM3 out vbc mid vss sky130_fd_pr__nfet_01v8 w=80 l=0.15 nf=16 ad=11.6 as=13.1 pd=91 ps=103  ; cascode as wide as M2, so gm3 = 4.6 mS holds M2 drain gain near 1
* A current-source load, since a resistor from vdd would move M2's current, and
* with it iin, with the supply.
XMPL out vbp vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=0.5 nf=10 ad=14.5 as=17.4 pd=107 ps=128  ; 10 copies of the vbp diode, 220 uA; saturated down to 0.17 V of VSD at ss_cold
XCC out vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12  ; 0.3 pF dominant pole, 63 deg of loop margin at tt
.ends
