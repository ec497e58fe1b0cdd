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

proc via1 {x y} {
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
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

# A wire of the given width along a list of points, turning at right angles
proc wire {layer width args} {
    set half [expr {$width / 2.0}]
    foreach {x1 y1} [lrange $args 0 end-2] {x2 y2} [lrange $args 2 end] {
        if {$x2 eq ""} break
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

# A MOS of total width w in nf fingers. The gate contacts are joined on m1 into a
# strap left of the guard ring. Drains (odd columns) and sources (even columns)
# are joined by m2 bars that run out to the right. The ring is tied on m1 at the
# bottom for an nfet and at the top for a pfet.
proc mos {name device w l nf x y} {
    global at
    set params [sky130::sky130_fd_pr__${device}_defaults]
    dict set params w [expr {double($w) / $nf}]
    dict set params l $l
    dict set params nf $nf
    set nfet [string match nfet* $device]
    dict set params [expr {$nfet ? "viagb" : "viagt"}] 100
    lassign [place $name sky130_fd_pr__$device $params $x $y] ring_w ring_h

    # The generator's pitch and contact offsets, from the guard ring it drew
    set pitch [expr {($ring_w - 1.14) / $nf}]
    set first [expr {$x - $nf * $pitch / 2.0}]
    set gate_y [expr {$ring_h / 2.0 - 0.51}]
    set left [expr {$x - $ring_w / 2.0 - 0.45}]
    set right [expr {$x + $ring_w / 2.0 + 0.45}]
    set alternate [expr {$nf > 1 && $l < 0.26}]

    # gate
    foreach side {1 -1} {
        set yc [expr {$y + $side * $gate_y}]
        set last $left
        for {set j 0} {$j < $nf} {incr j} {
            if {$alternate && ($j % 2 == 0) != ($side < 0)} continue
            set last [expr {$first + ($j + 0.5) * $pitch + 0.145}]
        }
        rect m1 [expr {$left - 0.15}] [expr {$yc - 0.115}] $last [expr {$yc + 0.115}]
    }
    rect m1 [expr {$left - 0.15}] [expr {$y - $gate_y}] [expr {$left + 0.15}] [expr {$y + $gate_y}]
    set at($name.g) [list $left $y]

    # drain and source
    set finger_w [expr {double($w) / $nf}]
    set offset [expr {min($finger_w / 4.0, 1.5)}]
    set half [expr {$finger_w < 2 ? 0.13 : 0.2}]
    foreach term {d s} yb [list [expr {$y + $offset}] [expr {$y - $offset}]] column {1 0} {
        rect m2 [expr {$first - 0.16}] [expr {$yb - $half}] $right [expr {$yb + $half}]
        for {set k $column} {$k <= $nf} {incr k 2} {
            via1 [expr {$first + $k * $pitch}] $yb
        }
        set at($name.$term) [list [expr {$right - 0.2}] $yb]
    }
    set at($name.ring) [list $x [expr {$nfet ? $y - $ring_h / 2.0 : $y + $ring_h / 2.0}]]
    set at($name.box) [list [expr {$x - $ring_w / 2.0}] [expr {$y - $ring_h / 2.0}] \
        [expr {$x + $ring_w / 2.0}] [expr {$y + $ring_h / 2.0}]]
}

# A high-resistance poly resistor of a drawn width, upright, with a via1 on each end pad
proc res {name w l x y} {
    global at
    set device sky130_fd_pr__res_high_po_[string map {. p} [format %.2f $w]]
    set params [sky130::${device}_defaults]
    dict set params l $l
    lassign [place $name $device $params $x $y] ring_w ring_h
    set end [expr {($l - 0.16) / 2.0 + 1.085}]
    foreach term {t b} side {1 -1} {
        set at($name.$term) [list $x [expr {$y + $side * $end}]]
        via1 $x [expr {$y + $side * $end}]
    }
    set at($name.box) [list [expr {$x - $ring_w / 2.0}] [expr {$y - $ring_h / 2.0}] \
        [expr {$x + $ring_w / 2.0}] [expr {$y + $ring_h / 2.0}]]
}

# A MIM capacitor: top plate on m4 over the cap, bottom plate on m3
proc mim {name w l x y} {
    global at
    set params [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
    dict set params w $w
    dict set params l $l
    lassign [place $name sky130_fd_pr__cap_mim_m3_1 $params $x $y] outer_w outer_h
    set at($name.box) [list [expr {$x - $outer_w / 2.0}] [expr {$y - $outer_h / 2.0}] \
        [expr {$x + $outer_w / 2.0}] [expr {$y + $outer_h / 2.0}]]
}

proc xy {name} {
    global at
    return $at($name)
}

# INPUT STAGE
load aurtide_rgc
rect m1 -0.5 -0.5 20 0.4
rect m2 -0.5 41.1 20 41.9

mos XMF nfet_01v8 20 0.15 4 3.0 3.685
mos XM1 nfet_01v8_lvt 30 0.15 6 10.5 3.685
mos XMC pfet_01v8 10 0.15 2 17.5 3.685
res XRS 5.73 27.6 3.5 24.245
res XRD 5.73 26.7 11.5 23.795

# vss
lassign [xy XMF.s] x y
via1 $x $y
wire m1 0.26 $x $y $x 0

# out
via2 11.5 [lindex [xy XM1.d] 1]
via2 {*}[xy XRD.b]
wire m3 0.4 11.5 [lindex [xy XM1.d] 1] {*}[xy XRD.b]

# iin
wire m2 0.4 {*}[xy XM1.s] {*}[xy XMC.s]
set iin_x 9.2
via2 $iin_x [lindex [xy XM1.s] 1]
via2 {*}[xy XRS.b]
wire m3 0.4 $iin_x [lindex [xy XM1.s] 1] $iin_x [lindex [xy XRS.b] 1] {*}[xy XRS.b]

# foot
set foot_x 2.0
via2 $foot_x [lindex [xy XMF.d] 1]
via2 {*}[xy XRS.t]
wire m3 0.4 $foot_x [lindex [xy XMF.d] 1] $foot_x [lindex [xy XRS.t] 1] {*}[xy XRS.t]

# en
foreach device {XMF XMC} {
    lassign [xy $device.g] x y
    via1 $x 1.2
    wire m2 0.3 $x 1.2 $x 0
}
wire m2 0.3 [lindex [xy XMF.g] 0] 0 [lindex [xy XMC.g] 0] 0

# vdd
set vdd_x 18.3
via2 $vdd_x [lindex [xy XMC.d] 1]
via1 $vdd_x [lindex [xy XMC.ring] 1]
via2 $vdd_x [lindex [xy XMC.ring] 1]
via2 $vdd_x 41.5
wire m3 0.4 $vdd_x [lindex [xy XMC.d] 1] $vdd_x 41.5
wire m2 0.4 {*}[xy XRD.t] [lindex [xy XRD.t] 0] 41.5

pin iin m2 14.5 [lindex [xy XM1.s] 1]
pin out m3 11.5 7.0
pin g m1 {*}[xy XM1.g]
pin en m2 8.0 0
pin vdd m2 10 41.5
pin vss m1 10 -0.05

# CASCODE AUXILIARY AMPLIFIER
load aurtide_aux
rect m1 -0.5 -0.5 27 0.4
rect m2 -0.5 31.5 27 32.3

mos XM2 nfet_01v8 80 0.15 16 6.0 3.685
mos XM3 nfet_01v8 80 0.15 16 6.0 10.255
res XRB 2.85 11.26 6.0 22.475
mim XCC 12 12 19.5 11.5

# vss
lassign [xy XM2.s] x y
via1 $x $y
wire m1 0.26 $x $y $x 0
wire m3 0.8 19.5 11.5 19.5 0
via2 19.5 0
via1 19.5 0

# mid
wire m2 0.4 {*}[xy XM2.d] [lindex [xy XM2.d] 0] [lindex [xy XM3.s] 1]

# out
wire m2 0.4 6.0 [lindex [xy XM3.d] 1] {*}[xy XRB.b]
wire m2 0.4 {*}[xy XM3.d] 12.0 [lindex [xy XM3.d] 1]
via2 11.8 [lindex [xy XM3.d] 1]
via3 11.8 [lindex [xy XM3.d] 1]
wire m4 0.6 11.8 [lindex [xy XM3.d] 1] 15.0 [lindex [xy XM3.d] 1]

# vdd
wire m2 0.4 {*}[xy XRB.t] [lindex [xy XRB.t] 0] 31.9

pin in m1 {*}[xy XM2.g]
pin vbc m1 {*}[xy XM3.g]
pin out m2 6.0 13.5
pin vdd m2 10 31.9
pin vss m1 10 -0.05

# FLOORPLAN
load aurtide_core
box values 0 0 0 0
getcell aurtide_rgc
box values 25 0 25 0
getcell aurtide_aux

# OUTPUT
file mkdir build/layout
foreach cell {aurtide_rgc aurtide_aux aurtide_core} {
    load $cell
    select top cell
    drc check
    drc catchup
    puts "DRC $cell [drc list count total]"
    foreach {why boxes} [drc listall why] { puts "  $why: [lrange $boxes 0 2]" }
    gds write build/layout/$cell.gds
}
quit -noprompt
