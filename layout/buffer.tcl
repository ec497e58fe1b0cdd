units microns
snap internal
drc off
source layout/helpers.tcl

load aurtide_buffer

# SLICES
# Each half of a follower sits under the half of its source, P N N P
set width 36.6
set top 20.2
set follower_y 6.8
set source_y 15.4
set slices {XMFPA XMSPA XMFNA XMSNA XMFNB XMSNB XMFPB XMSPB}
foreach {follower source} $slices k {0 1 2 3} {
    set cx [expr {4.5 + 9.0 * $k}]
    mos $follower pfet_01v8 40 0.15 8 $cx $follower_y both
    mos $source pfet_01v8 40 0.25 8 $cx $source_y both
}

# rails
rect m1 0 0 $width 0.8
tap 0.5 0.15 [expr {$width - 0.5}] 0.65
rect m2 0 19.4 $width $top

foreach {follower source} $slices {
    set cx [x $follower.ring]
    set out_x [expr {$cx + 1.0}]
    set rail_x [expr {$cx - 1.0}]

    # output, with the follower's well
    via2 $out_x [y $source.d]
    via2 $out_x [y $follower.s]
    wire m3 0.5 $out_x [y $source.d] $out_x [y $follower.s]
    via1 {*}[xy $follower.ring] x
    wire m2 0.26 {*}[xy $follower.ring] $out_x [y $follower.ring]
    via2 $out_x [y $follower.ring]

    # vdd
    via2 $rail_x [y $source.s]
    via2 $rail_x 19.8
    wire m3 0.4 $rail_x [y $source.s] $rail_x 19.8
    via1 {*}[xy $source.ring] x
    wire m2 0.4 {*}[xy $source.ring] [x $source.ring] 19.8

    # vss
    via2 $rail_x [y $follower.d]
    via2 $rail_x 0.4
    via1 $rail_x 0.4
    wire m3 0.4 $rail_x [y $follower.d] $rail_x 0.4

    # vbf
    wire m1 0.3 {*}[xy $source.g] [x $source.g] 11.2
    via1 [x $source.g] 11.2
}
wire m2 0.4 0.2 11.2 [x XMSPB.g] 11.2

# bp and bn, run as a pair
foreach device {XMFPA XMFPB} {
    wire m1 0.3 {*}[xy $device.g] [x $device.g] 2.5
    via1 [x $device.g] 2.5
}
foreach device {XMFNA XMFNB} {
    wire m1 0.3 {*}[xy $device.g] [x $device.g] 1.7
    via1 [x $device.g] 1.7
}
wire m2 0.4 0.2 2.5 [x XMFPB.g] 2.5
wire m2 0.4 0.2 1.7 [x XMFPB.g] 1.7

# outp and outn, run as a pair to the right edge
set start [expr {[x XMFPA.ring] + 1.0}]
set end [expr {$width - 0.3}]
foreach {net y devices} {outp 10.9 {XMFPA XMFPB} outn 12.1 {XMFNA XMFNB}} {
    foreach device $devices {
        via3 [expr {[x $device.ring] + 1.0}] $y
    }
    wire m4 0.4 $start $y $end $y
    via3 $end $y
    wire m3 0.4 $end $y [expr {$width - 0.2}] $y
}

pin bp m2 0.3 2.5
pin bn m2 0.3 1.7
pin vbf m2 0.3 11.2
pin outp m3 $end 10.9
pin outn m3 $end 12.1
pin vdd m2 18.0 19.8
pin vss m1 18.0 0.4

write_cells {aurtide_buffer}
quit -noprompt
