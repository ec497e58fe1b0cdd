# Placement and wiring helpers shared by the layout scripts, which source
# this file from the project's root. Units are um on a 5 nm grid.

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

# Two m3 lines of one width that swap tracks at x, so that each spends the
# same length on either track: the line on the lower track at the left jogs up
# on m3 at x, the other crosses over it on m4.
proc twist {x low high x_left x_right width} {
    wire m3 $width $x_left $low $x $low $x $high $x_right $high
    wire m3 $width $x_left $high [expr {$x - 0.8}] $high
    via3 [expr {$x - 0.8}] $high
    wire m4 0.4 [expr {$x - 0.8}] $high [expr {$x - 0.8}] $low [expr {$x + 0.8}] $low
    via3 [expr {$x + 0.8}] $low
    wire m3 $width [expr {$x + 0.8}] $low $x_right $low
}

# A li to m1 contact, over li that a placed cell already holds
proc mcon {x y} {
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect m1 [expr {$x - 0.115}] [expr {$y - 0.145}] [expr {$x + 0.115}] [expr {$y + 0.145}]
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

# A single-finger MOS whose two diffusion columns are taken out sideways on m1
# past the guard ring, each to a via1 kept in at(NAME.left) and at(NAME.right),
# for devices too narrow for the bars of mos. The gate is taken up to m2 from
# the contact on the side away from the ring's metal: the top for an nfet, the
# bottom for a pfet.
proc mos1 {name device w l x y} {
    global at
    set params [sky130::sky130_fd_pr__${device}_defaults]
    dict set params w $w
    dict set params l $l
    dict set params nf 1
    set nfet [string match nfet* $device]
    dict set params [expr {$nfet ? "viagb" : "viagt"}] 100
    lassign [place $name sky130_fd_pr__$device $params $x $y] ring_w ring_h
    set column [expr {($ring_w - 1.14) / 2.0}]
    set out [expr {$ring_w / 2.0 + 0.35}]
    foreach side {left right} sign {-1 1} {
        wire m1 0.23 [expr {$x + $sign * $column}] $y [expr {$x + $sign * $out}] $y
        via1 [expr {$x + $sign * $out}] $y
        set at($name.$side) [list [expr {$x + $sign * $out}] $y]
    }
    set gate_y [expr {$y + ($nfet ? 1 : -1) * ($ring_h / 2.0 - 0.51)}]
    via1 $x $gate_y x

    # The unused contact alone is under m1's minimum area, so it grows
    # toward the ring.
    set spare [expr {2 * $y - $gate_y}]
    set inner [expr {$spare + ($nfet ? 0.115 : -0.115)}]
    set outer [expr {$spare + ($nfet ? -0.215 : 0.215)}]
    rect m1 [expr {$x - 0.145}] $inner [expr {$x + 0.145}] $outer
    set at($name.g) [list $x $gate_y]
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

# An n-tap ring around devices that share one well, drawn by the kit's own
# guard ring routine with its contact centre lines on x1 y1 x2 y2 and m1 along
# the top side only. The well itself is left to the caller.
proc nwell_ring {x1 y1 x2 y2} {
    set params [dict merge $sky130::ruleset {plus_diff_type nsd plus_contact_type nsc sub_type nwell viagt 100}]
    set cx [grid [expr {($x1 + $x2) / 2.0}]]
    set cy [grid [expr {($y1 + $y2) / 2.0}]]
    box values $cx $cy $cx $cy
    # The routine reads the box in internal units.
    units internal
    sky130::guard_ring [expr {$x2 - $x1}] [expr {$y2 - $y1}] $params
    units microns
}

# A kit standard cell with its lower left corner at x y, upside down if asked
proc stdcell {name cell x y {flip no}} {
    box values [grid $x] [grid $y] [grid $x] [grid $y]
    if {$flip eq "flip"} {
        getcell $cell v
    } else {
        getcell $cell
    }
    identify $name
}

# DRC in Magic, then GDS for each cell, which the Makefile checks for
proc write_cells {cells} {
    file mkdir build/layout
    foreach cell $cells {
        load $cell
        select top cell
        drc check
        drc catchup
        puts "DRC $cell [drc list count total]"
        foreach {why boxes} [drc listall why] { puts "  $why: [lrange $boxes 0 2]" }
        gds write build/layout/$cell.gds
    }
}

proc via4 {x y} {
    rect m4 [expr {$x - 0.59}] [expr {$y - 0.59}] [expr {$x + 0.59}] [expr {$y + 0.59}]
    rect via4 [expr {$x - 0.59}] [expr {$y - 0.59}] [expr {$x + 0.59}] [expr {$y + 0.59}]
    rect m5 [expr {$x - 0.8}] [expr {$y - 0.8}] [expr {$x + 0.8}] [expr {$y + 0.8}]
}

# Vias from metal `from` up to metal `to` on one point, for example stack 2 5
proc stack {x y from to} {
    for {set k $from} {$k < $to} {incr k} {
        via$k $x $y
    }
}

# A substrate tap along a vss rail: p+ diffusion contacted to m1
proc tap {x1 y1 x2 y2} {
    rect psd $x1 $y1 $x2 $y2
    rect psc [expr {$x1 + 0.12}] [expr {$y1 + 0.12}] [expr {$x2 - 0.12}] [expr {$y2 - 0.12}]
    rect li [expr {$x1 + 0.04}] [expr {$y1 + 0.04}] [expr {$x2 - 0.04}] [expr {$y2 - 0.04}]
    rect mcon [expr {$x1 + 0.12}] [expr {$y1 + 0.12}] [expr {$x2 - 0.12}] [expr {$y2 - 0.12}]
    rect m1 $x1 $y1 $x2 $y2
}

# Several devices of one type and size interleaved as the fingers of one
# generated array. columns names the net of every diffusion column, left to
# right, and gates holds for every finger "g" for the common gate, "l" or "r"
# for a dummy whose gate is tied to the column at its left or right (short L
# only, since the generator's gate pads are L wide), or "ring" for a dummy
# whose gate is tied to the guard ring.
# Columns on the diode net are tied up to the top gate pads. Every other net
# gets an m2 bar over the fingers that runs out to the right, kept in
# at(NAME.NET). The gate strap is left of the ring, as in mos.
proc interleave {name device w l columns gates x y {diode ""}} {
    global at
    set fingers [llength $gates]
    set params [sky130::sky130_fd_pr__${device}_defaults]
    dict set params w $w
    dict set params l $l
    dict set params nf $fingers
    set nfet [string match nfet* $device]
    dict set params [expr {$nfet ? "viagb" : "viagt"}] 100
    lassign [place $name sky130_fd_pr__$device $params $x $y] ring_w ring_h

    set pitch [expr {($ring_w - 1.14) / $fingers}]
    set first [expr {$x - $fingers * $pitch / 2.0}]
    set gate_y [expr {$ring_h / 2.0 - 0.51}]
    set strap [expr {$x - $ring_w / 2.0 - 0.45}]
    set end [expr {$x + $ring_w / 2.0 + 0.45}]
    set alternate [expr {$fingers > 1 && $l < 0.26}]
    set edge [expr {$w / 2.0 - 0.1}]

    # gate: runs of pads on m1, joined to the strap by m2
    rect m1 [expr {$strap - 0.15}] [expr {$y - $gate_y}] [expr {$strap + 0.15}] [expr {$y + $gate_y}]
    foreach side {1 -1} {
        set yc [expr {$y + $side * $gate_y}]
        set runs {}
        set run {}
        for {set j 0} {$j < $fingers} {incr j} {
            if {$alternate && ($j % 2 == 0) != ($side < 0)} continue
            set xc [expr {$first + ($j + 0.5) * $pitch}]
            set kind [lindex $gates $j]
            if {$kind eq "g"} {
                lappend run $xc
                continue
            }
            if {$run ne {}} {
                lappend runs $run
                set run {}
            }
            if {$kind eq "ring"} {
                # down or up to the ring's own m1, on its contacted side only
                if {$side == ($nfet ? -1 : 1)} {
                    rect m1 [expr {$xc - 0.145}] [expr {min($yc, $y + $side * $ring_h / 2.0)}] [expr {$xc + 0.145}] [expr {max($yc, $y + $side * $ring_h / 2.0)}]
                }
                continue
            }
            set column [expr {$kind eq "l" ? $first + $j * $pitch : $first + ($j + 1) * $pitch}]
            wire m1 0.23 $column [expr {$y + $side * $edge}] $column $yc $xc $yc
        }
        if {$run ne {}} {
            lappend runs $run
        }
        if {$runs eq {}} continue
        via1 $strap $yc x
        foreach run $runs {
            rect m1 [expr {[lindex $run 0] - 0.145}] [expr {$yc - 0.115}] [expr {[lindex $run end] + 0.145}] [expr {$yc + 0.115}]
            via1 [lindex $run 0] $yc x
        }
        wire m2 0.26 $strap $yc [lindex $runs end 0] $yc
        set at($name.pads.$side) [lindex $runs 0 0]
    }
    set at($name.g) [list $strap $y]

    # diode columns to the nearest top pad
    set yc [expr {$y + $gate_y}]
    for {set k 0} {$k <= $fingers} {incr k} {
        if {[lindex $columns $k] ne $diode} continue
        set xk [expr {$first + $k * $pitch}]
        set best {}
        for {set j 0} {$j < $fingers} {incr j} {
            if {[lindex $gates $j] ne "g"} continue
            if {$alternate && $j % 2 == 0} continue
            set xc [expr {$first + ($j + 0.5) * $pitch}]
            if {$best eq {} || abs($xc - $xk) < abs($best - $xk)} {
                set best $xc
            }
        }
        wire m1 0.23 $xk [expr {$y + $edge}] $xk $yc $best $yc
    }

    # drain and source bars
    set nets {}
    foreach net $columns {
        if {$net ne $diode && $net ni $nets} {
            lappend nets $net
        }
    }
    set count [llength $nets]
    set step [expr {$count > 1 ? min(1.5, ($w - 0.5) / ($count - 1)) : 0}]
    set half [expr {$w < 2 ? 0.13 : 0.2}]
    foreach net $nets index [lsort -integer [lrange {0 1 2 3 4 5 6 7} 0 [expr {$count - 1}]]] {
        set yb [expr {$y + ($index - ($count - 1) / 2.0) * $step}]
        set left {}
        for {set k 0} {$k <= $fingers} {incr k} {
            if {[lindex $columns $k] ne $net} continue
            set xk [expr {$first + $k * $pitch}]
            if {$left eq {}} {
                set left $xk
            }
            via1 $xk $yb
        }
        rect m2 [expr {$left - 0.16}] [expr {$yb - $half}] $end [expr {$yb + $half}]
        set at($name.$net) [list [expr {$end - 0.2}] $yb]
    }
    set at($name.ring) [list $x [expr {$nfet ? $y - $ring_h / 2.0 : $y + $ring_h / 2.0}]]
    set at($name.box) [list [expr {$x - $ring_w / 2.0}] [expr {$y - $ring_h / 2.0}] [expr {$x + $ring_w / 2.0}] [expr {$y + $ring_h / 2.0}]]
}
