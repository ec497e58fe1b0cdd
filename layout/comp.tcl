units microns
snap internal
drc off
source layout/helpers.tcl

# FLOORPLAN
set res_x 4.5
set res_y 18.2
set cap_x [expr {$res_x - 0.7}]
set centre 31.5
set logic 62.5
set edge [expr {$logic + 13.6}]
set top 36.7

# rows of the core
set y0 3.0
set y1 12.8
set y2 22.0
set y3 31.7

# line pairs of the core: lower track, upper track
set clk_low 1.3
set tail_y 6.3
set gate_lines {7.3 9.3}
set drain_lines {16.4 18.4}
set out_lines {25.6 28.1}
set hop_y 29.1
set clk_high 34.7

# rows and tracks of the logic
set logic_n 7.2
set logic_p 16.6
set strap [expr {$logic_p + 3.0}]
set track_1 10.3
set track_2 11.3
set track_3 12.3
set input_y 13.6

# CORE HALF
# The p side of the core is drawn once, left of an axis at x = 0, and placed
# twice: as drawn, and mirrored, where each device and wire takes the place of
# its n-side partner. The line pairs that the two halves share swap tracks at
# the axis, so every p-side net sees exactly what its n-side partner sees.
# Drawn here as XM0A, XM1A, XM2A, XM3A, XM4A, XM5A, XM6A, XM7 and XM9, the
# mirrored copy is XM0B, XM2B, XM1B, XM4B, XM3B, XM6B, XM5B, XM8 and XM10.
# Each matched pair is thus interleaved p, n, p, n across the two halves.
load aurtide_comp_half
set lower [lindex $gate_lines 0]
set upper [lindex $gate_lines 1]

# Dummy fingers go at both ends of a half or at neither: Magic gives a half
# with one dummy its shared diffusion on one side, which the mirrored copy
# does not repeat. The latch nfets have none, since theirs would sit on dp
# and dn and add to the decision time.
mos XM0A nfet_01v8 6 0.15 2 -2.74 $y0
mos XM1A nfet_01v8 8 1.5 2 -12.47 $y1 both
mos XM2A nfet_01v8 8 1.5 2 -4.31 $y1
mos XM3A nfet_01v8 8 0.25 2 -7.65 $y2
mos XM4A nfet_01v8 8 0.25 2 -3.06 $y2
mos XM9 pfet_01v8 2 0.15 1 -14.49 $y3
mos XM7 pfet_01v8 2 0.15 1 -11.22 $y3
mos XM5A pfet_01v8 4 0.15 2 -7.23 $y3 both
mos XM6A pfet_01v8 4 0.15 2 -3.0 $y3
rect nwell -16.1 [expr {$y3 - 2.095}] 0 [expr {$y3 + 2.095}]

# vss
wire m1 0.26 {*}[xy XM0A.ring] [x XM0A.ring] 0
via1 {*}[xy XM0A.s]
wire m1 0.26 {*}[xy XM0A.s] [x XM0A.s] 0
foreach device {XM2A XM4A} {
    rect m1 -18.05 [expr {[y $device.ring] - 0.115}] [expr {[x $device.ring] + 1.3}] [expr {[y $device.ring] + 0.115}]
}
wire m1 0.3 -17.9 [y XM4A.ring] -17.9 0

# vdd
set row_top [expr {$y3 + 1.83}]
rect m1 -16.0 [expr {$row_top - 0.115}] 0 [expr {$row_top + 0.115}]
foreach device {XM5A XM6A} {
    via1 {*}[xy $device.s]
    wire m1 0.26 {*}[xy $device.s] [x $device.s] $row_top
}
foreach device {XM9 XM7} {
    via1 {*}[xy $device.d]
    wire m1 0.26 {*}[xy $device.d] [x $device.d] $row_top
}
foreach device {XM9 XM7 XM5A XM6A} {
    via1 [x $device.ring] $row_top x
    wire m2 0.3 [x $device.ring] $row_top [x $device.ring] $top
}

# tail
foreach terminal {XM1A.s XM2A.s} {
    wire m2 0.3 {*}[xy $terminal] [x $terminal] $tail_y
    via2 [x $terminal] $tail_y
}
wire m2 0.3 {*}[xy XM0A.d] [x XM0A.d] $tail_y

# gates of the input pair: XM1A on the upper line, XM2A on the lower
foreach {device line_y} [list XM1A $upper XM2A $lower] {
    set strap_y [expr {$y1 - 2.275}]
    via1 [x $device.g] $strap_y x
    wire m2 0.3 [x $device.g] $strap_y [x $device.g] $line_y
    via2 [x $device.g] $line_y
}

# dp on the upper drain line, dn on the lower
lassign $drain_lines lower upper
foreach {terminal line_y} [list XM1A.d $upper XM2A.d $lower XM3A.s $upper XM4A.s $lower XM9.s $upper] {
    wire m2 0.3 {*}[xy $terminal] [x $terminal] $line_y
    via2 [x $terminal] $line_y
}

# on on the lower output line, op on the upper
# The pfet drains leave on m3 past their source bar, then cross to m2 before
# the lines, so that both reach their line alike.
lassign $out_lines on op
foreach {device drain gate} {XM3A on op XM4A op on} {
    wire m2 0.3 {*}[xy $device.d] [x $device.d] [set $drain]
    via2 [x $device.d] [set $drain]
    set strap_y [expr {$y2 + 2.275}]
    via1 [x $device.g] $strap_y x
    wire m2 0.3 [x $device.g] $strap_y [x $device.g] [set $gate]
    via2 [x $device.g] [set $gate]
}
foreach {device drain gate} {XM5A on op XM6A op on} {
    set drop_x [expr {[x $device.d] - 0.8}]
    via2 $drop_x [y $device.d]
    wire m3 0.4 $drop_x [y $device.d] $drop_x $hop_y
    via2 $drop_x $hop_y
    wire m2 0.3 $drop_x $hop_y $drop_x [set $drain]
    via2 $drop_x [set $drain]
    set strap_y [expr {$y3 - 1.32}]
    via1 [x $device.g] $strap_y x
    wire m2 0.3 [x $device.g] $strap_y [x $device.g] [set $gate]
    via2 [x $device.g] [set $gate]
}
wire m2 0.3 {*}[xy XM7.s] [x XM7.s] $on
via2 [x XM7.s] $on

# clk
foreach device {XM9 XM7} {
    set strap_y [expr {$y3 + 1.16}]
    via1 [x $device.g] $strap_y
    wire m2 0.3 [x $device.g] $strap_y [x $device.g] $clk_high
    via2 [x $device.g] $clk_high
}
set strap_y [expr {$y0 - 1.115}]
via1 [x XM0A.g] $strap_y
wire m2 0.3 [x XM0A.g] $strap_y [x XM0A.g] $clk_low
via2 [x XM0A.g] $clk_low

# COMPARATOR
load aurtide_comp
getcell aurtide_comp_half child 0 0 parent $centre 0
getcell aurtide_comp_half child 0 0 parent $centre 0 h

rect m1 -0.5 -0.5 $edge 0.4
rect m2 -0.5 [expr {$top - 0.4}] $edge [expr {$top + 0.4}]

# lines shared by the halves
set left [expr {$centre - 17.35}]
set right [expr {$centre + 17.35}]
wire m3 0.5 [expr {$centre - 8.3}] $tail_y [expr {$centre + 8.3}] $tail_y
twist $centre {*}$drain_lines [expr {$centre - 13.7}] [expr {$centre + 13.7}] 0.5
set p_x [expr {$res_x + 6.0}]
set n_x [expr {$res_x + 5.2}]
wire m3 0.5 $p_x [lindex $gate_lines 1] $left [lindex $gate_lines 1]
wire m3 0.5 $n_x [lindex $gate_lines 0] $left [lindex $gate_lines 0]
twist $centre {*}$gate_lines $left $right 0.5
twist $centre {*}$out_lines [expr {$centre - 11.5}] [expr {$centre + 11.5}] 0.5

# The gate lines run on left to the filter and the output lines right to the
# logic. Each pair is drawn on as far past the other side of the core, where
# it stops, so that both sides cross the same clock and precharge wiring.
foreach line_y $gate_lines {
    wire m3 0.5 $right $line_y [expr {$centre + 19.5}] $line_y
}
foreach line_y $out_lines {
    wire m3 0.5 [expr {$centre - 19.5}] $line_y [expr {$centre - 11.5}] $line_y
}

# KICKBACK FILTER
# Four bars in one ring: dummy, XRFP, XRFN, dummy. The caps sit over the bars
# on one shared bottom plate.
res XRF 1.41 30 $res_x $res_y 4
mim XCFN 7 7 $cap_x 5.4
mim XCFP 7 7 $cap_x 14.7
rect m3 [expr {$cap_x - 3.7}] 9.0 [expr {$cap_x + 5.16}] 11.1

foreach k {0 3} {
    lassign [xy XRF.$k.b] xb yb
    rect m1 [expr {$xb - 0.4}] 0 [expr {$xb + 0.4}] $yb
}
via1 {*}[xy XRF.0.t]
via1 [x XRF.0.b] 2.2
wire m2 0.3 {*}[xy XRF.0.t] [x XRF.0.b] 2.2
via2 [x XRF.0.b] 10.05
via1 {*}[xy XRF.3.t]
via1 [x XRF.3.b] 3.0
wire m2 0.3 {*}[xy XRF.3.t] [x XRF.3.b] 3.0

# filtered_p: lower end of XRFP, lead of XCFP, upper gate line
via1 [x XRF.1.b] 1.5
wire m2 0.26 [x XRF.1.b] 1.5 $p_x 1.5 $p_x 10.45
via2 $p_x [lindex $gate_lines 1]
via2 $p_x 10.45
via3 $p_x 10.45
wire m4 0.4 [expr {$res_x + 1.5}] 11.5 [expr {$res_x + 1.5}] 10.45 $p_x 10.45

# filtered_n: lower end of XRFN, lead of XCFN, lower gate line
via1 [x XRF.2.b] 2.2
wire m2 0.26 [x XRF.2.b] 2.2 $n_x 2.2 $n_x 9.65
via2 $n_x [lindex $gate_lines 0]
via2 $n_x 9.65
via3 $n_x 9.65
wire m4 0.4 [expr {$res_x + 1.5}] 8.6 [expr {$res_x + 1.5}] 9.65 $n_x 9.65

# inputs
foreach k {1 2} yp {34.705 33.705} {
    via1 [x XRF.$k.t] $yp
    via2 [x XRF.$k.t] $yp
    wire m3 0.4 [x XRF.$k.t] $yp -0.3 $yp
}

# OUTPUT LOGIC
# Mirrored about x = logic as the core is about its axis: the op chain and
# NAND B to the left, the on chain and NAND A to the right. q and qb cross
# the axis on tracks 2 and 3.
set devices(1) {XM19 XM20 XM23 XM24 XM11 XM14 XM12 XM13}
set devices(-1) {XM21 XM22 XM25 XM26 XM15 XM18 XM16 XM17}
set widths {1.26 1.26 2.52 1.26 3 3 3 3}
foreach side {1 -1} {
    set inner [expr {$side > 0 ? "left" : "right"}]
    set outer [expr {$side > 0 ? "right" : "left"}]
    foreach {pfet nfet} $devices($side) {pfet_w nfet_w} $widths offset {1.5 4.5 7.5 10.5} {
        set xc [expr {$logic + $side * $offset}]
        mos1 $pfet pfet_01v8 $pfet_w 0.15 $xc $logic_p
        mos1 $nfet nfet_01v8 $nfet_w 0.15 $xc $logic_n
        wire m2 0.3 {*}[xy $nfet.g] {*}[xy $pfet.g]
        wire m1 0.26 {*}[xy $nfet.ring] [x $nfet.ring] 0
        via1 {*}[xy $pfet.ring] x
        wire m2 0.3 {*}[xy $pfet.ring] [x $pfet.ring] $strap
    }
    lassign $devices($side) p1 n1 p2 n2 p3 n3 p4 n4

    # supplies
    foreach terminal [list $n1.$inner $n2.$inner $n3.$inner] {
        wire m1 0.26 {*}[xy $terminal] [x $terminal] 0
    }
    foreach terminal [list $p1.$inner $p2.$inner $p3.$inner $p4.$outer] {
        wire m2 0.3 {*}[xy $terminal] [x $terminal] $strap
    }

    # inverter outputs to the next gate
    foreach {pfet nfet next} [list $p1 $n1 $n2 $p2 $n2 $n3] {
        wire m2 0.3 {*}[xy $nfet.$outer] {*}[xy $pfet.$outer]
        via2 [x $nfet.$outer] $track_1
        via2 [x $next.g] $track_1
        wire m3 0.4 [x $nfet.$outer] $track_1 [x $next.g] $track_1
    }

    # NAND: facing columns linked, output on track 2, the other side's on 3
    foreach {left right} [list $p3 $p4 $n3 $n4] {
        if {$side < 0} {lassign [list $right $left] left right}
        set yl [y $left.right]
        rect m1 [x $left.right] [expr {$yl - 0.115}] [x $right.left] [expr {$yl + 0.115}]
        rect m2 [x $left.right] [expr {$yl - 0.13}] [x $right.left] [expr {$yl + 0.13}]
    }
    set link_x [expr {$logic + $side * 9.0}]
    wire m2 0.3 $link_x $logic_p $link_x $track_2
    via2 $link_x $track_2
    wire m2 0.3 {*}[xy $n4.$outer] [x $n4.$outer] $track_2
    via2 [x $n4.$outer] $track_2
    via2 [x $n4.g] $track_3
}
twist $logic $track_2 $track_3 [expr {$logic - 11.64}] [expr {$logic + 11.64}] 0.4
wire m3 0.4 [expr {$logic + 11.64}] $track_2 [expr {$edge - 0.2}] $track_2
rect m2 [expr {$logic - 11.9}] [expr {$strap - 0.2}] $edge [expr {$strap + 0.2}]
wire m2 0.4 [expr {$edge - 0.4}] $strap [expr {$edge - 0.4}] $top
rect nwell [expr {$logic - 11.7}] [expr {$logic_p - 2.6}] [expr {$logic + 11.7}] [expr {$logic_p + 2.6}]

# on and op run on from the core and drop onto the first inverters' gates
# Right of the axis op runs on the lower track and turns down first, so it
# is drawn on past its turn, and past the left end of the core where it runs
# on the upper track, to the length of the on line.
lassign $out_lines lower upper
wire m3 0.5 [expr {$centre + 11.5}] $lower [expr {$logic - 1.5}] $lower [expr {$logic - 1.5}] $input_y
wire m3 0.5 [expr {$centre + 11.5}] $upper [expr {$logic + 1.5}] $upper [expr {$logic + 1.5}] $input_y
wire m3 0.5 [expr {$logic - 1.5}] $lower [expr {$logic + 0.7}] $lower
wire m3 0.5 [expr {$centre - 22.6}] $upper [expr {$centre - 19.5}] $upper
via2 [expr {$logic - 1.5}] $input_y
via2 [expr {$logic + 1.5}] $input_y

# CLOCK
# The pin is on the lower line, which runs under the logic to the tail
# switches. The upper line over the pfet row covers the core alone and meets
# the lower one at both ends, so that on and op see the same clock wiring.
wire m3 0.4 [expr {$centre - 18.6}] $clk_low [expr {$edge - 0.2}] $clk_low
wire m3 0.4 [expr {$centre - 18.6}] $clk_high [expr {$centre + 18.6}] $clk_high
foreach side {-1 1} {
    set clk_x [expr {$centre + $side * 18.6}]
    via3 $clk_x $clk_low
    via3 $clk_x $clk_high
    wire m4 0.4 $clk_x $clk_low $clk_x $clk_high
}

# PINS
pin inp m3 -0.3 34.705
pin inn m3 -0.3 33.705
pin clk m3 [expr {$edge - 0.2}] $clk_low
pin q m3 [expr {$edge - 0.2}] $track_2
pin vdd m2 10 $top
pin vss m1 10 -0.05

# OUTPUT
write_cells {aurtide_comp}
quit -noprompt
