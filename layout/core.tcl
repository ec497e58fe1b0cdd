units microns
snap internal
drc off
source layout/helpers.tcl

# INPUT STAGE
load aurtide_rgc
rect m1 -0.5 -0.5 20 0.4
rect m2 -0.5 41.1 40 41.9

mos XMF nfet_01v8 20 0.15 4 3.0 3.685
mos XM1 nfet_01v8_lvt 30 0.15 6 10.5 3.685
mos XMC pfet_01v8 10 0.15 2 17.5 3.685
res XRS 5.73 27.6 3.5 24.245
res XRD 5.73 26.7 11.5 23.795
chain XRS 1 t
chain XRD 1 t
mos XMB pfet_01v8 80 0.35 8 25.0 24.0
res XRBS 5.73 22 35.0 26.0
chain XRBS 1 t

# vss
via1 {*}[xy XMF.s]
wire m1 0.26 {*}[xy XMF.s] [x XMF.s] 0

# out
via2 11.5 [y XM1.d]
via2 {*}[xy XRD.b]
wire m3 0.4 11.5 [y XM1.d] {*}[xy XRD.b]

# iin
wire m2 0.4 {*}[xy XM1.s] {*}[xy XMC.s]
via2 9.2 [y XM1.s]
via2 {*}[xy XRS.b]
wire m3 0.4 9.2 [y XM1.s] 9.2 [y XRS.b] {*}[xy XRS.b]

# foot
via2 2.0 [y XMF.d]
via2 {*}[xy XRS.a]
wire m3 0.4 2.0 [y XMF.d] 2.0 [y XRS.a] {*}[xy XRS.a]

# en
foreach device {XMF XMC} {
    via1 [x $device.g] 1.2
    wire m2 0.3 [x $device.g] 1.2 [x $device.g] 0
}
wire m2 0.3 [x XMF.g] 0 [x XMC.g] 0

# vdd
via2 18.3 [y XMC.d]
via1 18.3 [y XMC.ring]
via2 18.3 [y XMC.ring]
via2 18.3 41.5
wire m3 0.4 18.3 [y XMC.d] 18.3 41.5
wire m2 0.4 {*}[xy XRD.a] [x XRD.a] 41.5

# bleed
set bleed_d [expr {[x XMB.d] - 0.9}]
via2 $bleed_d [y XMB.d]
via3 $bleed_d [y XMB.d]
wire m4 0.6 $bleed_d [y XMB.d] $bleed_d 7.5 11.5 7.5
via3 11.5 7.5
via1 {*}[xy XMB.ring] x
wire m2 0.4 {*}[xy XMB.ring] [x XMB.ring] 41.5
wire m2 0.4 {*}[xy XRBS.a] [x XRBS.a] 41.5

# bsrc, the bleed's degeneration
via2 {*}[xy XMB.s]
via2 {*}[xy XRBS.b]
wire m3 0.4 {*}[xy XMB.s] [x XMB.s] [y XRBS.b] {*}[xy XRBS.b]

pin iin m2 14.5 [y XM1.s]
pin out m3 11.5 7.0
pin g m1 {*}[xy XM1.g]
pin vbb m1 {*}[xy XMB.g]
pin en m2 8.0 0
pin vdd m2 10 41.5
pin vss m1 10 -0.05

# CASCODE AUXILIARY AMPLIFIER
load aurtide_aux
rect m1 -0.5 -0.5 32 0.4
rect m2 -0.5 31.5 32 32.3

mos XM2 nfet_01v8 80 0.15 16 6.0 3.685
mos XM3 nfet_01v8 80 0.15 16 6.0 10.255
mos XMPL pfet_01v8 100 0.5 10 7.5 23.0
mim XCC 12 12 24.5 11.5

# vss
via1 {*}[xy XM2.s]
wire m1 0.26 {*}[xy XM2.s] [x XM2.s] 0
wire m3 0.8 24.5 11.5 24.5 0
via2 24.5 0
via1 24.5 0

# mid
wire m2 0.4 {*}[xy XM2.d] [x XM2.d] [y XM3.s]

# out
wire m2 0.4 {*}[xy XM3.d] 12.0 [y XM3.d]
via2 11.8 [y XM3.d]
via3 11.8 [y XM3.d]
wire m4 0.6 11.8 [y XM3.d] 20.0 [y XM3.d]
set load_d [expr {[x XMPL.d] - 0.9}]
via2 $load_d [y XMPL.d]
via2 $load_d [y XM3.d]
wire m3 0.4 $load_d [y XMPL.d] $load_d [y XM3.d]

# vdd
via2 [x XMPL.s] [y XMPL.s]
via2 [x XMPL.s] 31.9
wire m3 0.4 [x XMPL.s] [y XMPL.s] [x XMPL.s] 31.9
via1 {*}[xy XMPL.ring] x
wire m2 0.4 {*}[xy XMPL.ring] [x XMPL.ring] 31.9

pin in m1 {*}[xy XM2.g]
pin vbc m1 {*}[xy XM3.g]
pin vbp m1 {*}[xy XMPL.g]
pin out m3 $load_d 16.0
pin vdd m2 10 31.9
pin vss m1 10 -0.05

# BALUN
load aurtide_balun
rect m1 -1 -0.5 160 0.4
rect m2 -1 30.3 160 30.9

# bias mirrors, the common-source bias feed and its hold switch
mos XMND nfet_01v8 20 0.5 2 3.0 6.185
mos XMNM nfet_01v8 20 0.5 2 7.5 6.185
res XRB 0.35 [segment 110 7] 13.43 11.3 7
chain XRB 7 t
mos XMH nfet_01v8 2 0.15 1 19.5 2.7

# loads, common-centroid: dummy, P, N, N, P, dummy
res XRL 5.73 [segment 30.2 2] 41.5 11.195 6

# hold charge dummies, below the hold line
mos XMHD nfet_01v8 0.85 0.15 1 19.5 -4.6
mos XMFD nfet_01v8 0.7 0.15 1 68.0 -4.6

# vbg footer, pull-up and filter
mos XMSFT nfet_01v8 10 0.15 2 64.0 3.685
mos XMFH nfet_01v8 1 0.15 1 68.0 1.685
mos XMGU pfet_01v8 1 0.15 1 67.5 27.0

# vbg replica and the cascode bias, right of the filter
mos XMSK nfet_01v8 80 2 8 96.0 8.0
mos XMCK nfet_01v8 8 2 1 113.0 8.0
mos XMPR pfet_01v8 30 0.25 6 92.0 22.0
res XRDR 0.35 3.8 100.0 22.0
chain XRDR 1 t
mos XMCB pfet_01v8 2 2 1 108.0 22.0
mim XCVC 20 20 103.0 47.0

# vbg filter resistor, 40 bars right of the replica
res XRF 0.35 [segment 1000 40] 140.0 15.5 40
chain XRF 40 b

# cascode of XMCS
mos XMCC pfet_01v8 40 0.15 8 60.5 25.5

# pfet row: XMCG in two halves with its replica finger, dummies at the row's ends
mos XMCR pfet_01v8 4.6 0.25 1 17.8 26.0
mos XMCRC pfet_01v8 2.2 0.15 1 6.0 25.0
mos XMCGR pfet_01v8 5 0.25 1 21.4 26.0
mos XMCGA pfet_01v8 45 0.25 9 26.0 26.0 left
mos XMCGB pfet_01v8 45 0.25 9 38.0 26.0 right
mos XMCS pfet_01v8 80 0.25 16 48.0 26.0

# XCC is two caps, since the generator stops at 30 um a side
mim XCC1 22.57 22.57 12.5 45.0
mim XCC2 22.57 22.57 38.5 45.0
mim XCF 30 30 69.5 52.0

# vss
foreach device {XMND XMNM XMSFT} {
    via1 {*}[xy $device.s]
    wire m1 0.26 {*}[xy $device.s] [x $device.s] 0
}
foreach k {0 2 4 5} {
    set x [expr {[x XRL.$k.t] + 1.5}]
    via1 $x [y XRL.$k.t]
    via1 $x 0
    wire m2 0.4 $x [y XRL.$k.t] $x 0
}
foreach k {0 5} {
    via1 [expr {[x XRL.$k.b] + 1.5}] [y XRL.$k.b]
}
wire m3 0.8 86.0 52.0 87.0 52.0 87.0 30.6
via2 87.0 30.6

# load links
foreach k {1 4} {
    via1 [expr {[x XRL.$k.b] - 1.5}] [y XRL.$k.b]
    via2 [expr {[x XRL.$k.b] - 1.5}] [y XRL.$k.b]
}
wire m3 0.4 [expr {[x XRL.1.b] - 1.5}] [y XRL.1.b] [expr {[x XRL.4.b] - 1.5}] [y XRL.4.b]
rect m1 [x XRL.2.b] [expr {[y XRL.2.b] - 0.5}] [x XRL.3.b] [expr {[y XRL.3.b] + 0.5}]

# bp
wire m2 0.4 [x XMCGA.d] [y XMCGA.d] {*}[xy XMCGB.d]
via2 27.0 [y XMCGA.d]
via1 {*}[xy XRL.1.t]
via2 {*}[xy XRL.1.t]
wire m3 0.4 27.0 [y XMCGA.d] 27.0 21.0 [x XRL.1.t] 21.0 {*}[xy XRL.1.t]

# bn
via1 {*}[xy XRL.3.t]
via2 {*}[xy XRL.3.t]
wire m3 0.4 [x XRL.3.t] 23.0 {*}[xy XRL.3.t]
via3 [x XRL.3.t] 23.0
set bn_x [expr {[x XMCC.d] + 0.3}]
via2 $bn_x [y XMCC.d]
via3 $bn_x [y XMCC.d]
wire m4 0.4 $bn_x [y XMCC.d] $bn_x 23.0 [x XRL.3.t] 23.0

# cas
wire m2 0.4 {*}[xy XMCS.d] 55.5 [y XMCS.d] 55.5 [y XMCC.s] {*}[xy XMCC.s]

# vcas
set vcas_y [expr {[y XMCC.g] + 2.8}]
via1 [x XMCC.g] $vcas_y x
via2 [x XMCC.g] $vcas_y
wire m3 0.4 [x XMCC.g] $vcas_y [x XMCC.g] 33.0
via3 [x XMCC.g] 33.0
set vcas_x [expr {[x XMCB.d] - 0.9}]
wire m4 0.4 [x XMCC.g] 33.0 $vcas_x 33.0
via3 $vcas_x 33.0
via2 $vcas_x [y XMCB.d]
wire m3 0.4 $vcas_x 33.0 $vcas_x [y XMCB.d]
wire m4 0.6 103.0 33.0 103.0 40.0
wire m3 0.8 114.5 47.0 115.5 47.0 115.5 30.6
via2 115.5 30.6
wire m2 0.4 [x XMCB.g] [y XMCB.d] {*}[xy XMCB.d]
via1 [x XMCB.g] [y XMCB.d] x
wire m3 0.4 $vcas_x [y XMCB.d] $vcas_x 12.5 [expr {[x XMCK.d] - 0.9}] 12.5 [expr {[x XMCK.d] - 0.9}] [y XMCK.d]
via2 [expr {[x XMCK.d] - 0.9}] [y XMCK.d]

# in
wire m2 0.4 [x XMCGR.s] [y XMCGR.s] {*}[xy XMCGB.s]
rect m1 22.1 [expr {[y XMCGR.ring] - 0.115}] 22.9 [expr {[y XMCGR.ring] + 0.115}]
foreach x {29.0 35.0} {
    via1 $x [y XMCGA.ring] x
    via2 $x [y XMCGA.ring]
    via2 $x [y XMCGA.s]
}
wire m3 0.4 29.0 [y XMCGA.s] 29.0 31.9
wire m3 0.4 35.0 [y XMCGB.s] 35.0 [y XMCGB.ring]
via3 29.0 31.9
wire m4 0.6 12.5 36.0 12.5 31.9 29.0 31.9 29.0 36.0

# vbg
foreach device {XMCGR XMCGA XMCGB} {
    via1 [x $device.g] 23.4
    wire m2 0.3 [x $device.g] 23.4 [x $device.g] 21.7
}
wire m2 0.4 [x XMCGR.g] 21.7 68.3 21.7
via2 52.6 21.7
via3 52.6 45.0
wire m3 0.4 52.6 21.7 52.6 45.0
wire m4 0.6 52.6 45.0 57.0 45.0
via2 68.3 21.7
via2 68.3 [y XMFH.s]
wire m3 0.4 68.3 21.7 68.3 [y XMFH.s]
via3 68.3 2.4
via2 {*}[xy XRF.b]
via3 {*}[xy XRF.b]
wire m4 0.4 68.3 2.4 [x XRF.b] 2.4 {*}[xy XRF.b]

# mir
wire m2 0.4 [x XMND.g] [y XMND.d] [x XMNM.g] [y XMND.d]
via1 [x XMND.g] [y XMND.d] x
via1 [x XMNM.g] [y XMND.d] x
wire m2 0.4 5.2 [y XMND.d] 5.2 10.5 21.9 10.5
via2 21.9 10.5
via2 21.9 [y XMCGR.d]
wire m3 0.4 21.9 10.5 21.9 [y XMCGR.d]

# csr
wire m2 0.4 {*}[xy XMNM.d] 18.9 [y XMNM.d]
wire m2 0.4 {*}[xy XRB.b] [x XRB.b] [y XMNM.d]
wire m2 0.4 {*}[xy XRB.b] [x XRB.b] [y XMH.d] {*}[xy XMH.d]
via2 18.9 [y XMNM.d]
via2 18.9 23.6
wire m3 0.4 18.9 [y XMNM.d] 18.9 23.6
via1 [x XMCR.g] 23.6 x
wire m2 0.4 18.9 23.6 9.0 23.6 9.0 [y XMCRC.d] {*}[xy XMCRC.d]

# crx, XMCR under its cascode
set crx_x [expr {[x XMCRC.d] - 0.7}]
via2 {*}[xy XMCR.d]
via3 {*}[xy XMCR.d]
wire m4 0.4 {*}[xy XMCR.d] $crx_x [y XMCR.d] $crx_x [y XMCRC.s]
via3 $crx_x [y XMCRC.s]
via2 $crx_x [y XMCRC.s]

# vcas to XMCRC
via3 [x XMCC.g] 30.0
wire m4 0.4 [x XMCC.g] 30.0 [x XMCRC.g] 30.0
via3 [x XMCRC.g] 30.0
wire m3 0.4 [x XMCRC.g] 30.0 [x XMCRC.g] [y XMCRC.g]
via2 {*}[xy XMCRC.g]
via1 {*}[xy XMCRC.g] x
via1 {*}[xy XMCRC.ring] x
wire m2 0.4 {*}[xy XMCRC.ring] [x XMCRC.ring] 30.6

# csg
via2 20.5 [y XMH.s]
via2 20.5 17.0
wire m3 0.4 20.5 [y XMH.s] 20.5 17.0
wire m2 0.4 20.5 17.0 [x XRB.a] 17.0 {*}[xy XRB.a]
via2 {*}[xy XRB.a]
via1 [x XMCS.g] 28.5
via2 [x XMCS.g] 28.5
wire m3 0.4 {*}[xy XRB.a] [x XRB.a] 34.5
wire m3 0.4 [x XMCS.g] 28.5 [x XMCS.g] 34.5
wire m3 0.8 24.0 45.0 28.0 45.0

# vdd shield under XCC
# csg must follow vdd, so the bottom plates look down onto vdd rather than
# onto the substrate. On m1, since an m2 plate loaded csg enough to cost
# 70 MHz of bandwidth at ss_cold for 0.2 dB of supply rejection.
rect m1 0.0 32.5 51.0 58.0
rect m1 0.0 30.3 1.0 32.5
via1 0.5 30.6 x

# stack
set stack_col 70.1
wire m2 0.4 $stack_col [y XMFH.d] $stack_col 29.0
wire m2 0.4 $stack_col [y XMFH.d] 69.0 [y XMFH.d]
wire m2 0.26 $stack_col [y XMGU.d] {*}[xy XMGU.d]
via2 $stack_col 29.0
via3 $stack_col 29.0
set stack_x [expr {[x XMPR.d] - 0.2}]
wire m4 0.4 $stack_col 29.0 [x XRF.a] 29.0
via3 [x XRF.a] 29.0
via2 {*}[xy XRF.a]
wire m3 0.4 [x XRF.a] 29.0 {*}[xy XRF.a]
via3 $stack_x 29.0
wire m3 0.4 $stack_x 29.0 $stack_x [y XMSK.d]
via2 $stack_x [y XMPR.d]
via2 $stack_x [y XMSK.d]
wire m2 0.4 [x XMPR.g] [y XMPR.d] {*}[xy XMPR.d]
via1 [x XMPR.g] [y XMPR.d] x

# rep
wire m2 0.4 {*}[xy XMPR.s] [x XRDR.b] [y XMPR.s] {*}[xy XRDR.b]
via1 {*}[xy XMPR.ring] x
wire m2 0.4 {*}[xy XMPR.ring] 97.5 [y XMPR.ring] 97.5 [y XMPR.s]

# sfoot
via2 {*}[xy XMSFT.d]
via3 {*}[xy XMSFT.d]
wire m4 0.4 {*}[xy XMSFT.d] 90.0 [y XMSFT.d] 90.0 [y XMSK.s]
via3 90.0 [y XMSK.s]
via2 90.0 [y XMSK.s]
wire m2 0.4 {*}[xy XMSK.s] [x XMCK.s] [y XMCK.s]

# vbn
foreach device {XMSK XMCK} {
    via1 [x $device.g] 10.5 x
}
wire m2 0.4 [x XMSK.g] 10.5 [x XMCK.g] 10.5

# vss under the replica
foreach device {XMSK XMCK} {
    wire m1 0.26 {*}[xy $device.ring] [x $device.ring] 0
}

# vdd
foreach device {XMCR XMCS} x {17.6 47.0} {
    via2 $x [y $device.s]
    via1 $x [y $device.ring] x
    via2 $x [y $device.ring]
    via2 $x 30.6
    wire m3 0.4 $x [y $device.s] $x 30.6
}
wire m2 0.4 {*}[xy XRDR.a] [x XRDR.a] 30.6
foreach device {XMCB XMCC} {
    via1 {*}[xy $device.ring] x
    wire m2 0.4 {*}[xy $device.ring] [x $device.ring] 30.6
}
via2 [x XMCB.s] [y XMCB.s]
via2 [x XMCB.s] 30.6
wire m3 0.4 [x XMCB.s] [y XMCB.s] [x XMCB.s] 30.6
via2 68.5 [y XMGU.s]
via2 68.5 30.6
wire m3 0.4 68.5 [y XMGU.s] 68.5 30.6
via1 68.0 [y XMGU.ring] x
wire m2 0.4 68.0 [y XMGU.ring] 68.0 30.6

# en
via1 [x XMGU.g] 27.6 x
via2 [x XMSFT.g] 27.6
via1 [x XMSFT.g] 1.2
via2 [x XMSFT.g] 1.2
wire m2 0.4 [x XMGU.g] 27.6 [x XMSFT.g] 27.6
wire m3 0.4 [x XMSFT.g] 27.6 [x XMSFT.g] 1.2

# hold, along the bottom edge
foreach {device yv} {XMH 1.8 XMFH 1.1} {
    via1 [x $device.g] $yv
    wire m2 0.3 [x $device.g] $yv [x $device.g] -1.2
}
wire m2 0.4 [x XMH.g] -1.2 [x XMFH.g] -1.2

# holdb, beside hold
foreach device {XMHD XMFD} {
    via1 [x $device.g] -3.9
    wire m2 0.3 [x $device.g] -3.9 [x $device.g] -2.2
}
wire m2 0.4 [x XMHD.g] -2.2 [x XMFD.g] -2.2

# dummies: drain and source on the held node, ring on vss
foreach {device node_x tie_x} {XMHD 20.5 21.2 XMFD 68.3 69.7} {
    wire m2 0.3 {*}[xy $device.d] {*}[xy $device.s]
    via2 $node_x [y $device.d]
    wire m1 0.26 {*}[xy $device.ring] $tie_x [y $device.ring] $tie_x 0
}
wire m3 0.4 20.5 [y XMHD.d] 20.5 [y XMH.s]
wire m3 0.4 68.3 [y XMFD.d] 68.3 [y XMFH.s]
# The dummies' narrow fingers leave drain and source contacts closer than
# m1 and m2 spacing, and both are one net, so each is filled as one.
foreach {device x0} {XMHD 19.5 XMFD 68.0} {
    rect m2 [expr {$x0 - 0.4}] [expr {[y $device.s] - 0.13}] [expr {[x $device.d] + 0.2}] [expr {[y $device.d] + 0.13}]
    foreach column {-0.24 0.24} {
        set xc [expr {$x0 + $column}]
        rect m1 [expr {$xc - 0.13}] [expr {[y $device.s] - 0.16}] [expr {$xc + 0.13}] [expr {[y $device.d] + 0.16}]
    }
}

pin in m2 25.0 [y XMCGA.s]
pin bp m2 36.5 [y XMCGB.d]
pin bn m3 [x XRL.3.t] 21.5
pin vbg m2 40.0 21.7
pin en m2 63.0 27.6
pin hold m2 40.0 -1.2
pin holdb m2 40.0 -2.2
pin vdd m2 5.0 30.6
pin vss m1 5.0 -0.05
pin vbn m2 100.0 10.5

# FLOORPLAN
load aurtide_core
box values 0 0 0 0
getcell aurtide_rgc
box values 44 0 44 0
getcell aurtide_aux
box values 80 0 80 0
getcell aurtide_balun

# OUTPUT
write_cells {aurtide_rgc aurtide_aux aurtide_balun aurtide_core}
quit -noprompt
