units microns
snap internal
drc off
source layout/helpers.tcl

load aurtide_dac

# FLOORPLAN
set width 71.0
set height 28.0
set column_pitch 5.0
set row_pitch 3.2
set column_x0 5.6
set row_y0 6.3
set ring {2.6 5.0 59.8 27.0}
set vbd_x 0.6
set spine_x 1.5

# Unit map, bottom row first: a digit is the bit a unit belongs to, h a
# half-unit device and d a dummy. Every bit is placed in pairs that are
# point-symmetric about the centre unit, which is bit 0.
set map {
    {d d d d d d d d d}
    {d 3 4 4 2 4 4 3 d}
    {d 4 3 4 d 4 3 4 d}
    {d 2 1 h 0 h 1 2 d}
    {d 4 3 4 d 4 3 4 d}
    {d 3 4 4 2 4 4 3 d}
    {d d d d d d d d d}
}

# Track of each net below a unit row, as an offset in half-um steps from the
# top one. hmid and srch share a track, since hmid ends where srch begins.
set slot {vdd 0 src4 1 src3 2 src2 3 src1 1 src0 2 hmid 4 srch 4}

# bit buses, right of the array
set bus {src4 49.0 src3 49.9 src2 50.8 src1 51.7 src0 52.6 srch 53.5}

# switch column
set dacp_x 54.6
set switch_x 56.6
set dacn_x 58.6
set dacp_y 6.0
set dacn_y 6.9

# code lines, inverters and their supply straps
set code_x {4 60.6 3 61.5 2 62.4 1 63.3 0 64.2 h 65.1}
set channel_y {h 1.0 0 1.6 1 2.2 2 2.8 3 3.4 4 4.0}
set jog_x 65.9
set inverter_x 66.5
set vss_x 69.0
set vdd_x 69.8
set pin_x 70.6

# RAILS
rect m1 0 0 $width 0.5
rect m2 0 [expr {$height - 0.5}] $width $height
set rail_y [expr {$height - 0.25}]

# UNIT ARRAY
set unit [sky130::sky130_fd_pr__pfet_01v8_defaults]
dict set unit w 1
dict set unit l 4
dict set unit guard 0
dict set unit botc 0

proc column {col} {
    global column_x0 column_pitch
    return [expr {$column_x0 + $col * $column_pitch}]
}

proc row {row} {
    global row_y0 row_pitch
    return [expr {$row_y0 + $row * $row_pitch}]
}

proc track {row net} {
    global slot
    return [expr {[row $row] + 0.1 - 0.5 * [dict get $slot $net]}]
}

# A contact stripe carried down to its track, with the via onto it
proc drop {x y row} {
    rect m1 [expr {$x - 0.115}] $y [expr {$x + 0.115}] [expr {[row $row] + 0.3}]
    via1 $x $y
}

array set count {4 0 3 0 2 0 1 0 0 0 h 0}
set dummies 0
for {set row 0} {$row < 7} {incr row} {
    for {set col 0} {$col < 9} {incr col} {
        set kind [lindex $map $row $col]
        set x [column $col]
        set y [row $row]
        switch $kind {
            d {
                set name XD[incr dummies]
                set nets {s vdd d vdd}
            }
            h {
                set name XUH_$count(h)
                if {$count(h) == 0} {
                    set nets {s vdd d hmid}
                } else {
                    set nets {s hmid d srch}
                }
                incr count(h)
            }
            default {
                set name XU${kind}_$count($kind)
                set nets [list s vdd d src$kind]
                incr count($kind)
            }
        }
        place $name sky130_fd_pr__pfet_01v8 $unit $x $y

        foreach terminal {s d} contact_x [list [expr {$x - 2.145}] [expr {$x + 2.145}]] {
            set net [dict get $nets $terminal]
            drop $contact_x [track $row $net] $row
            lappend reach($row,$net) $contact_x
        }

        if {$kind eq "d"} {
            # gate tied to the source stripe
            rect m1 [expr {$x - 2.275}] [expr {$y - 0.1}] [expr {$x - 1.9}] [expr {$y + 0.84}]
        } else {
            via1 $x [expr {$y + 0.725}] x
            lappend gates($row) $x
        }
    }
}

# tracks
foreach key [array names reach] {
    lassign [split $key ,] row net
    set xs [lsort -real $reach($key)]
    set y [track $row $net]
    if {$net eq "vdd"} {
        via2 $spine_x $y
        wire m2 0.26 $spine_x $y [lindex $xs end] $y
    } elseif {$net eq "hmid"} {
        wire m2 0.26 [lindex $xs 0] $y [lindex $xs end] $y
    } else {
        wire m2 0.26 [lindex $xs 0] $y [dict get $bus $net] $y
        via2 [dict get $bus $net] $y
        lappend joins($net) $y
    }
}

# vdd spine
via2 $spine_x $rail_y
wire m3 0.4 $spine_x [track 0 vdd] $spine_x $rail_y

# vbd, one line over the gates of each unit row
foreach row [lsort -integer [array names gates]] {
    set y [expr {[row $row] + 0.725}]
    wire m2 0.26 $vbd_x $y [lindex [lsort -real $gates($row)] end] $y
    via2 $vbd_x $y
}
wire m3 0.4 $vbd_x [expr {[row 1] + 0.725}] $vbd_x [expr {[row 5] + 0.725}]

# one well with its tap ring, tied up to the vdd rail
lassign $ring ring_x1 ring_y1 ring_x2 ring_y2
rect nwell [expr {$ring_x1 - 0.5}] [expr {$ring_y1 - 0.5}] [expr {$ring_x2 + 0.5}] [expr {$ring_y2 + 0.5}]
nwell_ring {*}$ring
foreach x {10.0 25.0 40.0 55.0} {
    via1 $x $ring_y2 x
    wire m2 0.26 $x $ring_y2 $x $rail_y
}

# SWITCHES
# Each bit's two switches are one two-finger device that shares the bit's
# source contact: dacp on the left contact, the bit in the middle and dacn on
# the right. The left finger's gate contact is at the bottom, the right one's
# at the top.
set switches {
    4 4   7.9  src4 no
    3 2   12.3 src3 no
    2 1   15.7 src2 no
    1 0.5 19.1 src1 no
    0 0.5 22.5 src0 no
    h 0.5 25.44 srch yes
}

foreach {bit w y net half} $switches {
    set params [sky130::sky130_fd_pr__pfet_01v8_defaults]
    dict set params w $w
    dict set params l 0.15
    dict set params nf 2
    dict set params guard 0
    place XS$bit sky130_fd_pr__pfet_01v8 $params $switch_x $y
    set gate_y [expr {$w / 2.0 + 0.32}]

    # bit source, up to m4 and over to its bus
    via1 $switch_x $y
    via2 $switch_x $y
    via3 $switch_x $y
    wire m4 0.4 $switch_x $y [dict get $bus $net] $y
    via3 [dict get $bus $net] $y
    lappend joins($net) $y

    # dacp and dacn out on m1 to their trunks
    wire m1 0.23 [expr {$switch_x - 0.48}] $y $dacp_x $y
    via1 $dacp_x $y
    via2 $dacp_x $y
    wire m1 0.23 [expr {$switch_x + 0.48}] $y $dacn_x $y
    via1 $dacn_x $y
    via2 $dacn_x $y

    # The inverter stands beside its switch with A level with the gate that
    # takes the code. For a bit that is the top (dacn) finger, so the cell is
    # upside down. The half unit steers the other way round.
    if {$half} {
        set base [expr {$y - 1.47}]
        stdcell XINV$bit sky130_fd_sc_hd__inv_1 $inverter_x $base
        stdcell XTAP$bit sky130_fd_sc_hd__tapvpwrvgnd_1 [expr {$inverter_x + 1.38}] $base
        set a_y [expr {$base + 1.195}]
        set y_y [expr {$base + 1.75}]
        set a_gate [expr {$y - $gate_y}]
        set y_gate [expr {$y + $gate_y}]
        lappend vgnd $base
        lappend vpwr [expr {$base + 2.72}]
    } else {
        set base [expr {$y - 1.25}]
        stdcell XINV$bit sky130_fd_sc_hd__inv_1 $inverter_x $base flip
        stdcell XTAP$bit sky130_fd_sc_hd__tapvpwrvgnd_1 [expr {$inverter_x + 1.38}] $base flip
        set a_y [expr {$base + 1.525}]
        set y_y [expr {$base + 0.97}]
        set a_gate [expr {$y + $gate_y}]
        set y_gate [expr {$y - $gate_y}]
        lappend vpwr $base
        lappend vgnd [expr {$base + 2.72}]
    }
    set a_x [expr {$inverter_x + 0.485}]
    set y_x [expr {$inverter_x + 0.885}]

    # gates to A and Y
    via1 [expr {$switch_x + 0.24}] [expr {$y + $gate_y}] x
    via1 [expr {$switch_x - 0.24}] [expr {$y - $gate_y}] x
    set top_x [expr {$switch_x + 0.24}]
    set bottom_x [expr {$switch_x - 0.24}]
    set a_from [expr {$a_gate > $y ? $top_x : $bottom_x}]
    set y_from [expr {$y_gate > $y ? $top_x : $bottom_x}]
    mcon $a_x $a_y
    via1 $a_x $a_y
    mcon $y_x $y_y
    via1 $y_x $y_y
    wire m2 0.26 $a_from $a_gate $jog_x $a_gate $jog_x $a_y $a_x $a_y
    wire m2 0.26 $y_from $y_gate $jog_x $y_gate $jog_x $y_y $y_x $y_y

    # code line from the left edge
    set line_x [dict get $code_x $bit]
    set line_y [dict get $channel_y $bit]
    wire m2 0.3 0.15 $line_y $line_x $line_y
    via2 $line_x $line_y
    via2 $line_x $a_gate
    wire m3 0.4 $line_x $line_y $line_x $a_gate
}

# bit buses
foreach {net x} $bus {
    set ys [lsort -real $joins($net)]
    wire m3 0.4 $x [lindex $ys 0] $x [lindex $ys end]
}

# dacp and dacn trunks, out to the right edge side by side on m4
set top_switch [lindex $switches end-2]
foreach x [list $dacp_x $dacn_x] y [list $dacp_y $dacn_y] {
    wire m3 0.4 $x $y $x $top_switch
    via3 $x $y
    wire m4 0.4 $x $y $pin_x $y
    via3 $pin_x $y
    wire m3 0.4 $pin_x $y [expr {$width - 0.2}] $y
}

# inverter supplies
set cells_end [expr {$inverter_x + 1.84}]
foreach y $vgnd {
    rect m1 $cells_end [expr {$y - 0.24}] [expr {$vss_x + 0.2}] [expr {$y + 0.24}]
    via1 $vss_x $y x
}
foreach y $vpwr {
    rect m1 $cells_end [expr {$y - 0.24}] [expr {$vdd_x + 0.2}] [expr {$y + 0.24}]
    via1 $vdd_x $y x
}
via1 $vss_x 0.25 x
wire m2 0.4 $vss_x 0.25 $vss_x [lindex [lsort -real $vgnd] end]
wire m2 0.4 $vdd_x [lindex [lsort -real $vpwr] 0] $vdd_x $rail_y

# PINS
foreach {bit name} {4 code4 3 code3 2 code2 1 code1 0 code0 h half} {
    pin $name m2 0.3 [dict get $channel_y $bit]
}
pin vbd m3 $vbd_x [row 3]
pin dacp m3 [expr {$width - 0.2}] $dacp_y
pin dacn m3 [expr {$width - 0.2}] $dacn_y
pin vdd m2 [expr {$width / 2.0}] $rail_y
pin vss m1 [expr {$width / 2.0}] 0.25

# OUTPUT
write_cells {aurtide_dac}
quit -noprompt
