source [file join [file dirname [file normalize [info script]]] draw.tcl]
set output build/layout
file mkdir $output
cd $output
load trim_dac -force
drc off
snap internal

# GEOMETRY
set nets {vdd vss vbp t6 t5 t4 t3 t2 t1 t0 out g vcn nref ngd r rc ns nd \
    s6 s5 s4 s3 s2 s1 s0 c6 c5 c4 c3 c2 c1 c0 tb6 tb5 tb4 tb3 tb2 tb1 tb0}
set pitch_spine 1.0
set first_column 46.0
set track_pitch 0.8
set group_gap 3.0
set ring_side 1.0
set ring_bottom 1.2
set ring_top 1.0
set column_pitch 9.4
set stack_gap 1.2

# TERMINAL BOOKKEEPING
# As in the buffer: sources and drains come down on metal3 to a metal2 track in the channel below
# their row, gates go up to one in the channel above, and every track runs left to its net's line
# in the spine. Each entry is net x y.
proc terminal {channel side net x y} {
    global terminals
    lappend terminals($channel,$side) [list $net $x $y]
}

# DEVICES
# One generated finger with its channel centred on x yc; contact a is on the left, b on the right.
# The generator's bounding box, which place centres, sits 0.155 um (n) or 0.095 um (p) above the
# channel's centre because of the gate contact on top. The diffusion contacts cover the middle quarter of
# each source and drain, with local interconnect and metal1 along the whole of it. The largest finger
# current is 1 uA, in a 32 um finger of length 0.5 (an operating point at ff_hot with every trim bit set):
# an estimated 1.5 mV at most along 12 um of uncontacted p+ diffusion 0.29 um wide at about 190 ohm/sq.
# The next largest carries 0.5 uA. A full row of contacts over the 11,000 um of
# fingers made Magic's extraction of the array take two minutes, against 40 s now.
proc device {kind name w l x yc} {
    if {abs($w * 100.0 - round($w * 100.0)) > 1e-6} { error "$name: width $w is off the 10 nm grid" }
    if {$kind eq "n"} {
        place $name sky130_fd_pr__nfet_01v8 $x [expr {$yc + 0.155}] w $w l $l nf 1 guard 0 topc 1 botc 0 diffcov 25
    } else {
        place $name sky130_fd_pr__pfet_01v8 $x [expr {$yc + 0.095}] w $w l $l nf 1 guard 0 topc 1 botc 0 diffcov 25
    }
}

proc contact_x {l x side} {
    set offset [expr {$l / 2.0 + 0.145}]
    return [expr {$side eq "a" ? $x - $offset : $x + $offset}]
}

proc gate_y {kind w yc} {
    return [expr {$yc + $w / 2.0 + ($kind eq "n" ? 0.275 : 0.32)}]
}

# Contacts closer than 0.9 um are fanned out on metal1 before the via stack, to keep the metal3
# drops apart.
proc drop_contacts {kind w l x yc net_a net_b channel} {
    set bottom [expr {$yc - $w / 2.0}]
    set drop [expr {$bottom - 0.45}]
    set spread [expr {$l + 0.29 < 0.9}]
    foreach side {a b} net [list $net_a $net_b] {
        set cx [contact_x $l $x $side]
        rect metal1 [expr {$cx - 0.115}] [expr {$drop - 0.115}] [expr {$cx + 0.115}] [expr {$bottom + 0.1}]
        set tx $cx
        if {$spread} {
            set tx [expr {$side eq "a" ? $x - 0.5 : $x + 0.5}]
            rect metal1 $cx [expr {$drop - 0.115}] $tx [expr {$drop + 0.115}]
        }
        stack $tx $drop
        terminal $channel upper $net $tx $drop
    }
}

proc rise_gate {kind w x yc net channel} {
    set gy [gate_y $kind $w $yc]
    stack $x $gy
    terminal $channel lower $net $x $gy
}

# A dummy joins its gate and both contacts with metal1 across its top.
proc tie_dummy {kind w l x yc} {
    set half [expr {$l / 2.0 + 0.26}]
    set top [expr {$yc + $w / 2.0}]
    rect metal1 [expr {$x - $half}] [expr {$top - 0.1}] [expr {$x + $half}] [expr {[gate_y $kind $w $yc] + 0.115}]
}

# GROUPS
# A group is a row of single fingers inside one guard ring: kind, name, width, length, gate net and
# the nets of contacts a and b. A p group also gets its own n-well, tied to body. Tap stripes go
# after the units listed in stripes_after, or every 24 um where it is "auto".
proc draw_group {kind units x y body gap stripes_after channel_above channel_below} {
    global ring_side ring_bottom ring_top
    set widest 0
    foreach unit $units { set widest [expr {max($widest, [lindex $unit 2])}] }
    set cursor [expr {$x + $ring_side + 1.2}]
    set last_tap $x
    set stripes {}
    set index 0
    foreach unit $units {
        lassign $unit kind_unit name w l gate net_a net_b
        set width [expr {$l + 0.58}]
        if {$stripes_after eq "auto" ? $cursor + $width - $last_tap > 24.0 : [lsearch -exact $stripes_after [expr {$index - 1}]] >= 0} {
            set last_tap [expr {$cursor - $gap / 2.0 + 1.0}]
            lappend stripes $last_tap
            set cursor [expr {$cursor + 2.0}]
        }
        incr index
        set cx [expr {$cursor + $width / 2.0}]
        device $kind $name $w $l $cx $y
        if {$gate eq "dummy"} {
            tie_dummy $kind $w $l $cx $y
            drop_contacts $kind $w $l $cx $y $body $body $channel_below
        } else {
            drop_contacts $kind $w $l $cx $y $net_a $net_b $channel_below
            rise_gate $kind $w $cx $y $gate $channel_above
        }
        set cursor [expr {$cursor + $width + $gap}]
    }
    set right [expr {$cursor - $gap + $ring_side}]
    set low [expr {$y - $widest / 2.0 - 0.65 - $ring_bottom}]
    set high [expr {$y + $widest / 2.0 + 0.5 + $ring_top}]
    ring $kind $x $low $right $high $body $channel_below
    foreach stripe $stripes { tap_stripe $kind $stripe $low $high }
    return $right
}

# guard ring with a tap on its lower edge, left of the first unit
proc ring {kind left low right high body channel} {
    box [um $left] [um $low] [um $right] [um $high]
    if {$kind eq "n"} {
        sky130::subconn_guard_draw
    } else {
        sky130::nwell_draw
    }
    set tx [expr {$left + 0.6}]
    rect mcon [expr {$tx - 0.085}] [expr {$low - 0.085}] [expr {$tx + 0.085}] [expr {$low + 0.085}]
    stack $tx $low
    terminal $channel upper $body $tx $low
}

# A tap stripe across a ring, from its lower edge to its upper edge, keeps every diffusion within
# the 15 um of a tap that the latch-up rules ask for.
proc tap_stripe {kind x low high} {
    box [um $x] [um $low] [um $x] [um $high]
    box grow c 0.085um
    paint li
    box grow n -0.6um
    box grow s -0.6um
    paint [expr {$kind eq "n" ? "psc" : "nsc"}]
    box grow n 0.6um
    box grow s 0.6um
    paint [expr {$kind eq "n" ? "psd" : "nsd"}]
}

proc unit {kind name w l gate net_a net_b} { return [list $kind $name $w $l $gate $net_a $net_b] }
proc dummy {kind name w l} { return [list $kind $name $w $l dummy {} {}] }

# UNIT ARRAY
# Every column holds 320 um of gate width at L=8, as one finger or as a stack of fingers with the
# same source, gate and centre. Groups of whole columns are mirrored about the centre column, the
# halves of MU3 and of MPV sit point-symmetric in the two columns beside it, and MU0 is at the
# centre with MU1 and MU2 split above and below it. Each entry is name, width and drain net.
set outer {{MR r} {MU6 s6} {MC rc} {MR r} {MU6 s6} {MU5 s5} {MR r} {MU6 s6} {MU5 s5} {MU4 s4} {MU6 s6} {MR r}}
set count [dict create]
proc next_name {group} {
    global count
    dict incr count $group
    return ${group}_[expr {[dict get $count $group] - 1}]
}
set left {}
set right {}
foreach entry $outer {
    lassign $entry group net
    set left [linsert $left 0 [list [list [next_name $group] 320 $net]]]
    lappend right [list [list [next_name $group] 320 $net]]
}
set columns [concat \
    [list {{MPG 160 ngd} {DE_0 160 dummy}}] \
    $left \
    [list {{MPV_0 160 vcn} {MU3_0 160 s3}}] \
    [list {{DM_0 16 dummy} {MU2_0 80 s2} {MU1_0 40 s1} {MU0 40 s0} {MU1_1 40 s1} {MU2_1 80 s2} {DM_1 16 dummy}}] \
    [list {{MU3_1 160 s3} {MPV_1 160 vcn}}] \
    $right \
    [list {{DE_1 320 dummy}}]]

# Tap stripes after columns 0, 3, 6 and so on, placed symmetrically about the centre column
set stripes_after {0 3 6 9 12 15 18 21 24 27}
set stripe_gap 2.0

set row_array 300.0
set array_left $first_column
set x [expr {$array_left + $ring_side + 1.2 + 4.29}]
set array_half 0
set array_stripes {}
set index 0
foreach column $columns {
    set total [expr {-$stack_gap}]
    foreach entry $column { set total [expr {$total + [lindex $entry 1] + $stack_gap}] }
    set array_half [expr {max($array_half, $total / 2.0)}]
    set yc [expr {$row_array - $total / 2.0}]
    set source [contact_x 8 $x a]
    set drain [contact_x 8 $x b]

    # lanes over the gates for the drains of a stack, and one for its gates
    set lanes [dict create]
    foreach entry $column {
        set net [lindex $entry 2]
        if {$net ne "dummy" && ![dict exists $lanes $net]} {
            dict set lanes $net [expr {$x + 3.0 - 1.2 * [dict size $lanes]}]
        }
    }
    foreach entry $column {
        lassign $entry name w net
        set yc [expr {$yc + $w / 2.0}]
        device p $name $w 8 $x $yc
        if {[llength $column] == 1} {
            if {$net eq "dummy"} {
                tie_dummy p $w 8 $x $yc
                drop_contacts p $w 8 $x $yc vdd vdd 1
            } else {
                drop_contacts p $w 8 $x $yc vdd $net 1
                rise_gate p $w $x $yc vbp 0
            }
        } else {
            stack $source $yc
            terminal 1 upper vdd $source $yc
            if {$net eq "dummy"} {
                tie_dummy p $w 8 $x $yc
            } else {
                set lane [dict get $lanes $net]
                via1 $drain $yc
                rect metal2 $lane [expr {$yc - 0.15}] $drain [expr {$yc + 0.15}]
                via2 $lane $yc
                terminal 1 upper $net $lane $yc
                set gy [gate_y p $w $yc]
                stack [expr {$x - 3.0}] $gy
                terminal 0 lower vbp [expr {$x - 3.0}] $gy
            }
        }
        set yc [expr {$yc + $w / 2.0 + $stack_gap}]
    }
    set x [expr {$x + $column_pitch}]
    if {[lsearch -exact $stripes_after $index] >= 0} {
        lappend array_stripes [expr {$x - $column_pitch + 4.29 + $stripe_gap / 2.0}]
        set x [expr {$x + $stripe_gap - ($column_pitch - 8.58)}]
    }
    incr index
}
set array_right [expr {$x - $column_pitch + 4.29 + $ring_side}]
set low [expr {$row_array - $array_half - 0.65 - $ring_bottom}]
set high [expr {$row_array + $array_half + 0.5 + $ring_top}]
ring p $array_left $low $array_right $high vdd 1
foreach stripe $array_stripes { tap_stripe p $stripe $low $high }

# CASCODES OF THE UNITS
# W=8 L=2 for each unit's W=40, as fingers of up to 128 um in mirrored pairs
set cascodes {}
foreach {name w source drain} {
    MF_0 128 r vbp  MK6_0 128 s6 c6  MK5_0 128 s5 c5  MF_1 128 r vbp  MK6_1 128 s6 c6  MK4 128 s4 c4
    MK3 64 s3 c3  MK2 32 s2 c2  MK1 16 s1 c1  MK0 8 s0 c0
    MFC 128 rc nref  MK6_2 128 s6 c6  MF_2 128 r vbp  MK5_1 128 s5 c5  MK6_3 128 s6 c6  MF_3 128 r vbp
} {
    lappend cascodes [unit p $name $w 2 g $source $drain]
}
draw_group p $cascodes [expr {$array_right + $group_gap}] $row_array vdd 0.8 {4 10} 0 1

# SWITCHES, SINK AND BIAS
set row_logic 80.0
set widths {6 32 5 16 4 8 3 4 2 2 1 1 0 0.5}
set switches {}
set inverters {}
set inverters_n {}
foreach {bit w} $widths {
    lappend switches [unit p MO$bit $w 0.5 tb$bit c$bit out] [unit p MD$bit $w 0.5 t$bit c$bit vss]
    lappend inverters [unit p MIP$bit 0.84 0.15 t$bit vdd tb$bit]
    lappend inverters_n [unit n MIN$bit 0.42 0.15 t$bit vss tb$bit]
}
set x [draw_group p [concat $switches $inverters [list [unit p MG 1 9 g vdd g]]] $first_column $row_logic vdd 1.2 auto 1 2]

set sink [list [dummy n DS_0 4 8] [unit n MS_0 4 8 nref vss ns] [unit n MS_1 4 8 nref vss ns] \
    [unit n MND 4 8 nref vss nd] [unit n MS_2 4 8 nref vss ns] [unit n MS_3 4 8 nref vss ns] [dummy n DS_1 4 8]]
set x [draw_group n $sink [expr {$x + $group_gap}] $row_logic vss 0.8 {1 4} 1 2]

set bias [list [unit n MSC_0 16 2 vcn ns out] [unit n MSC_1 16 2 vcn ns out] [unit n MNC 16 2 vcn nd nref] \
    [unit n MSC_2 16 2 vcn ns out] [unit n MSC_3 16 2 vcn ns out] \
    [unit n MNV 0.5 20 vcn vss vcn] [unit n MNGD 1 8 ngd vss ngd] [unit n MNG 1 8 ngd vss g]]
set x [draw_group n [concat $bias $inverters_n] [expr {$x + $group_gap}] $row_logic vss 1.2 auto 1 2]

# CHANNELS AND SPINE
proc spine_x {net} {
    global nets pitch_spine
    set index [lsearch -exact $nets $net]
    if {$index < 0} { error "net $net has no spine line" }
    return [expr {2.0 + $index * $pitch_spine}]
}

foreach net $nets { set spine_low($net) 1e9; set spine_high($net) -1e9 }

proc route_side {channel side start direction} {
    global terminals track_pitch spine_low spine_high
    if {![info exists terminals($channel,$side)]} { return $start }
    set order {}
    foreach entry $terminals($channel,$side) {
        set net [lindex $entry 0]
        if {[lsearch -exact $order $net] < 0} { lappend order $net }
    }
    set y $start
    foreach net $order {
        set far -1e9
        foreach entry $terminals($channel,$side) {
            lassign $entry name tx ty
            if {$name ne $net} { continue }
            set far [expr {max($far, $tx)}]
            rect metal3 [expr {$tx - 0.15}] $ty [expr {$tx + 0.15}] $y
            via2 $tx $y
        }
        set sx [spine_x $net]
        rect metal2 [expr {$sx - 0.15}] [expr {$y - 0.15}] [expr {$far + 0.15}] [expr {$y + 0.15}]
        via2 $sx $y
        set spine_low($net) [expr {min($spine_low($net), $y)}]
        set spine_high($net) [expr {max($spine_high($net), $y)}]
        set y [expr {$y + $direction * $track_pitch}]
    }
    return [expr {$y - $direction * $track_pitch}]
}

foreach channel {0 1 2} {
    set top 1e9
    set bottom -1e9
    if {[info exists terminals($channel,upper)]} {
        foreach entry $terminals($channel,upper) { set top [expr {min($top, [lindex $entry 2])}] }
    }
    if {[info exists terminals($channel,lower)]} {
        foreach entry $terminals($channel,lower) { set bottom [expr {max($bottom, [lindex $entry 2])}] }
    }
    if {$top == 1e9} { set top [expr {$bottom + 40.0}] }
    if {$bottom == -1e9} { set bottom [expr {$top - 40.0}] }
    set lowest_upper [route_side $channel upper [expr {$top - 1.2}] -1]
    set highest_lower [route_side $channel lower [expr {$bottom + 1.2}] 1]
    if {$lowest_upper - $highest_lower < $track_pitch} {
        error "channel $channel is too narrow: tracks at $lowest_upper and $highest_lower"
    }
}

foreach net $nets {
    if {$spine_high($net) < $spine_low($net)} { error "net $net has no track" }
    set sx [spine_x $net]
    rect metal3 [expr {$sx - 0.15}] [expr {$spine_low($net) - 0.6}] [expr {$sx + 0.15}] [expr {$spine_high($net) + 0.6}]
}

# LABELS
set ports {vdd vss vbp t6 t5 t4 t3 t2 t1 t0 out}
foreach net $nets {
    set sx [spine_x $net]
    box [um [expr {$sx - 0.15}]] [um $spine_high($net)] [um [expr {$sx + 0.15}]] [um [expr {$spine_high($net) + 0.2}]]
    label $net c metal3
    if {[lsearch -exact $ports $net] >= 0} {
        port make [expr {[lsearch -exact $ports $net] + 1}]
    }
}

finish trim_dac
