# step_generator layout from the kit's magic device generators

units microns
drc off

proc snap {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    paint $layer
}

# one cell per parameter set, drawn by the kit's procedure
proc generated {gencell params} {
    set name ${gencell}_[string map {. p " " _} $params]
    if {[lsearch [cellname list allcells] $name] < 0} {
        load $name -silent
        box values 0 0 0 0
        sg13g2::${gencell}_draw [magic::gencell_defaults $gencell sg13g2 $params]
        property library sg13g2
        property gencell $gencell
    }
    return $name
}

# bounding box, first drain strip, strip pitch and channel centre, in the device's own coordinates
proc strips {cell nf} {
    load $cell -silent
    select top cell
    set bbox [box values]
    set labels [expr {$nf == 1 ? {D S} : {D0 S1}}]
    findlabel [lindex $labels 0]
    lassign [box values] x0 y
    findlabel [lindex $labels 1]
    set x1 [lindex [box values] 0]
    return [list $bbox $x0 [expr {$x1 - $x0}] $y]
}

# devices of the row, left to right, in groups that share a well or a gap
# each phase's line drivers sit beside its own switches at one end, so the heavily loaded lines stay short
# name gencell w fingers l drain gate source
set groups {
    {pmos vddd {
        xs1_ref sg13_lv_pmos 6 3 0.13 fly1_top pline_a vref
        xs3_top_3q sg13_lv_pmos 6 3 0.13 fly3_top pline_a v3q
        xpa_up sg13_lv_pmos 1.2 1 0.13 pline_a phase_a vddd
        xna_up sg13_lv_pmos 0.6 1 0.13 nline_a pline_a vddd
    }}
    {nmos vss {
        xpa_dn sg13_lv_nmos 0.3 1 0.13 pline_a phase_a vss
        xna_dn sg13_lv_nmos 0.3 1 0.13 nline_a pline_a vss
        xs2_top_1q sg13_lv_nmos 4.5 3 0.13 fly2_top nline_a v1q
        xs2_bottom_low sg13_lv_nmos 2 1 0.13 fly2_bottom nline_a vss
        xs1_bottom_half sg13_lv_nmos 3 2 0.13 fly1_bottom gate_a vhalf
        xs3_bottom_half sg13_lv_nmos 1.5 1 0.13 fly3_bottom gate_a vhalf
    }}
    {nmos vss {
        xbgate_a sg13_hv_nmos 1.0 1 0.45 gate_a pline_a vss
    }}
    {nmos vss {
        xbhalf_a sg13_lv_nmos 0.6 1 0.13 boost_bottom_a gate_a vhalf
        xbbot_a sg13_lv_nmos 0.3 1 0.13 boost_bottom_a pline_a vss
    }}
    {pmos boost_top_a {
        xbpre_a sg13_lv_pmos 0.3 1 0.13 boost_top_a gate_a vddd
    }}
    {pmos boost_top_a {
        xbtop_a sg13_hv_pmos 1.0 1 0.4 gate_a pline_a boost_top_a
    }}
    {nmos vss {
        xnorb_dn3 sg13_hv_nmos 1.0 1 0.45 phase_b gate_a vss
    }}
    {nmos vss {
        xnora_dn1 sg13_lv_nmos 0.3 1 0.13 phase_a restore_b vss
        xnora_dn2 sg13_lv_nmos 0.3 1 0.13 phase_a nline_b vss
        xrin_dn sg13_lv_nmos 0.3 1 0.13 restore_b restore vss
    }}
    {pmos vddd {
        xnora_up2 sg13_lv_pmos 0.15 1 0.6 phase_a nline_b nora_mid
        xnora_up1 sg13_lv_pmos 0.15 1 0.6 nora_mid restore_b vddd
        xrin_up sg13_lv_pmos 0.6 1 0.13 restore_b restore vddd
        xrbuf_up sg13_lv_pmos 0.6 1 0.13 restore_t restore_b vddd
        xnorb_up1 sg13_lv_pmos 0.15 1 0.6 norb_mid restore_t vddd
        xnorb_up2 sg13_lv_pmos 0.15 1 0.6 phase_b nline_a norb_mid
    }}
    {nmos vss {
        xrbuf_dn sg13_lv_nmos 0.3 1 0.13 restore_t restore_b vss
        xnorb_dn1 sg13_lv_nmos 0.3 1 0.13 phase_b restore_t vss
        xnorb_dn2 sg13_lv_nmos 0.3 1 0.13 phase_b nline_a vss
    }}
    {nmos vss {
        xnora_dn3 sg13_hv_nmos 1.0 1 0.45 phase_a gate_b vss
    }}
    {pmos boost_top_b {
        xbtop_b sg13_hv_pmos 1.0 1 0.4 gate_b pline_b boost_top_b
    }}
    {pmos boost_top_b {
        xbpre_b sg13_lv_pmos 0.3 1 0.13 boost_top_b gate_b vddd
    }}
    {nmos vss {
        xbbot_b sg13_lv_nmos 0.3 1 0.13 boost_bottom_b pline_b vss
        xbhalf_b sg13_lv_nmos 0.6 1 0.13 boost_bottom_b gate_b vhalf
    }}
    {nmos vss {
        xbgate_b sg13_hv_nmos 1.0 1 0.45 gate_b pline_b vss
    }}
    {nmos vss {
        xs1_top_half sg13_lv_nmos 3 2 0.13 fly1_top gate_b vhalf
        xs2_top_half sg13_lv_nmos 3 2 0.13 fly2_top gate_b vhalf
        xs2_bottom_1q sg13_lv_nmos 4.5 3 0.13 fly2_bottom nline_b v1q
        xs1_bottom_low sg13_lv_nmos 2 1 0.13 fly1_bottom nline_b vss
        xnb_dn sg13_lv_nmos 0.3 1 0.13 nline_b pline_b vss
        xpb_dn sg13_lv_nmos 0.3 1 0.13 pline_b phase_b vss
    }}
    {pmos vddd {
        xnb_up sg13_lv_pmos 0.6 1 0.13 nline_b pline_b vddd
        xpb_up sg13_lv_pmos 1.2 1 0.13 pline_b phase_b vddd
        xs3_bottom_3q sg13_lv_pmos 6 3 0.13 fly3_bottom pline_b v3q
        xs3_ref sg13_lv_pmos 3 2 0.13 fly3_top pline_b vref
    }}
}

# capacitors of 25 units each, four flying above and three tanks below, bootstrap capacitors beside their own devices
# name, top-plate net, bottom-plate net, column, row; arrays of one pair of nets side by side in a row
# share their plate bars, and the one listed first carries the risers
set unit 29.15
set arrays {
    xfly1_a fly1_bottom fly1_top 0 top
    xfly1_b fly1_top fly1_bottom 1 top
    xfly2 fly2_bottom fly2_top 2 top
    xfly3 fly3_bottom fly3_top 3 top
    xtank_half vhalf vss 0.5 bottom
    xtank_1q v1q vss 1.5 bottom
    xtank_3q v3q vss 2.5 bottom
}
set boosts {xboost_a boost_top_a boost_bottom_a xbtop_a xboost_b boost_top_b boost_bottom_b xbtop_b}
set ports {vref v3q vhalf v1q restore vddd vss}
set wide_nets {vref v3q vhalf v1q vddd vss fly1_top fly1_bottom fly2_top fly2_bottom fly3_top fly3_bottom}

# metal3 tracks: gates above the row, drains, sources and bodies below
set track_pitch 1.2
proc track_width {net} {
    global wide_nets
    return [expr {[lsearch $wide_nets $net] < 0 ? 0.3 : 0.6}]
}

# row geometry
set row_left 0.0
set device_gap 0.4
# pmos of one group share a well, so their own wells may overlap
set pmos_gap -0.3
set group_gap 2.0
set tap_bottom -1.3
set tap_top -1.0
set stubs_a {}
set stubs_b {}
set wells {}
set tie_points {}
set device_x [dict create]

# well tap with via1 at its foot
proc well_tap {x body} {
    global stubs_b
    rect nsc $x 0.6 [expr {$x + 0.3}] 1.6
    rect nsd [expr {$x - 0.07}] 0.53 [expr {$x + 0.37}] 1.67
    rect metal1 $x 0.55 [expr {$x + 0.3}] 1.65
    rect via1 [expr {$x + 0.05}] 0.6 [expr {$x + 0.25}] 0.8
    lappend stubs_b [list [expr {$x + 0.15}] 0.85 $body]
}

# contacts of a placed device: drains and sources through via1 below it, the fingers' gates joined
# by a poly bar above it with one contact
# the generator's own gate contacts and vias are left out, because below 0.58 um of width they
# break the metal1 and via1 spacing
proc contacts {ox oy x0 pitch yc w nf l drain gate source} {
    global stubs_a stubs_b
    for {set k 0} {$k <= $nf} {incr k} {
        set cx [expr {$ox + $x0 + $k * $pitch}]
        set net [expr {$k % 2 ? $source : $drain}]
        set foot [expr {$oy + $yc - $w / 2.0 - 0.6}]
        rect metal1 [expr {$cx - 0.13}] $foot [expr {$cx + 0.13}] [expr {$oy + $yc}]
        rect via1 [expr {$cx - 0.1}] [expr {$foot + 0.05}] [expr {$cx + 0.1}] [expr {$foot + 0.25}]
        lappend stubs_b [list $cx [expr {$foot + 0.3}] $net]
    }
    set top [expr {$oy + $yc + $w / 2.0}]
    set first [expr {$ox + $x0 + $pitch / 2.0}]
    set last [expr {$first + ($nf - 1) * $pitch}]
    for {set k 0} {$k < $nf} {incr k} {
        set gx [expr {$first + $k * $pitch}]
        rect poly [expr {$gx - $l / 2.0}] [expr {$top - 0.05}] [expr {$gx + $l / 2.0}] [expr {$top + 0.5}]
    }
    set gx [expr {($first + $last) / 2.0}]
    set pad [expr {max($l / 2.0, 0.15)}]
    rect poly [expr {min($first - $l / 2.0, $gx - $pad)}] [expr {$top + 0.45}] [expr {max($last + $l / 2.0, $gx + $pad)}] [expr {$top + 0.75}]
    rect pc [expr {$gx - 0.08}] [expr {$top + 0.52}] [expr {$gx + 0.08}] [expr {$top + 0.68}]
    rect metal1 [expr {$gx - 0.13}] [expr {$top + 0.47}] [expr {$gx + 0.13}] [expr {$top + 1.2}]
    rect via1 [expr {$gx - 0.1}] [expr {$top + 0.95}] [expr {$gx + 0.1}] [expr {$top + 1.15}]
    lappend stubs_a [list $gx [expr {$top + 0.9}] $gate]
    return [expr {$top + 1.2}]
}

# the row
load step_generator -silent
set x $row_left
set row_top 0
foreach group $groups {
    lassign $group kind body devices
    set group_left $x
    load step_generator
    if {$kind eq "pmos"} {
        well_tap [expr {$x + 0.5}] $body
        set x [expr {$x + 1.47}]
    } else {
        lappend tie_points [expr {$x - $group_gap / 2.0}]
    }
    foreach {name gencell w nf l drain gate source} $devices {
        set finger [expr {double($w) / $nf}]
        set cell [generated $gencell [list w $finger l $l nf $nf topc 0 botc 0 viasrc 0 viadrn 0 viagate 0]]
        lassign [strips $cell $nf] bbox x0 pitch yc
        lassign $bbox llx lly urx ury
        # hv devices sit higher so the thick-oxide marker clears the tie row
        set lift [expr {[string match *hv* $gencell] ? 0.6 : 0.0}]
        set ox [expr {$x - $llx}]
        set oy [expr {$lift - $lly}]
        load step_generator
        box values 0 0 0 0
        getcell $cell child 0 0 parent [snap $ox]um [snap $oy]um
        identify $name
        select clear
        set top [contacts $ox $oy $x0 $pitch $yc $finger $nf $l $drain $gate $source]
        set row_top [expr {max($row_top, $oy + $ury, $top)}]
        dict set device_x $name $ox
        set x [expr {$ox + $urx + ($kind eq "pmos" ? $pmos_gap : $device_gap)}]
    }
    set x [expr {$x - ($kind eq "pmos" ? $pmos_gap : $device_gap)}]
    if {$kind eq "pmos"} {
        well_tap [expr {$x + 0.5}] $body
        set x [expr {$x + 1.17}]
        lappend wells [list $group_left $x]
    }
    set x [expr {$x + $group_gap}]
}
set row_right [expr {$x - $group_gap}]
lappend tie_points [expr {$x - $group_gap / 2.0}]

# wells, one rectangle a group, over the devices' own wells
load step_generator
foreach well $wells {
    lassign $well left right
    rect nwell $left -0.1 [expr {$right + 0.1}] [expr {$row_top + 0.2}]
}

# substrate tie under the row
box values [snap [expr {$row_left - 2.0}]]um ${tap_bottom}um [snap $x]um ${tap_top}um
sg13g2::subconn_draw
foreach tx $tie_points {
    rect via1 [expr {$tx - 0.1}] [expr {$tap_bottom + 0.05}] [expr {$tx + 0.1}] [expr {$tap_top - 0.05}]
    lappend stubs_b [list $tx $tap_top vss]
}

# every point that a track must reach
set reach [dict create]
proc reach_point {key x} {
    global reach
    dict lappend reach $key $x
}
set stub_x {}
foreach channel {a b} {
    foreach item [set stubs_$channel] {
        lassign $item sx sy net
        reach_point $channel:$net $sx
        lappend stub_x [list $sx $net]
    }
}

# metal4 columns cross the row, each in a free place: clear of the other columns, and of its own
# net's stubs, whose via2 would sit on the track beside its via3
set columns {}
proc column {want width net} {
    global columns stub_x
    for {set step 0} {$step < 400} {incr step} {
        set x [expr {$want + (($step % 2) ? 1 : -1) * (($step + 1) / 2) * 0.25}]
        set free 1
        foreach item $stub_x {
            lassign $item sx snet
            if {$snet eq $net && abs($sx - $x) < $width / 2.0 + 0.4} {set free 0; break}
        }
        foreach taken $columns {
            lassign $taken cx cw
            if {abs($cx - $x) < ($width + $cw) / 2.0 + 0.6} {set free 0; break}
        }
        if {$free} {
            lappend columns [list $x $width]
            return $x
        }
    }
    error "no free column near $want"
}

# links between a net's gate track and its lower track, amid its own stubs
set links {}
foreach item $stubs_a {
    set net [lindex $item 2]
    if {![dict exists $reach b:$net] || [lsearch -index 0 $links $net] >= 0} continue
    set xs {}
    foreach stub $stubs_b {
        if {[lindex $stub 2] eq $net} {lappend xs [lindex $stub 0]}
    }
    set lx [column [expr {([tcl::mathfunc::min {*}$xs] + [tcl::mathfunc::max {*}$xs]) / 2.0}] 0.4 $net]
    lappend links [list $net $lx]
    reach_point a:$net $lx
    reach_point b:$net $lx
}

# bootstrap capacitors over their own top switch, with risers down to the lower tracks
set boost_plan {}
foreach {name top bottom near} $boosts {
    set bx [dict get $device_x $near]
    set bottom_x [column $bx 0.6 $bottom]
    set top_x [column [expr {$bx + 8.0}] 0.6 $top]
    reach_point b:$bottom $bottom_x
    reach_point b:$top $top_x
    lappend boost_plan [list $name $top $bottom $bx $bottom_x $top_x]
}

# capacitor arrays: flying capacitors above, tanks below
# risers stand near the side of each array that faces the middle, so the tracks stay short; those of
# the upper arrays over the row cross it
set unit_pitch [expr {$unit + 1.8}]
set half [expr {(5 * $unit_pitch - 0.6) / 2.0}]
set center [expr {($row_left + $row_right) / 2.0}]
set spacing [expr {2 * $half + 8.0}]
set riser_x [dict create]
set carried {}
foreach {name top bottom col row} $arrays {
    if {[lsearch $carried "$top $bottom"] >= 0} continue
    lappend carried "$top $bottom"
    set cx [expr {$center + ($col - 1.5) * $spacing}]
    set inward [expr {$cx < $center ? 1.0 : -1.0}]
    set want [expr {abs($cx - $center) > $spacing ? $cx + $inward * ($half - 20.0) : $cx + $inward * 40.0}]
    set top_x [column $want 2.0 $top]
    set bottom_x [column [expr {$want + $inward * 10.0}] 2.0 $bottom]
    dict set riser_x $name [list $top_x $bottom_x]
    reach_point b:$top $top_x
    reach_point b:$bottom $bottom_x
}

# track rows: each channel is filled outwards from the row, control nets first and the longest
# first, and nets whose spans clear each other by 1 um share a row
proc span {key} {
    global reach
    set points [dict get $reach $key]
    return [list [expr {[tcl::mathfunc::min {*}$points] - 0.3}] [expr {[tcl::mathfunc::max {*}$points] + 0.3}]]
}
proc length {key} {
    lassign [span $key] left right
    return [expr {$right - $left}]
}
proc pack {keys first} {
    global rows
    set sorted [lsort -command {apply {{a b} {expr {[length $a] > [length $b] ? -1 : 1}}}} $keys]
    set result [dict create]
    foreach key $sorted {
        lassign [span $key] left right
        for {set row $first} {1} {incr row} {
            if {![dict exists $rows $row]} {dict set rows $row {}}
            set clear 1
            foreach taken [dict get $rows $row] {
                lassign $taken l r
                if {$left < $r + 1.0 && $right > $l - 1.0} {set clear 0; break}
            }
            if {$clear} break
        }
        dict lappend rows $row [list $left $right]
        dict set result $key $row
    }
    return $result
}
set keys_a {}
set keys_control {}
set keys_wide {}
foreach key [dict keys $reach] {
    lassign [split $key :] channel net
    if {$channel eq "a"} {
        lappend keys_a $key
    } elseif {[lsearch $wide_nets $net] < 0} {
        lappend keys_control $key
    } else {
        lappend keys_wide $key
    }
}
set track_y [dict create]
set rows [dict create]
dict for {key row} [pack $keys_a 0] {
    dict set track_y $key [expr {$row_top + 1.5 + $row * $track_pitch}]
}
set top_a [expr {$row_top + 1.5 + ([dict size $rows] - 1) * $track_pitch + 0.3}]
set rows [dict create]
set control [pack $keys_control 0]
set wide [pack $keys_wide [dict size $rows]]
dict for {key row} [dict merge $control $wide] {
    dict set track_y $key [expr {$tap_bottom - 1.5 - $row * $track_pitch}]
}
set bottom_b [expr {$tap_bottom - 1.5 - ([dict size $rows] - 1) * $track_pitch - 0.3}]

# metal2 stubs with via2 onto their tracks
proc stub {x y ty width} {
    set half [expr {$width / 2.0}]
    if {$ty < $y} {
        rect metal2 [expr {$x - 0.1}] [expr {$ty - $half}] [expr {$x + 0.1}] $y
    } else {
        rect metal2 [expr {$x - 0.1}] $y [expr {$x + 0.1}] [expr {$ty + $half}]
    }
    rect via2 [expr {$x - 0.1}] [expr {$ty - 0.1}] [expr {$x + 0.1}] [expr {$ty + 0.1}]
}
load step_generator
foreach channel {a b} {
    foreach item [set stubs_$channel] {
        lassign $item sx sy net
        stub $sx $sy [dict get $track_y $channel:$net] [track_width $net]
    }
}

# metal4 risers with via3 onto a track
proc riser {x y1 y2 width} {
    set half [expr {$width / 2.0}]
    rect metal4 [expr {$x - $half}] [expr {min($y1, $y2)}] [expr {$x + $half}] [expr {max($y1, $y2)}]
}
proc drop {x ty size} {
    set half [expr {$size / 2.0}]
    rect via3 [expr {$x - $half}] [expr {$ty - $half}] [expr {$x + $half}] [expr {$ty + $half}]
}
foreach link $links {
    lassign $link net lx
    set ya [dict get $track_y a:$net]
    set yb [dict get $track_y b:$net]
    riser $lx [expr {$ya + 0.15}] [expr {$yb - 0.15}] 0.4
    drop $lx $ya 0.2
    drop $lx $yb 0.2
}

# bootstrap capacitors above the gate tracks
set boost_cell [generated cap_cmim {w 10 l 10 nx 1 ny 1}]
set boost_y [expr {$top_a + 9.0}]
foreach plan $boost_plan {
    lassign $plan name top bottom bx bottom_x top_x
    load step_generator
    box values 0 0 0 0
    getcell $boost_cell child 0 0 parent [snap $bx]um [snap $boost_y]um
    identify $name
    select clear
    # bottom plate out to the south through via4
    rect metal5 [expr {min($bx, $bottom_x) - 1.0}] [expr {$boost_y - 6.0}] [expr {max($bx, $bottom_x) + 1.0}] [expr {$boost_y - 5.0}]
    rect metal5 [expr {$bottom_x - 0.8}] [expr {$boost_y - 8.0}] [expr {$bottom_x + 0.8}] [expr {$boost_y - 5.0}]
    rect via4 [expr {$bottom_x - 0.6}] [expr {$boost_y - 7.8}] [expr {$bottom_x + 0.6}] [expr {$boost_y - 6.6}]
    set ty [dict get $track_y b:$bottom]
    riser $bottom_x [expr {$boost_y - 7.2}] [expr {$ty - 0.15}] 0.6
    drop $bottom_x $ty 0.2
    # top plate out to the north, then via5 and via4 side by side on a metal5 pad
    rect metal6 [expr {$bx - 0.82}] [expr {$boost_y + 4.0}] [expr {$bx + 0.82}] [expr {$boost_y + 9.2}]
    rect metal6 [expr {$bx - 0.82}] [expr {$boost_y + 6.8}] [expr {$top_x - 2.0}] [expr {$boost_y + 9.2}]
    rect via5 [expr {$top_x - 4.0}] [expr {$boost_y + 7.3}] [expr {$top_x - 2.6}] [expr {$boost_y + 8.7}]
    rect metal5 [expr {$top_x - 4.3}] [expr {$boost_y + 6.8}] [expr {$top_x + 0.8}] [expr {$boost_y + 9.2}]
    rect via4 [expr {$top_x - 0.6}] [expr {$boost_y + 7.4}] [expr {$top_x + 0.6}] [expr {$boost_y + 8.6}]
    set ty [dict get $track_y b:$top]
    riser $top_x [expr {$boost_y + 8.0}] [expr {$ty - 0.15}] 0.6
    drop $top_x $ty 0.2
}

# capacitor arrays
set array_cell [generated cap_cmim [list w $unit l $unit nx 5 ny 5]]
set fly_edge [expr {$boost_y + 20.0}]
set tank_edge [expr {$bottom_b - 10.0}]
foreach {name top bottom col row} $arrays {
    set cx [expr {$center + ($col - 1.5) * $spacing}]
    if {$row eq "top"} {
        set side -1.0
        set edge $fly_edge
    } else {
        set side 1.0
        set edge $tank_edge
    }
    set cy [expr {$edge - $side * $half}]
    load step_generator
    box values 0 0 0 0
    getcell $array_cell child 0 0 parent [snap $cx]um [snap $cy]um
    identify $name
    select clear

    # plate bars reach over the gap to a neighbour of the same nets in the same row
    set left [expr {$cx - $half}]
    set right [expr {$cx + $half}]
    foreach {other other_top other_bottom other_col other_row} $arrays {
        if {$other ne $name && $other_top eq $top && $other_bottom eq $bottom && $other_row eq $row && $other_col == $col + 1} {
            set right [expr {$cx + $half + 8.0}]
        }
    }

    # bottom plates: metal5 bar along the edge that faces the block
    set bar [expr {$edge + $side * 3.0}]
    rect metal5 $left [expr {min($edge, $bar)}] $right [expr {max($edge, $bar)}]
    # top plates: column straps over that bar to a metal6 bar beyond it
    set inner [expr {$edge + $side * 4.0}]
    set outer [expr {$edge + $side * 7.0}]
    for {set k -2} {$k <= 2} {incr k} {
        set sx [expr {$cx + $k * $unit_pitch}]
        rect metal6 [expr {$sx - 0.82}] [expr {min($edge, $inner)}] [expr {$sx + 0.82}] [expr {max($edge, $inner)}]
    }
    rect metal6 $left [expr {min($inner, $outer)}] $right [expr {max($inner, $outer)}]
    if {![dict exists $riser_x $name]} continue
    lassign [dict get $riser_x $name] top_x bottom_x

    # stack from the metal6 bar: via5 beside via4 on one metal5 pad
    set y1 [expr {$edge + $side * 4.5}]
    set y2 [expr {$edge + $side * 6.5}]
    set low [expr {min($y1, $y2)}]
    set high [expr {max($y1, $y2)}]
    rect via5 [expr {$top_x - 4.0}] $low [expr {$top_x - 1.5}] $high
    rect metal5 [expr {$top_x - 4.3}] [expr {$low - 0.5}] [expr {$top_x + 1.3}] [expr {$high + 0.5}]
    rect via4 [expr {$top_x - 1.0}] $low [expr {$top_x + 1.0}] $high
    set ty [dict get $track_y b:$top]
    riser $top_x [expr {$edge + $side * 5.5}] [expr {$ty + $side * 0.3}] 2.0
    drop $top_x $ty 0.5
    # stack from the metal5 bar
    set y1 [expr {$edge + $side * 0.5}]
    set y2 [expr {$edge + $side * 2.5}]
    rect via4 [expr {$bottom_x - 1.0}] [expr {min($y1, $y2)}] [expr {$bottom_x + 1.0}] [expr {max($y1, $y2)}]
    set ty [dict get $track_y b:$bottom]
    riser $bottom_x [expr {$edge + $side * 1.5}] [expr {$ty + $side * 0.3}] 2.0
    drop $bottom_x $ty 0.5
}

# tracks, each over its span
dict for {key points} $reach {
    lassign [split $key :] channel net
    set ty [dict get $track_y $key]
    set half_width [expr {[track_width $net] / 2.0}]
    lassign [span $key] left right
    rect metal3 $left [expr {$ty - $half_width}] $right [expr {$ty + $half_width}]
}

# ports on their tracks
foreach port $ports {
    set key [expr {[dict exists $track_y b:$port] ? "b:$port" : "a:$port"}]
    set ty [dict get $track_y $key]
    set left [lindex [span $key] 0]
    set half_width [expr {[track_width $port] / 2.0}]
    box values [snap $left]um [snap [expr {$ty - $half_width}]]um [snap [expr {$left + 0.6}]]um [snap [expr {$ty + $half_width}]]um
    label $port c metal3
    port make
}

select top cell
gds write step_generator
quit -noprompt
