source layout/draw.tcl
load pump_core -silent
drc off

# MOS ROWS
# NMOS hang from a bottom body rail with the gate contact on top; PMOS hang from a top body rail with the
# gate contact below; every source, drain and gate leaves towards the routing channel between the rows.
set pitch 0.79
array set pins {}

proc addpin {net x y} {
    global pins
    lappend pins($net) [list $x $y]
}

# The generator puts the guard ring's centre line 0.965 um (NMOS) or 1.015 um (PMOS) beyond the diffusion
# on a side with gate contacts; dir -1 mirrors the source, drain and gate columns.
proc mos {name type w nf x rail d g s {dir 1}} {
    global pitch
    if {$type eq "n"} {
        set y [expr {$rail + $w / 2.0 + 0.965}]
        place sky130_fd_pr__nfet_g5v0d10v5 $name $x $y 0 w $w l 0.5 nf $nf guard 1 topc 1 botc 1 viagb 100
        set side 1
    } else {
        set y [expr {$rail - $w / 2.0 - 1.015}]
        place sky130_fd_pr__pfet_g5v0d10v5 $name $x $y 0 w $w l 0.5 nf $nf guard 1 topc 1 botc 1 viagt 100
        set side -1
    }

    # source and drain strips
    set ystrip [expr {$y + $side * ($w / 2.0 - 0.2)}]
    for {set i 0} {$i <= $nf} {incr i} {
        set xs [expr {$x + $dir * ($i - $nf / 2.0) * $pitch}]
        rect metal1 [expr {$xs - 0.16}] [expr {$ystrip - 0.16}] [expr {$xs + 0.16}] [expr {$ystrip + 0.16}]
        via1 $xs $ystrip
        addpin [expr {$i % 2 ? $d : $s}] $xs $ystrip
    }

    # gate contacts joined on metal1
    set offset [expr {$type eq "n" ? 0.16 : 0.205}]
    lassign [gatestrap $x $y $w $nf $pitch $side $dir $offset] xg yg
    addpin $g $xg $yg
}

# Column half-width and box half-width of a device, for packing a row.
proc span {type nf} {
    global pitch
    set columns [expr {$nf * $pitch / 2.0 + 0.13}]
    set body [expr {$nf * $pitch / 2.0 + ($type eq "n" ? 1.0 : 1.145)}]
    return [list $columns $body]
}

# Packs devices outwards from u along direction dir; NMOS and PMOS keep their own rows but never share a
# metal2 column. Returns the end of each row and of the columns.
proc pack {devices u dir nrail prail} {
    set column $u
    set rowend(n) $u
    set rowend(p) $u
    foreach device $devices {
        lassign $device name type w nf d g s
        lassign [span $type $nf] half body
        set centre [expr {max($column + 0.34 + $half, $rowend($type) + 0.8 + $body)}]
        set rail [expr {$type eq "n" ? $nrail : $prail}]
        mos $name $type $w $nf [expr {$dir * $centre}] $rail $d $g $s $dir
        set column [expr {$centre + $half}]
        set rowend($type) [expr {$centre + $body}]
    }
    return [list $rowend(n) $rowend(p) $column]
}

# Metal2 from every pin of a net to its metal1 track at y, and the track between the outermost pins.
proc track {net y {extra {}}} {
    global pins ends
    set xs {}
    foreach pin [concat $pins($net) $extra] {
        lassign $pin x ypin
        vwire metal2 $x $ypin $y 0.2
        via1 $x $y
        lappend xs $x
    }
    set left [expr {[tcl::mathfunc::min {*}$xs] - 0.16}]
    set right [expr {[tcl::mathfunc::max {*}$xs] + 0.16}]
    hwire metal1 $y $left $right 0.32
    set ends($net) [list $left $right $y]
    unset pins($net)
}

# PUMP STAGES
# C1 (PA) left and C2 (PB) right, mirrored about x = 0, each of four 25 um units; the switches sit between
# them, and the stage output runs up the axis to the next stage's input.
set capx 39.76
set stagey {0.0 56.0 112.0}
set fx 10.8

proc capacitor {name x y mirror nx ny} {
    place sky130_fd_pr__cap_mim_m3_1 $name $x $y $mirror w 25 l 25 nx $nx ny $ny
    set halfx [expr {$nx * 14.03 - 0.6}]
    set halfy [expr {$ny * 13.3 - 0.6}]
    rect metal3 [expr {$x - $halfx}] [expr {$y - $halfy}] [expr {$x + $halfx}] [expr {$y + $halfy}]
}

# Top-plate stubs of an array's columns, as x ranges, before mirroring.
proc stubs {x nx} {
    set result {}
    for {set j 0} {$j < $nx} {incr j} {
        set column [expr {$x + ($j - ($nx - 1) / 2.0) * 28.06}]
        lappend result [list [expr {$column - 0.99}] [expr {$column - 0.47}]]
    }
    return $result
}

proc stage {k in out y} {
    global capx fx
    set base [expr {$y - 11.25}]
    set nrail [expr {$base + 2.43}]
    set prail [expr {$base + 20.0}]

    capacitor c${k}a [expr {-$capx}] $y 0 2 2
    capacitor c${k}b $capx $y 1 2 2

    # flying nodes: top-plate bar over each capacitor, down to the switch channel
    foreach sign {-1 1} {
        set far 0
        foreach stub [stubs [expr {-$capx}] 2] {
            lassign $stub s1 s2
            rect metal4 [expr {$sign * -$s1}] [expr {$y + 26.0}] [expr {$sign * -$s2}] [expr {$y + 27.5}]
            set far [expr {max($far, -$s1)}]
        }
        hwire metal4 [expr {$y + 27.2}] [expr {$sign * $far}] [expr {$sign * ($fx + 0.3)}] 0.6
        vwire metal4 [expr {$sign * $fx}] [expr {$base + 11.5 + ($sign > 0 ? 0.6 : 0)}] [expr {$y + 27.5}] 0.6
    }

    # switches
    dnwblock -7.9 $base 7.9 [expr {$base + 22.5}] [list -6.4 [expr {$base + 1.5}] 6.4 [expr {$base + 10.3}]]
    mos mn1_$k n 5 1 -4.0 $nrail F1_$k F2_$k $in -1
    mos mn2_$k n 5 1 4.0 $nrail F2_$k F1_$k $in 1
    mos mp1_$k p 5 2 -2.4 $prail F1_$k F2_$k $out -1
    mos mp2_$k p 5 2 2.4 $prail F2_$k F1_$k $out 1
    hwire metal1 $nrail -4.0 4.0 0.3
    hwire metal1 $prail -2.4 2.4 0.3
    via1 0 $nrail
    via1 0 $prail
    via1 0 [expr {$base + 21.75}]

    track $in [expr {$base + 10.9}] [list [list 0 [expr {$base + 10.9}]]]
    track F1_$k [expr {$base + 11.5}]
    track F2_$k [expr {$base + 12.1}]
    track $out [expr {$base + 12.7}] [list [list 0 [expr {$base + 12.7}]]]

    # flying nodes out to the capacitor side on metal2
    foreach sign {-1 1} offset {11.5 12.1} {
        set yf [expr {$base + $offset}]
        hwire metal2 $yf [expr {$sign * 4.395}] [expr {$sign * $fx}] 0.32
        via2 [expr {$sign * $fx}] $yf
        via3 [expr {$sign * $fx}] $yf
    }
}

set k 1
set in VDD
foreach y $stagey out {N1 N2 VOUT} {
    stage $k $in $out $y
    set in $out
    incr k
}

# stage outputs up the axis to the next input
for {set k 0} {$k < 2} {incr k} {
    set y1 [expr {[lindex $stagey $k] - 11.25 + 12.7}]
    set y2 [expr {[lindex $stagey [expr {$k + 1}]] - 11.25 + 10.9}]
    vwire metal2 0 $y1 $y2 0.3
}
set top [expr {[lindex $stagey 2] - 11.25 + 12.7}]
vwire metal2 0 $top [expr {$top + 16.0}] 0.3

# CLOCK DRIVER
# NMOS in one deep n-well at VDD below the channel, PMOS above it in three n-wells (VREG, VDD, VREG).
# The PA side is the mirror image of the PB side, so both plate lines have the same length.
set nrail -61.1
set prail -29.5

set middleleft {
    {pass2 p 5 2 VREG PG VDD}  {pass1 p 5 2 VREG PG VDD}
    {ovinn n 1 1 OVB OV VSS}   {ovinp p 2 1 OVB OV VDD}
    {bufn n 1 1 CLKD CLKB VSS} {bufp p 2 1 CLKD CLKB VDD}
    {clkinn n 1 1 CLKB CLK VSS} {clkinp p 2 1 CLKB CLK VDD}
}
set middleright {
    {pass3 p 5 2 VREG PG VDD}  {pass4 p 5 2 VREG PG VDD}
    {gatena n 3 1 RUNB CLKD GATEM1} {gatepa p 2 1 RUNB CLKD VDD}
    {gatenb n 3 1 GATEM1 EN GATEM2} {gatepb p 2 1 RUNB EN VDD}
    {gatenc n 3 1 GATEM2 OVB VSS} {gatepc p 2 1 RUNB OVB VDD}
    {runn n 1 1 RUN RUNB VSS}  {runp p 2 1 RUN RUNB VDD}
}

# one side of the plate driver (X is A or B): phase inverter, latch half, break-before-make gates, output pair
proc plateside {X phaseout phasein other} {
    return [list \
        [list phase${X}n n 2 1 $phaseout $phasein VSS] [list phase${X}p p 4 1 $phaseout $phasein VREG] \
        [list lock${X}n n 0.5 1 $other $phaseout VSS] [list lock${X}p p 1 1 $other $phaseout VREG] \
        [list nor${X}na n 2 1 NOR$X $other VSS] [list nor${X}pa p 4 2 NORM$X $other VREG] \
        [list nor${X}nb n 2 1 NOR$X GATEN$X VSS] [list nor${X}pb p 4 2 NOR$X GATEN$X NORM$X] \
        [list gp${X}n n 3 1 GATEP$X NOR$X VSS] [list gp${X}p p 3 2 GATEP$X NOR$X VREG] \
        [list nand${X}na n 4 1 NAND$X $other NANDM$X] [list nand${X}pa p 4 1 NAND$X $other VREG] \
        [list nand${X}nb n 4 1 NANDM$X GATEP$X VSS] [list nand${X}pb p 4 1 NAND$X GATEP$X VREG] \
        [list gn${X}n n 2 1 GATEN$X NAND$X VSS] [list gn${X}p p 4 1 GATEN$X NAND$X VREG] \
        [list mn$X n 4 4 P$X GATEN$X VSS] [list mp$X p 5 8 P$X GATEP$X VREG]]
}

# middle (VDD n-well) from the axis outwards, keeping x = -1, 0, 1 free for the VSS, VDD and VREG ties
lassign [pack $middleleft 1.5 -1 $nrail $prail] nleft pleft cleft
lassign [pack $middleright 1.5 1 $nrail $prail] nright pright cright
set outer [expr {max($pleft, $pright, $cleft, $cright) + 2.2}]
lassign [pack [plateside A PHASE RUNB PHASEB] [expr {$outer + 0.6}] -1 $nrail $prail] nside pside cside
pack [plateside B PHASEB RUN PHASE] [expr {$outer + 0.6}] 1 $nrail $prail

# wells and body rails
set ptop [expr {$prail + 0.475}]
set pbottom [expr {$prail - 7.5}]
rect nwell [expr {-$pleft}] $pbottom $pright $ptop
foreach sign {-1 1} {
    rect nwell [expr {$sign * ($outer + 1.4)}] $pbottom [expr {$sign * $pside}] $ptop
    hwire metal1 $prail [expr {$sign * ($outer + 0.2)}] [expr {$sign * ($pside - 1.0)}] 0.3
    via1 [expr {$sign * ($outer + 0.2)}] $prail
}
hwire metal1 $prail [expr {-$pleft + 1.0}] [expr {$pright - 1.0}] 0.3
hwire metal1 $nrail [expr {-$nside + 1.0}] [expr {$nside - 1.0}] 0.3
set dnwtop [expr {$nrail + 8.36}]
set dnwbottom [expr {$nrail - 2.43}]
set dnwx [expr {$nside + 2.1}]
dnwblock [expr {-$dnwx}] $dnwbottom $dnwx $dnwtop [list [expr {1.5 - $dnwx}] [expr {$dnwbottom + 1.5}] [expr {$dnwx - 1.5}] [expr {$dnwtop - 1.5}]]

# channel tracks, top down; the two plate lines share one level
set platex [expr {$capx + 28.46}]
set y -36.7
foreach net {VDD VREG PG CLK CLKB CLKD OV OVB EN RUNB RUN PHASE PHASEB GATEM1 GATEM2
             NOR NORM GATEP GATEN NAND NANDM PLATE VSS} {
    switch $net {
        VDD {track VDD $y [list [list 0 [expr {$dnwtop - 0.75}]]]}
        VREG {track VREG $y [list [list 1.0 $y] [list [expr {-$outer - 0.2}] $prail] [list [expr {$outer + 0.2}] $prail]]}
        VSS {track VSS $y [list [list -1.0 $nrail]]}
        PLATE {
            track PA $y [list [list [expr {-$cside - 0.6}] $y]]
            track PB $y [list [list [expr {$cside + 0.6}] $y]]
        }
        NOR - NORM - GATEP - GATEN - NAND - NANDM {
            track ${net}A $y
            track ${net}B $y
        }
        default {track $net $y}
    }
    set y [expr {$y - 0.6}]
}
via1 -1.0 [expr {$dnwtop + 1.9}]
via1 0 [expr {$dnwtop - 0.75}]
via1 -1.0 $nrail

# supply up the axis to the first stage, with the VDD n-well rail on the way
set stagein [expr {[lindex $stagey 0] - 11.25 + 10.9}]
vwire metal2 0 [expr {$dnwtop - 0.75}] $stagein 0.3
via1 0 $prail

# substrate guard rings of the stages tied to VSS beside the axis
set ringbottom [expr {[lindex $stagey 0] - 11.25 - 1.9}]
vwire metal2 -1.0 $nrail $ringbottom 0.3
via1 -1.0 $ringbottom
for {set k 0} {$k < 2} {incr k} {
    set y1 [expr {[lindex $stagey $k] - 11.25 + 22.5 + 1.9}]
    set y2 [expr {[lindex $stagey [expr {$k + 1}]] - 11.25 - 1.9}]
    vwire metal2 -1.0 $y1 $y2 0.3
    via1 -1.0 $y1
    via1 -1.0 $y2
}

# plate lines up both sides, touching the metal3 bottom plate of every capacitor
set platetop [expr {[lindex $stagey 2] + 26.0}]
foreach sign {-1 1} net {PA PB} {
    lassign $ends($net) left right yplate
    set x [expr {$sign * $platex}]
    set xend [expr {$sign * ($cside + 0.6)}]
    via2 $xend $yplate
    hwire metal3 $yplate $xend $x 0.5
    rect metal3 [expr {$x - 1.0}] [expr {$yplate - 0.2}] [expr {$x + 1.0}] $platetop
}

# VREG DECOUPLING
# 24 units of 25 um under the driver: metal3 bottom plates on VSS, metal4 top plates on VREG.
set decapy -121.4
capacitor decap 0 $decapy 0 6 4
set bar [expr {$decapy + 52.6 + 1.8}]
foreach stub [stubs 0 6] {
    lassign $stub s1 s2
    rect metal4 $s1 [expr {$decapy + 52.6}] $s2 [expr {$bar + 0.3}]
}
lassign [lindex [stubs 0 6] 0] barleft
lassign [lindex [stubs 0 6] end] - barright
hwire metal4 $bar $barleft $barright 0.6
lassign $ends(VREG) - - yreg
via2 1.0 $yreg
rect metal3 0.8 $bar 1.2 $yreg
via3 1.0 $bar
rect metal3 -41.0 [expr {$decapy + 52.0}] -39.0 [expr {$dnwbottom - 1.9 + 0.2}]
via2 -40.0 [expr {$dnwbottom - 1.9}]
via1 -40.0 [expr {$dnwbottom - 1.9}]

# PORTS
# Labels on the tracks' left ends and on the output line, in the schematic's port order.
set index 1
foreach net {VDD VSS CLK EN OV PG VREG VOUT} {
    if {$net eq "VOUT"} {
        set x 0
        set y [expr {$top + 15.5}]
        set layer metal2
    } else {
        lassign $ends($net) left - y
        set x [expr {$left + 0.16}]
        set layer metal1
    }
    box [um [expr {$x - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$y + 0.1}]]
    label $net c $layer
    port make $index
    incr index
}

# OUTPUT
select top cell
file mkdir build/layout
gds write build/layout/pump_core.gds
quit -noprompt
