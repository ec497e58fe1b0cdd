.subckt aurtide_dac code4 code3 code2 code1 code0 half dacp dacn vbd vdd vss
* Unit sources copy the bias block's W=1 L=4 reference, long and at low gm/ID
* because their noise lands directly in the balun loads. Each unit is its own
* instance so that mismatch is drawn per unit.

* BIT 4
XU4_0 src4 vbd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; unit source, L 4 at low gm/ID for noise into the loads; mismatch drawn per unit
XU4_1 src4 vbd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; unit source as XU4_0
XU4_2 src4 vbd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; unit source as XU4_0
XU4_3 src4 vbd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; unit source as XU4_0
XU4_4 src4 vbd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; unit source as XU4_0
XU4_5 src4 vbd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; unit source as XU4_0
XU4_6 src4 vbd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; unit source as XU4_0
XU4_7 src4 vbd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; unit source as XU4_0
XU4_8 src4 vbd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; unit source as XU4_0
XU4_9 src4 vbd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; unit source as XU4_0
XU4_10 src4 vbd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; unit source as XU4_0
XU4_11 src4 vbd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; unit source as XU4_0
XU4_12 src4 vbd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; unit source as XU4_0
XU4_13 src4 vbd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; unit source as XU4_0
XU4_14 src4 vbd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; unit source as XU4_0
XU4_15 src4 vbd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; unit source as XU4_0
XSP4 dacp codeb4 src4 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  ; switch, W scaled with the bit current
XSN4 dacn code4 src4 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  ; same as XSP4
XINV4 code4 vss vss vdd vdd codeb4 sky130_fd_sc_hd__inv_1  ; minimum kit inverter for the complementary switch gate

* BIT 3
XU3_0 src3 vbd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; unit source as XU4_0
XU3_1 src3 vbd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; unit source as XU4_0
XU3_2 src3 vbd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; unit source as XU4_0
XU3_3 src3 vbd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; unit source as XU4_0
XU3_4 src3 vbd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; unit source as XU4_0
XU3_5 src3 vbd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; unit source as XU4_0
XU3_6 src3 vbd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; unit source as XU4_0
XU3_7 src3 vbd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; unit source as XU4_0
XSP3 dacp codeb3 src3 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; switch, W scaled with the bit current
XSN3 dacn code3 src3 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; same as XSP3
XINV3 code3 vss vss vdd vdd codeb3 sky130_fd_sc_hd__inv_1  ; minimum kit inverter for the complementary switch gate

* BIT 2
XU2_0 src2 vbd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; unit source as XU4_0
XU2_1 src2 vbd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; unit source as XU4_0
XU2_2 src2 vbd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; unit source as XU4_0
XU2_3 src2 vbd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; unit source as XU4_0
XSP2 dacp codeb2 src2 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; switch, W scaled with the bit current
XSN2 dacn code2 src2 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; same as XSP2
XINV2 code2 vss vss vdd vdd codeb2 sky130_fd_sc_hd__inv_1  ; minimum kit inverter for the complementary switch gate

* BIT 1
XU1_0 src1 vbd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; unit source as XU4_0
XU1_1 src1 vbd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; unit source as XU4_0
XSP1 dacp codeb1 src1 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  ; minimum switch for the low bits
XSN1 dacn code1 src1 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  ; minimum switch for the low bits
XINV1 code1 vss vss vdd vdd codeb1 sky130_fd_sc_hd__inv_1  ; minimum kit inverter for the complementary switch gate

* BIT 0
XU0_0 src0 vbd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; unit source as XU4_0
XSP0 dacp codeb0 src0 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  ; minimum switch for the low bits
XSN0 dacn code0 src0 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  ; minimum switch for the low bits
XINV0 code0 vss vss vdd vdd codeb0 sky130_fd_sc_hd__inv_1  ; minimum kit inverter for the complementary switch gate

* HALF UNIT
* Two unit devices in series give close to half the unit current.
XUH_0 hmid vbd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; two units in series give half a unit
XUH_1 srch vbd hmid vdd sky130_fd_pr__pfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; second half-unit device
XSPH dacp half srch vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  ; minimum switch for the half unit
XSNH dacn halfb srch vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  ; minimum switch for the half unit
XINVH half vss vss vdd vdd halfb sky130_fd_sc_hd__inv_1  ; minimum kit inverter for the complementary switch gate
.ends
