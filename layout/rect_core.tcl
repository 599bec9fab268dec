# rect_core layout from the kit's device generators, written to build/layout/rect_core.gds

drc off
snap internal
cellname create rect_core
load rect_core

# Drawing helpers, coordinates in um

proc um {value} {
    return [format %.3fum $value]
}

proc rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc square {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc hwire {layer x1 x2 y {width 0.3}} {
    set half [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

proc vwire {layer x y1 y2 {width 0.3}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

proc mcon {x y} {
    square metal1 $x $y 0.29
    square mcon $x $y 0.17
}

proc via1 {x y} {
    square metal1 $x $y 0.32
    square metal2 $x $y 0.32
    square via1 $x $y 0.26
}

proc via2 {x y} {
    square metal2 $x $y 0.4
    square metal3 $x $y 0.5
    square via2 $x $y 0.28
}

proc via3 {x y} {
    square metal3 $x $y 0.5
    square metal4 $x $y 0.5
    square via3 $x $y 0.32
}

proc via4 {x y} {
    square metal4 $x $y 1.6
    square metal5 $x $y 1.6
    square via4 $x $y 1.18
}

proc label_at {name layer x y {port 0}} {
    box [um $x] [um $y] [um $x] [um $y]
    label $name c $layer
    if {$port > 0} {
        port make $port
    }
}

# Device placement

# Every device is drawn centred on its own origin, so it is placed by its centre. The contact
# offsets below are those that the generators draw for one finger with both gate contacts and a
# guard ring, which they leave in local interconnect only.
set devices [dict create]

proc place {name device x y parameters {orientation 0}} {
    global devices
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__$device {*}$parameters]
    select top cell
    box [um $x] [um $y] [um $x] [um $y]
    getcell $cell $orientation child 0 0
    identify $name
    select clear
    dict set devices $name [dict merge {w 0 l 0} $parameters [dict create x $x y $y device $device]]
}

proc field {name key} {
    global devices
    return [dict get $devices $name $key]
}

proc is_pfet {name} {
    return [string match pfet* [field $name device]]
}

# centres of the source and drain contact strips
proc strip_x {name side} {
    set half [expr {[field $name l] / 2.0 + 0.145}]
    if {$side eq "left"} {
        return [expr {[field $name x] - $half}]
    }
    return [expr {[field $name x] + $half}]
}

# a via1 pad widened outwards over one strip
proc strip_via {name side {dy 0}} {
    set offset [expr {[field $name l] / 2.0 + 0.175}]
    if {$side eq "left"} {
        set offset [expr {-$offset}]
    }
    set x [expr {[field $name x] + $offset}]
    via1 $x [expr {[field $name y] + $dy}]
    return $x
}

# inner edge of the top or bottom gate pad
proc gate_edge {name side} {
    set offset [expr {[field $name w] / 2.0 + ([is_pfet $name] ? 0.205 : 0.16)}]
    if {$side eq "bottom"} {
        return [expr {[field $name y] - $offset}]
    }
    return [expr {[field $name y] + $offset}]
}

# outer edge of the gate pad
proc gate_tip {name side} {
    set offset [expr {[field $name w] / 2.0 + ([is_pfet $name] ? 0.435 : 0.39)}]
    if {$side eq "bottom"} {
        return [expr {[field $name y] - $offset}]
    }
    return [expr {[field $name y] + $offset}]
}

# centre of the guard ring's left or right side
proc ring_x {name side} {
    set half [expr {[field $name l] / 2.0 + 0.715}]
    if {$side eq "left"} {
        return [expr {[field $name x] - $half}]
    }
    return [expr {[field $name x] + $half}]
}

# Widen an unused gate pad to the metal1 minimum area.
proc pad_fill {name side} {
    set half [expr {max(0.145, [field $name l] / 2.0 - 0.02)}]
    set x [field $name x]
    if {$side eq "top"} {
        rect metal1 [expr {$x - $half}] [gate_edge $name top] [expr {$x + $half}] [expr {[gate_tip $name top] + 0.12}]
    } else {
        rect metal1 [expr {$x - $half}] [expr {[gate_tip $name bottom] - 0.12}] [expr {$x + $half}] [gate_edge $name bottom]
    }
}

# m1 stub from a strip out past the guard ring, with a via1 at its end
# A tied stub also contacts the ring, which ties the body to that strip.
proc stub {name side {tied 0}} {
    set x [field $name x]
    set y [field $name y]
    set half [expr {[field $name l] / 2.0}]
    if {$side eq "left"} {
        set inner [expr {$x - $half - 0.03}]
        set outer [expr {$x - $half - 1.2}]
        hwire metal1 [expr {$outer - 0.15}] $inner $y
    } else {
        set inner [expr {$x + $half + 0.03}]
        set outer [expr {$x + $half + 1.2}]
        hwire metal1 $inner [expr {$outer + 0.15}] $y
    }
    if {$tied} {
        mcon [ring_x $name $side] $y
    }
    via1 $outer $y
    return $outer
}

# m1 from a pin up or down to a metal2 track
proc to_track {x from track} {
    vwire metal1 $x [expr {min($from, $track)}] [expr {max($from, $track)}]
    via1 $x $track
}

# Floor plan

# Each stage is a 26 um column: DC capacitor at the bottom, the two nfets in the middle row at
# y = 30, coupling capacitor on top. The DC capacitors are turned by 180 degrees so that each
# one's bottom-plate contact faces the top plate of the stage below, which it is stacked on.
set pitch 26.0
set row 30.0
set rf_y 48.0
set vss_y -2.0
set vrect_y 32.6
set gate_track 35.2

set stage_width {3 5 8}

# Rectifier stages

proc stage {k gate_stage} {
    global pitch row rf_y gate_track stage_width
    set x0 [expr {($k - 1) * $pitch}]
    set w [lindex $stage_width [expr {$k - 1}]]
    set nfet {l 0.15 nf 1 guard 1}

    place XS$k cap_mim_m3_1 [expr {$x0 + 12}] 12 {w 22 l 22} 180
    place XC$k cap_mim_m3_1 [expr {$x0 + 12}] 48 {w 22 l 22}
    place XV$k nfet_01v8_lvt [expr {$x0 + 9}] $row [dict merge $nfet [list w $w]]
    place XH$k nfet_01v8_lvt [expr {$x0 + 13}] $row [dict merge $nfet [list w $w]]

    pad_fill XV$k top
    pad_fill XH$k bottom

    # A node: bar between the facing strips, stacked up to the coupling capacitor's top plate
    hwire metal1 [expr {[strip_x XV$k right] - 0.115}] [expr {[strip_x XH$k left] + 0.115}] $row
    set a_x [expr {$x0 + 11}]
    via1 $a_x $row
    via2 $a_x $row
    via3 $a_x $row
    rect metal4 [expr {$a_x - 0.4}] [expr {$row - 0.25}] [expr {$a_x + 0.4}] 37.4

    # D node: DC capacitor's top plate to the valley gate and the hold device's source
    set d_x [expr {$x0 + 9}]
    set d_y 24.7
    rect metal4 [expr {$d_x - 0.4}] 22.5 [expr {$d_x + 0.4}] [expr {$d_y + 0.22}]
    via3 $d_x $d_y
    via2 $d_x $d_y
    via1 $d_x $d_y
    vwire metal1 $d_x [expr {$d_y - 0.15}] [gate_edge XV$k bottom]
    set source_x [strip_via XH$k right]
    vwire metal2 $source_x [expr {$d_y - 0.15}] $row
    hwire metal2 [expr {$d_x - 0.16}] [expr {$source_x + 0.16}] $d_y

    # stage below: bottom plate of this DC capacitor to the valley device's drain
    rect metal3 [expr {$x0 + 0.07}] 23.0 [expr {$x0 + 0.9}] [expr {$row + 0.3}]
    via2 [expr {$x0 + 0.5}] $row
    set drain_x [strip_via XV$k left]
    hwire metal2 [expr {$x0 + 0.34}] [expr {$drain_x + 0.16}] $row

    # hold gate from the A node of the gate stage given
    set gate_x [field XH$k x]
    vwire metal1 $gate_x [gate_edge XH$k top] [expr {$gate_track + 0.15}]
    via1 $gate_x $gate_track
    set target_x [expr {($gate_stage - 1) * $pitch + 11}]
    hwire metal2 [expr {min($gate_x, $target_x) - 0.16}] [expr {max($gate_x, $target_x) + 0.16}] $gate_track
    via2 $target_x $gate_track
    via3 $target_x $gate_track

    # stack onto the DC capacitor of the stage above
    rect metal4 [expr {$x0 + 23.3}] 10 [expr {$x0 + 26.5}] 14

    # RF input from the bottom-plate contact up to the top metal
    via4 [expr {$x0 + 23.67}] $rf_y
}

stage 1 2
stage 2 3
stage 3 4

# The first valley device's drain is VSS, so its guard ring is tied to it there.
mcon [ring_x XV1 left] $row
hwire metal1 [expr {[ring_x XV1 left] - 0.145}] [strip_x XV1 left] $row

# Gate stage

place XS4 cap_mim_m3_1 84 12 {w 10 l 10} 180
place XC4 cap_mim_m3_1 86.5 44.5 {w 15 l 15}
place XT4 nfet_01v8_lvt 83 $row {w 4 l 0.15 nf 1 guard 1}
place XV4 nfet_01v8_lvt 87 $row {w 4 l 0.15 nf 1 guard 1}
place XH4 pfet_01v8_lvt 91 $row {w 2 l 0.35 nf 1 guard 1}
place XL4 pfet_01v8_lvt 96 $row {w 0.42 l 0.35 nf 1 guard 1}

foreach {name side} {XT4 top XV4 top XH4 top XL4 bottom} {
    pad_fill $name $side
}

# A4
hwire metal1 [expr {[strip_x XV4 right] - 0.115}] [expr {[strip_x XH4 left] + 0.115}] $row
via1 89 $row
via2 89 $row
via3 89 $row
rect metal4 88.6 [expr {$row - 0.25}] 89.4 37.4
set a4_x [strip_via XT4 left 1.5]
vwire metal2 $a4_x [expr {$row + 1.34}] 33.75
hwire metal2 [expr {$a4_x - 0.16}] 89.2 33.6
via2 89 33.6
via3 89 33.6

# D4 on the DC capacitor's top plate, the valley gate, the detector and the step load
rect metal4 86.6 16.5 87.4 24.92
via3 87 24.7
via2 87 24.7
via1 87 24.7
vwire metal1 87 24.55 [gate_edge XV4 bottom]
vwire metal1 91 24.55 [gate_edge XH4 bottom]
hwire metal1 86.85 91.15 24.7
mcon 91 [expr {$row - 1.83}]
set detector_x [strip_via XH4 right]
vwire metal2 $detector_x 24.55 $row
set load_x [stub XL4 left 1]
vwire metal2 $load_x 24.55 $row
hwire metal2 86.84 [expr {$load_x + 0.16}] 24.7

# VRECT from the DC capacitor's bottom plate
hwire metal1 [expr {[strip_x XT4 right] - 0.115}] [expr {[strip_x XV4 left] + 0.115}] $row
via1 85 $row
via2 85 $row
rect metal3 84.8 17.0 85.2 [expr {$row + 0.2}]
vwire metal1 83 26.85 [gate_edge XT4 bottom]
hwire metal1 82.85 85.15 27.0
vwire metal1 85 26.85 $row
vwire metal2 85 [expr {$row - 0.16}] [expr {$vrect_y + 0.15}]

# step load diode, gate to drain over the top gate pad
rect metal1 95.845 [gate_edge XL4 top] 96.435 [gate_tip XL4 top]
rect metal1 96.205 [expr {$row - 0.1}] 96.435 [gate_tip XL4 top]
set load_drain_x [stub XL4 right]
vwire metal2 $load_drain_x [expr {$row - 0.16}] [expr {$vrect_y + 0.15}]

via4 94.67 $rf_y

# Input capacitor, top plate on RFIN and bottom plate on VSS

place XCIN cap_mim_m3_1 103.18 44.5 {w 10.5 l 10.5}
rect metal4 100.0 49.3 102.5 52.8
via4 101.25 52.0
rect metal5 100.45 [expr {$rf_y - 1.5}] 102.05 52.8
rect metal3 107.5 [expr {$vss_y - 0.8}] 108.5 39.3
via2 108 $vss_y

# Clamp

set sense_row 26.0
set drive_row 10.0
set s_track 18.0
set x_track 19.5
set g_track 21.0

place XP1 pfet_01v8 104 $sense_row {w 0.42 l 4 nf 1 guard 1}
place XPI pfet_01v8 111 $sense_row {w 0.42 l 1 nf 1 guard 1}
place XPU pfet_01v8_lvt 125 $sense_row {w 0.42 l 20 nf 1 guard 1}
place XNM nfet_01v8 103 $drive_row {w 0.42 l 1 nf 1 guard 1}
place XND nfet_01v8 108 $drive_row {w 4.2 l 1 nf 1 guard 1}
place XNI nfet_01v8 113 $drive_row {w 0.42 l 0.5 nf 1 guard 1}
place XNS nfet_01v8 140 $drive_row {w 8.4 l 0.5 nf 1 guard 1}
place XCS cap_mim_m3_1 146 24.5 {w 3 l 3}

foreach {name side} {XP1 top XPI top XPU top XNM bottom XND bottom XNI bottom XNS bottom} {
    pad_fill $name $side
}

# sources and wells on the rails
foreach name {XP1 XPI XPU} {
    set x [stub $name left 1]
    vwire metal1 $x $sense_row $vrect_y
    via1 $x $vrect_y
}
foreach name {XNM XND XNI XNS} {
    set x [stub $name left 1]
    vwire metal1 $x $vss_y $drive_row
    via1 $x $vss_y
}

# gates and drains down or up to their tracks
to_track 104 [gate_tip XP1 bottom] $s_track
to_track [stub XP1 right] $sense_row $s_track
to_track 103 [gate_tip XNM top] $s_track
to_track [stub XNM right] $drive_row $s_track
to_track 108 [gate_tip XND top] $s_track

to_track [stub XND right] $drive_row $x_track
to_track 111 [gate_tip XPI bottom] $x_track
to_track [stub XPU right] $sense_row $x_track

to_track [stub XPI right] $sense_row $g_track
to_track [stub XNI right] $drive_row $g_track
# XNI's gate joins XPI's drain via on metal1, because a via of its own would sit too close
vwire metal1 113 [gate_tip XNI top] $g_track
hwire metal1 112.7 113.15 $g_track
to_track 140 [gate_tip XNS top] $g_track

to_track 130 [gate_tip XPU bottom] $vss_y
to_track [stub XNS right] $drive_row $vrect_y

hwire metal2 102.84 145.36 $s_track
hwire metal2 109.54 136.36 $x_track
hwire metal2 112.54 140.16 $g_track

# sense capacitor, S on the top plate and VRECT on the bottom plate
rect metal4 144.8 17.78 145.6 23.5
via3 145.2 $s_track
via2 145.2 $s_track
rect metal3 146.2 25.0 147.2 [expr {$vrect_y + 0.3}]
via2 146.7 $vrect_y

# Rails and ports

hwire metal5 0.465 102.05 $rf_y 3.0
hwire metal2 84.85 146.9 $vrect_y
hwire metal2 -1.0 142.0 $vss_y 1.6
rect metal4 -0.9 [expr {$vss_y - 0.8}] 0.57 1.5
via3 -0.3 $vss_y
via2 -0.3 $vss_y

label_at RFIN metal5 60 $rf_y 1
label_at VRECT metal2 120 $vrect_y 2
label_at VSS metal2 60 $vss_y 3

# inner nets keep their schematic names for probes
label_at A1 metal4 11 33
label_at A2 metal4 37 33
label_at A3 metal4 63 33
label_at A4 metal4 89 36
label_at D1 metal4 9 23.5
label_at D2 metal4 35 23.5
label_at D4 metal4 87 23.5
label_at S metal2 105.5 $s_track
label_at X metal2 120 $x_track
label_at G metal2 120 $g_track

# Output

select top cell
file mkdir build/layout
gds write build/layout/rect_core.gds
puts "rect_core: [box width] x [box height] internal units"
quit -noprompt
