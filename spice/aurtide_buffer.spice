.subckt aurtide_buffer bp bn outp outn vbf vdd vss

* FOLLOWERS
XMFP vss bp outp outp sky130_fd_pr__pfet_01v8 w=80 l=0.15 nf=16 ad=11.6 as=13.1 pd=91 ps=103  ; gm 4.4 mS against 210 fF of load, pole near 3 GHz
XMFN vss bn outn outn sky130_fd_pr__pfet_01v8 w=80 l=0.15 nf=16 ad=11.6 as=13.1 pd=91 ps=103  ; same as XMFP

* CURRENT SOURCES
XMSP outp vbf vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=0.25 nf=16 ad=11.6 as=13.1 pd=91 ps=103  ; 450 uA source, L 0.25 for output resistance
XMSN outn vbf vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=0.25 nf=16 ad=11.6 as=13.1 pd=91 ps=103  ; same as XMSP
.ends
