source [file join [file dirname [info script]] draw.tcl]

# psel (xschem/psel.sch, tools/psel_sch.py) drawn: one row, NMOS under PMOS, m2 tracks between
# them, one track a net. West to east: five tiles (P0..P4), then the synchroniser and the output
# inverters. A tile's common part (its next-state AOI22, pointer flop, select inverter and
# switch) is one cell, tile, placed five times; the gates that differ between tiles (the reset
# gate R, the reset keeper Z, the look-ahead NAND K, the select gate E) stand east of each copy.
# Every device is one finger, as in the schematic; a device is a list {name kind w drain gate
# source}, its nets named as in the schematic (tile j's own nets without their index: d, s, nb,
# en, enx = en of the tile below, P; a gate's inner nodes by its name).
proc fl {p d s ck fast} {
    if {$fast} { lassign {0.64 1.26 0.84} w5 w7 w8 } else { lassign {0.42 0.84 0.42} w5 w7 w8 }
    return [list \
        [list ${p}1 p 0.64 ${p}x1 $d VDD] [list ${p}2 p 0.64 ${p}a $ck ${p}x1] \
        [list ${p}3 n 0.42 ${p}a $d VSS] [list ${p}4 p 0.42 ${p}b $ck VDD] \
        [list ${p}5 n $w5 ${p}b ${p}a ${p}x2] [list ${p}6 n $w5 ${p}x2 $ck VSS] \
        [list ${p}7 p $w7 $s ${p}b VDD] [list ${p}8 n $w8 $s ${p}b ${p}x3] \
        [list ${p}9 n $w8 ${p}x3 $ck VSS]]
}
proc inv {p a y {wp 0.42} {wn 0.42}} {
    return [list [list ${p}p p $wp $y $a VDD] [list ${p}n n $wn $y $a VSS]]
}
proc nand2 {p a b y {wp 0.42} {wn 0.42}} {
    return [list [list ${p}pa p $wp $y $a VDD] [list ${p}pb p $wp $y $b VDD] \
        [list ${p}na n $wn $y $a ${p}i] [list ${p}nb n $wn ${p}i $b VSS]]
}
proc nandn {p ins y wp wn} {
    set devs {}; set k 0
    foreach a $ins { lappend devs [list ${p}p$k p $wp $y $a VDD]; incr k }
    set nodes [list $y]
    for {set k 0} {$k < [llength $ins] - 1} {incr k} { lappend nodes ${p}i$k }
    lappend nodes VSS
    set k 0
    foreach a $ins { lappend devs [list ${p}n$k n $wn [lindex $nodes $k] $a [lindex $nodes [expr {$k+1}]]]; incr k }
    return $devs
}
proc nor2 {p a b y {wp 0.84} {wn 0.42}} {
    return [list [list ${p}pa p $wp ${p}i $a VDD] [list ${p}pb p $wp $y $b ${p}i] \
        [list ${p}na n $wn $y $a VSS] [list ${p}nb n $wn $y $b VSS]]
}
proc aoi211 {p a b c1 c2 y} {
    return [list [list ${p}pa p 1.26 ${p}m $a VDD] [list ${p}pb p 1.26 ${p}k $b ${p}m] \
        [list ${p}pc1 p 1.26 $y $c1 ${p}k] [list ${p}pc2 p 1.26 $y $c2 ${p}k] \
        [list ${p}na n 0.42 $y $a VSS] [list ${p}nb n 0.42 $y $b VSS] \
        [list ${p}nc1 n 0.42 $y $c1 ${p}i] [list ${p}nc2 n 0.42 ${p}i $c2 VSS]]
}
proc aoi22 {p a1 a2 b1 b2 y} {
    return [list [list ${p}pa1 p 0.84 ${p}m $a1 VDD] [list ${p}pa2 p 0.84 ${p}m $a2 VDD] \
        [list ${p}pb1 p 0.84 $y $b1 ${p}m] [list ${p}pb2 p 0.84 $y $b2 ${p}m] \
        [list ${p}na1 n 0.42 $y $a1 ${p}i] [list ${p}na2 n 0.42 ${p}i $a2 VSS] \
        [list ${p}nb1 n 0.42 $y $b1 ${p}j] [list ${p}nb2 n 0.42 ${p}j $b2 VSS]]
}
# the common part of a tile (the schematic's T{j}A, T{j}F, T{j}Eb, T{j}Sn/Sp)
set tile [concat [aoi22 A step enx stepb en nb] [fl F d s mb 1] [inv Eb en enb 1.26 0.64] \
    [list {Sn n 0.64 m en P} {Sp p 0.84 m enb P}]]
# the gates that differ (T{j}R, E, Z) and the look-ahead NAND of the tile before (T{j-1}K), west
# of the E that takes its kin{j}: kin, pulled up by a 0.42 PMOS, stays a short wire, and the s
# nets, driven by the flops' 1.26/0.84 stage, run the row instead
proc kgate {j} {
    if {$j == 0} { return [inv K s0 kin1] }
    set ins {}
    for {set i [expr {$j == 3 ? 1 : 0}]} {$i <= $j} {incr i} { lappend ins s$i }
    return [nandn K $ins kin[expr {$j+1}] 0.42 1.26]
}
proc part {j} {
    set devs {}
    if {$j == 0} {
        lappend devs {*}[nand2 R nb RSTN d]
        lappend devs {*}[kgate 4]
        lappend devs {*}[nand2 E s kin5 en 0.84 0.84]
        lappend devs {Z n 0.84 s RSTNb VSS}
    } else {
        if {$j == 4} { lappend devs {*}[aoi211 R nb RSTNb stepb kin1 d] } else { lappend devs {*}[nor2 R nb RSTNb d] }
        lappend devs {*}[kgate [expr {$j - 1}]]
        lappend devs {*}[nor2 E s kin$j en 1.68 0.64]
        lappend devs {Z p 0.84 s RSTN VDD}
    }
    return $devs
}
# the synchroniser and the output stage; O1 and O2 (4/2 in the schematic) as two halves each
# (parallel devices, merged by LVS), so that no device is taller than 2 um
set sync [concat [fl Y1 ADV y1 mb 0] [fl Y2 y1 y2 mb 0] [fl Y3 y2 y3 mb 0] \
    [nand2 YS y2 y3 stepb] [inv YSi stepb step] [inv RS RSTN RSTNb] \
    [inv O1a m mb 2.0 1.0] [inv O1b m mb 2.0 1.0] [inv O2a mb CK 2.0 1.0] [inv O2b mb CK 2.0 1.0]]

# ---- Tracks, bottom (NMOS side) to top, and the nets on each. A tile's own nets (drawn over
# the tile's span): those of the tile cell alone and those of its own gates alone share tracks
# 0..7, those of both (and enb, two above en for the switch's split gates) have 8..14; an
# NMOS's own nodes lowest. Then the nets between tiles, each drawn over its own span, some
# sharing a track where their spans do not meet: en1..en4 (tile j-1's jumper to tile j's) and
# kin2..kin4 (K and E in tile j). P0..P4
# run equally long from the west edge past tile 4, each between two VSS shields (SH0..SH5), so
# that the five phases see equal loads and none couples into another or into m. The synchroniser's own nets take the tracks
# that do not reach it.
set k 0
foreach n {Ai Aj Fx2 Fx3 Fa Fb Fx1 Am} { set tk($n) $k; incr k }
set k 0
foreach n {Ri Ki0 Ki1 Ki2 Ki3 Ei Rm Rk} { set tk($n) $k; incr k }
foreach n {d nb s en enx P enb} { set tk($n) $k; incr k }
set globals {RSTNb kin1 kin2 kin3 kin4 kin5 s0 s1 s2 s3 s4 step stepb mb RSTN en0 en1 en2 en3 en4 m P0 P1 P2 P3 P4}
foreach n {RSTNb kin1 {kin2 kin3 kin4} s4 kin5 s0 s1 s2 s3 step stepb mb RSTN en0 {en1 en2 en3 en4} m SH0 P0 SH1 P1 SH2 P2 SH3 P3 SH4 P4 SH5} {
    foreach m $n { set tk($m) $k }
    incr k
}
set NT $k
set free {}
for {set i 0} {$i < $NT} {incr i} {
    if {[lsearch [list $tk(step) $tk(stepb) $tk(mb) $tk(RSTN) $tk(RSTNb) $tk(m)] $i] < 0} { lappend free $i }
}
foreach n {Y1x1 Y1a Y1b Y1x2 Y1x3 Y2x1 Y2a Y2b Y2x2 Y2x3 Y3x1 Y3a Y3b Y3x2 Y3x3 YSi y1 y2 y3 ADV CK} i $free {
    if {$n ne {}} { set tk($n) $i }
}

# ---- Heights (um), bottom to top: VSS rail on its p-tap, the NMOS strips' via stacks, the NMOS
# row (tops aligned), the tracks, the PMOS row (bottoms aligned), its via stacks, VDD rail on
# its n-tap, the p-tap guard ring's top side.
set yjN 0.82
set ytN [expr {$yjN + 0.2 + 1.26}]
proc ty {net} { return [expr {$::ytN + 0.36 + 0.5 * $::tk($net)}] }
set ybP [expr {$ytN + 0.36 + 0.5 * ($NT - 1) + 0.36}]
set yjP [expr {$ybP + 2.0 + 0.2}]
set yV [expr {$yjP + 0.3}]
set yT [expr {$yV + 0.52 + 0.7}]
set PITCH 1.0

proc rail {net} { return [expr {$net eq "VSS" || $net eq "VDD"}] }
# a region's net as drawn: a global net keeps its name, a local one takes the region's key
proc key {net} {
    if {[rail $net] || [lsearch $::globals $net] >= 0} { return $net }
    return "$::region:$net"
}
proc tnet {net} { regsub {^.*:} $net {} n; return $n }
# one device at column x: L strip (west) by m3 from its via stack, R strip (east) by m1 straight
# to its track, the gate by poly to its track (pcon and via west of the gate)
proc dev1 {d x L R} {
    global dev ytN ybP yjN yjP yV
    lassign $d name kind w dr gt sr
    set dev($name) [list [expr {$kind eq "n" ? "nfet_01v8" : "pfet_01v8"}] $w 0.15 1]
    set yc [expr {$kind eq "n" ? $ytN - $w/2.0 : $ybP + $w/2.0}]
    mos $name $x $yc {topc 0 botc 0 min_allc 0}
    set yr [expr {$kind eq "n" ? 0.26 : $yV + 0.26}]
    set yj [expr {$kind eq "n" ? $yjN : $yjP}]
    set xl [strip $name 0]; set xr [strip $name 1]
    if {[rail $L]} { link $name 0 $yr } else {
        link $name 0 $yj; V1 $xl $yj; V2 $xl $yj
        R m3 [expr {$xl-0.165}] [expr {min($yj,[ty $L])}] [expr {$xl+0.165}] [expr {max($yj,[ty $L])}]
        V2 $xl [ty $L]; pad $L $xl
    }
    if {[rail $R]} { link $name 1 $yr } else {
        link $name 1 [ty $R]; V1 $xr [ty $R]; pad $R $xr
    }
}
proc gate {x net ylo yhi} {
    R poly [expr {$x-0.075}] $ylo [expr {$x+0.075}] $yhi
    set y [ty $net]; set xc [expr {$x-0.36}]
    R poly [expr {$xc-0.165}] [expr {$y-0.165}] [expr {$x+0.075}] [expr {$y+0.165}]
    pcon $xc $y; V1 $xc $y; pad $net $xc
}
proc pad {net x} { lappend ::pads([key $net]) [expr {$x + $::x0}] }
# a pair's strips: L nets meet by m3, R nets by m1, each from its own row towards the channel;
# two different nets on one side must end on tracks two apart, the NMOS's below
proc ok {n p} {
    lassign $n nL nR; lassign $p pL pR
    foreach a [list $nL $nR] b [list $pL $pR] {
        if {[rail $a] || [rail $b] || $a eq $b} continue
        if {$::tk([tnet $a]) + 2 > $::tk([tnet $b])} { return 0 }
    }
    return 1
}
proc orients {d} { lassign $d name kind w dr gt sr; return [list [list $dr $sr] [list $sr $dr]] }
# draw a region's devices west to east from x: each NMOS paired with a PMOS that fits over it,
# on the same gate, else of the same gate group (first letter) and near it in the list with its
# gate's track two above the NMOS's (two poly lines); else alone in its column
proc mate {devs i used} {
    set d [lindex $devs $i]
    foreach same {1 0} {
        set k -1
        foreach e $devs {
            incr k
            if {[lsearch $used [lindex $e 0]] >= 0 || [lindex $e 1] eq [lindex $d 1]} continue
            if {$same && [lindex $e 4] ne [lindex $d 4]} continue
            if {!$same} {
                if {abs($k - $i) > 8 || [string index [lindex $e 0] 0] ne [string index [lindex $d 0] 0]} continue
                if {[lindex $d 1] eq "n"} { lassign [list [lindex $d 4] [lindex $e 4]] gn gp } else { lassign [list [lindex $e 4] [lindex $d 4]] gn gp }
                if {$::tk($gn) + 2 > $::tk($gp)} continue
            }
            foreach od [orients $d] {
                foreach oe [orients $e] {
                    if {[lindex $d 1] eq "n"} { set r [ok $od $oe] } else { set r [ok $oe $od] }
                    if {$r} { return [list $e $od $oe] }
                }
            }
        }
    }
    return {}
}
proc region {devs x} {
    set used {}
    set i -1
    foreach d $devs {
        incr i
        set name [lindex $d 0]
        if {[lsearch $used $name] >= 0} continue
        lappend used $name
        set m [mate $devs $i $used]
        if {$m ne {}} {
            lassign $m e od oe
            lappend used [lindex $e 0]
            dev1 $d $x {*}$od; dev1 $e $x {*}$oe
            if {[lindex $e 4] eq [lindex $d 4]} {
                gate $x [lindex $d 4] $::ytN $::ybP
            } else {
                foreach q [list $d $e] { solo $q $x }
            }
        } else {
            dev1 $d $x {*}[lindex [orients $d] 0]
            solo $d $x
        }
        set x [expr {$x + $::PITCH}]
    }
    return $x
}
proc solo {d x} {
    set y [ty [lindex $d 4]]
    if {[lindex $d 1] eq "n"} { gate $x [lindex $d 4] $::ytN [expr {$y+0.165}] } else { gate $x [lindex $d 4] [expr {$y-0.165}] $::ybP }
}
# an m3 jumper at x between two tracks of one net
proc jump {x a b} {
    R m3 [expr {$x-0.165}] [ty $a] [expr {$x+0.165}] [ty $b]
    V2 $x [ty $a]; V2 $x [ty $b]; pad $a $x; pad $b $x
}
proc tracks {keys x1 x2} {
    foreach k $keys {
        if {![info exists ::pads($k)]} continue
        set xs [lsort -real $::pads($k)]
        set a [expr {$x1 ne {} ? $x1 : [lindex $xs 0] - 0.2}]
        set b [expr {$x2 ne {} ? $x2 : [lindex $xs end] + 0.2}]
        set y [ty [tnet $k]]
        R m2 $a [expr {$y-0.16}] $b [expr {$y+0.16}]
    }
}

# ---- The tile cell, drawn once
set cur psel
cellname rename (UNNAMED) $cur
cellname create tile
set cur tile
load tile
set region tile; set x0 0
set tW [region $tile 0.6]
array set tpads [array get pads]
set tkeys [array names pads tile:*]
tracks $tkeys {} {}
array unset pads

# ---- The row: five tiles, each copy then its own gates; the copy's nets to the row's by
# jumpers (its own s and en to s{j} and en{j}, enx to en of the tile below, P to P{j})
set cur psel
load psel
set x 1.0
for {set j 0} {$j < 5} {incr j} {
    set region t$j; set x0 0
    box values 0 0 0 0
    getcell tile child 0 0 parent [g $x]um 0
    identify tile$j
    select clear
    foreach k [array names tpads] {
        foreach xp $tpads($k) { lappend pads([key [tnet $k]]) [expr {$xp + $x}] }
    }
    set x [region [part $j] [expr {$x + $tW}]]
    set nxt [expr {($j + 1) % 5}]
    foreach {a b} [list s s$j en en$j enx en$nxt P P$j] {
        jump $x $a $b; set x [expr {$x + 0.7}]
    }
    set x [expr {$x + 0.6}]
}
set xP [expr {$x - 0.6}]                            ;# P0..P4 end past tile 4's last jumper, all equally long
# the synchroniser; ADV and RSTN rise on m3 to the north edge, west of it
set region sync; set x0 0
set xADV $x; set xRST [expr {$x + 0.7}]
set x [region $sync [expr {$x + 1.8}]]
set xE [expr {$x + 0.2}]
foreach {n xr} [list ADV $xADV RSTN $xRST] {
    R m3 [expr {$xr-0.165}] [ty $n] [expr {$xr+0.165}] [expr {$yT + 0.52}]
    V2 $xr [ty $n]; pad $n $xr
}
lappend pads(sync:CK) [expr {$xE + 0.52}]
foreach k [array names pads] {
    if {[string match P? $k]} { tracks [list $k] 0 $xP } else { tracks [list $k] {} {} }
}

for {set i 0} {$i < 6} {incr i} {
    set y [ty SH$i]
    R m2 0 [expr {$y-0.16}] $xP [expr {$y+0.16}]
    V1 0.26 $y                                       ;# to the guard ring's west side (VSS)
}

# ---- Rails, taps, the n-well and the p-tap guard ring
tap p 0 [expr {$xE + 0.52}] 0
tap n 1.0 [expr {$xE - 0.5}] $yV
R m1 1.02 $yV [expr {$xE - 0.5}] [expr {$yV + 0.52}]
R nwell 0.72 [expr {$ybP - 0.5}] [expr {$xE - 0.2}] [expr {$yV + 0.72}]
foreach {x1 y1 x2 y2} [list 0 0 0.52 [expr {$yT+0.52}] $xE 0 [expr {$xE+0.52}] [expr {$yT+0.52}] \
        0 $yT [expr {$xE+0.52}] [expr {$yT+0.52}]] {
    ptapbox $x1 $y1 $x2 $y2
}
set pl {}
foreach n {P0 P1 P2 P3 P4} { lappend pl $n 0.1 [ty $n] m2 }
lappend pl CK [expr {$xE + 0.42}] [ty CK] m2 ADV $xADV [expr {$yT + 0.42}] m3 RSTN $xRST [expr {$yT + 0.42}] m3 \
    VDD 1.3 [expr {$yV + 0.26}] m1 VSS 1.3 0.26 m1
ports $pl
puts "psel: [g [expr {$xE + 0.52}]] x [g [expr {$yT + 0.52}]] um"
finish psel
