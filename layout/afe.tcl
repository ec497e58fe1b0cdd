units microns
snap internal
drc off
source layout/helpers.tcl

# LEAVES
# The leaves come from their own scripts' GDS, so the top holds them exactly
# as they were checked on their own.
set leaves {aurtide_rgc aurtide_aux aurtide_balun}
foreach cell $leaves {
    gds read build/layout/$cell.gds
}

# Pin positions in each leaf's own coordinates, from its labels
proc leaf_pins {cell names} {
    global pins
    load $cell
    select top cell
    foreach name $names {
        findlabel $name
        lassign [box values] x1 y1 x2 y2
        set pins($cell.$name) [list $x1 $y1]
    }
}
leaf_pins aurtide_rgc {iin out g vbb en}
leaf_pins aurtide_aux {in out vbc vbp}
leaf_pins aurtide_balun {in bp bn en hold holdb vbn}

# An instance at x y, and its pins from then on in the top's coordinates
proc put {cell x y} {
    global pins origin
    getcell $cell child 0 0 parent $x $y
    set origin($cell) [list $x $y]
    foreach key [array names pins $cell.*] {
        lassign $pins($key) px py
        set pins($key) [list [expr {$px + $x}] [expr {$py + $y}]]
    }
}

proc p {key} {
    global pins
    return $pins($key)
}

proc px {key} {
    return [lindex [p $key] 0]
}

proc py {key} {
    return [lindex [p $key] 1]
}

# FLOORPLAN
# The auxiliary amplifier sits left of the input stage, so that iin comes in
# at the left edge and rgc_out has the shortest way to the balun.
load aurtide_afe
set row0 12.0
put aurtide_aux 1.0 $row0
put aurtide_rgc 37.0 $row0
put aurtide_balun 81.0 $row0

# CORE ROW
# rgc_out and rgc_g cross the auxiliary amplifier on m5. iin stays on m4
# under the auxiliary amplifier's MIM cap.

# iin, onto the input stage's m3 riser at x 9.2
set iin_x [expr {[lindex $origin(aurtide_rgc) 0] + 9.2}]
stack {*}[p aurtide_aux.in] 1 4
rect via3 [expr {$iin_x - 0.16}] [expr {[py aurtide_aux.in] - 0.16}] [expr {$iin_x + 0.16}] [expr {[py aurtide_aux.in] + 0.16}]
rect m4 [expr {$iin_x - 0.25}] [expr {[py aurtide_aux.in] - 0.2}] [expr {$iin_x + 0.25}] [expr {[py aurtide_aux.in] + 0.2}]
wire m4 0.4 {*}[p aurtide_aux.in] $iin_x [py aurtide_aux.in]
wire m3 0.4 0.0 [py aurtide_aux.in] {*}[p aurtide_aux.in]

# rgc_g, onto the auxiliary amplifier's m4 output wire
set g_x [px aurtide_rgc.g]
set g_y [expr {[py aurtide_rgc.g] + 2.1}]
stack $g_x $g_y 1 5
set aux_out_x [expr {[lindex $origin(aurtide_aux) 0] + 13.0}]
set aux_out_y [expr {[lindex $origin(aurtide_aux) 1] + 11.505}]
via4 $aux_out_x $aux_out_y
wire m5 1.6 $aux_out_x $aux_out_y $aux_out_x [expr {$aux_out_y + 4.0}] $g_x [expr {$aux_out_y + 4.0}] $g_x $g_y

# rgc_out, from the bleed's m4 drain wire to the common-gate sources
set out_x [expr {[lindex $origin(aurtide_rgc) 0] + 11.5}]
set out_y [expr {[lindex $origin(aurtide_rgc) 1] + 7.5}]
via4 $out_x $out_y
stack {*}[p aurtide_balun.in] 2 5
wire m5 1.6 $out_x $out_y [px aurtide_balun.in] $out_y {*}[p aurtide_balun.in]

# vss rail across the row
foreach {x1 x2} {33.0 36.6 57.0 80.1} {
    rect m1 $x1 [expr {$row0 - 0.5}] $x2 [expr {$row0 + 0.4}]
}

# KIT CELLS
# The boundary buffers and the hold inverter sit in one short row under the
# balun, between two taps that tie their wells.
set kit_y 2.0
set kit_x 100.0
foreach {cell name width} {
    sky130_fd_sc_hd__tapvpwrvgnd_1 tap_left 0.46
    sky130_fd_sc_hd__buf_2 buf_en 1.84
    sky130_fd_sc_hd__buf_1 buf_span 1.38
    sky130_fd_sc_hd__inv_1 inv_hold 1.38
    sky130_fd_sc_hd__tapvpwrvgnd_1 tap_right 0.46
} {
    getcell $cell child 0 0 parent $kit_x $kit_y
    set kit($name) $kit_x
    set kit_x [expr {$kit_x + $width}]
}

# A kit cell's li pin, up to m2
proc li_pin {x y} {
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect m1 [expr {$x - 0.115}] [expr {$y - 0.145}] [expr {$x + 0.115}] [expr {$y + 0.145}]
    via1 $x $y
}

set pins(en.a) [list [expr {$kit(buf_en) + 0.23}] [expr {$kit_y + 1.19}]]
set pins(en.x) [list [expr {$kit(buf_en) + 1.145}] [expr {$kit_y + 1.87}]]
set pins(span.a) [list [expr {$kit(buf_span) + 0.23}] [expr {$kit_y + 1.19}]]
set pins(span.x) [list [expr {$kit(buf_span) + 1.14}] [expr {$kit_y + 1.87}]]
set pins(hold.a) [list [expr {$kit(inv_hold) + 0.445}] [expr {$kit_y + 1.19}]]
set pins(hold.y) [list [expr {$kit(inv_hold) + 0.905}] [expr {$kit_y + 1.53}]]
foreach key {en.a en.x span.a span.x hold.a hold.y} {
    li_pin {*}[p $key]
}

# kit row ground, to the core row's vss rail
set kit_vss_x 78.5
wire m1 0.48 $kit_vss_x [expr {$row0 - 0.2}] $kit_vss_x $kit_y 100.2 $kit_y

# en, span and half enter at the bottom edge under their kit cells
foreach {key name} {en.a en span.a span hold.a half} {
    wire m2 0.3 {*}[p $key] [px $key] 0.0
}

# hold and holdb, tapped from the balun's lines
set hold_x [expr {[lindex $origin(aurtide_balun) 0] + 25.5}]
set holdb_x [expr {[lindex $origin(aurtide_balun) 0] + 24.0}]
via2 $hold_x [py aurtide_balun.hold]
via2 $holdb_x [py aurtide_balun.holdb]
via2 [px hold.a] 0.8
stack {*}[p hold.y] 2 3
wire m3 0.3 [px hold.a] 0.8 $hold_x 0.8 $hold_x [py aurtide_balun.hold]
wire m3 0.3 {*}[p hold.y] [px hold.y] 4.6 $holdb_x 4.6 $holdb_x [py aurtide_balun.holdb]

# en_int, on an m4 channel under the core row
set en_y 6.5
stack {*}[p en.x] 2 4
wire m4 0.3 {*}[p en.x] [px en.x] $en_y
stack {*}[p aurtide_rgc.en] 2 4
set en_right [expr {[px aurtide_balun.en] + 3.0}]
wire m4 0.3 {*}[p aurtide_rgc.en] [px aurtide_rgc.en] $en_y $en_right $en_y
stack $en_right [py aurtide_balun.en] 2 5
stack $en_right $en_y 4 5
wire m5 1.6 $en_right $en_y $en_right [py aurtide_balun.en]
wire m2 0.4 {*}[p aurtide_balun.en] $en_right [py aurtide_balun.en]

pin iin m3 0.0 [py aurtide_aux.in]
pin en m2 [px en.a] 0.0
pin span m2 [px span.a] 0.0
pin half m2 [px hold.a] 0.0
pin vss m1 60.0 [expr {$row0 - 0.05}]

# OUTPUT
write_cells {aurtide_afe}
quit -noprompt
