units microns
snap internal
drc off

# GEOMETRY HELPERS
proc grid {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [grid [expr {min($x1, $x2)}]] [grid [expr {min($y1, $y2)}]] \
        [grid [expr {max($x1, $x2)}]] [grid [expr {max($y1, $y2)}]]
    paint $layer
}

# The m1 under a via1 is stretched along y (a contact stripe) or x (a gate bar)
proc via1 {x y {along y}} {
    if {$along eq "y"} {
        rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    } else {
        rect m1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    }
    rect m2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect m2 [expr {$x - 0.14}] [expr {$y - 0.185}] [expr {$x + 0.14}] [expr {$y + 0.185}]
    rect m3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc via3 {x y} {
    rect m3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect m4 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# A wire of the given width through a list of points, turning at right angles
proc wire {layer width args} {
    set half [expr {$width / 2.0}]
    foreach {x1 y1} [lrange $args 0 end-2] {x2 y2} [lrange $args 2 end] {
        rect $layer [expr {min($x1, $x2) - $half}] [expr {min($y1, $y2) - $half}] \
            [expr {max($x1, $x2) + $half}] [expr {max($y1, $y2) + $half}]
    }
}

proc pin {name layer x y} {
    box values [grid $x] [grid $y] [grid $x] [grid $y]
    label $name c $layer
    port make
}

# DEVICES
# Each device is centred on x y, and its terminals are kept in at(NAME.TERMINAL).
proc place {name device params x y} {
    box values $x $y $x $y
    magic::gencell sky130::$device $name {*}$params
    lassign [instance list abutment $name] x1 y1 x2 y2
    select cell $name
    set dx [grid [expr {$x - ($x1 + $x2) / 2.0}]]
    set dy [grid [expr {$y - ($y1 + $y2) / 2.0}]]
    if {$dx != 0} {move e ${dx}um}
    if {$dy != 0} {move n ${dy}um}
    select clear
    return [list [expr {$x2 - $x1}] [expr {$y2 - $y1}]]
}

proc xy {name} {
    global at
    return $at($name)
}

proc x {name} {
    return [lindex [xy $name] 0]
}

proc y {name} {
    return [lindex [xy $name] 1]
}

# A MOS of total width w in nf fingers, with an extra dummy finger at the left
# or right end if asked. Gate contacts are joined on m1 into a strap left of the
# guard ring. Drains and sources are joined by m2 bars that run out to the
# right, the source on every column at a dummy's side. A dummy's gate is tied to
# the source beside it. The ring is tied on m1 at the bottom for an nfet and at
# the top for a pfet.
proc mos {name device w l nf x y {dummy none}} {
    global at
    set left [expr {$dummy in {left both}}]
    set right [expr {$dummy in {right both}}]
    set fingers [expr {$nf + $left + $right}]
    set finger_w [expr {double($w) / $nf}]
    set params [sky130::sky130_fd_pr__${device}_defaults]
    dict set params w $finger_w
    dict set params l $l
    dict set params nf $fingers
    set nfet [string match nfet* $device]
    dict set params [expr {$nfet ? "viagb" : "viagt"}] 100
    lassign [place $name sky130_fd_pr__$device $params $x $y] ring_w ring_h

    # The generator's pitch and contact offsets, from the guard ring it drew
    set pitch [expr {($ring_w - 1.14) / $fingers}]
    set first [expr {$x - $fingers * $pitch / 2.0}]
    set gate_y [expr {$ring_h / 2.0 - 0.51}]
    set strap [expr {$x - $ring_w / 2.0 - 0.45}]
    set end [expr {$x + $ring_w / 2.0 + 0.45}]
    set alternate [expr {$fingers > 1 && $l < 0.26}]
    set real [list $left [expr {$left + $nf - 1}]]

    # gate
    rect m1 [expr {$strap - 0.15}] [expr {$y - $gate_y}] [expr {$strap + 0.15}] [expr {$y + $gate_y}]
    foreach side {1 -1} {
        set yc [expr {$y + $side * $gate_y}]
        set pads {}
        for {set j 0} {$j < $fingers} {incr j} {
            if {$alternate && ($j % 2 == 0) != ($side < 0)} continue
            set xc [expr {$first + ($j + 0.5) * $pitch}]
            if {$j >= [lindex $real 0] && $j <= [lindex $real 1]} {
                lappend pads $xc
            } else {
                set outer [expr {$j == 0 ? $first : $first + $fingers * $pitch}]
                wire m1 0.23 $outer [expr {$y + $side * ($finger_w / 2.0 - 0.1)}] $outer $yc $xc $yc
            }
        }
        if {$pads eq {}} continue
        rect m1 [expr {[lindex $pads 0] - 0.145}] [expr {$yc - 0.115}] [expr {[lindex $pads end] + 0.145}] [expr {$yc + 0.115}]
        if {$left} {
            # jump the dummy's tie on m2
            via1 $strap $yc x
            via1 [lindex $pads 0] $yc x
            wire m2 0.26 $strap $yc [lindex $pads 0] $yc
        } else {
            rect m1 [expr {$strap - 0.15}] [expr {$yc - 0.115}] [lindex $pads 0] [expr {$yc + 0.115}]
        }
    }
    set at($name.g) [list $strap $y]

    # drain and source
    set offset [expr {min($finger_w / 4.0, 1.5)}]
    set half [expr {$finger_w < 2 ? 0.13 : 0.2}]
    set anchor [expr {$right && !$left ? $left + $nf : $left}]
    foreach term {d s} yb [list [expr {$y + $offset}] [expr {$y - $offset}]] {
        rect m2 [expr {$first - 0.16}] [expr {$yb - $half}] $end [expr {$yb + $half}]
        for {set k 0} {$k <= $fingers} {incr k} {
            set source [expr {($k - $anchor) % 2 == 0 || ($left && $k == 0) || ($right && $k == $fingers)}]
            if {$source == ($term eq "s")} {
                via1 [expr {$first + $k * $pitch}] $yb
            }
        }
        set at($name.$term) [list [expr {$end - 0.2}] $yb]
    }
    set at($name.ring) [list $x [expr {$nfet ? $y - $ring_h / 2.0 : $y + $ring_h / 2.0}]]
}

# Poly resistors of one drawn width: a row of upright bars in one guard ring.
# The end pads are kept in at(NAME.K.t) and at(NAME.K.b).
proc res {name w l x y {bars 1}} {
    global at
    set device sky130_fd_pr__res_high_po_[string map {. p} [format %.2f $w]]
    set params [sky130::${device}_defaults]
    dict set params l $l
    dict set params nx $bars
    place $name $device $params $x $y
    set end [expr {($l - 0.16) / 2.0 + 1.085}]
    for {set k 0} {$k < $bars} {incr k} {
        set xk [expr {$x + ($k - ($bars - 1) / 2.0) * ($w + 0.48)}]
        set at($name.$k.t) [list $xk [expr {$y + $end}]]
        set at($name.$k.b) [list $xk [expr {$y - $end}]]
    }
}

# The bars of an array joined in series by m1 between neighbouring pads. The
# ends, with a via1 each, are kept in at(NAME.a) (bar 0, side first) and at(NAME.b).
proc chain {name bars first} {
    global at
    set other [expr {$first eq "t" ? "b" : "t"}]
    set at($name.a) [xy $name.0.$first]
    for {set k 0} {$k < $bars - 1} {incr k} {
        set side [expr {$k % 2 ? $first : $other}]
        lassign [xy $name.$k.$side] x1 y1
        rect m1 $x1 [expr {$y1 - 0.5}] [x $name.[expr {$k + 1}].$side] [expr {$y1 + 0.5}]
    }
    set at($name.b) [xy $name.[expr {$bars - 1}].[expr {$bars % 2 ? $other : $first}]]
    via1 {*}[xy $name.a]
    via1 {*}[xy $name.b]
}

# A resistor split into n bars in series, for LVS, which sums their lengths.
# Every bar brings its own contact heads, so the drawn value is higher than the
# schematic's by about one um of length a split at w = 0.35 and 1.3 um at 5.73.
proc segment {l n} {
    return [grid [expr {double($l) / $n}]]
}

# A MIM capacitor: top plate on m4 over the cap, bottom plate on m3
proc mim {name w l x y} {
    set params [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
    dict set params w $w
    dict set params l $l
    place $name sky130_fd_pr__cap_mim_m3_1 $params $x $y
}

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
file mkdir build/layout
foreach cell {aurtide_rgc aurtide_aux aurtide_balun aurtide_core} {
    load $cell
    select top cell
    drc check
    drc catchup
    puts "DRC $cell [drc list count total]"
    foreach {why boxes} [drc listall why] { puts "  $why: [lrange $boxes 0 2]" }
    gds write build/layout/$cell.gds
}
quit -noprompt
