# Output buffer outbuf, layout

tech unlock *

# Paint a box given in um
proc rect {layer x1 y1 x2 y2} {
    set coords {}
    foreach value [list [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]] {
        lappend coords [format %.3fum [expr {round($value / 0.005) * 0.005}]]
    }
    box values {*}$coords
    paint $layer
}

# Draw horizontal and vertical wires 0.3 um wide
proc hwire {layer y x1 x2} {
    rect $layer [expr {min($x1, $x2) - 0.15}] [expr {$y - 0.15}] [expr {max($x1, $x2) + 0.15}] [expr {$y + 0.15}]
}

proc vwire {layer x y1 y2} {
    rect $layer [expr {$x - 0.15}] [expr {min($y1, $y2) - 0.15}] [expr {$x + 0.15}] [expr {max($y1, $y2) + 0.15}]
}

# Drop a via with square pads on both metals
proc via {level x y} {
    foreach layer [list metal$level metal[expr {$level + 1}]] {
        rect $layer [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    }
    rect via$level [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# Make a device cell with the kit's generator and note its pin offsets
proc device {type params} {
    set values [magic::gencell_defaults $type sg13g2 [concat $params {viasrc 0 viadrn 0 viagate 0}]]
    set values [sg13g2::${type}_check $values]
    set cell [magic::gencell_makecell sg13g2::$type {*}$values]
    load $cell
    foreach label {D D0 S S1 G} {
        select top cell
        findlabel $label
        if {[box width] < 0.1} {
            set ::offset($cell,[string index $label 0]) [lrange [box values] 0 1]
        }
    }
    load outbuf
    return $cell
}

# Place a device by its centre and note where its pins are
proc place {name cell x y} {
    getcell $cell child 0 0 parent [format %.3fum $x] [format %.3fum $y]
    identify $name
    foreach term {D S G} {
        lassign $::offset($cell,$term) dx dy
        set ::at($name,$term) [list [expr {$x + $dx}] [expr {$y + $dy}]]
    }
}

# Place a row of units
proc row {cell x0 pitch y names} {
    set x $x0
    foreach name $names {
        place $name $cell $x $y
        set x [expr {$x + $pitch}]
    }
}

# Look up the gate bar of a unit whose bar is below its channel
# The generator ends the bar 0.21 um short of the drain contact's centre line.
proc bar {name} {
    lassign $::at($name,G) x y
    lassign $::at($name,D) dx
    set half [expr {$x - $dx - 0.21}]
    return [list [expr {$x - $half}] [expr {$y - 0.08}] [expr {$x + $half}] [expr {$y + 0.08}]]
}

# Find the point midway between two units' gates
proc between {first second} {
    return [expr {([lindex $::at($first,G) 0] + [lindex $::at($second,G) 0]) / 2.0}]
}

# Join the gate bars of two units
proc join_bars {first second} {
    lassign [bar $first] x1 y1
    lassign [bar $second] - - x2 y2
    rect metal1 $x1 $y1 $x2 $y2
}

# Run a unit's drain down into its gate bar
proc diode {name} {
    lassign $::at($name,D) x
    lassign [bar $name] - y1 - y2
    rect metal1 [expr {$x - 0.13}] $y1 [lindex $::at($name,G) 0] $y2
    rect metal1 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] [expr {$y2 + 0.3}]
}

# Short a dummy's drain, gate and source together
proc dummy {name} {
    lassign $::at($name,D) xd
    lassign $::at($name,S) xs
    lassign [bar $name] - y1 - y2
    rect metal1 [expr {$xd - 0.13}] $y1 [expr {$xs + 0.13}] [expr {$y2 + 0.3}]
}

# Take a contact column straight to a ring edge
proc to_ring {name term y} {
    lassign $::at($name,$term) x
    rect metal1 [expr {$x - 0.13}] [lindex $::at($name,$term) 1] [expr {$x + 0.13}] $y
}

# Drop a via below a gate bar and return its position
proc gate_via {name x} {
    lassign [bar $name] - y1
    set y [expr {$y1 + 0.01}]
    via 1 $x $y
    return [list $x $y]
}

# Run metal2 from a via to a metal3 track
proc stub {point track} {
    lassign $point x y
    vwire metal2 $x $y $::track($track)
    via 2 $x $::track($track)
    lappend ::reach($track) $x
}

# Take a drain or source contact to a track
proc escape {name term track} {
    lassign $::at($name,$term) x y
    via 1 $x $y
    stub [list $x $y] $track
}

# Draw a tap ring on its centre line
proc ring {kind x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    switch $kind {
        n {
            sg13g2::guard_ring_draw nsc nsd
            rect nwell [expr {$x1 - 0.6}] [expr {$y1 - 0.6}] [expr {$x2 + 0.6}] [expr {$y2 + 0.6}]
        }
        p {sg13g2::guard_ring_draw psc psd}
        hv {sg13g2::guard_ring_draw hvpsc hvpsd}
    }
}

# Label a port on metal and number it
proc pin {name index layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    select area label
    port make $index
    select clear
}

# Start from an empty top cell
file delete -force outbuf.mag
load outbuf
cellname delete (UNNAMED)
snap internal

# Make the device cells
puts "outbuf: device cells"
set input_unit [device sg13_lv_nmos {w 3 l 3 nf 1 topc 0 botc 1}]
set mirror_unit [device sg13_lv_pmos {w 6 l 4 nf 1 topc 0 botc 1}]
set fold_unit [device sg13_hv_nmos {w 6 l 3 nf 1 topc 0 botc 1}]
set tail_cell [device sg13_lv_nmos {w 1 l 4 nf 4 conn_gates 1 topc 1 botc 0}]
set bias_cell [device sg13_lv_nmos {w 1 l 4 nf 2 conn_gates 1 topc 1 botc 0}]

# Set the rows, the ring edges and the metal3 tracks
set y_tail 0.0
set x_bias 3.79
set x_tail 17.83
set finger 4.38
set y_input 7.025
set y_mirror 15.7
set y_fold 26.0
set fold_left -1.84
set fold_right 28.84
set ring_left -3.34
set ring_right 29.84
set cell_right 30.6
array set track {tail 2.6 inn 3.3 xb 10.3 xa 10.9 fb 20.6 out 21.2}

# Place the tail and bias devices side by side
puts "outbuf: tail row"
place MIB $bias_cell $x_bias $y_tail
place MT $tail_cell $x_tail $y_tail
ring p $ring_left [expr {$y_tail - 1.775}] $ring_right [expr {$y_tail + 1.775}]

# Join the gates and tie the bias device's drains to them
set gate_y [lindex $at(MIB,G) 1]
rect metal1 $x_bias [expr {$gate_y - 0.08}] $x_tail [expr {$gate_y + 0.08}]
foreach side {-1 1} {
    set x [expr {$x_bias + $side * $finger}]
    rect metal1 [expr {$x - 0.13}] [expr {$y_tail + 0.2}] [expr {$x + 0.13}] [expr {$gate_y + 0.08}]
}

# Take the sources down to the ring
foreach x [list $x_bias [expr {$x_tail - $finger}] [expr {$x_tail + $finger}]] {
    rect metal1 [expr {$x - 0.13}] [expr {$y_tail - 0.5}] [expr {$x + 0.13}] [expr {$y_tail - 1.775}]
}

# Strap the tail drains and take them up
set strap_y [expr {$y_tail - 0.095}]
foreach step {-2 0 2} {
    via 1 [expr {$x_tail + $step * $finger}] $strap_y
}
hwire metal2 $strap_y [expr {$x_tail - 2 * $finger}] [expr {$x_tail + 2 * $finger}]
stub [list [expr {$x_tail - 2 * $finger}] $strap_y] tail

# Place the input pair, M1 inside and M2 outside, between dummies
puts "outbuf: input pair"
row $input_unit 0 5.2 $y_input {DN1 M2_1 M1_1 M1_2 M2_2 DN2}
ring p $ring_left [expr {$y_input - 2.775}] $ring_right [expr {$y_input + 2.775}]
foreach name {DN1 DN2} {
    dummy $name
    to_ring $name S [expr {$y_input + 2.775}]
}
join_bars M1_1 M1_2
set in_via [gate_via M1_1 [between M1_1 M1_2]]
foreach name {M2_1 M2_2} {
    stub [gate_via $name [lindex $at($name,G) 0]] inn
}
foreach name {M2_1 M1_1 M1_2 M2_2} net {xb xa xa xb} {
    escape $name D $net
    escape $name S tail
}

# Place the PMOS mirrors between dummies, each pair side by side
puts "outbuf: PMOS mirrors"
row $mirror_unit 0 5.2 $y_mirror {DP1 MPAO MPAD MPBD MPBO DP2}
ring n $ring_left [expr {$y_mirror - 4.275}] $ring_right [expr {$y_mirror + 4.405}]
foreach name {DP1 MPAO MPAD MPBD MPBO DP2} {
    to_ring $name S [expr {$y_mirror + 4.405}]
}
dummy DP1
dummy DP2
join_bars MPAO MPAD
join_bars MPBD MPBO
diode MPAD
diode MPBD
stub [gate_via MPAD [between MPAO MPAD]] xa
stub [gate_via MPBO [between MPBD MPBO]] xb
escape MPAO D out
escape MPBO D fb

# Place the fold mirror in one thick-oxide ring, output units outside
# Keep the ring and the units within about 1.5 um of each other. Magic bridges only gaps
# under 0.86 um in the thick-oxide marker that it writes, and a wider gap leaves a strip that fails TGO.f.
puts "outbuf: fold mirror"
row $fold_unit 1.0 5.0 $y_fold {DH1 MFO_1 MFD_1 MFD_2 MFO_2 DH2}
ring hv $fold_left [expr {$y_fold - 4.275}] $fold_right [expr {$y_fold + 4.275}]
foreach name {DH1 MFO_1 MFD_1 MFD_2 MFO_2 DH2} {
    to_ring $name S [expr {$y_fold + 4.275}]
}
dummy DH1
dummy DH2
join_bars MFO_1 MFO_2
diode MFD_1
diode MFD_2
stub [gate_via MFD_1 [between MFD_1 MFD_2]] fb
escape MFO_1 D out
escape MFO_2 D out

# Tie the substrate rings together on the left
foreach y [list $y_tail $y_input] {
    via 1 $ring_left $y
}
via 1 $fold_left $y_fold
vwire metal2 $ring_left $y_tail $y_fold
hwire metal2 $y_fold $ring_left $fold_left

# Draw the tracks, out and inn to the right edge
puts "outbuf: tracks and ports"
lappend reach(out) $cell_right
lappend reach(inn) $cell_right
foreach net [array names reach] {
    set xs [lsort -real $reach($net)]
    hwire metal3 $track($net) [lindex $xs 0] [lindex $xs end]
}

# Name the inner nets
foreach net {tail xa xb fb} {
    set x [format %.3fum [expr {[tcl::mathfunc::min {*}$reach($net)] + 0.35}]]
    set y [format %.3fum $track($net)]
    box values $x $y $x $y
    label $net c metal3
}

# Label the ports in subcircuit order
# The in pin is the gate via itself, so that the filter output sees no wire beyond the pair.
lassign $in_via x y
pin vdd 1 metal1 [expr {$ring_right - 0.08}] 14.0 [expr {$ring_right + 0.08}] 17.0
pin vss 2 metal2 [expr {$ring_left - 0.15}] 12.0 [expr {$ring_left + 0.15}] 14.0
pin in 3 metal2 [expr {$x - 0.15}] [expr {$y - 0.55}] [expr {$x + 0.15}] [expr {$y + 0.15}]
pin inn 4 metal3 [expr {$cell_right - 0.6}] [expr {$track(inn) - 0.15}] [expr {$cell_right + 0.15}] [expr {$track(inn) + 0.15}]
pin out 5 metal3 [expr {$cell_right - 0.6}] [expr {$track(out) - 0.15}] [expr {$cell_right + 0.15}] [expr {$track(out) + 0.15}]
pin ib 6 metal1 [expr {$x_bias - $finger}] [expr {$gate_y - 0.08}] 1.0 [expr {$gate_y + 0.08}]

# Save the cell and its devices
select top cell
puts [format "outbuf: %.2f um by %.2f um" [box width] [box height]]
writeall force
quit -noprompt
