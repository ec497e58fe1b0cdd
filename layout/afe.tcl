units microns
snap internal
drc off
source layout/helpers.tcl

# LEAVES
# The leaves come from their own scripts' GDS, so the top holds them exactly
# as they were checked on their own.
foreach cell {aurtide_rgc aurtide_aux aurtide_balun aurtide_dac aurtide_bias aurtide_buffer aurtide_comp} {
    gds read build/layout/$cell.gds
}

# Pin positions in each leaf's own coordinates, from its labels
proc leaf_pins {cell names} {
    global pins
    load $cell
    select top cell
    foreach name $names {
        findlabel $name
        lassign [box values] x1 y1
        set pins($cell.$name) [list $x1 $y1]
    }
}
leaf_pins aurtide_rgc {iin g vbb en}
leaf_pins aurtide_aux {in vbc vbp}
leaf_pins aurtide_balun {in bp bn en hold holdb vbn}
leaf_pins aurtide_dac {code4 code3 code2 code1 code0 half vbd dacp dacn}
leaf_pins aurtide_bias {ibias hold en span vbf vbc vbp vbb vbd}
leaf_pins aurtide_buffer {bp bn vbf outp outn}
leaf_pins aurtide_comp {inp inn clk q}
load aurtide_comp
select top cell
set comp_width [lindex [box values] 2]

# An instance with its own origin at x y, and its pins from then on in the
# top's coordinates
proc put {cell x y} {
    global pins origin
    getcell $cell child 0 0 parent $x $y
    set origin($cell) [list $x $y]
    foreach key [array names pins $cell.*] {
        lassign $pins($key) px py
        set pins($key) [list [expr {$px + $x}] [expr {$py + $y}]]
    }
}

# A point in a leaf's own coordinates, in the top's
proc at {cell x y} {
    global origin
    lassign $origin($cell) ox oy
    return [list [expr {$ox + $x}] [expr {$oy + $y}]]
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

# A kit cell's li pin, up to m2
proc li_pin {x y} {
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect m1 [expr {$x - 0.115}] [expr {$y - 0.145}] [expr {$x + 0.115}] [expr {$y + 0.145}]
    via1 $x $y
}

# A row of kit cells from x y, each kept in kit(NAME) by its left edge
proc kit_row {x y cells} {
    global kit
    foreach {cell name width} $cells {
        getcell $cell child 0 0 parent $x $y
        set kit($name) $x
        set x [expr {$x + $width}]
    }
    return $x
}

# FLOORPLAN
# The core row is in the middle: the auxiliary amplifier left of the input
# stage, so that iin comes in at the left edge, and the balun at the right.
# The DAC, the buffer and the comparator sit in a row under the balun, so that
# bp and bn run down over the balun's loads rather than over its 2 pF cap to
# rgc_out. The bias block sits over the input stage. Control lines and ibias
# run in a channel between the two lower rows and up the left edge.
load aurtide_afe
set row_a 4.0
set row0 52.0
set row_c 110.5
put aurtide_dac 48.15 $row_a
put aurtide_buffer 124.0 $row_a
put aurtide_comp 165.5 [expr {$row_a + 0.45}]
put aurtide_aux 5.0 $row0
put aurtide_rgc 41.0 $row0
put aurtide_balun 85.0 $row0
put aurtide_bias 5.4 $row_c
set comp_right [expr {165.5 + $comp_width}]
set q_left [expr {$comp_right + 0.5}]
set right [expr {max(246.0, $q_left + 6.0)}]

# KIT CELLS
# The boundary buffers and the hold inverter sit left of the DAC, the q
# buffer right of the comparator, each between taps that tie the wells. A
# tap also parts buf_1 and inv_1, whose implants are too close abutted.
set kit_y $row_a
kit_row 20.0 $kit_y {
    sky130_fd_sc_hd__tapvpwrvgnd_1 tap_left 0.46
    sky130_fd_sc_hd__buf_2 buf_en 1.84
    sky130_fd_sc_hd__buf_1 buf_span 1.38
    sky130_fd_sc_hd__tapvpwrvgnd_1 tap_middle 0.46
    sky130_fd_sc_hd__inv_1 inv_hold 1.38
    sky130_fd_sc_hd__tapvpwrvgnd_1 tap_right 0.46
}
set q_y [expr {[py aurtide_comp.q] - 1.19}]
set q_end [kit_row $q_left $q_y {
    sky130_fd_sc_hd__tapvpwrvgnd_1 tap_q 0.46
    sky130_fd_sc_hd__buf_1 buf_q 1.38
}]

set pins(en.a) [list [expr {$kit(buf_en) + 0.23}] [expr {$kit_y + 1.19}]]
set pins(en.x) [list [expr {$kit(buf_en) + 1.145}] [expr {$kit_y + 1.87}]]
set pins(span.a) [list [expr {$kit(buf_span) + 0.23}] [expr {$kit_y + 1.19}]]
set pins(span.x) [list [expr {$kit(buf_span) + 1.14}] [expr {$kit_y + 1.87}]]
set pins(hold.a) [list [expr {$kit(inv_hold) + 0.445}] [expr {$kit_y + 1.19}]]
set pins(hold.y) [list [expr {$kit(inv_hold) + 0.905}] [expr {$kit_y + 1.53}]]
set pins(q.a) [list [expr {$kit(buf_q) + 0.23}] [expr {$q_y + 1.19}]]
set pins(q.x) [list [expr {$kit(buf_q) + 1.14}] [expr {$q_y + 1.87}]]
foreach key {en.a en.x span.a span.x hold.a hold.y q.a q.x} {
    li_pin {*}[p $key]
}

# CONTROL LINES
# One m4 line a net up the left edge and along the channel. The outermost
# line turns off lowest in the channel and highest at the bias block, so that
# no two cross.
set lines {span span_int 1.0 41.5 en en_int 1.8 42.3 hold half 2.6 43.1 ibias ibias 3.4 43.9}
foreach {pin net x y} $lines {
    set line_x($net) $x
    set bus_y($net) $y
    set bias_y [py aurtide_bias.$pin]
    wire m4 0.3 $x $y $x $bias_y [px aurtide_bias.$pin] $bias_y
    stack {*}[p aurtide_bias.$pin] 2 4
}
set bus_y(half_b) 44.7
set en_riser [at aurtide_balun 62.5 1.2]
set hold_x [lindex [at aurtide_balun 25.5 0] 0]
set holdb_x [lindex [at aurtide_balun 24.0 0] 0]
set vbn_x [px aurtide_balun.vbn]
set holdb_riser [expr {[px hold.y] + 0.95}]
wire m4 0.3 $line_x(span_int) $bus_y(span_int) [px span.x] $bus_y(span_int)
wire m4 0.3 $line_x(en_int) $bus_y(en_int) [lindex $en_riser 0] $bus_y(en_int)
wire m4 0.3 $line_x(half) $bus_y(half) $hold_x $bus_y(half)
wire m4 0.3 $line_x(ibias) $bus_y(ibias) $vbn_x $bus_y(ibias)
wire m4 0.3 $holdb_riser $bus_y(half_b) $holdb_x $bus_y(half_b)

# en, span, ibias and the trim code enter at the bottom edge, half at the left
foreach {key name} {en.a en span.a span} {
    wire m2 0.3 {*}[p $key] [px $key] 0.0
    pin $name m2 [px $key] 0.0
}
set ibias_x 29.4
via3 $ibias_x $bus_y(ibias)
wire m3 0.3 $ibias_x $bus_y(ibias) $ibias_x 0.0
pin ibias m3 $ibias_x 0.0
set half_y 100.0
stack $line_x(half) $half_y 2 4
wire m2 0.3 0.0 $half_y $line_x(half) $half_y
pin half m2 0.0 $half_y
foreach name {code4 code3 code2 code1 code0} x {42.8 43.6 44.4 45.2 46.0} {
    wire m2 0.3 {*}[p aurtide_dac.$name] $x [py aurtide_dac.$name] $x 0.0
    pin $name m2 $x 0.0
}

# en_int from its buffer, to the input stage's en and the balun's en riser
via2 {*}[p en.x]
wire m3 0.3 {*}[p en.x] [px en.x] $bus_y(en_int)
via3 [px en.x] $bus_y(en_int)
stack {*}[p aurtide_rgc.en] 2 3
wire m3 0.3 {*}[p aurtide_rgc.en] [px aurtide_rgc.en] $bus_y(en_int)
via3 [px aurtide_rgc.en] $bus_y(en_int)
via3 [lindex $en_riser 0] $bus_y(en_int)
wire m3 0.4 [lindex $en_riser 0] $bus_y(en_int) {*}$en_riser

# span_int
via2 {*}[p span.x]
wire m3 0.3 {*}[p span.x] [px span.x] $bus_y(span_int)
via3 [px span.x] $bus_y(span_int)

# half to the hold inverter, the balun's hold line and the DAC
wire m2 0.3 {*}[p hold.a] [px hold.a] $bus_y(half)
stack [px hold.a] $bus_y(half) 2 4
via3 $hold_x $bus_y(half)
via2 $hold_x [py aurtide_balun.hold]
wire m3 0.3 $hold_x $bus_y(half) $hold_x [py aurtide_balun.hold]
set dac_half_x 30.6
via2 {*}[p aurtide_dac.half]
wire m3 0.3 {*}[p aurtide_dac.half] $dac_half_x [py aurtide_dac.half] $dac_half_x $bus_y(half)
via3 $dac_half_x $bus_y(half)

# half_b to the balun's holdb line
via2 {*}[p hold.y]
wire m3 0.3 {*}[p hold.y] $holdb_riser [py hold.y] $holdb_riser $bus_y(half_b)
via3 $holdb_riser $bus_y(half_b)
via3 $holdb_x $bus_y(half_b)
wire m3 0.3 $holdb_x $bus_y(half_b) $holdb_x [py aurtide_balun.holdb]
via2 $holdb_x [py aurtide_balun.holdb]

# ibias to the balun's replica sink
via4 $vbn_x $bus_y(ibias)
stack {*}[p aurtide_balun.vbn] 2 5
wire m5 1.6 $vbn_x $bus_y(ibias) {*}[p aurtide_balun.vbn]

# CORE ROW
# iin, onto the input stage's m3 riser at x 9.2, and out at the left edge
set iin_x [lindex [at aurtide_rgc 9.2 0] 0]
set iin_y [py aurtide_aux.in]
stack {*}[p aurtide_aux.in] 1 4
rect via3 [expr {$iin_x - 0.16}] [expr {$iin_y - 0.16}] [expr {$iin_x + 0.16}] [expr {$iin_y + 0.16}]
rect m4 [expr {$iin_x - 0.25}] [expr {$iin_y - 0.2}] [expr {$iin_x + 0.25}] [expr {$iin_y + 0.2}]
wire m4 0.4 {*}[p aurtide_aux.in] $iin_x $iin_y
wire m3 0.4 0.0 $iin_y {*}[p aurtide_aux.in]
pin iin m3 0.0 $iin_y

# rgc_g, on m4 from the auxiliary amplifier's output wire, under its cap
set g_y [expr {[py aurtide_rgc.g] + 2.1}]
stack [px aurtide_rgc.g] $g_y 1 4
lassign [at aurtide_aux 13.0 11.505] aux_out_x aux_out_y
set g_run [lindex [at aurtide_aux 0 4.8] 1]
wire m4 0.3 $aux_out_x $aux_out_y $aux_out_x $g_run [px aurtide_rgc.g] $g_run [px aurtide_rgc.g] $g_y

# rgc_out, on m4 from the bleed's drain wire round to the common-gate sources
lassign [at aurtide_rgc 27.0 7.5] out_x out_y
set gap_x 83.0
set out_turn [expr {[py aurtide_balun.in] - 2.75}]
wire m4 0.4 $out_x $out_y $gap_x $out_y $gap_x $out_turn [px aurtide_balun.in] $out_turn {*}[p aurtide_balun.in]
stack {*}[p aurtide_balun.in] 2 4

# DATA PATH
# bp and bn come down from the balun on m5 and part round the DAC's right
# edge, bp to the DAC and then on m4 to the buffer, bn on m3.
set bp_x 120.0
set bn_x 123.2
set bp_jog 62.0
set bn_jog 57.0
stack {*}[p aurtide_balun.bp] 2 5
stack {*}[p aurtide_balun.bn] 3 5
wire m5 1.6 {*}[p aurtide_balun.bp] [px aurtide_balun.bp] $bp_jog $bp_x $bp_jog $bp_x [py aurtide_dac.dacp]
wire m5 1.6 {*}[p aurtide_balun.bn] [px aurtide_balun.bn] $bn_jog $bn_x $bn_jog $bn_x [py aurtide_dac.dacn]
wire m3 0.3 {*}[p aurtide_dac.dacp] $bp_x [py aurtide_dac.dacp]
wire m3 0.3 {*}[p aurtide_dac.dacn] $bn_x [py aurtide_dac.dacn]
stack $bp_x [py aurtide_dac.dacp] 3 5
stack $bn_x [py aurtide_dac.dacn] 3 5
wire m4 0.3 $bp_x [py aurtide_dac.dacp] $bp_x [py aurtide_buffer.bp] {*}[p aurtide_buffer.bp]
stack {*}[p aurtide_buffer.bp] 2 4
wire m3 0.3 $bn_x [py aurtide_dac.dacn] $bn_x [py aurtide_buffer.bn] {*}[p aurtide_buffer.bn]
via2 {*}[p aurtide_buffer.bn]

# outp and outn to the comparator and out at the bottom edge
# The buffer's pins are above each other in the opposite order to the
# comparator's, so the short stubs are on m3 under the m4 risers.
foreach {net in x} {outp inp 163.0 outn inn 162.0} {
    wire m3 0.3 {*}[p aurtide_buffer.$net] $x [py aurtide_buffer.$net]
    via3 $x [py aurtide_buffer.$net]
    wire m4 0.3 $x 0.0 $x [py aurtide_comp.$in]
    via3 $x [py aurtide_comp.$in]
    wire m3 0.3 $x [py aurtide_comp.$in] {*}[p aurtide_comp.$in]
    pin $net m4 $x 0.0
}

# cmp_clk and q at the right edge
wire m3 0.3 {*}[p aurtide_comp.clk] $right [py aurtide_comp.clk]
pin cmp_clk m3 $right [py aurtide_comp.clk]
via2 {*}[p q.a]
wire m3 0.3 {*}[p aurtide_comp.q] {*}[p q.a]
wire m2 0.3 {*}[p q.x] $right [py q.x]
pin q m2 $right [py q.x]

# BIAS LINES
# Each line leaves the bias block's right edge on an m5 riser, crosses over
# the block on its own m5 track and drops onto its load. The order of the
# risers and tracks keeps any two from crossing. vbf goes the other way, round
# the balun to the buffer.
set tracks {
    vbp 114.6 142.6 9.0 aurtide_aux.vbp 1
    vbc 117.8 139.4 12.2 aurtide_aux.vbc 1
    vbd 121.0 136.2 48.75 aurtide_dac.vbd 3
    vbb 124.2 133.0 62.4 aurtide_rgc.vbb 1
}
foreach {net riser track drop load layer} $tracks {
    wire m3 0.3 {*}[p aurtide_bias.$net] $riser [py aurtide_bias.$net]
    stack $riser [py aurtide_bias.$net] 3 5
    wire m5 1.6 $riser [py aurtide_bias.$net] $riser $track $drop $track $drop [py $load]
    if {$net eq "vbd"} {
        # the DAC's m3 pin is wide enough for the via alone
        lassign [p $load] x y
        rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
        via4 $x $y
    } else {
        via4 $drop [py $load]
        wire m4 0.3 $drop [py $load] {*}[p $load]
        stack {*}[p $load] $layer 4
    }
}

set vbf_riser 127.4
set vbf_drop 171.0
set vbf_end [expr {[px aurtide_buffer.vbf] + 2.2}]
wire m3 0.3 {*}[p aurtide_bias.vbf] $vbf_riser [py aurtide_bias.vbf]
stack $vbf_riser [py aurtide_bias.vbf] 3 5
wire m5 1.6 $vbf_riser [py aurtide_bias.vbf] $vbf_drop [py aurtide_bias.vbf] $vbf_drop [py aurtide_buffer.vbf] $vbf_end [py aurtide_buffer.vbf]
via4 $vbf_end [py aurtide_buffer.vbf]
wire m4 0.3 $vbf_end [py aurtide_buffer.vbf] {*}[p aurtide_buffer.vbf]
stack {*}[p aurtide_buffer.vbf] 2 4

# SUPPLIES
# m5 straps join the rails where nothing of a leaf lies above them, and an m5
# bar along the bottom edge carries vdd.
set kit_vdd [expr {$kit_y + 2.72}]
set q_vdd [expr {$q_y + 2.72}]
set vdd_bar 0.8
set dac_vdd [expr {$row_a + 27.75}]
set buffer_vdd [expr {$row_a + 19.8}]
set comp_vdd [expr {$row_a + 0.45 + 36.7}]
set aux_vdd [expr {$row0 + 31.9}]
set rgc_vdd [expr {$row0 + 41.5}]
set balun_vdd [expr {$row0 + 30.6}]
set bias_vdd [expr {$row_c + 87.2}]
set q_vdd_x [expr {$q_end + 1.3}]
set vdd_straps [list \
    27.0 [list $kit_vdd $aux_vdd] 1 \
    56.0 [list $vdd_bar $dac_vdd $rgc_vdd] 2 \
    87.0 [list $vdd_bar $dac_vdd $balun_vdd] 2 \
    148.0 [list $buffer_vdd $comp_vdd $balun_vdd] 2 \
    175.0 [list $balun_vdd $bias_vdd] 2 \
    $q_vdd_x [list $vdd_bar $q_vdd $balun_vdd] 2]
foreach {x rails first} $vdd_straps {
    wire m5 1.6 $x [lindex $rails 0] $x [lindex $rails end]
    foreach y $rails {
        if {$y == $vdd_bar} continue
        stack $x $y [expr {$y == $kit_vdd || $y == $q_vdd ? 1 : 2}] 5
    }
}
wire m5 1.6 56.0 $vdd_bar $q_vdd_x $vdd_bar
pin vdd m5 $q_vdd_x 0.05

# rails across the gaps
wire m2 0.6 244.0 $balun_vdd [expr {$q_vdd_x + 0.5}] $balun_vdd
wire m2 0.8 [lindex [at aurtide_aux 32.0 0] 0] $aux_vdd 39.0 $aux_vdd 39.0 $rgc_vdd [lindex [at aurtide_rgc -0.4 0] 0] $rgc_vdd
wire m2 0.8 [expr {[lindex $origin(aurtide_bias) 0] + 107.5}] $bias_vdd 175.0 $bias_vdd
wire m2 0.8 148.0 $comp_vdd [expr {[lindex $origin(aurtide_comp) 0] - 0.4}] $comp_vdd
wire m1 0.48 [expr {$kit(tap_right) + 0.3}] $kit_vdd 27.6 $kit_vdd
wire m1 0.48 $q_end $q_vdd [expr {$q_vdd_x + 0.6}] $q_vdd

# vss
set rail_a [expr {$row_a + 0.4}]
set rail_0 [expr {$row0 - 0.05}]
set rail_c [expr {$row_c + 0.4}]
set vss_straps [list \
    39.0 [list 0.0 $row_a $rail_0] \
    70.0 [list $rail_0 $rail_c] \
    [expr {$comp_right - 2.0}] [list $rail_a $rail_0]]
foreach {x rails} $vss_straps {
    wire m5 1.6 $x [lindex $rails 0] $x [lindex $rails end]
    foreach y $rails {
        if {$y == 0.0} continue
        stack $x $y 1 5
    }
}
pin vss m5 39.0 0.05

foreach {x1 x2} {36.8 40.9 60.8 84.4} {
    rect m1 $x1 [expr {$row0 - 0.5}] $x2 [expr {$row0 + 0.4}]
}
foreach {x1 x2} [list 119.0 124.2 160.4 165.2 [expr {$comp_right - 0.3}] [expr {$q_left + 0.3}]] {
    rect m1 $x1 $row_a $x2 [expr {$row_a + 0.8}]
}
wire m1 0.48 [expr {$kit(tap_right) + 0.3}] $kit_y 48.3 $kit_y
wire m1 0.48 [expr {$q_left + 0.2}] $rail_a [expr {$q_left + 0.2}] $q_y

# OUTPUT
write_cells {aurtide_afe}
quit -noprompt
