source [file join [file dirname [info script]] draw.tcl]

# One TSPC tile. Devices west to east, as the kit generates them (one diffusion each, fingers
# side by side): strips (source/drain nets, west to east) and gates (one net a finger). Sizes as
# in xschem/div2.sch; a stack of equal devices is one diffusion, its inner node uncontacted.
#       name model      w     l     strips                 gates        schematic devices
set nrow {
    NA  nfet_01v8   0.84  0.15  {VSS x3 a}          {RSTN s}       {M4 M3: the reset cut, then a's pull-down}
    NB  nfet_01v8   0.42  0.15  {a k1}              {b}            {M17: a's keeper, node-gated and minimal}
    NC  nfet_01v8   0.42  0.5   {k1 VSS k2}         {CK CK}        {M18, M22: the keepers' clock devices, long}
    ND  nfet_01v8   0.42  0.15  {k2 b}              {s}            {M21: b's keeper, node-gated}
    NE  nfet_01v8   0.84  0.15  {b x2 VSS x4 s}     {a CK CK b}    {M7 M8 M11 M10: the two evaluate stacks}
    NF  nfet_01v8   0.42  0.15  {s k4 VSS}          {sb b}         {M23 M24: s's low keeper}
    NG  nfet_01v8   0.56  0.15  {sb VSS Q VSS Q}    {s sb sb sb}   {M14, M16 (three fingers): the output inverters, FB's driver}
}
set prow {
    PA  pfet_01v8   1.26  0.15  {VDD x1 a}          {s CK}         {M1 M2: a's series pull-up}
    PB  pfet_01v8   0.84  0.15  {a VDD k3 b}        {RSTN a s}     {M5 (reset of a, 0.84 to beat a's keeper), M19 M20 (b's high keeper)}
    PC  pfet_01v8   1.26  0.15  {b VDD s}           {CK b}         {M6 (b's precharge), M9 (s's pull-up)}
    PD  pfet_01v8   1.26  0.15  {s k5 VDD s}        {sb CK RSTN}   {M26 M25 (s's high keeper), M12 (reset of s, 1.26 to beat s's keeper)}
    PE  pfet_01v8   1.26  0.15  {sb VDD Q VDD Q}    {s sb sb sb}   {M13, M15 (three fingers): the output inverters}
}
foreach {n model w l strips gates why} [concat $nrow $prow] {
    set dev($n) [list $model $w $l [llength $gates]]
    set sn($n) $strips
    set gn($n) $gates
}

set cur div2
cellname rename (UNNAMED) $cur
load $cur

# ---- Heights (um). Bottom to top: VSS rail on its p-tap; m1 jumpers joining neighbouring drain
# strips of the same net; the NMOS row (gate contacts above); the channel: six m2 tracks for the
# gate nets, fed by the gate contacts' m1 stubs and by m3 drops from the jumpers; the PMOS row
# (gate contacts below); its jumpers; VDD rail on its n-tap; a p-tap guard ring around it all.
# NMOS tops and PMOS bottoms aligned, so that every gate contact row and every through-going
# gate line has the same length. Gate contact rows: A, B above the NMOS
# row, C, D below the PMOS row (their contacts clear the diffusion by licon.14 / licon.9).
# The six tracks: t0 on row A, t1 on row B, t4 on row D, t5 on row C, t2 and t3 between.
set yjN 0.82                                         ;# NMOS jumpers
set ytN [expr {$yjN + 0.2 + 0.84}]                   ;# NMOS tops
set row(A) [expr {$ytN + 0.36}]                      ;# li clear of the strips' li
set row(B) [expr {$row(A) + 0.55}]
set t(2) [expr {$row(B) + 0.5}]
set t(3) [expr {$t(2) + 0.5}]
set row(D) [expr {$t(3) + 0.5}]
set row(C) [expr {$row(D) + 0.55}]
set ybP [expr {$row(C) + 0.36}]                      ;# PMOS bottoms
set yjP [expr {$ybP + 1.26 + 0.2}]                   ;# PMOS jumpers
set yV [expr {$yjP + 0.16 + 0.14}]                   ;# VDD rail
set yT [expr {$yV + 0.52 + 0.7}]                     ;# guard ring's top side
array set t [list 0 $row(A) 1 $row(B) 4 $row(D) 5 $row(C)]
# the gate nets' tracks: b and sb low (NMOS gates mostly), CK and RSTN high (PMOS gates and
# the tile's edges: CK in west, Q out east at CK's height, RSTN edge to edge)
array set trk [list b $t(0) sb $t(1) a $t(2) s $t(3) RSTN $t(4) CK $t(5)]

# ---- Placement: west edges. The PMOS devices stand over the NMOS ones that share a gate
# net, so that CK (M6/M11), b (M9/M10), sb (M26/M23) and the output inverters' gates are
# single poly lines across the channel.
foreach {n x} {NA 1.0 NB 2.44 NC 3.44 ND 5.58 NE 6.58 NF 8.90 NG 10.78} {
    place $n $x [expr {$ytN - [lindex $dev($n) 1]/2.0}] {topc 0 botc 0 min_allc 0}
}
foreach {n x} {PA 4.14 PB 5.58 PC 7.46 PD 8.90 PE 10.78} {
    place $n $x [expr {$ybP + [lindex $dev($n) 1]/2.0}] {topc 0 botc 0 min_allc 0}
}
proc gx {n k} { return [expr {[strip $n $k] + [G $n pitch]/2.0}] }

# ---- Gates. A gate runs from its diffusion to its contact's row; a contact takes its m1
# stub to its net's track (a via alone where the row is the track). Lines: one gate's poly
# on to the other row's device. Bars: two clock gates of one device joined over it.
proc gcon {net x y} {
    pconv $x $y
    lappend ::span($net) $x
    set yk $::trk($net)
    if {abs($yk - $y) > 0.01} { R m1 [expr {$x-0.13}] [expr {min($y,$yk)}] [expr {$x+0.13}] [expr {max($y,$yk)}] }
    V1 $x $yk
}
proc gate {n k r} {
    set x [gx $n $k]; set l [G $n l]; set y $::row($r)
    set y0 [expr {[string match N* $n] ? $::ytN : $::ybP}]
    R poly [expr {$x-$l/2.0}] [expr {min($y,$y0)}] [expr {$x+$l/2.0}] [expr {max($y,$y0)}]
    gcon [lindex $::gn($n) $k] $x $y
}
proc line {n k r} {
    set x [gx $n $k]; set l [G $n l]
    R poly [expr {$x-$l/2.0}] $::ytN [expr {$x+$l/2.0}] $::ybP
    gcon [lindex $::gn($n) $k] $x $::row($r)
}
proc bar {n k1 k2 xc} {
    set l [G $n l]; set x1 [expr {[gx $n $k1]-$l/2.0}]; set x2 [expr {[gx $n $k2]+$l/2.0}]
    foreach k [list $k1 $k2] {
        R poly [expr {[gx $n $k]-$l/2.0}] $::ytN [expr {[gx $n $k]+$l/2.0}] $::row(A)
    }
    R poly $x1 [expr {$::row(A)-0.165}] $x2 [expr {$::row(A)+0.165}]
    gcon [lindex $::gn($n) $k1] $xc $::row(A)
}
gate NA 0 A; gate NA 1 B; gate NB 0 A; bar NC 0 1 [gx NC 0]; gate ND 0 A
gate NE 0 B; bar NE 1 2 [strip NE 2]; line NE 3 A; line NF 0 B; gate NF 1 A
line NG 0 A
# M15/M16's three gates (sb) joined by a poly bar on row B, one contact in its middle
foreach k {1 2 3} { R poly [expr {[gx NG $k]-0.075}] $ytN [expr {[gx NG $k]+0.075}] $ybP }
R poly [expr {[gx NG 1]-0.075}] [expr {$row(B)-0.165}] [expr {[gx NG 3]+0.075}] [expr {$row(B)+0.165}]
gcon sb [gx NG 2] $row(B)
R poly [expr {[gx NE 2]-0.075}] $ytN [expr {[gx NE 2]+0.075}] $ybP      ;# CK on to M6
gate PA 0 C; gate PA 1 D; gate PB 0 C; gate PB 1 D; gate PB 2 C; gate PD 1 D; gate PD 2 C

# ---- Strips: sources to their rails, drains down (NMOS) or up (PMOS) to the jumper rows,
# where m1 joins neighbouring strips of one net; inner stack nodes stay uncontacted. A drain
# net leaves its jumper by a via stack and drops on m3 to its track; s, sb and Q drop
# straight from the NMOS jumper row to the PMOS one (their strips stand over each other).
foreach n {NA NB NC ND NE NF NG PA PB PC PD PE} {
    set j 0
    foreach net $sn($n) {
        if {$net in {VSS VDD}} {
            link $n $j [expr {$net eq "VSS" ? 0.26 : $yV + 0.26}]
        } elseif {![regexp {^(x|k[345])} $net]} {
            link $n $j [expr {[string match N* $n] ? $yjN : $yjP}]
        }
        incr j
    }
}
proc jump {n1 j1 n2 j2 y} {
    R m1 [expr {[strip $n1 $j1]-0.115}] [expr {$y-0.16}] [expr {[strip $n2 $j2]+0.115}] [expr {$y+0.16}]
    return [expr {([strip $n1 $j1] + [strip $n2 $j2]) / 2.0}]
}
proc stack {x y} { V1 $x $y; V2 $x $y }
proc drop {net x y1 y2} {
    R m3 [expr {$x-0.165}] [expr {min($y1,$y2)}] [expr {$x+0.165}] [expr {max($y1,$y2)}]
    if {$net ne "Q"} { V2 $x $::trk($net); lappend ::span($net) $x }
}
foreach {n1 j1 n2 j2 net} {NA 2 NB 0 a NB 1 NC 0 k1 NC 2 ND 0 k2 ND 1 NE 0 b} {
    set x [jump $n1 $j1 $n2 $j2 $yjN]
    if {$net in {a b}} { stack $x $yjN; drop $net $x $yjN $trk($net) }
}
foreach {n1 j1 n2 j2 net} {PA 2 PB 0 a PB 3 PC 0 b} {
    set x [jump $n1 $j1 $n2 $j2 $yjP]
    stack $x $yjP; drop $net $x $yjP $trk($net)
}
set xs [jump NE 4 NF 0 $yjN]; jump PC 2 PD 0 $yjP
foreach {net x} [list s $xs sb [strip NG 0] Q [strip NG 2] Q [strip NG 4]] {
    stack $x $yjN; stack $x $yjP; drop $net $x $yjN $yjP
}
V1 [strip PD 3] $yjP                                 ;# M12's s strip, on m2 to the s stack
R m2 $xs [expr {$yjP-0.16}] [strip PD 3] [expr {$yjP+0.16}]

# ---- Tracks, each as long as its contacts and drops need; CK from the west edge, RSTN edge
# to edge, Q from its drop to the east edge at CK's height.
set xE [expr {[G NG x] + [G NG half] + 0.6}]         ;# the guard ring's inner east edge
lappend span(CK) 0
lappend span(RSTN) 0 [expr {$xE + 0.52}]
foreach net {b sb a s CK RSTN} {
    set xs [lsort -real $span($net)]
    R m2 [expr {max(0,[lindex $xs 0]-0.13)}] [expr {$trk($net)-0.16}] [expr {min($xE+0.52,[lindex $xs end]+0.13)}] [expr {$trk($net)+0.16}]
}
V2 [strip NG 2] $trk(CK); V2 [strip NG 4] $trk(CK)                 ;# Q's two drain pairs joined on m2
R m2 [strip NG 2] [expr {$trk(CK)-0.16}] [expr {$xE + 0.52}] [expr {$trk(CK)+0.16}]

# ---- Rails, taps, the n-well and the p-tap guard ring
set xw1 [expr {[G PA x] - [G PA half] - 0.5}]; set xw2 [expr {$xE - 0.3}]
tap p 0 [expr {$xE + 0.52}] 0
tap n [expr {$xw1 + 0.3}] [expr {$xw2 - 0.3}] $yV
R m1 1.02 $yV [expr {$xE - 0.5}] [expr {$yV + 0.52}]
R nwell $xw1 [expr {$row(D) - 0.3}] $xw2 [expr {$yV + 0.72}]
foreach {x1 y1 x2 y2} [list 0 0 0.52 [expr {$yT+0.52}] $xE 0 [expr {$xE+0.52}] [expr {$yT+0.52}] \
        0 $yT [expr {$xE+0.52}] [expr {$yT+0.52}]] {
    ptapbox $x1 $y1 $x2 $y2
}

# the inner nodes named on their tracks (the div bench probes s); the ports at the edges
foreach net {a b s sb} {
    box values [g [lindex [lsort -real $span($net)] 0]]um [g $trk($net)]um [g [lindex [lsort -real $span($net)] 0]]um [g $trk($net)]um
    label $net c m2
}
# CK in at the west edge and Q out at the east one at the same height, RSTN and the rails edge
# to edge: three tiles abut in a row as div8 places them, Q of one on CK of the next
ports [list CK 0.1 $trk(CK) m2 RSTN 0.1 $trk(RSTN) m2 Q [expr {$xE+0.42}] $trk(CK) m2 \
    VDD 1.3 [expr {$yV+0.26}] m1 VSS 1.3 0.26 m1]
puts "div2: [g [expr {$xE + 0.52}]] x [g [expr {$yT + 0.52}]] um"
finish div2
