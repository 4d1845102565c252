# bias bank layout

tech unlock *
set trackwidth 0.3
set trackpitch 0.6

# snap to the 5 nm grid
proc snap {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

# paint a rectangle given two corners
proc rect {layer x1 y1 x2 y2} {
    set left [snap [expr {min($x1, $x2)}]]
    set right [snap [expr {max($x1, $x2)}]]
    set bottom [snap [expr {min($y1, $y2)}]]
    set top [snap [expr {max($y1, $y2)}]]
    box values ${left}um ${bottom}um ${right}um ${top}um
    paint $layer
}

# draw a straight wire of track width
proc wire {layer x1 y1 x2 y2} {
    set half [expr {$::trackwidth / 2.0}]
    if {$x1 == $x2} {
        rect $layer [expr {$x1 - $half}] $y1 [expr {$x1 + $half}] $y2
    } else {
        rect $layer $x1 [expr {$y1 - $half}] $x2 [expr {$y1 + $half}]
    }
}

# stack vias from metal low to metal high
proc vias {low high x y} {
    for {set level $low} {$level < $high} {incr level} {
        rect via$level [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    }
    for {set level $low} {$level <= $high} {incr level} {
        if {$level == $low || $level == $high} {
            rect m$level [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
        } else {
            # An inner pad of a stack touches no wire, so it is made long enough for the minimum metal area.
            rect m$level [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
        }
    }
}

# make a device with the kit's generator and note its pins
proc device {type params labels} {
    set key "$type $params"
    if {[info exists ::cell_of($key)]} {
        return $::cell_of($key)
    }
    set values [magic::gencell_defaults $type sg13g2 [concat $params {viasrc 0 viadrn 0 viagate 0}]]
    set values [sg13g2::${type}_check $values]
    set cell [magic::gencell_makecell sg13g2::$type {*}$values]
    load $cell
    select top cell
    set ::bbox($cell) [box values]
    foreach label $labels {
        findlabel $label
        set ::pin_offset($cell,$label) [lrange [box values] 0 1]
    }
    set ::labels($cell) $labels
    set ::cell_of($key) $cell
    if {[info exists ::top]} {
        load $::top
    }
    return $cell
}

# make a loose device
proc loose {type w l side} {
    # Only the gate contact on the side the gate leaves by is drawn, because an
    # unused one would be a metal1 island under the minimum area.
    set contacts [expr {$side eq "up" ? "topc 1 botc 0" : "topc 0 botc 1"}]
    return [device $type "w $w l $l $contacts" {D S G}]
}

# place a device with its first pin on x y
proc place {name cell x y} {
    lassign $::pin_offset($cell,[lindex $::labels($cell) 0]) dx dy
    set origin_x [snap [expr {$x - $dx}]]
    set origin_y [snap [expr {$y - $dy}]]
    getcell $cell child 0 0 parent $origin_x $origin_y
    identify $name
    foreach label $::labels($cell) {
        lassign $::pin_offset($cell,$label) px py
        set ::pin($name,$label) [list [expr {$origin_x + $px}] [expr {$origin_y + $py}]]
    }
    lassign $::bbox($cell) x1 y1 x2 y2
    set ::extent($name) [list [expr {$origin_x + $x1}] [expr {$origin_y + $y1}] \
        [expr {$origin_x + $x2}] [expr {$origin_y + $y2}]]
}

# place single devices in a row from x, 0.8 um apart, and return their names
# A device listed in made is that cell as it stands; the others are loose devices whose
# gate leaves by the side given.
proc plain_row {type side x y devices {made {}}} {
    set names {}
    foreach {name w l} $devices {
        if {[dict exists $made $name]} {
            set cell [dict get $made $name]
            set half_width [expr {-[lindex $::bbox($cell) 0]}]
        } else {
            set cell [loose $type $w $l $side]
            set half_width [expr {max(-[lindex $::bbox($cell) 0], [lindex $::pin_offset($cell,S) 0] + 0.75)}]
        }
        set x [expr {$x + $half_width}]
        place $name $cell [expr {$x + [lindex $::pin_offset($cell,[lindex $::labels($cell) 0]) 0]}] $y
        set x [expr {$x + $half_width + 0.8}]
        lappend names $name
    }
    return $names
}

# assign a channel's tracks upwards from y
proc channel {name y nets} {
    foreach net $nets {
        set ::track($name,$net) $y
        set y [expr {$y + $::trackpitch}]
    }
}

# drop a vertical wire onto a net's track
proc drop {channel net layer x from_y} {
    set y $::track($channel,$net)
    wire $layer $x $from_y $x $y
    if {$layer eq "m2"} {
        vias 2 3 $x $y
    } else {
        vias 3 4 $x $y
    }
    lappend ::reach($channel,$net) $x
}

# draw each track over the span of its drops
proc draw_tracks {} {
    foreach key [array names ::reach] {
        set xs [lsort -real $::reach($key)]
        set y $::track($key)
        wire m3 [expr {[lindex $xs 0] - 0.15}] $y [expr {[lindex $xs end] + 0.15}] $y
    }
}

# take a loose device's pin up in metal4 or down in metal2
proc escape {name term net channel side} {
    lassign $::pin($name,$term) x y
    if {$term eq "G"} {
        # Keep the gate pad on the outer side of its contact, clear of the source and drain.
        set sign [expr {$side eq "up" ? 1 : -1}]
        rect m1 [expr {$x - 0.15}] [expr {$y - 0.08 * $sign}] [expr {$x + 0.15}] [expr {$y + 0.22 * $sign}]
        set y [expr {$y + 0.07 * $sign}]
    } else {
        set jog [expr {$term eq "D" ? -0.6 : 0.6}]
        rect m1 $x [expr {$y - 0.1}] [expr {$x + $jog}] [expr {$y + 0.1}]
        set x [expr {$x + $jog}]
    }
    if {$side eq "up"} {
        vias 1 4 $x $y
        drop $channel $net m4 $x $y
    } else {
        vias 1 2 $x $y
        drop $channel $net m2 $x $y
    }
}

# label a track end as a port
proc label_port {net channel number} {
    lappend ::reach($channel,$net) 0.5
    set y $::track($channel,$net)
    box values 0.35um [snap [expr {$y - 0.15}]]um 0.95um [snap [expr {$y + 0.15}]]um
    label $net c metal3
    select area label
    port make $number
}

# find the box around placed devices
proc extent_of {names} {
    lassign $::extent([lindex $names 0]) x1 y1 x2 y2
    foreach name $names {
        lassign $::extent($name) left bottom right top
        set x1 [expr {min($x1, $left)}]
        set y1 [expr {min($y1, $bottom)}]
        set x2 [expr {max($x2, $right)}]
        set y2 [expr {max($y2, $top)}]
    }
    return [list $x1 $y1 $x2 $y2]
}

# draw a tie ring
proc ring {kind x1 y1 x2 y2 channel rail} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    if {$kind eq "n"} {
        sg13g2::guard_ring_draw nsc nsd
        rect nwell [expr {$x1 - 0.6}] [expr {$y1 - 0.6}] [expr {$x2 + 0.6}] [expr {$y2 + 0.6}]
    } else {
        sg13g2::guard_ring_draw psc psd
    }
    # Tie at the corner, where no pin escape of the ringed devices passes.
    vias 1 2 $x1 $y1
    drop $channel $rail m2 $x1 $y1
}

# ring placed devices at a margin
proc ring_around {kind margin names channel rail} {
    lassign [extent_of $names] x1 y1 x2 y2
    set box [lmap value [list [expr {$x1 - $margin}] [expr {$y1 - $margin}] \
        [expr {$x2 + $margin}] [expr {$y2 + $margin}]] {snap $value}]
    ring $kind {*}$box $channel $rail
    return $box
}

# tie a dummy's gate and drain to its source
proc tie_dummy {name} {
    lassign $::pin($name,D) dx dy
    lassign $::pin($name,S) sx sy
    lassign $::pin($name,G) gx gy
    rect m1 [expr {$dx - 0.13}] [expr {$dy - 0.1}] [expr {$sx + 0.13}] [expr {$dy + 0.1}]
    rect m1 [expr {$sx - 0.49}] [expr {$dy - 0.1}] [expr {$sx + 0.13}] [expr {$gy + 0.08}]
}

# run a unit's drain to a column
proc unit_drain {name x} {
    lassign $::pin($name,D) dx dy
    rect m1 [expr {$dx - 0.13}] [expr {$dy - 0.1}] $x [expr {$dy + 0.1}]
    vias 1 2 $x $dy
}

# tap a unit's gate from a column
proc unit_gate {name x} {
    lassign $::pin($name,G) gx gy
    rect m1 [expr {$x - 0.15}] [expr {$gy - 0.08}] [expr {$x + 0.15}] [expr {$gy + 0.22}]
    vias 1 2 $x [expr {$gy + 0.07}]
}

# place a unit array inside a ring of dummies
proc unit_array {prefix cell x0 y0 xpitch ypitch pattern} {
    # The pattern lists rows from the top, one letter a unit, X for a dummy.
    set rows [llength $pattern]
    set columns [string length [lindex $pattern 0]]
    set names {}
    for {set j 0} {$j < $rows + 2} {incr j} {
        for {set i 0} {$i < $columns + 2} {incr i} {
            set name ${prefix}_${i}_$j
            place $name $cell [expr {$x0 + $i * $xpitch}] [expr {$y0 + $j * $ypitch}]
            lappend names $name
            set role X
            if {$i > 0 && $i <= $columns && $j > 0 && $j <= $rows} {
                set role [string index [lindex $pattern [expr {$rows - $j}]] [expr {$i - 1}]]
            }
            set ::role($name) $role
            if {$role eq "X"} {
                tie_dummy $name
            }
        }
    }
    return $names
}

# wire a unit array's columns down to a channel
proc array_columns {prefix pattern channel gate_net source_net column_nets} {
    # Each column has its source rail over the sources and one wire a net over the gates.
    set rows [llength $pattern]
    set columns [string length [lindex $pattern 0]]
    for {set i 0} {$i < $columns + 2} {incr i} {
        for {set j 0} {$j < $rows + 2} {incr j} {
            lassign $::pin(${prefix}_${i}_$j,S) x y
            vias 1 2 $x $y
        }
        drop $channel $source_net m2 $x $y
        if {$i == 0 || $i == $columns + 1} {
            continue
        }
        set center [lindex $::pin(${prefix}_${i}_1,G) 0]
        set gate_top [lindex $::pin(${prefix}_${i}_$rows,G) 1]
        foreach {role net offset} $column_nets {
            set x [expr {$center + $offset}]
            drop $channel $net m2 $x [expr {$gate_top + 0.22}]
            for {set j 1} {$j <= $rows} {incr j} {
                set name ${prefix}_${i}_$j
                if {$::role($name) eq $role} {
                    unit_drain $name $x
                }
                if {$net eq $gate_net && $::role($name) ne "X"} {
                    unit_gate $name $x
                }
            }
        }
    }
}

# make the device cells
puts "bias: device cells"
set filter_unit [device sg13_lv_pmos {w 1 l 8 topc 1 botc 0} {D S G}]
set mirror_unit [device sg13_lv_pmos {w 0.5 l 4 topc 1 botc 0} {D S G}]
set sink_unit [device sg13_lv_nmos {w 2 l 6 topc 1 botc 0} {D S G}]
set sink_half [device sg13_lv_nmos {w 1 l 6 topc 1 botc 0} {D S G}]
set reference [device sg13_lv_nmos {w 2 l 1 nf 4 conn_gates 1} {D0 S1 G}]

# make the divider segment
# Magic writes rhigh without its EXTBlock and nSD layers, so the segment comes from
# the kit's KLayout PCell and is read back read-only, which keeps them.
set python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "python3"}]
exec $python - << {
import os, sys
base = os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout/python"
sys.path[:0] = [base, base + "/pycell4klayout-api/source/python"]
import pya, sg13g2_pycell_lib
layout = pya.Layout()
pcell = layout.create_cell("rhigh", "SG13_dev", {"w": "0.5u", "l": "92.3u", "b": 0})
segment = layout.cell(layout.convert_cell_to_static(pcell.cell_index()))
segment.name = "rhigh_segment"
layout.delete_cell(pcell.cell_index())
layout.write("rhigh_segment.gds")
}
gds readonly true
gds read rhigh_segment.gds
set segment rhigh_segment
load $segment
select top cell
set bbox($segment) [box values]
set labels($segment) {R2 R1}
set pin_offset($segment,R2) {0.25 -0.28}
set pin_offset($segment,R1) {0.25 92.58}

set top bias
load $top
cellname delete (UNNAMED)

# assign the routing channels
channel bottom 1.0 {vdd vmid vss nc nm nf vgn}
channel middle 36.0 {
    iref nfc nmc ncc vgf pd range pdb rst rstb rangeb rangei vcas vgm
    ib_pre ib_bufa ib_bufb ib_lpfa ib_lpfb xm xpre xba xbb vdd
}
channel top 68.0 {xlb xla fsw vgf vdd}

# place the NMOS sinks in one column between dummies
# The four diode units sit symmetrically about MNC, with MNF and MNM mirrored.
puts "bias: NMOS sinks"
set sink_order {MNR4 MNM MNR3 MNC MNR2 MNF MNR1}
set sink_names {}
for {set j 0} {$j < 9} {incr j} {
    for {set i 0} {$i < 3} {incr i} {
        set x [expr {13.0 + $i * 7.4}]
        set y [expr {8.5 + $j * 2.8}]
        if {$i == 1 && $j > 0 && $j < 8} {
            set name [lindex $sink_order [expr {7 - $j}]]
            set cell [expr {$name eq "MNC" ? $sink_half : $sink_unit}]
            set role($name) [string index $name 2]
        } else {
            set name sinkdummy_${i}_$j
            set cell $sink_unit
            set role($name) X
        }
        place $name $cell $x $y
        lappend sink_names $name
        if {$role($name) eq "X"} {
            tie_dummy $name
        }
    }
}

# wire the sinks down to the bottom channel
foreach name $sink_names {
    lassign $pin($name,S) x y
    vias 1 2 $x $y
}
foreach i {0 1 2} {
    lassign $pin(sinkdummy_${i}_8,S) x y
    drop bottom vss m2 $x $y
}
set center [lindex $pin(MNR1,G) 0]
set gate_top [lindex $pin(MNR4,G) 1]
foreach {unit net offset} {C nc -1.8 M nm -1.2 F nf -0.6 R vgn 0.0} {
    set x [expr {$center + $offset}]
    drop bottom $net m2 $x [expr {$gate_top + 0.22}]
    foreach name $sink_order {
        if {$role($name) eq $unit} {
            unit_drain $name $x
        }
        if {$net eq "vgn"} {
            unit_gate $name $x
        }
    }
}
set sink_ring [ring_around p 1.2 $sink_names bottom vss]

# place the NMOS row
# The reference diode, cascodes, switches and logic need no matching and sit in one row.
puts "bias: NMOS row"
set row_y 31.0
set nmos_names [plain_row sg13_lv_nmos up [expr {[lindex $sink_ring 2] + 2.6}] $row_y {
    MNRC 2 1  MNFC 2 1  MNFS 0.3 0.13  MNMC 2 1  MNMS 0.3 0.13  MNCC 1 1  MNCS 0.3 0.13
    MNP1 0.3 0.13  MNP2 0.6 0.13  MNP3 0.6 0.13  MNRG1 0.3 0.13  MNRG2 0.3 0.13
} [list MNRC $reference]]

# wire the reference diode
# Its drains are strapped in metal2 and go up to iref with the gate, and its sources go down to vgn.
lassign $pin(MNRC,D0) dx dy
foreach offset {0 2.76 5.52} {
    vias 1 2 [expr {$dx + $offset}] [expr {$dy + 0.5}]
}
wire m2 [expr {$dx - 0.15}] [expr {$dy + 0.5}] [expr {$dx + 5.67}] [expr {$dy + 0.5}]
vias 2 4 [expr {$dx + 2.76}] [expr {$dy + 0.5}]
drop middle iref m4 [expr {$dx + 2.76}] [expr {$dy + 0.5}]
set gy [lindex $pin(MNRC,G) 1]
rect m1 [expr {$dx + 1.23}] [expr {$gy - 0.08}] [expr {$dx + 1.53}] [expr {$gy + 0.22}]
vias 1 4 [expr {$dx + 1.38}] [expr {$gy + 0.07}]
drop middle iref m4 [expr {$dx + 1.38}] [expr {$gy + 0.07}]
foreach offset {1.38 4.14} {
    vias 1 2 [expr {$dx + $offset}] [expr {$dy - 0.4}]
    drop bottom vgn m2 [expr {$dx + $offset}] [expr {$dy - 0.4}]
}

# wire the rest of the NMOS row
foreach {name drain gate source} {
    MNFC nfc iref nf  MNFS vgf pdb nfc  MNMC nmc iref nm  MNMS vgm pdb nmc
    MNCC ncc iref nc  MNCS vcas pdb ncc  MNP1 pdb pd vss  MNP2 rst pdb vss
    MNP3 rstb rst vss  MNRG1 rangeb range vss  MNRG2 rangei rangeb vss
} {
    escape $name D $drain middle up
    escape $name G $gate middle up
    if {$source in {nf nm nc vss}} {
        escape $name S $source bottom down
    } else {
        escape $name S $source middle up
    }
}
ring_around p 1.2 $nmos_names bottom vss

# place the PMOS mirror units
# M is the diode side, P the preamplifier, A and B the buffers.
puts "bias: PMOS mirror"
set mirror_pattern {PXP APB MPM PMP MPM BPA PXP}
set mirror_names [unit_array mirror $mirror_unit 13.0 53.0 5.4 1.4 $mirror_pattern]
array_columns mirror $mirror_pattern middle vgm vdd {B xbb -1.5 A xba -0.9 P xpre -0.3 M xm 0.3 G vgm 0.9}
set mirror_ring [ring_around n 1.2 $mirror_names middle vdd]

# place the PMOS row
puts "bias: PMOS row"
set row_y 55.0
set pmos_names [plain_row sg13_lv_pmos down [expr {[lindex $mirror_ring 2] + 2.6}] $row_y {
    MPMC 2.5 1.25  MPPREC 5 1.25  MPBAC 1 1.25  MPBBC 1 1.25  MPLAC 1 1  MPLBC 1 1  MPCB 0.4 10
    MPRS 0.5 0.13  MPD1 0.15 0.13  MPD2 0.15 0.13  MPD3 0.15 0.13  MPP1 0.6 0.13
    MPP2 1.2 0.13  MPP3 1.2 0.13  MPRG1 0.6 0.13  MPRG2 0.6 0.13
    MPD4 0.15 0.13  MPD5 0.15 0.13  MPD6 0.15 0.13  MPD7 0.15 0.13  MPD8 0.15 0.13
    MPD9 0.15 10  MPD10 0.15 10  MPD11 0.15 10  MPD12 0.15 10
}]

# wire the PMOS row
# Nets of the filter array leave upwards to the top channel, the rest downwards.
foreach {name drain gate source} {
    MPMC vgm vcas xm  MPPREC ib_pre vcas xpre  MPBAC ib_bufa vcas xba  MPBBC ib_bufb vcas xbb
    MPLAC ib_lpfa vcas xla  MPLBC ib_lpfb vcas xlb  MPCB vcas vcas vdd  MPRS vgf rangei fsw
    MPD1 vgf pdb vdd  MPD2 vgm pdb vdd  MPD3 vcas pdb vdd  MPP1 pdb pd vdd  MPP2 rst pdb vdd
    MPP3 rstb rst vdd  MPRG1 rangeb range vdd  MPRG2 rangei rangeb vdd
    MPD4 xm pdb vdd  MPD5 xpre pdb vdd  MPD6 xba pdb vdd  MPD7 xbb pdb vdd
    MPD8 fsw pdb vdd
} {
    foreach {term net} [list D $drain G $gate S $source] {
        if {$net in {vgf fsw xla xlb}} {
            escape $name $term $net top up
        } else {
            escape $name $term $net middle down
        }
    }
}
# wire the stacked ties of the filter tail nodes
# Each pair meets in metal1 across the gap between them, so its middle net needs no track.
foreach {lower upper net} {MPD9 MPD10 xla MPD11 MPD12 xlb} {
    escape $lower D $net top up
    escape $lower G pdb middle down
    escape $upper G pdb middle down
    escape $upper S vdd middle down
    lassign $pin($lower,S) x1 y1
    lassign $pin($upper,D) x2 y2
    rect m1 $x1 [expr {$y1 - 0.1}] $x2 [expr {$y2 + 0.1}]
}
lassign [ring_around n 1.2 $pmos_names middle vdd] x1 y1 x2 y2
lassign $mirror_ring mirror_x1 mirror_y1 mirror_x2 mirror_y2
rect nwell [expr {$mirror_x1 - 0.6}] [expr {min($mirror_y1, $y1) - 0.6}] \
    [expr {$x2 + 0.6}] [expr {max($mirror_y2, $y2) + 0.6}]
set pmos_right $x2

# place the filter tail array
# D is the range diode, S the switched units, A and B the two filter tails and X a
# dummy. Each set is point-symmetric about the array centre.
puts "bias: filter tail array"
set filter_pattern {
    SSSSS SSDSS SSSSS SSSSS SSSSS SASBS SSSSS SSSSS DSXSS
    SSXSD SSSSS SSSSS SBSAS SSSSS SSSSS SSSSS SSDSS SSSSS
}
set filter_names [unit_array filter $filter_unit 13.0 73.0 9.4 1.8 $filter_pattern]
array_columns filter $filter_pattern top vgf vdd {B xlb -2.4 A xla -1.8 S fsw -1.2 D vgf -0.6}
set filter_ring [ring_around n 1.2 $filter_names top vdd]

# place the vmid divider segments
# RM1 takes the A positions and RM2 the B ones. The right half mirrors the left so
# that both share one centroid, and a dummy segment closes each end.
puts "bias: vmid divider"
set positions {A B A B A B A B A B B A B A B A B A B A}
set divider_x [expr {max($pmos_right, [lindex $filter_ring 2]) + 4.0}]
set segment_names {}
set count(A) 0
set count(B) 0
for {set k 0} {$k < 22} {incr k} {
    set segment_x($k) [expr {$divider_x + $k * 1.5}]
    if {$k == 0 || $k == 21} {
        set name segmentdummy_$k
    } else {
        set letter [lindex $positions [expr {$k - 1}]]
        incr count($letter)
        set name [expr {$letter eq "A" ? "RM1" : "RM2"}]_$count($letter)
    }
    place $name $segment $segment_x($k) 9.0
    lappend segment_names $name
}
set segment_top [lindex $pin(RM1_1,R1) 1]
set segment_bottom [lindex $pin(RM1_1,R2) 1]

# link two segment ends
# RM1 links run in metal2 on the outer line and RM2 links in metal3 on the inner one,
# so that the two chains cross without touching.
proc link {k1 k2 end layer} {
    global segment_x segment_top segment_bottom
    set step [expr {$layer eq "m2" ? 1.6 : 0.8}]
    if {$end eq "top"} {
        set from_y $segment_top
        set y [expr {$segment_top + $step}]
    } else {
        set from_y $segment_bottom
        set y [expr {$segment_bottom - $step}]
    }
    foreach k [list $k1 $k2] {
        vias 1 2 $segment_x($k) $from_y
        wire m2 $segment_x($k) $from_y $segment_x($k) $y
        if {$layer eq "m3"} {
            vias 2 3 $segment_x($k) $y
        } else {
            rect m2 [expr {$segment_x($k) - 0.15}] [expr {$y - 0.15}] [expr {$segment_x($k) + 0.15}] [expr {$y + 0.15}]
        }
    }
    wire $layer [expr {$segment_x($k1) - 0.15}] $y [expr {$segment_x($k2) + 0.15}] $y
}

# chain the segments in series
foreach {k1 k2} {1 3  5 7  9 12  14 16  18 20} {
    link $k1 $k2 top m2
}
foreach {k1 k2} {3 5  7 9  12 14  16 18} {
    link $k1 $k2 bottom m2
}
foreach {k1 k2} {2 4  6 8  10 11  13 15  17 19} {
    link $k1 $k2 top m3
}
foreach {k1 k2} {4 6  8 10  11 13  15 17} {
    link $k1 $k2 bottom m3
}
foreach {k net} {1 vdd  20 vmid  2 vmid  19 vss} {
    vias 1 2 $segment_x($k) $segment_bottom
    drop bottom $net m2 $segment_x($k) $segment_bottom
}

# short the dummy segments end to end onto vss
foreach k {0 21} {
    vias 1 2 $segment_x($k) $segment_top
    vias 1 2 $segment_x($k) $segment_bottom
    wire m2 $segment_x($k) $segment_top $segment_x($k) $segment_bottom
    drop bottom vss m2 $segment_x($k) $segment_bottom
}
lassign [extent_of $segment_names] x1 y1 x2 y2
ring p [snap [expr {$x1 - 1.2}]] [snap [expr {$segment_bottom - 2.4}]] \
    [snap [expr {$x2 + 1.2}]] [snap [expr {$segment_top + 2.4}]] bottom vss

# join the channels at the left edge
puts "bias: channels and ports"
set spine_x 1.5
foreach {net channels} {vdd {top middle bottom} vgf {top middle}} {
    set ys {}
    foreach name $channels {
        lappend reach($name,$net) $spine_x
        vias 3 4 $spine_x $track($name,$net)
        lappend ys $track($name,$net)
    }
    wire m4 $spine_x [tcl::mathfunc::min {*}$ys] $spine_x [tcl::mathfunc::max {*}$ys]
    set spine_x [expr {$spine_x + 0.6}]
}

# label the ports in the subcircuit's order
set number 0
foreach {net name} {
    vdd middle  vss bottom  iref middle  range middle  pd middle  vmid bottom  rst middle
    rstb middle  ib_pre middle  ib_lpfa middle  ib_lpfb middle  ib_bufa middle  ib_bufb middle
} {
    label_port $net $name [incr number]
}
draw_tracks

# save the cell and its devices
select top cell
lassign [box values] x1 y1 x2 y2
puts [format "bias: %.2f um by %.2f um" [expr {$x2 - $x1}] [expr {$y2 - $y1}]]
writeall force
quit -noprompt
