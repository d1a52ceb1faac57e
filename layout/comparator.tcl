# gates are contacted above each row and sources and drains below it, and metal2 stubs run from there to
# metal3 tracks in the channels between the rows, which metal4 risers join

set pitch 0.6
set gap 0.3

proc snap {value} { return [format %.3f [expr {round($value * 200.0) / 200.0}]] }

proc rect {layer x1 y1 x2 y2} {
    box values [snap [expr {min($x1, $x2)}]] [snap [expr {min($y1, $y2)}]] \
        [snap [expr {max($x1, $x2)}]] [snap [expr {max($y1, $y2)}]]
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# device cells

# each distinct device is drawn once by the kit's generator, and its labels are read back from its .mag file
proc device {type args} {
    global cells
    set key [list $type {*}$args]
    if {[info exists cells($key)]} { return $cells($key) }
    box values 0 0 0 0
    magic::gencell sg13g2::$type probe {*}$args
    set name [instance list celldef probe]
    select cell probe
    delete
    box values 0 0 0 0
    select cell [getcell $name child 0 0 parent 0 0]
    set bbox [box values]
    delete
    writeall force $name
    set file [open $name.mag]
    set scale 0.01
    set labels [dict create]
    foreach line [split [read $file] \n] {
        regexp {^magscale (\d+) (\d+)} $line -> a b
        if {[info exists a]} { set scale [expr {0.01 * $a / $b}] }
        if {[regexp {^rlabel \S+ (-?\d+) (-?\d+) \S+ \S+ \S+ (\S+)} $line -> x y label]} {
            dict set labels $label [list [expr {$x * $scale}] [expr {$y * $scale}]]
        }
    }
    close $file
    set cells($key) [list $name $bbox $labels]
    return $cells($key)
}

proc mos {type w l} {
    return [device sg13_lv_$type w $w l $l nf 1 m 1 topc 1 botc 0 viasrc 0 viadrn 0 viagate 0]
}

# extent of a placed cell about its origin
proc extent {cell mirror} {
    lassign [lindex $cell 1] x1 y1 x2 y2
    if {$mirror} { return [list [expr {-$x2}] $y1 [expr {-$x1}] $y2] }
    return [list $x1 $y1 $x2 $y2]
}

proc place {inst cell x y mirror} {
    lassign $cell name bbox labels
    box values 0 0 0 0
    if {$mirror} {
        set use [getcell $name h child 0 0 parent $x $y]
    } else {
        set use [getcell $name child 0 0 parent $x $y]
    }
    select cell $use
    identify $inst
    select clear
    set at [dict create]
    dict for {label point} $labels {
        lassign $point px py
        if {$mirror} { set px [expr {-$px}] }
        dict set at $label [list [snap [expr {$x + $px}]] [snap [expr {$y + $py}]]]
    }
    return $at
}

# terminals

# a gate is contacted just above its poly contact, clear of the source and drain metal below
proc via_up {x y} {
    rect metal1 [expr {$x - 0.15}] [expr {$y - 0.08}] [expr {$x + 0.15}] [expr {$y + 0.22}]
    square via1 $x [expr {$y + 0.07}] 0.1
    rect metal2 [expr {$x - 0.13}] [expr {$y - 0.08}] [expr {$x + 0.13}] [expr {$y + 0.22}]
    return [expr {$y + 0.07}]
}

# a source, drain or tap is carried down in metal1 below the row and contacted there
proc via_down {x y via_y} {
    rect metal1 [expr {$x - 0.13}] $y [expr {$x + 0.13}] $via_y
    rect metal1 [expr {$x - 0.15}] [expr {$via_y - 0.15}] [expr {$x + 0.15}] [expr {$via_y + 0.15}]
    square via1 $x $via_y 0.1
    rect metal2 [expr {$x - 0.13}] [expr {$via_y - 0.15}] [expr {$x + 0.13}] [expr {$via_y + 0.15}]
}

proc tap {kind x bottom} {
    if {$kind eq "n"} { set implant nsd; set contact nsc } else { set implant psd; set contact psc }
    rect $implant [expr {$x - 0.15}] $bottom [expr {$x + 0.15}] [expr {$bottom + 1.0}]
    rect $contact [expr {$x - 0.08}] [expr {$bottom + 0.07}] [expr {$x + 0.08}] [expr {$bottom + 0.93}]
    rect metal1 [expr {$x - 0.13}] [expr {$bottom + 0.07}] [expr {$x + 0.13}] [expr {$bottom + 0.93}]
}

# rows from top to bottom, devices from left to right
# a device is {instance type w l mirror {D net G net S net}}, a finger shares its left diffusion with the
# device before it, a tap is {tap n|p net}, and a space widens the gap to the next item
set rows {
    bias {
        {tap n vdda}
        {xbias_sw pmos 1 0.13 0 {D bias_src G en_n S vdda}}
        {xbias_dio pmos 1 2 0 {D bias G bias S bias_src}}
        {xtail_sw pmos 4 0.13 0 {D tail_src G clk S vdda}}
        {xtail_cs pmos 8 2 0 {D tail G bias S tail_src}}
        {tap n vdda}
    }
    pair {
        {tap n tail}
        {xdum_inl2 pmos 1.5 0.4 0 {D tail G tail S tail}}
        {xdum_inl finger 1.5 0.4 0 {D tail G tail S tail}}
        {xin_p1 finger 1.5 0.4 0 {D tail G inp S drain_p}}
        {xin_p2 finger 1.5 0.4 0 {D drain_p G inp S tail}}
        {xin_n1 finger 1.5 0.4 0 {D tail G inn S drain_n}}
        {xin_n2 finger 1.5 0.4 0 {D drain_n G inn S tail}}
        {xin_n3 finger 1.5 0.4 0 {D tail G inn S drain_n}}
        {xin_n4 finger 1.5 0.4 0 {D drain_n G inn S tail}}
        {xin_p3 finger 1.5 0.4 0 {D tail G inp S drain_p}}
        {xin_p4 finger 1.5 0.4 0 {D drain_p G inp S tail}}
        {xdum_inr finger 1.5 0.4 0 {D tail G tail S tail}}
        {xdum_inr2 finger 1.5 0.4 0 {D tail G tail S tail}}
        {tap n tail}
    }
    latch_n {
        {tap p vss}
        {space 1.0}
        {xen_n nmos 0.15 0.13 0 {D en_n G en S vss}}
        {xbuf_pn nmos 0.3 0.13 0 {D outp G latch_n S vss}}
        {xrst_dp nmos 0.3 0.13 0 {D drain_p G clk S vss}}
        {xlat_np nmos 1 0.5 0 {D latch_p G latch_n S cross_p}}
        {xlat_ip nmos 2 0.5 0 {D cross_p G drain_p S vss}}
        {space 1.7}
        {xlat_in nmos 2 0.5 1 {D cross_n G drain_n S vss}}
        {xlat_nn nmos 1 0.5 1 {D latch_n G latch_p S cross_n}}
        {xrst_dn nmos 0.3 0.13 1 {D drain_n G clk S vss}}
        {xbuf_nn nmos 0.3 0.13 1 {D outn G latch_p S vss}}
        {space 1.0}
        {xclk_n nmos 0.3 0.13 1 {D clk_n G clk S vss}}
        {tap p vss}
    }
    latch_p {
        {tap n vdda}
        {xen_p pmos 0.3 0.13 0 {D en_n G en S vdda}}
        {xbuf_pp pmos 0.6 0.13 0 {D outp G latch_n S vdda}}
        {xrst_cp pmos 0.3 0.13 0 {D cross_p G clk_n S vdda}}
        {xrst_lp pmos 0.3 0.13 0 {D latch_p G clk_n S vdda}}
        {xlat_pp pmos 1 0.5 0 {D latch_p G latch_n S vdda}}
        {xlat_pn pmos 1 0.5 1 {D latch_n G latch_p S vdda}}
        {xrst_ln pmos 0.3 0.13 1 {D latch_n G clk_n S vdda}}
        {xrst_cn pmos 0.3 0.13 1 {D cross_n G clk_n S vdda}}
        {xbuf_np pmos 0.6 0.13 1 {D outn G latch_p S vdda}}
        {xclk_p pmos 0.6 0.13 1 {D clk_n G clk S vdda}}
        {tap n vdda}
    }
}

# channels from top to bottom, one above each row and one below the last, with their tracks from top to bottom
# nets reached from the row above come first, so that stubs from the two sides pass each other
# stubs land on a net's first track, and its further tracks are shields, which flank each differential pair so
# that both of its nets see the same neighbours
set channels {
    top {vss bias en_n clk}
    bias_pair {vdda bias_src bias tail_src tail inp inn tail}
    pair_latch {tail vss drain_p drain_n vss latch_n latch_p vss clk en}
    latch {vss outp outn vss drain_p drain_n vss cross_p cross_n vss en_n vss latch_p latch_n vss clk_n en clk}
    bottom {vdda outp outn vdda cross_p cross_n vdda latch_p latch_n vdda en_n clk_n}
}

# channels whose tracks are drawn symmetric about the axis, so that the two nets of a pair have equal lengths
set mirrored {bias_pair pair_latch latch bottom}

# metal4 risers
set risers {
    vss -12.0 bias -9.0 en_n -11.4 clk 10.8 vdda 11.4 tail 6.0
    drain_p -3.6 drain_n 3.6 en -10.2 clk_n 10.2
    outp -7.2 outn 7.2 cross_p -6.6 cross_n 6.6 latch_p -6.0 latch_n 6.0
}

set ports {inp inn clk en outp outn vdda vss}

cellname create comparator
load comparator
tech unlock *

# horizontal placement, each row centred on the axis of symmetry
foreach {row items} $rows {
    set cursor 0.0
    set placed {}
    foreach item $items {
        if {[lindex $item 0] eq "space"} {
            set cursor [expr {$cursor + [lindex $item 1]}]
            continue
        }
        if {[lindex $item 0] eq "tap"} {
            set x [expr {$cursor + 0.45}]
            set cursor [expr {$x + 0.45 + $gap}]
            lappend placed [list tap $x {*}[lrange $item 1 end]]
            continue
        }
        lassign $item inst type w l mirror nets
        if {$type eq "finger"} {
            lassign [dict get [lindex $cell 2] D] dx
            lassign [dict get [lindex $cell 2] S] sx
            set x [expr {$x + $sx - $dx}]
        } else {
            set cell [mos $type $w $l]
            set x [expr {$cursor - [lindex [extent $cell $mirror] 0]}]
        }
        if {$mirror && ![info exists axis]} {
            set axis [expr {($last_right + $x + [lindex [extent $cell $mirror] 0]) / 2.0}]
        }
        set cursor [expr {$x + [lindex [extent $cell $mirror] 2] + $gap}]
        set last_right [expr {$cursor - $gap}]
        lappend placed [list $inst $x $cell $mirror $w $nets]
    }

    # the axis lies between the last device and the first mirrored one, or in the middle of a row without mirrors
    if {![info exists axis]} { set axis [expr {($cursor - $gap) / 2.0}] }
    set shift [expr {-$axis}]
    unset axis
    set placement($row) {}
    foreach entry $placed {
        lappend placement($row) [lreplace $entry 1 1 [expr {[lindex $entry 1] + $shift}]]
    }
}

# vertical placement from the bottom: a channel's tracks, then the row above it
set channel_order [lreverse [dict keys $channels]]
set row_order [lreverse [dict keys $rows]]
set floor 0.0
set stubs {}
foreach channel $channel_order row [concat $row_order {{}}] above [lrange $channel_order 1 end] {
    set tracks [dict get $channels $channel]
    set count [llength $tracks]
    foreach net $tracks rank [lsearch -all $tracks *] {
        set y [expr {$floor + 0.45 + ($count - 1 - $rank) * $pitch}]
        if {![info exists track_y($channel,$net)]} {
            set track_y($channel,$net) $y
            set track_rank($channel,$net) $rank
        }
        lappend levels($channel,$net) $y
    }
    set ceiling [expr {$floor + 0.45 + ($count - 1) * $pitch}]
    if {$row eq ""} { break }

    set via_y [expr {$ceiling + $pitch}]
    set base [expr {$via_y + 0.45}]
    set top $base
    set extents {}
    foreach entry $placement($row) {
        if {[lindex $entry 0] eq "tap"} {
            lassign $entry - x kind net
            tap $kind $x $base
            via_down $x [expr {$base + 0.5}] $via_y
            lappend stubs [list $channel $net $x $via_y down]
            lappend extents [list [expr {$x - 0.45}] [expr {$base - 0.31}] [expr {$x + 0.45}] [expr {$base + 1.31}]]
            continue
        }
        lassign $entry inst x cell mirror w nets

        # the lower edge of every device's channel lies on the row's base
        lassign [dict get [lindex $cell 2] D] - label_y
        set origin_y [expr {$base + $w / 2.0 - $label_y}]
        set at [place $inst $cell $x $origin_y $mirror]
        foreach terminal {D S} {
            lassign [dict get $at $terminal] tx ty
            if {[lsearch -exact $stubs [list $channel [dict get $nets $terminal] $tx $via_y down]] < 0} {
                via_down $tx $ty $via_y
                lappend stubs [list $channel [dict get $nets $terminal] $tx $via_y down]
            }
        }
        lassign [dict get $at G] gx gy
        set gate_y [via_up $gx $gy]
        lappend stubs [list $above [dict get $nets G] $gx $gate_y up]
        set top [expr {max($top, $gate_y + 0.15)}]
        lassign [extent $cell $mirror] x1 y1 x2 y2
        lappend extents [list [expr {$x + $x1}] [expr {$origin_y + $y1}] [expr {$x + $x2}] [expr {$origin_y + $y2}]]
    }

    # one well under each pmos row
    if {[lindex $placement($row) 0 2] eq "n"} {
        set left [tcl::mathfunc::min {*}[lmap e $extents {lindex $e 0}]]
        set right [tcl::mathfunc::max {*}[lmap e $extents {lindex $e 2}]]
        set bottom [tcl::mathfunc::min {*}[lmap e $extents {lindex $e 1}]]
        set upper [tcl::mathfunc::max {*}[lmap e $extents {lindex $e 3}]]
        rect nwell $left $bottom $right $upper
    }
    set row_top($row) $top
    set floor [expr {$top + 0.3}]
}

# bias resistor, ten straight rhigh segments in series with both ends at the top
set resistor [device rhigh w 0.5 l 50 nx 10 snake 0 bar 0 guard 0 vias 0]
set left_edge [tcl::mathfunc::min {*}[lmap {net x} $risers {set x}]]
lassign [extent $resistor 0] x1 y1 x2 y2
lassign [dict get [lindex $resistor 2] R1_0] - head_y
set at [place xbias_res $resistor [expr {$left_edge - 1.0 - $x2}] [expr {$row_top(bias) - 0.3 - $head_y}] 0]
foreach {end first second} {R1 1 2 R1 3 4 R1 5 6 R1 7 8 R2 0 1 R2 2 3 R2 4 5 R2 6 7 R2 8 9} {
    lassign [dict get $at ${end}_$first] xa ya
    lassign [dict get $at ${end}_$second] xb
    rect metal1 [expr {$xa - 0.23}] [expr {$ya - 0.08}] [expr {$xb + 0.23}] [expr {$ya + 0.08}]
}
foreach {end net} {R1_0 bias R1_9 vss} {
    lassign [dict get $at $end] x y
    lappend stubs [list top $net $x [via_up $x $y] up]
}

# stubs from the two sides of a channel must not meet
foreach down [lsearch -all -inline -index 4 $stubs down] {
    lassign $down channel net x
    foreach up [lsearch -all -inline -index 4 [lsearch -all -inline -index 0 $stubs $channel] up] {
        lassign $up - other other_x
        if {$net ne $other && abs($x - $other_x) < 0.5 && $track_rank($channel,$other) <= $track_rank($channel,$net)} {
            error "stubs of $net and $other meet at x = $x in channel $channel"
        }
    }
}

# stubs, tracks and risers
foreach stub $stubs {
    lassign $stub channel net x y direction
    set ty $track_y($channel,$net)
    set end [expr {$direction eq "down" ? $ty - 0.15 : $ty + 0.15}]
    rect metal2 [expr {$x - 0.13}] $y [expr {$x + 0.13}] $end
    square via2 $x $ty 0.1
    lappend reach($channel,$net,$ty) $x
}
foreach {net x} $risers {
    set joined {}
    foreach channel [dict keys $channels] {
        if {![info exists levels($channel,$net)]} { continue }
        foreach y $levels($channel,$net) {
            square via3 $x $y 0.1
            lappend reach($channel,$net,$y) $x
            lappend joined $y
        }
    }
    if {[llength $joined] < 2} { error "riser of $net reaches [llength $joined] track" }
    rect metal4 [expr {$x - 0.12}] [expr {[tcl::mathfunc::min {*}$joined] - 0.15}] \
        [expr {$x + 0.12}] [expr {[tcl::mathfunc::max {*}$joined] + 0.15}]
}
foreach key [array names reach] {
    lassign [split $key ,] channel net y
    set left [expr {[tcl::mathfunc::min {*}$reach($key)] - 0.15}]
    set right [expr {max([tcl::mathfunc::max {*}$reach($key)] + 0.15, $left + 0.7)}]
    if {$channel in $mirrored} {
        set right [expr {max(-$left, $right)}]
        set left [expr {-$right}]
    }
    rect metal3 $left [expr {$y - 0.12}] $right [expr {$y + 0.12}]
    if {$y == $track_y($channel,$net)} { set span($channel,$net) [list $left $right] }
}
foreach key [array names levels] {
    foreach y $levels($key) {
        if {![info exists reach($key,$y)]} { error "track of $key at $y reaches nothing" }
    }
}

# ports on their tracks, in the schematic's order
set number 0
foreach net $ports {
    set key [lindex [lsort [array names span *,$net]] 0]
    lassign $span($key) left
    rect metal3 $left [expr {$track_y($key) - 0.12}] [expr {$left + 0.3}] [expr {$track_y($key) + 0.12}]
    label $net center metal3
    port make [incr number]
}

select top cell
save comparator
gds write comparator
quit -noprompt
