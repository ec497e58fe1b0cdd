units microns
snap internal
drc off
source layout/helpers.tcl

load aurtide_bias
set width 107.6
set top 87.6

# m3 from an m2 bar up or down to an m4 track
proc drop {x y track} {
    via2 $x $y
    wire m3 0.4 $x $y $x $track
    via3 $x $track
}

# m3 from an m2 bar up to the vdd strap
proc riser {x y} {
    via2 $x $y
    wire m3 0.4 $x $y $x 37.6
    via2 $x 37.6
}

# NFET ROW
# ibias mirror: XMN0 in the middle, each copy split in two around it
interleave XMIRROR nfet_01v8 10 2 \
    {nfoot nfoot vbf nfoot vbpd nfoot vbbd nfoot vss ibias vss ibias vss nfoot vbbd nfoot vbpd nfoot vbf nfoot nfoot} \
    {ring g g g g g g ring g g g g ring g g g g g g ring} 24.7 7.3 ibias
# DAC reference mirror: XMR and XMM one finger each, R R M M M M R R
interleave XDACREF nfet_01v8 20 4 \
    {dfoot dfoot dref dfoot vbdd dfoot vbdd dfoot dref dfoot dfoot} \
    {ring g g g g g g g g ring} 73.3 12.3 dref
mos XMNS nfet_01v8 30 0.15 6 4.5 19.0
mos XMNC nfet_01v8 4 0.15 1 10.5 19.0
mos XMPH nfet_01v8 1 0.15 1 15.5 20.0
mos XMBH nfet_01v8 1 0.15 1 20.5 20.0
mos XMDH nfet_01v8 1 0.15 1 25.5 20.0
mos XMDF nfet_01v8 8 0.15 2 31.0 19.0

# PFET ROW
interleave XFOLLOW pfet_01v8 8 0.25 {vbf vbf vdd vbc vbc} {l g g r} 3.0 31.0 vbf
mos XMFU pfet_01v8 1 0.15 1 7.5 31.0
mos XMPB pfet_01v8 20 0.5 2 12.0 31.0
mos XMBR pfet_01v8 22.5 0.35 5 22.0 31.0
mos XMBBU pfet_01v8 1 0.15 1 27.5 31.0
# DAC diodes: XMD and XDIODE one finger each, D X X D D X X D
interleave XDIODES pfet_01v8 1 4 \
    {vdd vdd vbdd dsrc vbdd vdd vbdd dsrc vbdd vdd vdd} \
    {ring g g g g g g g g ring} 57.0 31.0 vbdd
mos XSPAN pfet_01v8 8 0.15 2 83.0 31.0
mos XMDU pfet_01v8 1 0.15 1 88.0 31.0
mos XMBU pfet_01v8 1 0.15 1 91.5 31.0

# RESISTORS
# Bars of L/n, both ends at the bottom, under the MIM caps
res XRVP 0.35 [segment 142 6] 3.4 [expr {49.6 + ([segment 142 6] - 0.16) / 2.0 + 1.085}] 6
res XRC 1.41 [segment 28.7 2] 9.415 [expr {49.6 + ([segment 28.7 2] - 0.16) / 2.0 + 1.085}] 2
res XRVB 0.35 [segment 220 8] 16.275 [expr {49.6 + ([segment 220 8] - 0.16) / 2.0 + 1.085}] 8
res XRBR 5.73 [segment 84 4] 33.5 [expr {49.6 + ([segment 84 4] - 0.16) / 2.0 + 1.085}] 4
res XRD 0.35 [segment 109 4] 52.075 [expr {49.6 + ([segment 109 4] - 0.16) / 2.0 + 1.085}] 4
res XRDF 0.35 [segment 1100 44] 79.845 [expr {49.6 + ([segment 1100 44] - 0.16) / 2.0 + 1.085}] 44
foreach {name bars} {XRVP 6 XRC 2 XRVB 8 XRBR 4 XRD 4 XRDF 44} {
    chain $name $bars b
}

# MIM CAPS
# XCVP is two caps, since the generator stops at 30 um a side. Each cap's
# bottom plate contact runs 1.5 um beyond its right side.
mim XCVP1 30 30 16.2 68.2
mim XCVB 30 30 49.6 68.2
mim XCBS 14 14 75.0 60.2
mim XCVP2 16 16 76.0 77.1
mim XCBC 18 18 96.4 62.2

# RAILS
rect m1 0 0 $width 0.8
tap 0.5 0.15 [expr {$width - 0.5}] 0.65
rect m2 0 86.8 $width $top
rect m2 0.5 37.4 [expr {$width - 0.5}] 37.8

# VSS
# an m1 strip under the small nfets, joined to the rail beside the mirror
rect m1 1.5 14.2 49.13 14.8
rect m2 48.4 10.1 49.13 10.5
via1 49.0 10.3
wire m1 0.26 49.0 0.4 49.0 14.5
foreach x {4.0 24.7 45.0} {
    wire m1 0.26 $x [y XMIRROR.ring] $x 0.4
}
foreach x {55.0 73.3 92.0} {
    wire m1 0.26 $x [y XDACREF.ring] $x 0.4
}
foreach device {XMNS XMNC XMDF} {
    via1 {*}[xy $device.s]
    wire m1 0.26 {*}[xy $device.s] [x $device.s] 14.5
}
foreach device {XMNS XMNC XMPH XMBH XMDH XMDF} {
    wire m1 0.26 {*}[xy $device.ring] [x $device.ring] 14.5
}
# XCBS's bottom plate, down through the DAC reference to the rail
wire m3 0.4 69.0 53.5 69.0 0.4
via2 69.0 0.4
via1 69.0 0.4

# VDD
foreach device {XFOLLOW XMFU XMPB XMBR XMBBU XDIODES XSPAN XMDU XMBU} {
    via1 {*}[xy $device.ring] x
    wire m2 0.4 {*}[xy $device.ring] [x $device.ring] 37.6
}
foreach x {40.0 74.0} {
    via1 $x [y XDIODES.ring] x
    wire m2 0.4 $x [y XDIODES.ring] $x 37.6
}
riser 3.6 [y XFOLLOW.vdd]
riser 8.7 [y XMFU.s]
riser 12.4 [y XMPB.s]
riser 27.5 [y XMBBU.s]
riser 77.5 [y XDIODES.vdd]
riser 83.3 [y XSPAN.s]
riser 87.9 [y XMDU.s]
riser 91.5 [y XMBU.s]
foreach name {XRBR XRD} {
    wire m2 0.4 {*}[xy $name.b] [x $name.b] 37.6
}
# strap to XCVP1's bottom plate, plates to the top rail
via2 30.0 37.6
wire m3 0.4 30.0 37.6 30.0 54.0
foreach {x y} {10.0 83.0 45.0 83.0 72.0 85.0 100.0 71.0} {
    wire m3 0.4 $x $y $x 87.2
    via2 $x 87.2
}

# DIODES
foreach device {XMPB XMBR XMNC} {
    via1 [x $device.g] [y $device.d] x
    wire m2 0.26 [x $device.g] [y $device.d] {*}[xy $device.d]
}

# TRACKS
set track(vbf) 38.6
set track(vbc) 39.4
set track(vbpd) 40.2
set track(vbp) 41.0
set track(vbbd) 41.8
set track(vbb) 42.6
set track(cdiode) 44.2
set track(dfoot) 45.8
set track(vbdd) 46.6
set track(dsrc) 47.4
set track(vbd) 48.2

# vbf
drop 44.0 [y XMIRROR.vbf] $track(vbf)
drop 1.8 [expr {31.0 - 4.32}] $track(vbf)
drop 7.8 [y XMFU.d] $track(vbf)
wire m4 0.4 1.8 $track(vbf) 106.6 $track(vbf)

# vbc
drop 10.36 49.6 $track(vbc)
via2 [x XRC.b] [y XFOLLOW.vbc]
drop 4.9 [y XFOLLOW.vbc] $track(vbc)
wire m4 0.4 4.9 $track(vbc) 106.6 $track(vbc)

# vbpd
drop 43.0 [y XMIRROR.vbpd] $track(vbpd)
drop 13.4 [y XMPB.d] $track(vbpd)
drop 16.5 [y XMPH.d] $track(vbpd)
drop 92.5 [y XMBU.d] $track(vbpd)
drop [x XRVP.a] 49.6 $track(vbpd)
wire m4 0.4 [x XRVP.a] $track(vbpd) 92.5 $track(vbpd)

# vbp
drop 15.6 [y XMPH.s] $track(vbp)
drop [x XRVP.b] 49.6 $track(vbp)
wire m4 0.4 [x XRVP.b] $track(vbp) 106.6 $track(vbp)

# vbbd
drop 42.0 [y XMIRROR.vbbd] $track(vbbd)
drop 23.2 [y XMBR.d] $track(vbbd)
drop 28.5 [y XMBBU.d] $track(vbbd)
drop 21.5 [y XMBH.d] $track(vbbd)
drop [x XRVB.a] 49.6 $track(vbbd)
wire m4 0.4 [x XRVB.a] $track(vbbd) 42.0 $track(vbbd)

# vbb
drop 20.6 [y XMBH.s] $track(vbb)
drop [x XRVB.b] 49.6 $track(vbb)
wire m4 0.4 [x XRVB.b] $track(vbb) 106.6 $track(vbb)

# bref, straight up from XMBR's source to XRBR
via2 [x XRBR.a] [y XMBR.s]
via2 {*}[xy XRBR.a]
wire m3 0.4 [x XRBR.a] [y XMBR.s] {*}[xy XRBR.a]

# cdiode
drop 11.4 [y XMNC.d] $track(cdiode)
drop [x XRC.a] 49.6 $track(cdiode)
wire m4 0.4 [x XRC.a] $track(cdiode) 11.4 $track(cdiode)

# dref, straight up from the DAC mirror's gate strap to XRD
via1 [x XDACREF.g] 22.0
via2 [x XDACREF.g] 22.0
via2 {*}[xy XRD.a]
wire m3 0.4 [x XDACREF.g] 22.0 {*}[xy XRD.a]

# dfoot
drop 94.0 [y XDACREF.dfoot] $track(dfoot)
drop 32.1 [y XMDF.d] $track(dfoot)
wire m4 0.4 32.1 $track(dfoot) 94.0 $track(dfoot)

# vbdd
drop 95.0 [y XDACREF.vbdd] $track(vbdd)
via1 [x XDIODES.g] 31.0
drop [x XDIODES.g] 31.0 $track(vbdd)
drop 88.9 [y XMDU.d] $track(vbdd)
drop 26.5 [y XMDH.d] $track(vbdd)
drop [x XRDF.a] 49.6 $track(vbdd)
wire m4 0.4 26.5 $track(vbdd) 95.0 $track(vbdd)

# dsrc
drop 78.5 [y XDIODES.dsrc] $track(dsrc)
drop 84.3 [y XSPAN.d] $track(dsrc)
wire m4 0.4 78.5 $track(dsrc) 84.3 $track(dsrc)

# vbd
drop 25.6 [y XMDH.s] $track(vbd)
drop [x XRDF.b] 49.6 $track(vbd)
wire m4 0.4 25.6 $track(vbd) 106.6 $track(vbd)

# nfoot, straight up from the mirror to the footer
via2 6.5 [y XMIRROR.nfoot]
via2 6.5 [y XMNS.d]
wire m3 0.4 6.5 [y XMIRROR.nfoot] 6.5 [y XMNS.d]

# CAP PLATES
foreach {x net} {5.475 vbp 38.0 vbb 74.0 vbb 91.0 vbc} {
    wire m4 0.6 $x 55.0 $x 51.4
    via3 $x 51.4
    wire m3 0.4 $x 51.4 $x $track($net)
    via3 $x $track($net)
}
# XCVP2 reaches XCVP1 over the top of XCVB
wire m4 0.6 76.0 84.0 76.0 86.0 20.0 86.0 20.0 82.0

# GATE LINES
foreach {net y devices} {
    hold 22.8 {XMPH XMBH XMDH}
    en 24.4 {XMNS XMDF XMFU XMBBU XMDU XMBU}
    span 25.2 {XSPAN}
} {
    foreach device $devices {
        wire m1 0.3 {*}[xy $device.g] [x $device.g] $y
        via1 [x $device.g] $y
    }
    wire m2 0.4 0.2 $y [x [lindex $devices end].g] $y
}
via1 [x XMIRROR.g] 3.0
wire m2 0.4 0.2 3.0 [x XMIRROR.g] 3.0

# PINS
foreach {net y} [list vbf $track(vbf) vbc $track(vbc) vbp $track(vbp) vbb $track(vbb) vbd $track(vbd)] {
    via3 106.6 $y
    wire m3 0.4 106.6 $y [expr {$width - 0.2}] $y
    pin $net m3 107.2 $y
}
pin ibias m2 0.2 3.0
pin hold m2 0.2 22.8
pin en m2 0.2 24.4
pin span m2 0.2 25.2
pin vdd m2 50.0 87.2
pin vss m1 50.0 0.4

write_cells {aurtide_bias}
quit -noprompt
