source [file join [file dirname [file normalize [info script]]] draw.tcl]
set output build/layout
file mkdir $output
cd $output
load fvf_buffer -force
drc off
snap internal

# GEOMETRY
set nets {vdd vss ina inb vhold vbn out vg r rz ya yb da ea db eb vcn pa pg sp sx x pz tail pl wake}
set pitch_spine 1.0
set first_column 35.0
set track_pitch 0.8
set unit_gap 0.8
set group_gap 3.0
set ring_side 1.0
set ring_bottom 1.2
set ring_top 1.0

# TERMINAL BOOKKEEPING
# Sources and drains drop on metal3 to a metal2 track in the channel below their row, gates rise to one
# in the channel above, and every track runs left to its net's metal3 line in the spine. Each channel
# keeps an upper list (terminals that come down into it) and a lower list (terminals that come up into
# it); each entry is net x y.
proc terminal {channel side net x y} {
    global terminals
    lappend terminals($channel,$side) [list $net $x $y]
}

# MOS UNITS
# A unit is one generated device without a ring: kind (n or p), name, finger width, length, fingers,
# gate net and the nets of its nf + 1 diffusion contacts from left to right.
proc unit_width {l nf} { return [expr {$nf * ($l + 0.29) + 0.29}] }

proc draw_unit {unit x y channel_above channel_below} {
    lassign $unit kind name w l nf gate contacts
    # half a finger must land on the 5 nm grid, or the drops miss their stripes
    if {abs($w * 100.0 - round($w * 100.0)) > 1e-6} { error "$name: finger width $w is off the 10 nm grid" }
    if {$kind eq "n"} {
        set generator sky130_fd_pr__nfet_01v8
        set shift 0.155
        set gate_y [expr {$y + $w / 2.0 + 0.12}]
    } else {
        set generator sky130_fd_pr__pfet_01v8
        set shift 0.18
        set gate_y [expr {$y + $w / 2.0 + 0.14}]
    }
    place $name $generator $x $y w $w l $l nf $nf guard 0 topc 1 botc 0
    set pitch [expr {$l + 0.29}]
    set bottom [expr {$y - $w / 2.0 - $shift}]
    set drop [expr {$bottom - 0.45}]
    for {set k 0} {$k <= $nf} {incr k} {
        set cx [expr {$x + ($k - $nf / 2.0) * $pitch}]
        rect metal1 [expr {$cx - 0.115}] $drop [expr {$cx + 0.115}] [expr {$bottom + 0.1}]
        stack $cx $drop
        terminal $channel_below upper [lindex $contacts $k] $cx $drop
    }
    for {set k 0} {$k < $nf} {incr k} {
        set gx [expr {$x + ($k + 0.5 - $nf / 2.0) * $pitch}]
        stack $gx $gate_y
        terminal $channel_above lower $gate $gx $gate_y
    }
}

# A group is a row of units inside one guard ring; a p group also gets its own n-well, tied to body.
proc draw_group {kind units x y body channel_above channel_below} {
    global unit_gap ring_side ring_bottom ring_top
    set widest 0
    foreach unit $units { set widest [expr {max($widest, [lindex $unit 2])}] }
    set cursor [expr {$x + $ring_side + 1.2}]
    foreach unit $units {
        set width [unit_width [lindex $unit 3] [lindex $unit 4]]
        draw_unit $unit [expr {$cursor + $width / 2.0}] $y $channel_above $channel_below
        set cursor [expr {$cursor + $width + $unit_gap}]
    }
    set right [expr {$cursor - $unit_gap + $ring_side}]
    set low [expr {$y - $widest / 2.0 - 0.2 - $ring_bottom}]
    set high [expr {$y + $widest / 2.0 + $ring_top}]
    box [um $x] [um $low] [um $right] [um $high]
    if {$kind eq "n"} {
        sky130::subconn_guard_draw
    } else {
        sky130::nwell_draw
    }
    # ring tap on the lower edge, left of the first unit
    set tx [expr {$x + 0.6}]
    rect mcon [expr {$tx - 0.085}] [expr {$low - 0.085}] [expr {$tx + 0.085}] [expr {$low + 0.085}]
    stack $tx $low
    terminal $channel_below upper $body $tx $low
    return $right
}

proc draw_row {groups y channel_above channel_below} {
    global first_column group_gap
    set x $first_column
    foreach group $groups {
        lassign $group kind body units
        set x [expr {[draw_group $kind $units $x $y $body $channel_above $channel_below] + $group_gap}]
    }
    return $x
}

# RESISTORS
# A resistor is a chain of straight segments of one length, joined at alternate ends by metal1. Its
# first end is the lower end of the first segment.
proc draw_resistor {name segments length first last x y channel_above channel_below} {
    set pitch 2.2
    set half [expr {$length / 2.0 + 1.0}]
    for {set k 0} {$k < $segments} {incr k} {
        place ${name}_$k sky130_fd_pr__res_high_po_0p35 [expr {$x + $k * $pitch}] $y w 0.35 l $length guard 0
    }
    for {set k 0} {$k < $segments - 1} {incr k} {
        set jy [expr {$k % 2 == 0 ? $y + $half : $y - $half}]
        rect metal1 [expr {$x + $k * $pitch - 0.125}] [expr {$jy - 0.2}] [expr {$x + ($k + 1) * $pitch + 0.125}] [expr {$jy + 0.2}]
    }
    stack $x [expr {$y - $half}]
    terminal $channel_below upper $first $x [expr {$y - $half}]
    set lx [expr {$x + ($segments - 1) * $pitch}]
    if {$segments % 2 == 0} {
        stack $lx [expr {$y - $half}]
        terminal $channel_below upper $last $lx [expr {$y - $half}]
    } else {
        stack $lx [expr {$y + $half}]
        terminal $channel_above lower $last $lx [expr {$y + $half}]
    }
    return [expr {$x + $segments * $pitch + 1.0}]
}

# MIM CAPACITORS
# The top plate comes up on metal4 to a via3 beside the plate; the bottom plate comes up on metal3.
proc draw_capacitor {name size top bottom x y channel_above} {
    place $name sky130_fd_pr__cap_mim_m3_1 [expr {$x + $size / 2.0}] $y w $size l $size
    set plate_top [expr {$y + $size / 2.0 + 0.3}]
    set tx [expr {$x + $size / 2.0 - 2.0}]
    rect metal4 [expr {$tx - 0.3}] [expr {$y + $size / 2.0 - 1.0}] [expr {$tx + 0.3}] [expr {$plate_top + 1.6}]
    via3 $tx [expr {$plate_top + 1.4}]
    via2 $tx [expr {$plate_top + 1.4}]
    terminal $channel_above lower $top $tx [expr {$plate_top + 1.4}]
    set bx [expr {$x + 1.0}]
    rect metal3 [expr {$bx - 0.3}] [expr {$y + $size / 2.0 - 1.0}] [expr {$bx + 0.3}] [expr {$plate_top + 1.6}]
    via2 $bx [expr {$plate_top + 1.4}]
    terminal $channel_above lower $bottom $bx [expr {$plate_top + 1.4}]
    return [expr {$x + $size + 4.0}]
}

# UNIT LISTS
# Dummies at each end of an array have every terminal on the body net.
proc dummy {kind name w l body} { return [list $kind $name $w $l 1 $body [list $body $body]] }

set replica [list [dummy p DR1 12 1.5 vhold] {p M1R 12 1.5 2 vg {vhold r vhold}} [dummy p DR2 12 1.5 vhold]]
set follower_a [list [dummy p DA1 12 1.5 ina]]
set follower_b [list [dummy p DB1 12 1.5 inb]]
for {set k 0} {$k < 4} {incr k} {
    lappend follower_a [list p M1A_$k 12 1.5 2 vg {ina ya ina}]
    lappend follower_b [list p M1B_$k 12 1.5 2 vg {inb yb inb}]
}
lappend follower_a [dummy p DA2 12 1.5 ina]
lappend follower_b [dummy p DB2 12 1.5 inb]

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
    [dummy n DE2 2 4 vss] {n MET_0 0.5 20 1 vbn {vss tail}} {n MET_1 0.5 20 1 vbn {vss tail}} \
    {n MSD 0.5 20 1 vbn {vss pl}} {n MCL 0.5 4 1 x {pa x}}]
set recovery [list {n MRB 0.5 20 1 vbn {vss wake}} {n MRD 1 1 1 wake {vss x}}]

# ROWS
set row_p 100.0
set row_n1 72.0
set row_n2 45.0
set row_r 10.0
draw_row [list [list p vhold $replica] [list p ina $follower_a] [list p inb $follower_b] [list p vdd $subtractor]] $row_p 0 1
draw_row [list [list n vss $quad] [list n vss $cascodes] [list n vss $recovery]] $row_n1 1 2
draw_row [list [list n vss $sinks] [list n vss $shifts] [list n vss $servo]] $row_n2 2 3

set x $first_column
foreach {name segments length first last} {
    RG 8 25 vg vss  RZR 2 20 r rz  RZP 2 15 pa pz  RFP 6 25 sp pg  RFX 2 25 sx pg  RP 14 25 pg vss  R1 12 25 vcn vdd
} {
    set x [draw_resistor $name $segments $length $first $last $x $row_r 3 4]
}

set x $first_column
foreach {name size top} {CZR 22 rz CZP 30 pz CX_0 27 x CX_1 27 x CYA 30 ya CYB 30 yb} {
    set x [draw_capacitor $name $size $top vss $x [expr {-20.0 - 3.0 - $size / 2.0}] 4]
}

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

foreach channel {0 1 2 3 4} {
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
# Ports and the nets that the benches probe are labelled on the spine, in the top cell.
set ports {vdd vss ina inb vhold vbn out}
set index 0
foreach net $nets {
    set sx [spine_x $net]
    box [um [expr {$sx - 0.15}]] [um $spine_high($net)] [um [expr {$sx + 0.15}]] [um [expr {$spine_high($net) + 0.2}]]
    label $net c metal3
    if {[lsearch -exact $ports $net] >= 0} {
        port make [expr {[lsearch -exact $ports $net] + 1}]
    }
}

select top cell
drc on
drc check
drc catchup
puts "DRC errors: [drc list count total]"
save fvf_buffer
gds write fvf_buffer.gds
quit -noprompt
