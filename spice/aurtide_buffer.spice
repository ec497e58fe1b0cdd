.subckt aurtide_buffer bp bn outp outn vbf vdd vss

* FOLLOWERS
XMFP vss bp outp outp sky130_fd_pr__pfet_01v8 w=80 l=0.15 nf=16 ad=11.6 as=13.1 pd=91 ps=103
XMFN vss bn outn outn sky130_fd_pr__pfet_01v8 w=80 l=0.15 nf=16 ad=11.6 as=13.1 pd=91 ps=103

* CURRENT SOURCES
XMSP outp vbf vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=0.25 nf=16 ad=11.6 as=13.1 pd=91 ps=103
XMSN outn vbf vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=0.25 nf=16 ad=11.6 as=13.1 pd=91 ps=103
.ends
