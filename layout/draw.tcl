# SHARED DRAWING PROCEDURES
# Coordinates in um, vias centred on a point, devices from the kit's generators
proc um {value} { return "[format %.3f $value]um" }

proc rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc via1 {x y} {
    box [um [expr {$x - 0.13}]] [um [expr {$y - 0.13}]] [um [expr {$x + 0.13}]] [um [expr {$y + 0.13}]]
    sky130::via1_draw
}

proc via2 {x y} {
    box [um [expr {$x - 0.14}]] [um [expr {$y - 0.14}]] [um [expr {$x + 0.14}]] [um [expr {$y + 0.14}]]
    sky130::via2_draw
}

proc via3 {x y} {
    box [um [expr {$x - 0.16}]] [um [expr {$y - 0.16}]] [um [expr {$x + 0.16}]] [um [expr {$y + 0.16}]]
    sky130::via3_draw
}

# metal1 to metal3 at one point
proc stack {x y} {
    via1 $x $y
    via2 $x $y
}

# places a generated device with its origin at x y
proc place {name generator x y args} {
    box 0 0 0 0
    magic::gencell sky130::$generator $name {*}$args
    select cell $name
    set width [magic::i2u [box width]]
    set height [magic::i2u [box height]]
    move to [um [expr {$x - $width / 2.0}]] [um [expr {$y - $height / 2.0}]]
    select clear
}

# checks the top cell in Magic's rules, then writes it and its GDS and leaves Magic
proc finish {cell} {
    select top cell
    drc on
    drc check
    drc catchup
    puts "DRC errors: [drc list count total]"
    save $cell
    gds write $cell.gds
    quit -noprompt
}
