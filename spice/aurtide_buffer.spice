.subckt aurtide_buffer bp bn outp outn vbf vdd vss

* FOLLOWERS
* Each device is drawn as two halves, placed P N N P under their sources.
XMFPA vss bp outp outp sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=45.5 ps=56.9  ; half of the P follower, gm 4.4 mS for both halves against 210 fF of load, pole near 3 GHz
XMFPB vss bp outp outp sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=45.5 ps=56.9  ; other half, at the row's far end for a common centroid
XMFNA vss bn outn outn sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=45.5 ps=56.9  ; same as XMFPA
XMFNB vss bn outn outn sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=45.5 ps=56.9  ; same as XMFPB

* CURRENT SOURCES
XMSPA outp vbf vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.25 nf=8 ad=5.8 as=7.25 pd=45.5 ps=56.9  ; half of the 450 uA source, L 0.25 for output resistance
XMSPB outp vbf vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.25 nf=8 ad=5.8 as=7.25 pd=45.5 ps=56.9  ; other half, above XMFPB
XMSNA outn vbf vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.25 nf=8 ad=5.8 as=7.25 pd=45.5 ps=56.9  ; same as XMSPA
XMSNB outn vbf vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.25 nf=8 ad=5.8 as=7.25 pd=45.5 ps=56.9  ; same as XMSPB
.ends
