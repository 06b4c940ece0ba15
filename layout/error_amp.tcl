source layout/draw.tcl
load error_amp -silent
drc off

# RESIZED GROUPS
# Unit width, unit length and unit count; rows, channels and columns follow a change here.
set boostpair   {1 8 4}     ;# XMAS, XMAF
set boostsink   {1.25 17.5 4}   ;# XMTHU, XMTHD
set boostdiode  {1 2 1}     ;# XMDU, XMDD
set boostmirror {2 2 1}     ;# XMUZ, XMDM
set pullup      {6 4 1}     ;# XM7
set presetload  {6 4 1}     ;# XMG6P

# matched pairs
set inputpair   {1 20 2}    ;# XM1, XM2
set comparepair {2 1 2}     ;# XMC1, XMC2

# ROWS
# Band A hangs below the middle of the block and band B stands above it, so every NMOS of both sits in
# one deep n-well there. Band A's rows from its channel outwards are pa and po (PMOS) and ra (passives),
# with na and no (NMOS) on the other side; band B has nb, pb and rb.
array set rowtype {po p pa p na n no n nb n pb p}
array set rowside {po 1 pa 1 na -1 no -1 nb 1 pb -1}
array set toward {ra 1 rb -1}

# DEVICE LISTS
# A MOS is {row name w l nf drain gate source ?dir?}, where dir -1 mirrors its columns; a passive is
# {row name res l nx end end} or {row name cap w l nx top bottom}. {well row net} starts an n-well of
# its own, {tie row net} joins that well's rail to its track, {global net} carries a net from channel A
# to channel B, and {port net} leaves channel B through the top edge.
# Every MOS is one finger as the schematic writes it: the kit's models are binned by width, and XMB2
# drawn as two 4 um fingers set the bias 25% low.
set dummy 0

proc copies {row name spec d g s} {
    lassign $spec w l count
    set result {}
    for {set i 1} {$i <= $count} {incr i} {
        lappend result [list $row [expr {$count > 1 ? "${name}_$i" : $name}] $w $l 1 $d $g $s]
    }
    return $result
}

# A B B A in the left half, mirrored in the right, between dummies whose terminals all sit on the well.
proc centroid {row spec well a b} {
    global dummy
    lassign $spec w l count
    if {$count % 2} {error "a common-centroid pair needs an even unit count, not $count"}
    set result [list [list $row dummy[incr dummy] $w $l 1 $well $well $well]]
    array set index {a 0 b 0}
    for {set i 0} {$i < 2 * $count} {incr i} {
        set k [expr {$i < $count ? $i : 2 * $count - 1 - $i}]
        set which [expr {$k % 4 == 0 || $k % 4 == 3 ? "a" : "b"}]
        lassign [set $which] name d g s
        lappend result [list $row ${name}_[incr index($which)] $w $l 1 $d $g $s [expr {$i < $count ? 1 : -1}]]
    }
    lappend result [list $row dummy[incr dummy] $w $l 1 $well $well $well]
    return $result
}

# BAND A
# Output stage, compensation and preset on the left, over the Miller capacitor and the nulling resistor;
# boost, input stage and comparator to the right, where FB, VREF and OVTAP arrive. The snake lengths give
# the schematic's resistance as Magic extracts it, bends included.
set bandA [concat {{global VDD} {global VSS}} \
    {{ra XCC cap 30 15.92 2 CZ PGI} {ra XRZ res 13.55 16 V1 CZ} {ra XRCL res 13.02 6 VCLR VSS}} \
    [copies pa XM7 $pullup PGI VBP VDD] \
    {{na XM6 4 2 1 PGI V1 S6} {na XM6L 8 2 1 S6 NB VSS}
     {pa XMHOLD 2 0.5 1 PG PRESETB VDD} {na XMRELN 2 0.5 1 PG PRESETB PGI} {pa XMRELP 4 0.5 1 PG PRESET PGI}
     {na XMCL 2 1 1 VDD VCLG PGI} {pa XMCP 2 4 1 VCLG VBP VDD} {global VBP}
     {na XMCR 2 1 1 VCLG VCLG VCLS} {na XMCD 2 1 1 VCLS VCLS VCLR}
     {pa XMPGP 2 0.5 1 PGI PRESETB PRE} {na XMPGN 1 0.5 1 PGI PRESET PRE} {pa XMREP 10 0.5 1 PRE PRE VDD}
     {na XMREPEN 1 0.5 1 PRE PRESET PREN} {na XMREPI 8 4 1 PREN NB VSS} {global PRESET} {global PRESETB}
     {pa XMG6EN 1 0.5 1 PG6 TMR VDD} {global TMR}} \
    [copies pa XMG6P $presetload VG6 VBP PG6] \
    {{na XMG6 4 2 1 VG6 VG6 SG6} {na XMG6L 8 2 1 SG6 NB VSS} {na XMV1 0.42 0.5 1 V1 PRESET VG6}
     {na XMCZ 0.42 0.5 1 CZ PRESET VG6} {global NB} {pa XMDZ 4 2 1 V1 DNM VDD} {pa XMDD2 4 2 1 DNM DNM VDD}} \
    [copies na XMUZ $boostmirror V1 UPX VSS] [copies na XMDM $boostmirror DNM DNX VSS] \
    [copies na XMDU $boostdiode UPX UPX VSS] [copies na XMDD $boostdiode DNX DNX VSS] \
    {{ra XRSS res 14.28 12 SSR SS} {ra XCSS cap 30 15.93 2 SS VSS}
     {po XMT 3 20 1 TAIL VBP VDD} {well po TAIL} {tie po TAIL}} \
    [centroid po $inputpair TAIL {XM1 D1 SS TAIL} {XM2 V1 FB TAIL}] \
    {{tie po TAIL}
     {no dummy_m1 1 20 1 VSS VSS VSS} {no XM3A 1 20 1 M3S D1 VSS} {no XM4A 1 20 1 M4S D1 VSS}
     {no XM4B 1 20 1 V1 D1 M4S -1} {no XM3B 1 20 1 D1 D1 M3S -1} {no dummy_m2 1 20 1 VSS VSS VSS}
     {pa XMAT1 2 4 1 ATAIL VBP ATMID1} {pa XMAT2 2 4 1 ATAIL VBP ATMID1} {pa XMAT3 2 4 1 ATAIL VBP ATMID1} {pa XMAT4 2 4 1 ATMID1 VBP ATMID2} {pa XMAT5 2 4 1 ATMID1 VBP ATMID2} {pa XMAT6 2 4 1 ATMID1 VBP ATMID2} {pa XMAT7 2 4 1 ATMID2 VBP VDD} {pa XMAT8 2 4 1 ATMID2 VBP VDD} {pa XMAT9 2 4 1 ATMID2 VBP VDD} {well pa ATAIL} {tie pa ATAIL}} \
    [centroid pa $boostpair ATAIL {XMAS UPX SS ATAIL} {XMAF DNX FB ATAIL}] \
    {{tie pa ATAIL} {well pa VDD} {tie pa VDD}} \
    [centroid na $boostsink VSS {XMTHU UPX NB VSS} {XMTHD DNX NB VSS}] \
    {{pa XMCT 4 4 1 CS VBP VDD} {well pa CS} {tie pa CS}} \
    [centroid pa $comparepair CS {XMC1 CD1 VREF CS} {XMC2 CO1 OVTAP CS}] \
    {{tie pa CS} {well pa VDD} {tie pa VDD}
     {na XMC3 0.5 1 1 CD1 CD1 VSS} {na XMC4 0.5 1 1 CO1 CD1 VSS} {na XMC6 1 1 1 CO2 CO1 VSS}
     {pa XMC7 4 4 1 CO2 VBP VDD} {global CO2}
     {na XMSSFB 0.42 0.5 1 SS PRESET FB} {na XMSSREF 0.42 0.5 1 VREF PRESETB SSR}}]

# BAND B
# Enable, clock watch, hold, preset timer and OV logic on the left, under CLK and EN; bias and start-up
# to the right.
set bandB {
    {nb XENINVN 0.42 0.5 1 ENB EN VSS} {pb XENINVP 0.84 0.5 1 ENB EN VDD} {port EN}
    {pb XMOFFP 0.42 0.5 1 VBP EN VDD} {nb XMOFFN 0.42 0.5 1 NB ENB VSS}
    {nb XCLKINVN 0.42 0.5 1 CLKB CLK VSS} {pb XCLKINVP 0.84 0.5 1 CLKB CLK VDD} {port CLK}
    {nb XMRESETA 0.42 0.5 1 IDLEA CLK VSS} {nb XMRESETB 0.42 0.5 1 IDLEB CLKB VSS}
    {pb XMWATCHA 0.42 4 1 IDLEA VBP VDD} {pb XMWATCHB 0.42 4 1 IDLEB VBP VDD}
    {rb XCIDLEA cap 10 10 1 IDLEA VSS} {rb XCIDLEB cap 10 10 1 IDLEB VSS}
    {nb XCLKOKNA 0.42 0.5 1 CLKOK IDLEA VSS} {nb XCLKOKNB 0.42 0.5 1 CLKOK IDLEB VSS}
    {pb XCLKOKPA 1 0.5 1 CLKOKM IDLEA VDD} {pb XCLKOKPB 1 0.5 1 CLKOK IDLEB CLKOKM}
    {nb XHOLDNA 0.42 2 1 HOLD BIASOK HOLDM1} {nb XHOLDNB 0.42 2 1 HOLDM1 CLKOK HOLDM2} {nb XHOLDNC 0.42 2 1 HOLDM2 EN VSS}
    {pb XHOLDPA 0.42 2 1 HOLD BIASOK VDD} {pb XHOLDPB 0.42 2 1 HOLD CLKOK VDD} {pb XHOLDPC 0.42 2 1 HOLD EN VDD}
    {pb XMTMR 0.42 4 1 TMR VBP VDD} {nb XMTRST 0.42 0.5 1 TMR HOLD VSS} {rb XCTMR cap 18 18 1 TMR VSS}
    {nb XPREINVN 0.42 2 1 PRESETS TMR VSS} {pb XPREINVP 0.42 2 1 PRESETS TMR VDD}
    {nb XPREBN 0.42 0.5 1 PRESETB PRESETS VSS} {pb XPREBP 0.84 0.5 1 PRESETB PRESETS VDD}
    {nb XPREBUFN 0.42 0.5 1 PRESET PRESETB VSS} {pb XPREBUFP 0.84 0.5 1 PRESET PRESETB VDD}
    {nb XOVNORNA 0.42 0.5 1 OVB CO2 VSS} {nb XOVNORNB 0.42 0.5 1 OVB HOLD VSS} {nb XOVNORNC 0.42 0.5 1 OVB PRESET VSS}
    {pb XOVNORPA 1 0.5 1 OVM1 CO2 VDD} {pb XOVNORPB 1 0.5 1 OVM2 HOLD OVM1} {pb XOVNORPC 1 0.5 1 OVB PRESET OVM2}
    {nb XOVINVN 1 0.5 1 OV OVB VSS} {pb XOVINVP 2 0.5 1 OV OVB VDD} {port OV}
    {pb XMB4 2 4 1 VBP VBP VDD} {pb XMB31 2 4 1 NB VBP B3MID1} {pb XMB32 2 4 1 NB VBP B3MID1} {pb XMB33 2 4 1 NB VBP B3MID1} {pb XMB34 2 4 1 B3MID1 VBP B3MID2} {pb XMB35 2 4 1 B3MID1 VBP B3MID2} {pb XMB36 2 4 1 B3MID1 VBP B3MID2} {pb XMB37 2 4 1 B3MID2 VBP VDD} {pb XMB38 2 4 1 B3MID2 VBP VDD} {pb XMB39 2 4 1 B3MID2 VBP VDD}
    {nb XMB11 2 4 1 NB NB B1MID1} {nb XMB12 2 4 1 NB NB B1MID1} {nb XMB13 2 4 1 NB NB B1MID1} {nb XMB14 2 4 1 B1MID1 NB B1MID2} {nb XMB15 2 4 1 B1MID1 NB B1MID2} {nb XMB16 2 4 1 B1MID1 NB B1MID2} {nb XMB17 2 4 1 B1MID2 NB VSS} {nb XMB18 2 4 1 B1MID2 NB VSS} {nb XMB19 2 4 1 B1MID2 NB VSS} {nb XMB2 8 4 1 VBP NB RB}
    {rb XRB res 5.34 2 RB VSS}
    {pb XMSU1 0.42 20 1 KICK1 ENB VDD} {pb XMSU2 0.42 20 1 KICK2 ENB KICK1} {pb XMSU3 0.42 20 1 KICK ENB KICK2}
    {nb XMSD 8 4 1 KICK NB VSS} {nb XMSOFF 0.42 0.5 1 KICK ENB VSS} {nb XMST 0.42 2 1 VBP KICK VSS}
    {pb XMOK 2 4 1 BIASOK VBP VDD} {rb XROK res 13.91 48 BIASOK VSS}
}

# PACKING
# Every pin and column of a band keeps an x of its own, at least 0.6 um from any other, so that metal2
# from any row reaches its track in the channel without meeting another net. A proc named after one of
# Magic's commands (units, snap, tag) would replace it and leave every generated cell empty.
proc clear {xs taken} {
    foreach x $xs {
        foreach t $taken {
            if {abs($x - $t) < 0.6} {return 0}
        }
    }
    return 1
}

proc ongrid {x} {return [expr {round($x * 100) / 100.0}]}

# pins {net x kind} of an item centred on x; kind tells piny where the pin lies
proc pins {item x} {
    switch [lindex $item 2] {
        res {
            lassign $item - - - l nx a b
            set half [expr {($nx - 1) * 0.415}]
            return [list [list $a [expr {$x - $half}] head] [list $b [expr {$x + $half}] head] \
                         [list VSS [expr {$x - $half - 0.8}] head]]
        }
        cap {
            lassign $item - - - w l nx top bottom
            set pitch [expr {$w + 3.06}]
            return [list [list $top [expr {$x - ($nx - 1) * $pitch / 2.0 - 0.73}] bar] \
                         [list $bottom [expr {$x + $nx * $pitch / 2.0}] tab]]
        }
    }
    lassign $item row name w l nf d g s dir
    if {$dir eq ""} {set dir 1}
    set pitch [expr {$l + 0.29}]
    set result {}
    for {set i 0} {$i <= $nf} {incr i} {
        lappend result [list [expr {$i % 2 ? $d : $s}] [expr {$x + $dir * ($i - $nf / 2.0) * $pitch}] sd]
    }
    lappend result [list $g [expr {$x - $dir * ($nf - 1) * $pitch / 2.0}] gate]
    return $result
}

# half-width of an item in its row
proc body {item} {
    global rowtype
    switch [lindex $item 2] {
        res {return [expr {([lindex $item 4] - 1) * 0.415 + 1.3}]}
        cap {return [expr {[lindex $item 5] * ([lindex $item 3] + 3.06) / 2.0 + 1.6}]}
    }
    lassign $item row name w l nf
    return [expr {$nf * ($l + 0.29) / 2.0 + ($rowtype($row) eq "n" ? 1.0 : 1.145)}]
}

proc pinxs {item x} {
    set xs {}
    foreach pin [pins $item $x] {lappend xs [lindex $pin 1]}
    return $xs
}

# Stretches a PMOS row's last well segment over x +- half.
proc widen {row x half} {
    global segments
    lassign [lindex $segments($row) end] net left right
    if {$left == $right} {set left [expr {$x - $half}]}
    set segments($row) [lreplace $segments($row) end end \
        [list $net [expr {min($left, $x - $half)}] [expr {max($right, $x + $half)}]]]
}

# Places a band's items in list order, each row from its own left end. A new n-well starts 2.2 um
# after the last, beyond the 2.0 um between wells of the thick-oxide devices.
proc pack {band items} {
    global placed columns taken segments rowtype
    foreach row {po pa na no ra nb pb rb} {set rowend($row) 0}
    set placed($band) {}
    set columns($band) {}
    foreach item $items {
        lassign $item kind
        switch $kind {
            well {
                lassign $item - row net
                set rowend($row) [expr {$rowend($row) + 2.2}]
                lappend segments($row) [list $net $rowend($row) $rowend($row)]
            }
            tie - global - port {
                set net [lindex $item end]
                if {$kind eq "tie"} {
                    set row [lindex $item 1]
                    set x [expr {$rowend($row) + 0.5}]
                } elseif {$band eq "A"} {
                    set x [expr {min($rowend(pa), $rowend(na)) + 0.5}]
                } else {
                    set x [expr {min($rowend(nb), $rowend(pb)) + 0.5}]
                }
                while {![clear [list $x] $taken($band)]} {set x [expr {$x + 0.01}]}
                set x [ongrid $x]
                lappend taken($band) $x
                lappend columns($band) [list $kind $net $x [lindex $item 1]]
                if {$kind eq "global"} {lappend taken(B) $x}
                if {$kind eq "tie"} {
                    set rowend($row) [expr {$x + 0.3}]
                    widen $row $x 0.5
                }
                if {$kind eq "global" && $net eq "VDD"} {
                    foreach row {po pa pb} {widen $row $x 0.5}
                }
            }
            default {
                set half [body $item]
                set x [expr {$rowend($kind) + 0.8 + $half}]
                while {![clear [pinxs $item $x] $taken($band)]} {set x [expr {$x + 0.01}]}
                set x [ongrid $x]
                lappend taken($band) {*}[pinxs $item $x]
                lappend placed($band) [list $item $x]
                set rowend($kind) [expr {$x + $half}]
                if {[info exists rowtype($kind)] && $rowtype($kind) eq "p"} {widen $kind $x $half}
            }
        }
    }
}

foreach row {po pa pb} {set segments($row) [list [list VDD 1e9 -1e9]]}
set taken(A) {}
set taken(B) {}
pack A $bandA
pack B $bandB

# CHANNELS
# Each net of a band has one metal1 track in its channel; nets whose spans do not meet share a level.
# Channel A keeps its lowest levels for VSS, FB, VSS, VREF and VSS, so both inputs run between VSS lines
# to the right edge.
proc span {xs} {return [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]}

proc fits {spans left right} {
    foreach s $spans {
        lassign $s a b
        if {$left < $b + 0.8 && $right > $a - 0.8} {return 0}
    }
    return 1
}

proc assign {nets fixed} {
    set levels {}
    set result [dict create]
    foreach key $fixed {
        lappend levels [list [span [dict get $nets $key]]]
        dict set result $key [expr {[llength $levels] - 1}]
    }
    set order {}
    dict for {key xs} $nets {
        if {![dict exists $result $key]} {lappend order [concat $key [span $xs]]}
    }
    foreach entry [lsort -real -index 1 $order] {
        lassign $entry key left right
        set level 0
        while {$level < [llength $levels] && ![fits [lindex $levels $level] $left $right]} {incr level}
        if {$level == [llength $levels]} {lappend levels {}}
        lset levels $level [concat [lindex $levels $level] [list [list $left $right]]]
        dict set result $key $level
    }
    return $result
}

# extent, with the ports on its edges
set left 1e9
set right -1e9
foreach band {A B} {
    foreach entry $placed($band) {
        lassign $entry item x
        set half [body $item]
        set left [expr {min($left, $x - $half)}]
        set right [expr {max($right, $x + $half)}]
    }
}
set left [ongrid [expr {$left - 1.0}]]
set right [ongrid [expr {$right + 1.0}]]
set join [expr {$right - 1.0}]

set nets(A) [dict create]
set nets(B) [dict create]
foreach band {A B} {
    foreach entry $placed($band) {
        lassign $entry item x
        foreach pin [pins $item $x] {dict lappend nets($band) {*}[lrange $pin 0 1]}
    }
    foreach column $columns($band) {
        lassign $column kind net x
        dict lappend nets($band) $net $x
        if {$kind eq "global"} {dict lappend nets(B) $net $x}
    }
}
dict lappend nets(A) PG $left
foreach net {FB VREF OVTAP} {dict lappend nets(A) $net $right}
set inputs [concat [dict get $nets(A) FB] [dict get $nets(A) VREF]]
set shield [list [expr {[tcl::mathfunc::min {*}$inputs] - 1.0}] $right]
dict set nets(A) VSS:1 $shield
dict set nets(A) VSS:2 $shield
foreach net {VSS VSS:1 VSS:2} {dict lappend nets(A) $net $join}
set level(A) [assign $nets(A) {VSS FB VSS:1 VREF VSS:2}]
set level(B) [assign $nets(B) {}]

proc levels {band} {
    global level
    return [expr {[tcl::mathfunc::max {*}[dict values $level($band)]] + 1}]
}

proc tracky {band key} {
    global level bottom
    return [expr {$bottom($band) + 0.6 * [dict get $level($band) $key]}]
}

# HEIGHTS
# NMOS rails 1 um apart in the middle; each deep n-well edge keeps its rings, each channel clears the
# rings, and each PMOS row lies 4.5 um from the deep n-well and 2.2 um from the other PMOS row.
foreach row [array names rowtype] {set wmax($row) 0}
foreach band {A B} {
    foreach entry $placed($band) {
        lassign [lindex $entry 0] row name w
        if {[info exists rowtype($row)]} {set wmax($row) [expr {max($wmax($row), $w)}]}
    }
}
set rail(no) -0.5
set rail(na) [expr {$rail(no) - $wmax(no) - 2.93}]
set dnwbottom [expr {$rail(na) - $wmax(na) - 4.36}]
set bottom(A) [expr {$dnwbottom - 2.5 - 0.6 * ([levels A] - 1)}]
set rail(pa) [expr {min($bottom(A) - $wmax(pa) - 2.0, $dnwbottom - 7.0 - $wmax(pa))}]
set rail(po) [expr {$rail(pa) - 5.175 - $wmax(po)}]
set edge(ra) [expr {$rail(po) - 2.475}]
set rail(nb) 0.5
set dnwtop [expr {$rail(nb) + $wmax(nb) + 4.36}]
set bottom(B) [expr {$dnwtop + 2.5}]
set top(B) [expr {$bottom(B) + 0.6 * ([levels B] - 1)}]
set rail(pb) [expr {max($top(B) + $wmax(pb) + 2.0, $dnwtop + 7.0 + $wmax(pb))}]
set edge(rb) [expr {$rail(pb) + 2.475}]

proc piny {row w kind} {
    global rail rowside rowtype edge toward
    switch $kind {
        head {return [expr {$edge($row) - $toward($row) * 1.955}]}
        bar {return [expr {$edge($row) - $toward($row) * 0.4}]}
        tab {return [expr {$edge($row) - $toward($row) * 2.5}]}
    }
    if {$rowtype($row) eq "n"} {lassign {0.965 0.16} guard offset} else {lassign {1.015 0.205} guard offset}
    if {$kind eq "sd"} {return [expr {$rail($row) + $rowside($row) * ($w + $guard - 0.2)}]}
    return [expr {$rail($row) + $rowside($row) * ($w + $guard + $offset + 0.26)}]
}

# DEVICES
# The guard ring's rail side carries metal1; source, drain and gate leave towards the channel.
proc fet {item x} {
    global rail rowside rowtype
    lassign $item row name w l nf d g s dir
    if {$dir eq ""} {set dir 1}
    set side $rowside($row)
    set pitch [expr {$l + 0.29}]
    if {$rowtype($row) eq "n"} {
        lassign {0.965 0.16 sky130_fd_pr__nfet_g5v0d10v5} guard offset generator
    } else {
        lassign {1.015 0.205 sky130_fd_pr__pfet_g5v0d10v5} guard offset generator
    }
    set y [expr {$rail($row) + $side * ($w / 2.0 + $guard)}]
    set via [expr {$side > 0 ? "viagb" : "viagt"}]
    place $generator $name $x $y 0 w $w l $l nf $nf guard 1 topc 1 botc 1 $via 100

    set ystrip [expr {$y + $side * ($w / 2.0 - 0.2)}]
    for {set i 0} {$i <= $nf} {incr i} {
        via1 [expr {$x + $dir * ($i - $nf / 2.0) * $pitch}] $ystrip
    }

    # gate contacts joined on metal1
    lassign [gatestrap $x $y $w $nf $pitch $side $dir $offset] xg yg
}

# Snake with both heads towards the channel; the heads and a tie on the guard ring end on metal2.
proc resistor {item x} {
    global edge toward
    lassign $item row name - l nx
    set sign $toward($row)
    set yc [expr {$edge($row) - $sign * ($l / 2.0 + 2.215)}]
    put sky130_fd_pr__res_xhigh_po_0p35 $name $x $yc [expr {$sign > 0 ? "v" : "0"}] \
        l $l nx $nx snake 1 guard 1 hv_guard 1
    set half [expr {($nx - 1) * 0.415}]
    set yh [expr {$yc + $sign * ($l / 2.0 + 0.26)}]
    foreach xh [list [expr {$x - $half}] [expr {$x + $half}] [expr {$x - $half - 0.8}]] {
        rect viali [expr {$xh - 0.085}] [expr {$yh - 0.085}] [expr {$xh + 0.085}] [expr {$yh + 0.085}]
        rect metal1 [expr {$xh - 0.16}] [expr {$yh - 0.3}] [expr {$xh + 0.16}] [expr {$yh + 0.3}]
        via1 $xh $yh
    }
}

# MIM units side by side on one metal3 bottom plate, which leaves on a tab. The top plates join on a
# metal4 bar 2 um beyond the capacitor, since its via stack keeps 1.34 um from the MIM layer.
proc capacitor {item x} {
    global edge toward
    lassign $item row name - w l nx
    set sign $toward($row)
    set yc [expr {$edge($row) - $sign * ($l / 2.0 + 2.4)}]
    put sky130_fd_pr__cap_mim_m3_1 $name $x $yc 0 w $w l $l nx $nx ny 1
    set pitch [expr {$w + 3.06}]
    set halfx [expr {$nx * $pitch / 2.0 - 0.6}]
    set halfy [expr {$l / 2.0 + 0.2}]
    rect metal3 [expr {$x - $halfx}] [expr {$yc - $halfy}] [expr {$x + $halfx}] [expr {$yc + $halfy}]

    set bar [expr {$yc + $sign * ($l / 2.0 + 2.0)}]
    set first [expr {$x - ($nx - 1) * $pitch / 2.0 - 0.73}]
    for {set j 0} {$j < $nx} {incr j} {
        set xc [expr {$first + $j * $pitch}]
        rect metal4 [expr {$xc - 0.3}] [expr {$yc + $sign * ($l / 2.0 - 0.6)}] [expr {$xc + 0.3}] [expr {$bar + $sign * 0.3}]
    }
    hwire metal4 $bar [expr {$first - 0.3}] [expr {$first + ($nx - 1) * $pitch + 0.3}] 0.6
    via3 $first $bar
    via2 $first $bar

    set xt [expr {$x + $halfx}]
    rect metal3 $xt [expr {$yc + $sign * ($halfy - 0.6)}] [expr {$xt + 1.0}] [expr {$yc + $sign * $halfy}]
    via2 [expr {$xt + 0.6}] [expr {$yc + $sign * ($halfy - 0.3)}]
}

foreach band {A B} {
    foreach entry $placed($band) {
        lassign $entry item x
        switch [lindex $item 2] {
            res {resistor $item $x}
            cap {capacitor $item $x}
            default {fet $item $x}
        }
    }
}

# TRACKS
foreach band {A B} {
    dict for {key xs} $nets($band) {
        lassign [span $xs] x1 x2
        hwire metal1 [tracky $band $key] [expr {$x1 - 0.16}] [expr {$x2 + 0.16}] 0.32
    }
    foreach entry $placed($band) {
        lassign $entry item x
        set previous {}
        foreach pin [lsort -real -index 1 [pins $item $x]] {
            lassign $pin net xp kind
            set y [tracky $band $net]
            vwire metal2 $xp [piny [lindex $item 0] [lindex $item 2] $kind] $y 0.2
            via1 $xp $y

            # a diode's gate and drain land 0.4 um apart on one track: one metal2 pad over both
            lassign $previous net0 x0
            if {$net0 eq $net && $xp - $x0 < 0.6} {
                rect metal2 [expr {$x0 - 0.13}] [expr {$y - 0.16}] [expr {$xp + 0.13}] [expr {$y + 0.16}]
            }
            set previous $pin
        }
    }
}

# COLUMNS
# Ties from a PMOS rail to its well's track, nets from channel A to channel B, and ports out through
# the top edge. The VDD column also feeds the PMOS rails and the deep n-well's ring; the VSS column
# the NMOS rails and the substrate ring.
set topedge $edge(rb)
foreach entry $placed(B) {
    lassign $entry item x
    if {[lindex $item 0] eq "rb"} {
        set height [expr {[lindex $item 2] eq "res" ? [lindex $item 3] + 4.43 : [lindex $item 4] + 2.6}]
        set topedge [expr {max($topedge, $edge(rb) + $height)}]
    }
}
set topedge [expr {$topedge + 1.0}]

foreach band {A B} {
    foreach column $columns($band) {
        lassign $column kind net x row
        switch $kind {
            tie {set ends [list $rail($row) [tracky $band $net]]}
            port {set ends [list [tracky B $net] $topedge]}
            global {
                switch $net {
                    VDD {set ends [list $rail(po) $rail(pa) [tracky A VDD] [expr {$dnwbottom + 0.75}] \
                                        [expr {$dnwtop - 0.75}] [tracky B VDD] $rail(pb)]}
                    VSS {set ends [list [tracky A VSS] [expr {$dnwbottom - 1.9}] $rail(na) $rail(no) $rail(nb) \
                                        [expr {$dnwtop + 1.9}] [tracky B VSS]]}
                    default {set ends [list [tracky A $net] [tracky B $net]]}
                }
            }
        }
        vwire metal2 $x [tcl::mathfunc::min {*}$ends] [tcl::mathfunc::max {*}$ends] 0.2
        foreach y $ends {
            if {$y != $topedge} {via1 $x $y}
        }
    }
}

# shields joined to VSS beside the right edge
vwire metal2 $join [tracky A VSS] [tracky A VSS:2] 0.2
foreach key {VSS VSS:1 VSS:2} {via1 $join [tracky A $key]}

# RAILS AND WELLS
# NMOS rails are VSS; each PMOS well segment has a rail and an n-well of its own.
foreach row {no na nb} {set reach($row) {}}
foreach band {A B} {
    foreach entry $placed($band) {
        lassign $entry item x
        set row [lindex $item 0]
        if {[info exists reach($row)]} {
            set half [body $item]
            lappend reach($row) [expr {$x - $half}] [expr {$x + $half}]
        }
    }
}
set globals {}
foreach column $columns(A) {
    lassign $column kind net x
    if {$kind ne "global"} continue
    lappend globals $x
    if {$net eq "VSS"} {
        foreach row {no na nb} {lappend reach($row) $x}
    }
}
foreach row {no na nb} {
    lassign [span $reach($row)] x1 x2
    hwire metal1 $rail($row) $x1 $x2 0.3
}

foreach row {po pa pb} {
    set side $rowside($row)
    foreach segment $segments($row) {
        lassign $segment net x1 x2
        if {$x1 > $x2} continue
        hwire metal1 $rail($row) $x1 $x2 0.3
        rect nwell $x1 [expr {$rail($row) - $side * 0.475}] $x2 [expr {$rail($row) + $side * ($wmax($row) + 2.5)}]
    }
}

# DEEP N-WELL
# One deep n-well under every NMOS, wide enough for the columns to reach its rings.
lassign [span [concat $reach(no) $reach(na) $reach(nb)]] x1 x2
set x1 [expr {min($x1 - 2.18, [tcl::mathfunc::min {*}$globals] - 3.0)}]
set x2 [expr {max($x2 + 2.18, [tcl::mathfunc::max {*}$globals] + 3.0)}]
dnwblock $x1 $dnwbottom $x2 $dnwtop [list [expr {$x1 + 1.5}] [expr {$dnwbottom + 1.5}] [expr {$x2 - 1.5}] [expr {$dnwtop - 1.5}]]

# LABELS
# Ports in the schematic's order, then the inner nets that benches, states and posts probe.
proc labelat {net layer x y} {
    box [um [expr {$x - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$y + 0.1}]]
    label $net c $layer
}

proc trackend {net} {
    global nets
    foreach band {A B} {
        if {[dict exists $nets($band) $net]} {
            return [list [lindex [span [dict get $nets($band) $net]] 0] [tracky $band $net]]
        }
    }
    error "no track for $net"
}

set index 1
foreach net {VDD VSS EN CLK VREF FB OVTAP PG OV} {
    switch $net {
        VDD {labelat VDD metal1 [expr {[lindex $segments(pb) 0 1] + 0.2}] $rail(pb)}
        EN - CLK - OV {
            foreach column $columns(B) {
                lassign $column kind name x
                if {$kind eq "port" && $name eq $net} {labelat $net metal2 $x [expr {$topedge - 0.1}]}
            }
        }
        VREF - FB - OVTAP {labelat $net metal1 $right [tracky A $net]}
        default {labelat $net metal1 {*}[trackend $net]}
    }
    port make $index
    incr index
}
foreach net {V1 CZ SS HOLD PRESET BIASOK NB VBP IDLEA IDLEB TAIL UPX DNX DNM VCLS} {
    labelat $net metal1 {*}[trackend $net]
}

# OUTPUT
select top cell
file mkdir build/layout
gds write build/layout/error_amp.gds
quit -noprompt
