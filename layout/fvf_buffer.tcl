source [file join [file dirname [file normalize [info script]]] draw.tcl]
set output build/layout
file mkdir $output
cd $output
load fvf_buffer -force
drc off
snap internal

# GEOMETRY
set nets {vdd vss ina inb vhold vbn out vg r rz ya yb da ea db eb vcn pa pg sp sx x pz tail pl wake}
set ports {vdd vss ina inb vhold vbn out}
set probed {vg r ya yb pa pg}
set local {da ea db eb rz pz}    ;# nets that stay in one channel, with no spine line
set wide {vdd 1.0 vss 1.0}    ;# supply tracks and spine lines
set spine_left 1.0
set spine_gap 0.4
set track_gap 0.3
set unit_gap 0.8
set group_gap 2.0
set ring_margin 1.0
set ring_bottom 1.2
set ring_top 1.0
set strap_width 1.0
set cap_gap 3.5
set cap_top 0.0

proc width_of {net} {
    global wide
    if {[dict exists $wide $net]} { return [dict get $wide $net] }
    return 0.3
}

# TERMINAL BOOKKEEPING
# Every terminal reaches a metal2 track in the channel beside its row by a vertical on metal1, or on
# metal3 for the capacitor plates. Upper terminals come down into a channel from the row above it,
# lower terminals come up from the row below. Each entry is side net x y layer.
proc terminal {channel side net x y layer} {
    global terminals
    lappend terminals($channel) [list $side $net $x $y $layer]
}

proc upper_limit {channel y} {
    global limits
    if {![info exists limits($channel)] || $y < $limits($channel)} { set limits($channel) $y }
}

# MOS UNITS
# A unit is one generated device without a ring: kind (n or p), name, finger width, length, fingers,
# gate net and the nets of its nf + 1 diffusion contacts from left to right.
proc unit_width {l nf} { return [expr {$nf * ($l + 0.29) + 0.29}] }

proc draw_unit {unit x y channel_above} {
    lassign $unit kind name w l nf gate contacts
    # half a finger must land on the 5 nm grid, or the drops miss their stripes
    if {abs($w * 100.0 - round($w * 100.0)) > 1e-6} { error "$name: finger width $w is off the 10 nm grid" }
    if {$kind eq "n"} {
        set generator sky130_fd_pr__nfet_01v8
        set diffusion [expr {$y - $w / 2.0 - 0.165}]
        set gate_y [expr {$y + $w / 2.0 + 0.12}]
    } else {
        set generator sky130_fd_pr__pfet_01v8
        set diffusion [expr {$y - $w / 2.0 - 0.0975}]
        set gate_y [expr {$y + $w / 2.0 + 0.14}]
    }
    place $name $generator $x $y w $w l $l nf $nf guard 0 topc 1 botc 0
    set pitch [expr {$l + 0.29}]
    set first [expr {$x - $nf / 2.0 * $pitch}]

    # gates
    if {[lsort -unique [concat $gate $contacts]] eq [list $gate]} {
        # a dummy: gate tied to its first stripe in place
        rect metal1 [expr {$first - 0.115}] [expr {$gate_y - 0.6}] [expr {$x + 0.115}] [expr {$gate_y + 0.1}]
    } else {
        for {set k 0} {$k < $nf} {incr k} {
            terminal $channel_above lower $gate [expr {$first + ($k + 0.5) * $pitch}] $gate_y metal1
        }
    }

    # stripes, as net x, drop start, diffusion bottom and finger width
    set stripes {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend stripes [list [lindex $contacts $k] [expr {$first + $k * $pitch}] [expr {$diffusion + 0.3}] $diffusion $w]
    }
    return $stripes
}

# A group is a row of units inside one guard ring, and a p group also gets its own n-well. Every stripe
# on the body net joins a metal2 plate over the group and contacts the ring. The group meets its body
# track only through the body stripes nearest its centre (one, or a mirrored pair).
proc draw_group {kind units x y widest body channel_above channel_below} {
    global unit_gap ring_margin ring_bottom ring_top strap_width
    set cursor [expr {$x + $ring_margin}]
    set stripes {}
    foreach unit $units {
        set width [unit_width [lindex $unit 3] [lindex $unit 4]]
        lappend stripes {*}[draw_unit $unit [expr {$cursor + $width / 2.0}] $y $channel_above]
        set cursor [expr {$cursor + $width + $unit_gap}]
    }
    set right [expr {$cursor - $unit_gap + $ring_margin}]
    set low [expr {$y - $widest / 2.0 - 0.2 - $ring_bottom}]
    set high [expr {$y + $widest / 2.0 + $ring_top}]
    box [um $x] [um $low] [um $right] [um $high]
    if {$kind eq "n"} {
        sky130::subconn_guard_draw
    } else {
        sky130::nwell_draw
    }

    # BODY STRAP
    # The plate runs from under the ring to the top of the diffusion, because a narrow strap left the
    # units' sources tens of uV apart: current gathered along a strap rises quadratically, and a
    # common centroid cancels only the linear part.
    set strap_top [expr {$low - 0.3}]
    set strap_bottom [expr {$strap_top - $strap_width}]
    rect metal2 $x $strap_bottom $right [expr {$y + $widest / 2.0 - 0.3}]
    upper_limit $channel_below [expr {$strap_bottom - 0.1}]
    set centre [expr {($x + $right) / 2.0}]
    set nearest 1e9
    foreach stripe $stripes {
        lassign $stripe net sx
        if {$net eq $body} { set nearest [expr {min($nearest, abs($sx - $centre))}] }
    }
    if {$nearest == 1e9} { error "group at $x has no stripe on $body" }

    foreach stripe $stripes {
        lassign $stripe net sx sy diffusion length
        if {$net ne $body} {
            terminal $channel_below upper $net $sx $sy metal1
            continue
        }
        rect metal1 [expr {$sx - 0.115}] [expr {$strap_bottom + 0.05}] [expr {$sx + 0.115}] $sy
        rect mcon [expr {$sx - 0.085}] [expr {$low - 0.085}] [expr {$sx + 0.085}] [expr {$low + 0.085}]
        box [um [expr {$sx - 0.13}]] [um [expr {$strap_bottom + 0.1}]] [um [expr {$sx + 0.13}]] [um [expr {$strap_top - 0.1}]]
        sky130::via1_draw
        set middle [expr {$diffusion + $length / 2.0}]
        set reach [expr {max(0.13, $length / 2.0 - 0.15)}]
        box [um [expr {$sx - 0.13}]] [um [expr {$middle - $reach}]] [um [expr {$sx + 0.13}]] [um [expr {$middle + $reach}]]
        sky130::via1_draw
        if {abs(abs($sx - $centre) - $nearest) < 0.01} {
            terminal $channel_below upper $body $sx $sy metal1
        }
    }
    return $right
}

proc row_widest {groups} {
    set widest 0
    foreach group $groups {
        foreach unit [lindex $group 2] { set widest [expr {max($widest, [lindex $unit 2])}] }
    }
    return $widest
}

proc draw_row {name groups y channel_above channel_below} {
    global first_column group_gap
    set x $first_column
    foreach group $groups {
        lassign $group kind body units
        set x [expr {[draw_group $kind $units $x $y [row_widest $groups] $body $channel_above $channel_below] + $group_gap}]
    }
    puts "row $name ends at [format %.2f [expr {$x - $group_gap}]] um"
}

# Row centre from the bottom of its strap, and row top from its centre
proc row_centre {strap_bottom widest} {
    global strap_width ring_bottom
    return [expr {$strap_bottom + $strap_width + 0.3 + $ring_bottom + 0.2 + $widest / 2.0}]
}

proc row_top {centre widest} {
    global ring_top
    return [expr {$centre + $widest / 2.0 + $ring_top + 0.3}]
}

# CAPACITORS AND RESISTORS
# Every poly resistor lies wholly under one MIM capacitor, because capm may not straddle poly, li or
# metal1 (capm.10, which neither deck checks). Each resistor end leaves the capacitor on a metal2
# jumper and meets its track on metal1 above the capacitors. The plates come up on metal3 and metal4.
proc draw_capacitor {name size top x channel} {
    global cap_top
    place $name sky130_fd_pr__cap_mim_m3_1 [expr {$x + $size / 2.0 + 0.73}] [expr {$cap_top - $size / 2.0}] w $size l $size
    set landing [expr {$cap_top + 1.7}]
    set tx [expr {$x + $size / 2.0}]
    rect metal4 [expr {$tx - 0.3}] [expr {$cap_top - 1.0}] [expr {$tx + 0.3}] [expr {$landing + 0.2}]
    via3 $tx $landing
    terminal $channel lower $top $tx $landing metal3
    set bx [expr {$x + 1.0}]
    rect metal3 [expr {$bx - 0.3}] [expr {$cap_top - 1.0}] [expr {$bx + 0.3}] [expr {$landing + 0.2}]
    terminal $channel lower vss $bx $landing metal3
}

proc resistor_end {net x y channel} {
    global cap_top
    set exit [expr {$cap_top + 0.6}]
    via1 $x $y
    rect metal2 [expr {$x - 0.15}] $y [expr {$x + 0.15}] $exit
    via1 $x $exit
    terminal $channel lower $net $x $exit metal1
}

# A resistor is a chain of straight segments of one length, joined at alternate ends by metal1. Its
# first end is the lower end of the first segment.
proc draw_resistor {name segments length first last x y channel} {
    set pitch 2.2
    set half [expr {$length / 2.0 + 1.0}]
    for {set k 0} {$k < $segments} {incr k} {
        place ${name}_$k sky130_fd_pr__res_high_po_0p35 [expr {$x + $k * $pitch}] $y w 0.35 l $length guard 0
    }
    for {set k 0} {$k < $segments - 1} {incr k} {
        set jy [expr {$k % 2 == 0 ? $y + $half : $y - $half}]
        rect metal1 [expr {$x + $k * $pitch - 0.125}] [expr {$jy - 0.2}] [expr {$x + ($k + 1) * $pitch + 0.125}] [expr {$jy + 0.2}]
    }
    resistor_end $first $x [expr {$y - $half}] $channel
    set lx [expr {$x + ($segments - 1) * $pitch}]
    resistor_end $last $lx [expr {$segments % 2 == 0 ? $y - $half : $y + $half}] $channel
}

# One capacitor and the resistors under it, centred. Neighbouring resistors keep the segment pitch of
# 2.2 um.
proc draw_site {cap size top resistors x channel} {
    global cap_top
    draw_capacitor $cap $size $top $x $channel
    set count 0
    foreach {name segments length first last} $resistors {
        incr count $segments
        if {$length + 4.16 > $size - 0.8} { error "$name: segments of $length um do not fit under $cap" }
    }
    if {$count == 0} { return }
    set span [expr {($count - 1) * 2.2 + 0.35}]
    if {$span > $size - 0.8} { error "resistors under $cap span $span um" }
    set rx [expr {$x + ($size - $span) / 2.0 + 0.175}]
    foreach {name segments length first last} $resistors {
        draw_resistor $name $segments $length $first $last $rx [expr {$cap_top - $size / 2.0}] $channel
        set rx [expr {$rx + $segments * 2.2}]
    }
}

# UNIT LISTS
# Dummies at each end of an array have every terminal on the body net.
proc dummy {kind name w l body} { return [list $kind $name $w $l 1 $body [list $body $body]] }

# M1A and M1B split into halves, in their own wells in A B R B A order around the replica
proc follower_well {device body drain indices dummies} {
    set units [list [dummy p [lindex $dummies 0] 12 1.5 $body]]
    foreach k $indices { lappend units [list p ${device}_$k 12 1.5 2 vg [list $body $drain $body]] }
    lappend units [dummy p [lindex $dummies 1] 12 1.5 $body]
    return $units
}
set replica [list [dummy p DR1 12 1.5 vhold] {p M1R 12 1.5 2 vg {vhold r vhold}} [dummy p DR2 12 1.5 vhold]]
set followers [list \
    [list p ina [follower_well M1A ina ya {0 1} {DA1 DA2}]] \
    [list p inb [follower_well M1B inb yb {0 1} {DB1 DB2}]] \
    [list p vhold $replica] \
    [list p inb [follower_well M1B inb yb {2 3} {DB3 DB4}]] \
    [list p ina [follower_well M1A ina ya {2 3} {DA3 DA4}]]]

# MP1 and MP2 in ABBA ABBA order, then the servo's load mirror
set subtractor [list [dummy p DP1 12.5 2 vdd]]
foreach {k side} {0 1 1 2 2 2 3 1 4 1 5 2 6 2 7 1} {
    set drain [expr {$side == 1 ? "pa" : "out"}]
    lappend subtractor [list p MP${side}_$k 12.5 2 2 pg [list vdd $drain vdd]]
}
lappend subtractor [dummy p DP2 12.5 2 vdd] [dummy p DL1 8 4 vdd]
lappend subtractor {p MLD 8 4 2 pl {vdd pl vdd}} {p MLX 8 4 2 pl {vdd x vdd}}
lappend subtractor [dummy p DL2 8 4 vdd] {p MRS 4 1 1 pa {vdd wake}}

# the mirror quad in common centroid: A2 A3 B2 B3 B3 B2 A3 A2
set quad [list [dummy n DQ1 7.5 6 vss]]
foreach {k device} {0 M2A 1 M3A 2 M2B 3 M3B 4 M3B 5 M2B 6 M3A 7 M2A} {
    set gate [expr {[string index $device 2] eq "A" ? "ya" : "yb"}]
    set drain [dict get {M2A da M3A ea M2B db M3B eb} $device]
    lappend quad [list n ${device}_$k 7.5 6 2 $gate [list vss $drain vss]]
}
lappend quad [dummy n DQ2 7.5 6 vss]
set cascodes [list [dummy n DC1 4 1 vss] {n MC2A 4 1 2 vcn {da ina da}} {n MC3A 4 1 2 vcn {ea out ea}} \
    {n MC3B 4 1 2 vcn {eb pa eb}} {n MC2B 4 1 2 vcn {db inb db}} [dummy n DC2 4 1 vss]]

# the sinks: A B R B A
set sinks [list [dummy n DS1 3 8 vss] {n MSA_0 3 8 2 vbn {vss ya vss}} {n MSB_0 3 8 2 vbn {vss yb vss}} \
    {n MSR 3 8 1 vbn {vss r}} {n MSB_1 3 8 2 vbn {vss yb vss}} {n MSA_1 3 8 2 vbn {vss ya vss}} \
    [dummy n DS2 3 8 vss]]
set shifts [list {n MFR 5 1 2 r {vg vdd vg}} {n MSC 1 2 1 vbn {vss vcn}} {n MFP 3 2 1 pa {sp vdd}} \
    {n MFX 5 2 4 x {sx vdd sx vdd sx}}]
set servo [list [dummy n DE1 2 4 vss] {n MEB 2 4 2 out {tail x tail}} {n MEA 2 4 2 pa {tail vdd tail}} \
    [dummy n DE2 2 4 vss] {n MCL 0.5 4 1 x {pa x}}]

# the servo tail's two units around the load's sink, so their ratio has one centroid
set tail_sinks [list {n MET_0 0.5 20 1 vbn {vss tail}} {n MSD 0.5 20 1 vbn {vss pl}} {n MET_1 0.5 20 1 vbn {vss tail}}]
set recovery [list {n MRB 0.5 20 1 vbn {vss wake}} {n MRD 1 1 1 wake {vss x}}]

# SPINE
set spine_nets {}
set spine_right $spine_left
foreach net $nets {
    if {$net in $local} { continue }
    lappend spine_nets $net
    set spine_x($net) [expr {$spine_right + [width_of $net] / 2.0}]
    set spine_right [expr {$spine_right + [width_of $net] + $spine_gap}]
}
set first_column [expr {$spine_right + 2.0}]

# ROWS
# From the capacitors up. Each channel height is the room between the row below and the strap of the
# row above, and the router stops when its tracks do not fit.
set channel_height {3 12.2 2 9.4 1 11.2}

set x $first_column
foreach {cap size top resistors} {
    CZR 22 rz {RZP 2 15 pa pz}
    CX_0 27 x {RZR 2 20 r rz}
    CX_1 27 x {}
    CZP 30 pz {RG 8 25 vg vss  RFP 6 25 sp pg}
    CYA 30 ya {RP 14 25 pg vss}
    CYB 30 yb {R1 12 25 vcn vdd  RFX 2 25 sx pg}
} {
    draw_site $cap $size $top $resistors $x 3
    set x [expr {$x + $size + $cap_gap}]
}

set row_n2 [list [list n vss $sinks] [list n vss $tail_sinks] [list n vss $recovery]]
set row_n1 [list [list n vss $quad] [list n vss $cascodes] [list n vss $servo]]
set row_p [concat [list [list n vss $shifts]] $followers [list [list p vdd $subtractor]]]
set y [row_centre [expr {$cap_top + 1.9 + [dict get $channel_height 3]}] [row_widest $row_n2]]
draw_row n2 $row_n2 $y 2 3
set y [row_centre [expr {[row_top $y [row_widest $row_n2]] + [dict get $channel_height 2]}] [row_widest $row_n1]]
draw_row n1 $row_n1 $y 1 2
set y [row_centre [expr {[row_top $y [row_widest $row_n1]] + [dict get $channel_height 1]}] [row_widest $row_p]]
draw_row p $row_p $y 0 1

# CHANNELS
# Tracks from the top: nets with upper terminals only, then nets with both, then lower only. A
# shared net's upper drop may pass a lower rise of another shared net only from above, so those nets
# are ordered to keep drops and rises that nearly meet in x on separate tracks.
foreach entry [array names terminals] {
    foreach terminal $terminals($entry) { lappend channels_of([lindex $terminal 1]) $entry }
}
foreach net $nets {
    if {![info exists channels_of($net)]} { error "net $net has no terminal" }
    if {$net in $local && ([llength [lsort -unique $channels_of($net)]] > 1 || $net in $ports || $net in $probed)} {
        error "net $net needs a spine line"
    }
}

proc order_shared {channel shared} {
    global terminals
    foreach net $shared { set below($net) {} }
    foreach a $terminals($channel) {
        lassign $a side_a net_a xa ya layer_a
        if {$side_a ne "upper" || $layer_a ne "metal1" || $net_a ni $shared} { continue }
        foreach b $terminals($channel) {
            lassign $b side_b net_b xb yb layer_b
            if {$side_b ne "lower" || $layer_b ne "metal1" || $net_b ni $shared || $net_b eq $net_a} { continue }
            if {abs($xa - $xb) < 0.8} { lappend below($net_a) $net_b }
        }
    }
    set order {}
    set left $shared
    while {[llength $left] > 0} {
        set next ""
        foreach net $left {
            set free 1
            foreach other $left {
                if {$other ne $net && $net in $below($other)} { set free 0; break }
            }
            if {$free} { set next $net; break }
        }
        if {$next eq ""} { error "channel $channel: no order of $left keeps drops and rises apart" }
        lappend order $next
        set left [lsearch -all -inline -not -exact $left $next]
    }
    return $order
}

proc draw_track {channel net y} {
    global terminals spine_nets spine_x spine_low spine_high
    set w [width_of $net]
    set xs {}
    foreach entry $terminals($channel) {
        lassign $entry side name tx ty layer
        if {$name ne $net} { continue }
        lappend xs $tx
        if {$layer eq "metal1"} {
            set half [expr {$w > 0.5 ? 0.2 : 0.115}]
            set tall [expr {max(0.26, $w - 0.1)}]
            rect metal1 [expr {$tx - $half}] $ty [expr {$tx + $half}] $y
            box [um [expr {$tx - 0.13}]] [um [expr {$y - $tall / 2.0}]] [um [expr {$tx + 0.13}]] [um [expr {$y + $tall / 2.0}]]
            sky130::via1_draw
        } else {
            set tall [expr {max(0.28, $w - 0.1)}]
            rect metal3 [expr {$tx - 0.15}] $ty [expr {$tx + 0.15}] $y
            box [um [expr {$tx - 0.14}]] [um [expr {$y - $tall / 2.0}]] [um [expr {$tx + 0.14}]] [um [expr {$y + $tall / 2.0}]]
            sky130::via2_draw
        }
    }
    set far [expr {[tcl::mathfunc::max {*}$xs] + 0.2}]
    if {$net in $spine_nets} {
        set sx $spine_x($net)
        set cut [expr {max(0.28, $w - 0.1) / 2.0}]
        rect metal2 [expr {$sx - $w / 2.0}] [expr {$y - $w / 2.0}] $far [expr {$y + $w / 2.0}]
        box [um [expr {$sx - $cut}]] [um [expr {$y - $cut}]] [um [expr {$sx + $cut}]] [um [expr {$y + $cut}]]
        sky130::via2_draw
        if {![info exists spine_low($net)]} { set spine_low($net) $y; set spine_high($net) $y }
        set spine_low($net) [expr {min($spine_low($net), $y)}]
        set spine_high($net) [expr {max($spine_high($net), $y)}]
    } else {
        set near [expr {[tcl::mathfunc::min {*}$xs] - 0.2}]
        rect metal2 $near [expr {$y - $w / 2.0}] $far [expr {$y + $w / 2.0}]
        box [um $near] [um [expr {$y - 0.15}]] [um [expr {$near + 0.3}]] [um [expr {$y + 0.15}]]
        label $net c metal2
    }
}

foreach channel {0 1 2 3} {
    set upper {}
    set lower {}
    set floor -1e9
    foreach entry $terminals($channel) {
        lassign $entry side net tx ty
        if {[lsearch -exact [set $side] $net] < 0} { lappend $side $net }
        if {$side eq "lower"} { set floor [expr {max($floor, $ty + 0.5)}] }
    }
    set shared {}
    set upper_only {}
    foreach net $upper {
        if {$net in $lower} { lappend shared $net } else { lappend upper_only $net }
    }
    set lower_only {}
    foreach net $lower { if {$net ni $upper} { lappend lower_only $net } }
    set order [concat $upper_only [order_shared $channel $shared] $lower_only]

    if {[llength $upper] > 0} {
        set cursor [expr {$limits($channel) - $track_gap}]
        foreach net $order {
            set w [width_of $net]
            draw_track $channel $net [expr {$cursor - $w / 2.0}]
            set cursor [expr {$cursor - $w - $track_gap}]
        }
        set slack [expr {$cursor + $track_gap - $floor}]
        puts "channel $channel: $order, [format %.2f $slack] um to spare"
        if {$slack < 0} { error "channel $channel is [format %.2f [expr {-$slack}]] um too narrow" }
    } else {
        set cursor $floor
        foreach net $order {
            set w [width_of $net]
            draw_track $channel $net [expr {$cursor + $w / 2.0}]
            set cursor [expr {$cursor + $w + $track_gap}]
        }
    }
}

foreach net $spine_nets {
    set w [width_of $net]
    rect metal3 [expr {$spine_x($net) - $w / 2.0}] [expr {$spine_low($net) - 0.8}] [expr {$spine_x($net) + $w / 2.0}] [expr {$spine_high($net) + 0.8}]
}

# LABELS
# Ports and probed nets are labelled on the spine, in the top cell, and local nets on their tracks.
foreach net $spine_nets {
    set sx $spine_x($net)
    box [um [expr {$sx - 0.15}]] [um [expr {$spine_high($net) + 0.4}]] [um [expr {$sx + 0.15}]] [um [expr {$spine_high($net) + 0.6}]]
    label $net c metal3
    if {$net in $ports} {
        port make [expr {[lsearch -exact $ports $net] + 1}]
    }
}

finish fvf_buffer
