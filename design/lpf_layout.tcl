# Filter cell lpf, layout

# Paint a box given in um
proc rect {layer x1 y1 x2 y2} {
    box values [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}

# Draw horizontal and vertical wires, ends covered by half the width
proc hwire {layer y x1 x2 {width 0.3}} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $h}] [expr {$y - $h}] [expr {max($x1, $x2) + $h}] [expr {$y + $h}]
}

proc vwire {layer x y1 y2 {width 0.3}} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {$x - $h}] [expr {min($y1, $y2) - $h}] [expr {$x + $h}] [expr {max($y1, $y2) + $h}]
}

# Drop a via with square pads on both metals
proc via {level x y {pad 0.3}} {
    set h [expr {$pad / 2.0}]
    foreach layer [list metal$level metal[expr {$level + 1}]] {
        rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    }
    rect via$level [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# Make a device cell with the kit's generator
proc device {type params} {
    set values [magic::gencell_defaults $type sg13g2 $params]
    set values [sg13g2::${type}_check $values]
    return [magic::gencell_makecell sg13g2::$type {*}$values]
}

# Place a device cell by its origin and name the instance
proc place {name cell x y} {
    getcell $cell child 0 0 parent [format %.3fum $x] [format %.3fum $y]
    identify $name
}

# Draw a tap ring 0.36 um wide, with the contacts kept clear of the corners
proc ring {x1 y1 x2 y2 diff contact} {
    set w 0.36
    rect metal1 [expr {$x1 + 0.05}] [expr {$y1 + 0.05}] [expr {$x2 - 0.05}] [expr {$y1 + 0.31}]
    rect metal1 [expr {$x1 + 0.05}] [expr {$y2 - 0.31}] [expr {$x2 - 0.05}] [expr {$y2 - 0.05}]
    rect metal1 [expr {$x1 + 0.05}] [expr {$y1 + 0.05}] [expr {$x1 + 0.31}] [expr {$y2 - 0.05}]
    rect metal1 [expr {$x2 - 0.31}] [expr {$y1 + 0.05}] [expr {$x2 - 0.05}] [expr {$y2 - 0.05}]
    rect $diff $x1 $y1 $x2 [expr {$y1 + $w}]
    rect $diff $x1 [expr {$y2 - $w}] $x2 $y2
    rect $diff $x1 $y1 [expr {$x1 + $w}] $y2
    rect $diff [expr {$x2 - $w}] $y1 $x2 $y2
    rect $contact [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y1 + 0.26}]
    rect $contact [expr {$x1 + 0.1}] [expr {$y2 - 0.26}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
    rect $contact [expr {$x1 + 0.1}] [expr {$y1 + 0.6}] [expr {$x1 + 0.26}] [expr {$y2 - 0.6}]
    rect $contact [expr {$x2 - 0.26}] [expr {$y1 + 0.6}] [expr {$x2 - 0.1}] [expr {$y2 - 0.6}]
}

# Label a port on metal and number it
proc pin {name index layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    select area label
    port make $index
    select clear
}

# Name an internal net
proc netlabel {name layer x y} {
    box values [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    label $name c $layer
}

# Place a reset switch and take its two channel terminals and its gate to their tracks
# The generator draws a gate bar on both sides, and the unused one, alone under the
# metal1 minimum area, is widened. Side is -1 when the used bar is above the device.
proc reset_switch {name cell x y side left right gate} {
    global track
    place $name $cell $x $y
    rect metal1 [expr {$x - 0.23}] [expr {$y + min($side * 0.39, $side * 0.69)}] \
        [expr {$x + 0.23}] [expr {$y + max($side * 0.39, $side * 0.69)}]
    foreach {sign net} [list -1 $left 1 $right] {
        set xd [expr {$x + $sign * 0.44}]
        set xt [expr {$x + $sign * 1.3}]
        via 1 $xd $y
        hwire metal2 $y $xd $xt
        vwire metal2 $xt $y $track($net)
        via 2 $xt $track($net)
    }
    set yg [expr {$y - $side * 0.54}]
    via 1 $x $yg
    vwire metal2 $x $yg $track($gate)
    via 2 $x $track($gate)
}

# Start from an empty top cell on the 5 nm grid
file delete -force lpf.mag
load lpf
cellname delete (UNNAMED)
snap internal

# Make the device cells
set unit_p [device sg13_lv_pmos {w 0.5 l 10 nf 1 viasrc 0 viadrn 0 viagate 0}]
set unit_n [device sg13_lv_nmos {w 1 l 4 nf 1 viasrc 0 viadrn 0 viagate 0}]
set tail_n [device sg13_hv_nmos {w 6 l 2 nf 4 conn_gates 1 viasrc 0 viadrn 0 viagate 0}]
set fold_n [device sg13_hv_nmos {w 6 l 6 nf 1 viasrc 0 viadrn 0 viagate 0}]
set switch_n [device sg13_lv_nmos {w 0.5 l 0.5 nf 1 viasrc 0 viadrn 0 viagate 0}]
set switch_p [device sg13_lv_pmos {w 0.5 l 0.5 nf 1 viasrc 0 viadrn 0 viagate 0}]
set cap_unit [device cap_cmim {w 28.85 l 28.85}]
set top_via [device via {metalbot metal4 metaltop metal6 nxcuts 2 nycuts 2}]

# Set the metal3 tracks of the channel between the device rows
set track(ib) 132.4
set track(out) 133.0
set track(fb) 133.6
set track(dpa) 134.2
set track(da) 134.8
set track(db) 135.4
set track(dpb) 136.0
set track(vmid) 136.6
set track(rst) 137.2
set track(rstb) 137.8
set cell_right 120.2
set track_end [expr {$cell_right - 0.15}]

# Place the capacitor, 4 by 4 units on one bottom-plate sheet
puts "lpf: capacitor array"
set cap_pitch 30.05
for {set i 0} {$i < 4} {incr i} {
    for {set j 0} {$j < 4} {incr j} {
        place CF_${i}_${j} $cap_unit [expr {15.025 + $i * $cap_pitch}] [expr {15.025 + $j * $cap_pitch}]
    }
}
rect metal5 0 0 120.2 120.2
rect metal6 0.8 0.8 119.4 119.4

# Take the top plate to out through a stack in the channel
rect metal6 38.95 119.0 41.05 134.05
place top_via $top_via 40.0 $track(out)
via 3 40.0 $track(out)

# Tie the bottom plate to the thick-oxide ring
for {set level 1} {$level <= 4} {incr level} {
    via $level 2.0 119.6 0.4
}
vwire metal1 2.0 119.6 123.18

# Place the thick-oxide group in one hv tap ring
puts "lpf: thick-oxide group"
set yh 127.16
set ystrap_d [expr {$yh + 1.5}]
set ystrap_s [expr {$yh - 1.5}]
set ygate [expr {$yh + 3.34}]
ring 0.2 123.0 39.12 131.76 hvpsd hvpsc
place MFO $fold_n 4.70 $yh
place MFD $fold_n 12.58 $yh
place MIB $tail_n 22.03 $yh
place MT $tail_n 33.05 $yh

# Join the gate bars of each pair
rect metal1 7.6 [expr {$yh + 3.14}] 9.7 [expr {$yh + 3.30}]
rect metal1 26.7 [expr {$yh + 3.14}] 28.4 [expr {$yh + 3.30}]

# Take the sources to the ring
foreach x {7.89 15.77} {
    via 1 $x $ystrap_s
    vwire metal2 $x $ystrap_s 123.18
    via 1 $x 123.18
}
foreach xc {22.03 33.05} {
    foreach dx {-2.38 2.38} {
        via 1 [expr {$xc + $dx}] $ystrap_s
    }
    hwire metal2 $ystrap_s [expr {$xc - 2.38}] [expr {$xc + 2.38}]
    vwire metal2 [expr {$xc - 2.38}] $ystrap_s 123.18
    via 1 [expr {$xc - 2.38}] 123.18
}

# Strap the drains
foreach dx {-4.76 0 4.76} {
    via 1 [expr {22.03 + $dx}] $ystrap_d
    via 1 [expr {33.05 + $dx}] $ystrap_d
}
hwire metal2 $ystrap_d 17.27 27.54
hwire metal2 $ystrap_d 28.29 37.81

# Bring out, fb and ib up to the channel
via 1 1.51 $ystrap_d
vwire metal2 1.51 $ystrap_d $track(out)
via 2 1.51 $track(out)
via 1 9.39 $ystrap_d
via 1 9.39 $ygate
vwire metal2 9.39 $ystrap_d $track(fb)
via 2 9.39 $track(fb)
via 1 27.54 $ygate
vwire metal2 27.54 $ystrap_d $track(ib)
via 2 27.54 $track(ib)

# Place the input group, two cross-coupled rows between dummy columns
puts "lpf: input group"
set yrow0 124.93
set yrow1 129.33
set ytail 126.5
set yin 127.1
set yinn 127.7
ring 40.6 123.0 92.4 131.76 psd psc
set xn {44 52 60 68 76 84}
set rows [list \
    [list $yrow0 {{} {MA2 dpa} {MA1 da} {MB1 db} {MB2 dpb} {}}] \
    [list $yrow1 {{} {MB3 dpb} {MB4 dpb} {MA3 dpa} {MA4 dpa} {}}]]
set dummy 0
foreach row $rows lane {-3.6 -3.0} ring_y {123.18 131.58} {
    lassign $row y units
    foreach xc $xn unit $units {
        if {$unit eq ""} {
            # Tie the dummy's drain, gate and source to the ring
            place DN[incr dummy] $unit_n $xc $y
            rect metal1 [expr {$xc - 2.32}] [expr {$y - 0.80}] [expr {$xc - 1.90}] [expr {$y + 0.80}]
            rect metal1 [expr {$xc + 1.90}] [expr {$y - 0.80}] [expr {$xc + 2.32}] [expr {$y + 0.80}]
            vwire metal1 [expr {$xc - 2.11}] $y $ring_y 0.42
            continue
        }
        lassign $unit name net
        place $name $unit_n $xc $y
        via 1 [expr {$xc + 2.19}] $y
        via 1 [expr {$xc - 2.19}] $y
        hwire metal2 $y [expr {$xc - 2.19}] [expr {$xc + $lane}]
        vwire metal2 [expr {$xc + $lane}] $y $track($net)
        via 2 [expr {$xc + $lane}] $track($net)
    }
}

# Join the gate bars, in on the left of row 0 and the right of row 1
foreach {xa xb y} [list 52 60 [expr {$yrow0 + 0.72}] 68 76 [expr {$yrow0 + 0.72}] \
        52 60 [expr {$yrow1 - 0.72}] 68 76 [expr {$yrow1 - 0.72}]] {
    rect metal1 [expr {$xa + 1.9}] [expr {$y - 0.08}] [expr {$xb - 1.9}] [expr {$y + 0.08}]
}
foreach {net x0 x1} {in 60 68 inn 76 52} {
    set y [expr {$net eq "in" ? $yin : $yinn}]
    via 1 $x0 [expr {$yrow0 + 0.79}]
    vwire metal2 $x0 [expr {$yrow0 + 0.79}] $y
    via 2 $x0 $y
    via 1 $x1 [expr {$yrow1 - 0.79}]
    vwire metal2 $x1 [expr {$yrow1 - 0.79}] $y
    via 2 $x1 $y
}
# Keep the in pin beside its jumper, because every femtofarad on in loads the mixer's hold node
hwire metal3 $yin 60 70.0
hwire metal3 $yinn 52 93.5

# Join the sources and take them to MT
foreach xc {52 60 68 76} {
    vwire metal2 [expr {$xc + 2.19}] $yrow0 $yrow1
    via 2 [expr {$xc + 2.19}] $ytail
}
vwire metal2 37.81 $ystrap_d $ytail
via 2 37.81 $ytail
hwire metal3 $ytail 37.81 78.19

# Join the two lower rings
rect metal1 39.0 123.05 40.7 123.31

# Place the NMOS reset switch inside the input ring
reset_switch MSN $switch_n 90.5 $yrow0 -1 out vmid rst

# Place the PMOS mirrors and dump diodes as unit fingers in one n-well
puts "lpf: PMOS mirrors"
set xp {50.3 62.3 74.3 86.3 98.3}
set yp0 140.58
set prow_pitch 2.0
rect nwell 43.76 138.76 108.34 160.54
ring 44.0 139.0 108.1 160.3 nsd nsc
set prows {
    {dpa 0 {d d d d d} MPAX}
    {dpa 0 {d d d d d} MPAX}
    {dpa 0 {d d d d d} MPAX}
    {da 1 {x d d d x} MPAD}
    {da 1 {x d o d x} MPAD}
    {db 3 {x d o d x} MPBD}
    {db 3 {x d d d x} MPBD}
    {dpb 4 {d d d d d} MPBX}
    {dpb 4 {d d d d d} MPBX}
    {dpb 4 {d d d d d} MPBX}
}
set count(MPAX) 0
set count(MPAD) 0
set count(MPBD) 0
set count(MPBX) 0
set dummy 0
set r 0
foreach prow $prows {
    lassign $prow net bus roles base
    set y [expr {$yp0 + $r * $prow_pitch}]
    set previous ""
    foreach xc $xp role $roles {
        switch $role {
            d {place ${base}_[incr count($base)] $unit_p $xc $y}
            o {place [string map {D O} $base] $unit_p $xc $y}
            x {place DP[incr dummy] $unit_p $xc $y}
        }
        via 1 [expr {$xc + 5.19}] $y
        if {$role ne "o"} {
            rect metal1 [expr {$xc - 5.32}] [expr {$y - 0.18}] [expr {$xc - 4.90}] [expr {$y + 0.55}]
        }
        if {$role eq "x"} {
            rect metal1 [expr {$xc + 4.90}] [expr {$y - 0.18}] [expr {$xc + 5.32}] [expr {$y + 0.55}]
            set previous ""
            continue
        }
        # Join the gate bars of the active fingers
        if {$previous ne ""} {
            rect metal1 [expr {$previous + 4.9}] [expr {$y + 0.39}] [expr {$xc - 4.9}] [expr {$y + 0.55}]
        }
        set previous $xc
    }
    via 1 [lindex $xp $bus] [expr {$y + 0.54}]
    incr r
}

# Run vdd through every source
foreach xc $xp {
    set x [expr {$xc + 5.19}]
    vwire metal2 $x 139.18 160.12
    via 1 $x 139.18
    via 1 $x 160.12
}

# Take the gate buses down to the channel
foreach {net column top_row} {dpa 0 2 da 1 4 db 3 6 dpb 4 9} {
    set x [lindex $xp $column]
    vwire metal2 $x [expr {$yp0 + $top_row * $prow_pitch + 0.54}] $track($net)
    via 2 $x $track($net)
}

# Take the mirror outputs down, out from row 4 and fb from row 5
set xo [expr {[lindex $xp 2] - 5.19}]
set y4 [expr {$yp0 + 4 * $prow_pitch}]
set y5 [expr {$yp0 + 5 * $prow_pitch}]
via 1 $xo $y4
vwire metal2 $xo $y4 $track(out)
via 2 $xo $track(out)
via 1 $xo $y5
hwire metal2 $y5 $xo [expr {$xo + 1.69}]
vwire metal2 [expr {$xo + 1.69}] $y5 $track(fb)
via 2 [expr {$xo + 1.69}] $track(fb)

# Place the PMOS reset switch in the same well
reset_switch MSP $switch_p 106.5 $yp0 1 vmid out rstb

# Draw the channel tracks
puts "lpf: channel and ports"
hwire metal3 $track(ib) 0.15 27.54
hwire metal3 $track(out) 1.51 $track_end
hwire metal3 $track(fb) 9.39 70.8
hwire metal3 $track(dpa) 48.4 73.0
hwire metal3 $track(da) 56.4 62.3
hwire metal3 $track(db) 64.4 86.3
hwire metal3 $track(dpb) 49.0 98.3
hwire metal3 $track(vmid) 91.8 $track_end
hwire metal3 $track(rst) 90.5 $track_end
hwire metal3 $track(rstb) 106.5 $track_end

# Name the nets that the benches probe
netlabel tail metal3 45.0 $ytail
foreach {net x} {da 58.0 db 70.0 dpa 60.0 dpb 60.0 fb 30.0} {
    netlabel $net metal3 $x $track($net)
}

# Label the ports in subcircuit order
pin vdd 1 metal1 74.0 159.99 76.0 160.25
pin vss 2 metal1 0.25 126.0 0.51 128.0
pin in 3 metal3 69.0 [expr {$yin - 0.15}] 70.15 [expr {$yin + 0.15}]
pin inn 4 metal3 92.5 [expr {$yinn - 0.15}] 93.65 [expr {$yinn + 0.15}]
pin out 5 metal3 119.2 [expr {$track(out) - 0.15}] $cell_right [expr {$track(out) + 0.15}]
pin ib 6 metal3 0 [expr {$track(ib) - 0.15}] 1.0 [expr {$track(ib) + 0.15}]
pin vmid 7 metal3 119.2 [expr {$track(vmid) - 0.15}] $cell_right [expr {$track(vmid) + 0.15}]
pin rst 8 metal3 119.2 [expr {$track(rst) - 0.15}] $cell_right [expr {$track(rst) + 0.15}]
pin rstb 9 metal3 119.2 [expr {$track(rstb) - 0.15}] $cell_right [expr {$track(rstb) + 0.15}]

# Save the cell and its devices
select top cell
puts "lpf: [box width] by [box height]"
writeall force
quit -noprompt
