proc um {value} {return [format %.3fum $value]}

proc rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc hwire {layer y x1 x2 width} {
    set half [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

proc vwire {layer x y1 y2 width} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

proc via1 {x y} {
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect metal2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc via3 {x y} {
    rect metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect metal4 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# Generator output is centred on its origin, so the instance is moved until its box centre lands on x, y.
proc place {generator name x y mirror args} {
    box [um $x] [um $y] [um $x] [um $y]
    magic::gencell sky130::$generator $name {*}$args
    select cell $name
    if {$mirror} {sideways}
    set b [box values]
    set dx [expr {$x - ([lindex $b 0] + [lindex $b 2]) * 0.0025}]
    set dy [expr {$y - ([lindex $b 1] + [lindex $b 3]) * 0.0025}]
    move e [um $dx]
    move n [um $dy]
    select clear
}

# Places a generator's cell with its own origin at x, y; orientation as getcell takes it (0, 180, v, h).
proc put {generator name x y orientation args} {
    box 0 0 0 0
    magic::gencell sky130::$generator $name {*}$args
    select cell $name
    set definition [instance list celldef $name]
    delete
    getcell $definition $orientation child 0 0 parent [um $x] [um $y]
    select clear
}

# Tap ring on the centre line of a rectangle: diffusion 0.5 wide, contacts, local interconnect and metal1.
proc tapring {x1 y1 x2 y2 diffusion contact} {
    foreach {a1 b1 a2 b2} [list $x1 $y1 $x2 $y1  $x1 $y2 $x2 $y2  $x1 $y1 $x1 $y2  $x2 $y1 $x2 $y2] {
        rect $diffusion [expr {$a1 - 0.25}] [expr {$b1 - 0.25}] [expr {$a2 + 0.25}] [expr {$b2 + 0.25}]
        rect locali [expr {$a1 - 0.085}] [expr {$b1 - 0.085}] [expr {$a2 + 0.085}] [expr {$b2 + 0.085}]
        rect metal1 [expr {$a1 - 0.15}] [expr {$b1 - 0.15}] [expr {$a2 + 0.15}] [expr {$b2 + 0.15}]
    }
    foreach {a1 b1 a2 b2} [list [expr {$x1 + 0.4}] $y1 [expr {$x2 - 0.4}] $y1  [expr {$x1 + 0.4}] $y2 [expr {$x2 - 0.4}] $y2 \
                               $x1 [expr {$y1 + 0.4}] $x1 [expr {$y2 - 0.4}]  $x2 [expr {$y1 + 0.4}] $x2 [expr {$y2 - 0.4}]] {
        rect $contact [expr {$a1 - 0.085}] [expr {$b1 - 0.085}] [expr {$a2 + 0.085}] [expr {$b2 + 0.085}]
        rect viali [expr {$a1 - 0.085}] [expr {$b1 - 0.085}] [expr {$a2 + 0.085}] [expr {$b2 + 0.085}]
    }
}

# Deep n-well with its n-well ring, tap and outer substrate guard ring; the hole is the p-well.
proc dnwblock {x1 y1 x2 y2 hole} {
    rect dnwell $x1 $y1 $x2 $y2
    rect nwell [expr {$x1 - 0.4}] [expr {$y1 - 0.4}] [expr {$x2 + 0.4}] [expr {$y2 + 0.4}]
    lassign $hole h1 h2 h3 h4
    box [um $h1] [um $h2] [um $h3] [um $h4]
    erase nwell
    tapring [expr {$x1 + 0.75}] [expr {$y1 + 0.75}] [expr {$x2 - 0.75}] [expr {$y2 - 0.75}] mvnsubdiff mvnsubdiffcont
    tapring [expr {$x1 - 1.9}] [expr {$y1 - 1.9}] [expr {$x2 + 1.9}] [expr {$y2 + 1.9}] mvpsubdiff mvpsubdiffcont
}

# Gate contacts of an nf-finger device at x, centre y, joined on metal1 beyond the diffusion's side
# (+1 above, -1 below), with one via1 over the first column in the dir order; returns the via's x y.
proc gatestrap {x y w nf pitch side dir offset} {
    set edge [expr {$y + $side * ($w / 2.0 + $offset)}]
    set first [expr {$x - ($nf - 1) * $pitch / 2.0}]
    set last [expr {$x + ($nf - 1) * $pitch / 2.0}]
    rect metal1 [expr {$first - 0.23}] $edge [expr {$last + 0.23}] [expr {$edge + $side * 0.23}]
    set xg [expr {$dir > 0 ? $first : $last}]
    set yg [expr {$edge + $side * 0.26}]
    rect metal1 [expr {$xg - 0.23}] $edge [expr {$xg + 0.23}] [expr {$yg + $side * 0.16}]
    via1 $xg $yg
    return [list $xg $yg]
}
