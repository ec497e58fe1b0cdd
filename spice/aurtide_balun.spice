.subckt aurtide_balun in bp bn vbg vbn en hold holdb vdd vss

* COMMON GATE
XMCG bp vbg in in sky130_fd_pr__pfet_01v8 w=90 l=0.25 nf=18 ad=13.05 as=14.5 pd=102.6 ps=116  ; gm 2.2 mS at 175 uA; L of XMCS so that the two gm track over corners; own well at its source

* COMMON SOURCE
* The gate is capacitively coupled, so that the device can run at the
* common-gate device's gm/ID. Its bias copies the common-gate current
* through a one-finger replica of XMCG and two mirrors, with no loop.
XMCS cas csg vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=0.25 nf=16 ad=11.6 as=13.1 pd=91 ps=103  ; gm 2.1 mS; sixteen fingers of XMCR against eighteen of XMCG, since XMCGR runs at a lower VSD
XMCC bn vcas cas vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=45.5 ps=56.9  ; cascode, holds XMCS's VSD when vdd moves; short and at 4 uA/um for a pole near 3 GHz
XCC in csg sky130_fd_pr__cap_mim_m3_1 w=32 l=32  ; 2 pF against 0.1 pF of gate; its bottom plate on csg is shielded to vdd by m1, so that csg follows the supply
XRB csr csg vss sky130_fd_pr__res_high_po w=0.35 l=110  ; 100 kOhm bias feed, 0.8 MHz corner with XCC

* CASCODE BIAS
XMCB vcas vcas vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; VSG near 1.3 V at 10 uA, leaves XMCS 0.4 V or more of VSD
XMCK vcas vbn sfoot vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.6 ps=16.6  ; 10 uA from the ibias diode
XCVC vcas vdd sky130_fd_pr__cap_mim_m3_1 w=20 l=20  ; 0.8 pF holds vcas to vdd above the diode's reach

* COMMON-SOURCE BIAS
XMCGR mir vbg in in sky130_fd_pr__pfet_01v8 w=5 l=0.25 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58  ; one finger of XMCG
XMND mir mir vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=22.9 ps=45.8  ; low VGS keeps XMCGR saturated; L 0.5 for mirror accuracy
XMNM csr mir vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=22.9 ps=45.8  ; copies the replica current 1:1
XMCR crx csr vdd vdd sky130_fd_pr__pfet_01v8 w=4.6 l=0.25 nf=1 ad=1.33 as=1.33 pd=9.78 ps=9.78  ; 4.6 um against XMCS's 80, a little under XMCGR's share of XMCG, so that zt stays positive at DC with half high
XMCRC csr vcas crx vdd sky130_fd_pr__pfet_01v8 w=2.2 l=0.15 nf=1 ad=0.638 as=0.638 pd=4.98 ps=4.98  ; cascode as XMCC, so that XMCR sees XMCS's VSD and the copy holds over temperature

* BIAS HOLD
* While hold is high (reset and search) XMH ties csg to its replica, so XCC
* charges in a few ns and the search sees the data-mode bias. After the
* search XRB alone holds it. An nfet, since csg sits below a pfet's VSG.
XMH csr hold csg vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; settles XCC from en before the first decision at ss_hot, where W 1 left 3 mV of drift; W 4 put 6 mV of charge on the output at release

* HOLD CHARGE DUMMIES
* When hold falls, XMH and XMFH leave their channel charge on csg and vbg,
* which then drains through XRB and XRF and moves the trimmed offset for a
* microsecond after done. A dummy on each node, drain and source tied to it
* and its gate on the complement of hold, takes the charge back.
XMHD csg holdb csg vss sky130_fd_pr__nfet_01v8 w=0.85 l=0.15 nf=1 ad=0.247 as=0.247 pd=2.28 ps=2.28  ; W set from csg_step_mv on the extracted balun, within 0.05 mV of zero at every corner
XMFD vbg holdb vbg vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98  ; W 0.7, the narrowest whose contacts draw clean, leaves vbg 0.13 to 0.20 mV high at the release, which moves the output by under 0.13 mV

* LOADS
XRLP bp vss vss sky130_fd_pr__res_high_po w=5.73 l=30.2  ; 1.9 kOhm, bp at 0.44 V; wide for matching
XRLN bn vss vss sky130_fd_pr__res_high_po w=5.73 l=30.2  ; same as XRLP

* VBG REPLICA
XRDR vdd rep vss sky130_fd_pr__res_high_po w=0.35 l=3.8  ; replica of the RD drop at 100 uA, same material as RD
XMPR stack stack rep rep sky130_fd_pr__pfet_01v8 w=30 l=0.25 nf=6 ad=4.35 as=5.8 pd=34.1 ps=45.5  ; replica of the common-gate VSG, fingers of XMCG
XMSK stack vbn sfoot vss sky130_fd_pr__nfet_01v8 w=80 l=2 nf=8 ad=11.6 as=14.5 pd=85.5 ps=107  ; 100 uA sink, 1.25 uA/um as the ibias diode; L 2 so that stack follows vdd
XMSFT sfoot en vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=11.6 ps=23.2  ; footer of the replica and cascode bias, 7 mV at 110 uA

* VBG FILTER
XRF stack vbg vss sky130_fd_pr__res_high_po w=0.35 l=1000  ; 910 kOhm, 100 kHz pole with XCF
XCF vbg vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30  ; 1.8 pF to vdd, holds vbg a fixed VSG below vdd above the pole
XMFH stack hold vbg vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; bypasses XRF while hold is high, so vbg settles from en in 20 ns
XMGU stack en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; pulls vbg to vdd with en low, so XMCG, XMCGR and the mirrors are off; on stack, so that its leakage does not cross XRF

* DUMMIES
XDCGA in in in in sky130_fd_pr__pfet_01v8 w=5 l=0.25 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58  ; end finger of the XMCG row, every terminal on in
XDCGB in in in in sky130_fd_pr__pfet_01v8 w=5 l=0.25 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58  ; the row's other end finger
XDRL0 vss vss vss sky130_fd_pr__res_high_po w=5.73 l=15.1  ; end bar of the load array, both ends on vss
XDRL5 vss vss vss sky130_fd_pr__res_high_po w=5.73 l=15.1  ; the array's other end bar
.ends
