source [file join [file dirname [info script]] draw.tcl]

# Each gate of xschem/divwin.sch is one group, its NMOS below and PMOS above, finger over finger.
# Groups west to east: strips (source/drain nets, west to east) and gates (one net a finger);
# a stack of equal devices is one diffusion, its inner node uncontacted. Sizes as in the
# schematic.
#       name model      w     l     strips               gates            schematic devices
set nrow {
    NA  nfet_01v8   0.42  0.15  {q1b VSS q2b}        {Q1 Q2}          {M2 M4: the input inverters}
    NB  nfet_01v8   0.42  0.15  {fbb VSS}            {FB}             {M6}
    NC  nfet_01v8   0.42  0.15  {c1b x3 VSS}         {q1b FB}         {M13 M14: c1b's stack}
    ND  nfet_01v8   0.84  0.15  {s7b x1 x2 VSS}      {q1b q2b fbb}    {M7 M8 M9: s7b's stack}
    NE  nfet_01v8   0.84  0.15  {a x4 VSS}           {s7b b}          {M17 M18: a's stack}
    NF  nfet_01v8   0.84  0.15  {b x5 x6 VSS}        {a c1b RSTN}     {M21 M22 M23: b's stack}
    NG  nfet_01v8   0.42  0.4   {d1 VSS d2}          {b d1}           {M28 M30: the slow inverters}
    NH  nfet_01v8   0.42  0.15  {WIN VSS}            {d2}             {M32: WIN's driver}
}
set prow {
    PA  pfet_01v8   0.42  0.15  {q1b VDD q2b}        {Q1 Q2}          {M1 M3}
    PB  pfet_01v8   0.42  0.15  {fbb VDD}            {FB}             {M5}
    PC  pfet_01v8   0.42  0.15  {c1b VDD c1b}        {q1b FB}         {M15 M16}
    PD  pfet_01v8   0.42  0.15  {s7b VDD s7b VDD}    {q1b q2b fbb}    {M10 M11 M12}
    PE  pfet_01v8   0.84  0.15  {a VDD a}            {s7b b}          {M19 M20}
    PF  pfet_01v8   0.42  0.15  {b VDD b VDD}        {a c1b RSTN}     {M25 M24 M26}
    PG  pfet_01v8   0.42  0.4   {d1 VDD d2}          {b d1}           {M27 M29}
    PH  pfet_01v8   0.84  0.15  {WIN VDD}            {d2}             {M31}
}
foreach {n model w l strips gates why} [concat $nrow $prow] {
    set dev($n) [list $model $w $l [llength $gates]]
    set sn($n) $strips
    set gn($n) $gates
}

set cur divwin
cellname rename (UNNAMED) $cur
load $cur

# ---- Heights (um), as div2's (rails, rows, tracks), so that the rails abut. Bottom to top: VSS
# rail on its p-tap, the drains' via stacks, the NMOS row, six m2 tracks, the PMOS row, its via
# stacks, VDD rail on its n-tap, a p-tap guard ring around it all. NMOS tops and PMOS bottoms
# aligned, the outer two tracks 0.36 from the diffusions (a poly contact's clearance).
set yjN 0.82                                         ;# NMOS drains' via stacks
set ytN [expr {$yjN + 0.2 + 0.84}]                   ;# NMOS tops
set t(0) [expr {$ytN + 0.36}]
set t(1) [expr {$t(0) + 0.55}]
set t(2) [expr {$t(1) + 0.5}]
set t(3) [expr {$t(2) + 0.5}]
set t(4) [expr {$t(3) + 0.5}]
set t(5) [expr {$t(4) + 0.55}]
set ybP [expr {$t(5) + 0.36}]                        ;# PMOS bottoms
set yjP [expr {$ybP + 1.26 + 0.2}]                   ;# PMOS drains' via stacks
set yV [expr {$yjP + 0.16 + 0.14}]                   ;# VDD rail
set yT [expr {$yV + 0.52 + 0.7}]                     ;# the guard ring's top side
# The nets' tracks. FB on t5 and RSTN on t4 meet div2's Q (at its CK height, t5) and RSTN (t4)
# across the west edge; a track serves several nets west to east (Q1 then fbb then d1 on t0, and
# so on; s7b on t5 between FB and WIN, as RSTN runs on t4 to group F); the script checks that
# no two of them come closer than m2's spacing.
array set trk [list Q1 $t(0) fbb $t(0) d1 $t(0) Q2 $t(1) c1b $t(1) q1b $t(2) a $t(2) \
    q2b $t(3) b $t(3) FB $t(5) s7b $t(5) WIN $t(5) RSTN $t(4) d2 $t(4)]

# ---- Placement: west edges; each group's NMOS and PMOS share it (same l and fingers), so their
# strips and gates stand over each other. 0.5 between groups keeps the drops at facing end
# strips 0.79 apart (m3 0.33 wide, 0.3 apart).
set x 1.0
foreach g {A B C D E F G H} {
    place N$g $x [expr {$ytN - [lindex $dev(N$g) 1]/2.0}] {topc 0 botc 0 min_allc 0}
    set xe [place P$g $x [expr {$ybP + [lindex $dev(P$g) 1]/2.0}] {topc 0 botc 0 min_allc 0}]
    set x [expr {$xe + 0.5}]
}
set xE [expr {$xe + 0.6}]                            ;# the guard ring's inner east edge
proc gx {n k} { return [expr {[strip $n $k] + [G $n pitch]/2.0}] }

# ---- Gates: one poly line a finger from the NMOS top to the PMOS bottom, its contact on its
# net's track (neighbouring fingers' nets are on different tracks, so their contacts never
# face each other).
foreach g {A B C D E F G H} {
    set k 0
    foreach net $gn(N$g) {
        if {[lindex $gn(P$g) $k] ne $net} { error "group $g finger $k: NMOS $net, PMOS [lindex $gn(P$g) $k]" }
        set x [gx N$g $k]; set l [G N$g l]
        R poly [expr {$x-$l/2.0}] $ytN [expr {$x+$l/2.0}] $ybP
        pconv $x $trk($net)
        V1 $x $trk($net)
        lappend span($net) $x
        incr k
    }
}

# ---- Strips: sources to their rails; drains to the via-stack rows (V1 and V2), where an m3
# drop joins the NMOS and PMOS drains standing over each other (every output's at its group's
# west strip; a NAND's second PMOS drain drops to the same track) and lands on the net's track.
proc stack {x y} { V1 $x $y; V2 $x $y }
foreach g {A B C D E F G H} {
    for {set j 0} {$j < [llength $sn(N$g)]} {incr j} {
        foreach side {N P} {
            set net [lindex $sn($side$g) $j]
            set xs [strip $side$g $j]
            if {$net eq "VSS"} {
                link $side$g $j 0.26
            } elseif {$net eq "VDD"} {
                link $side$g $j [expr {$yV + 0.26}]
            } elseif {$net ne {} && ![string match x* $net]} {
                set yj [expr {$side eq "N" ? $yjN : $yjP}]
                link $side$g $j $yj
                stack $xs $yj
                lappend drop($xs) $net $yj
            }
        }
    }
}
foreach xs [array names drop] {
    set nets [dict keys [dict create {*}$drop($xs)]]
    if {[llength $nets] != 1} { error "drains of $nets stand at x = $xs" }
    set net [lindex $nets 0]
    set ys [concat [dict values [dict create {*}$drop($xs)]] $trk($net)]
    if {[llength $drop($xs)] == 4} { set ys [list $yjN $yjP $trk($net)] }
    set y1 [tcl::mathfunc::min {*}$ys]; set y2 [tcl::mathfunc::max {*}$ys]
    R m3 [expr {$xs-0.165}] $y1 [expr {$xs+0.165}] $y2
    V2 $xs $trk($net)
    lappend span($net) $xs
}

# ---- Tracks, each as long as its contacts and drops need; the ports' from the edges.
lappend span(Q1) 0; lappend span(Q2) 0; lappend span(FB) 0; lappend span(RSTN) 0
lappend span(WIN) [expr {$xE + 0.52}]
set segs {}
foreach net [array names trk] {
    set xs [lsort -real $span($net)]
    set x1 [expr {max(0, [lindex $xs 0] - 0.13)}]
    set x2 [expr {min($xE + 0.52, [lindex $xs end] + 0.13)}]
    R m2 $x1 [expr {$trk($net)-0.16}] $x2 [expr {$trk($net)+0.16}]
    foreach s $segs {
        lassign $s n y a b
        if {$y == $trk($net) && $x1 < $b + 0.14 && $a < $x2 + 0.14} { error "tracks of $n and $net meet at y = $y" }
    }
    lappend segs [list $net $trk($net) $x1 $x2]
}

# ---- Rails, taps, the n-well and the p-tap guard ring (as div2's)
# The n-well's west edge stands 0.18 from the guard ring's p-tap (its inner edge at 0.47; the
# kit's difftap.11 asks 0.13) and 0.35 round PA's diffusion (at 1.0; difftap.8 asks 0.18).
set xw1 0.65; set xw2 [expr {$xE - 0.3}]
if {[G PA x] - [G PA half] - $xw1 < 0.18} { error "the n-well's west edge encloses PA by less than 0.18" }
tap p 0 [expr {$xE + 0.52}] 0
tap n [expr {$xw1 + 0.3}] [expr {$xw2 - 0.3}] $yV
R m1 1.02 $yV [expr {$xE - 0.5}] [expr {$yV + 0.52}]
R nwell $xw1 [expr {$t(4) - 0.3}] $xw2 [expr {$yV + 0.72}]
foreach {x1 y1 x2 y2} [list 0 0 0.52 [expr {$yT+0.52}] $xE 0 [expr {$xE+0.52}] [expr {$yT+0.52}] \
        0 $yT [expr {$xE+0.52}] [expr {$yT+0.52}]] {
    ptapbox $x1 $y1 $x2 $y2
}

# The tile sits east of div8's third div2 tile: Q1, Q2, FB (at div2's Q height) and RSTN (at
# div2's RSTN height) in on the west edge, WIN out on the east edge.
ports [list Q1 0.1 $trk(Q1) m2 Q2 0.1 $trk(Q2) m2 FB 0.1 $trk(FB) m2 RSTN 0.1 $trk(RSTN) m2 \
    WIN [expr {$xE+0.42}] $trk(WIN) m2 VDD 1.3 [expr {$yV+0.26}] m1 VSS 1.3 0.26 m1]
puts "divwin: [g [expr {$xE + 0.52}]] x [g [expr {$yT + 0.52}]] um"
finish divwin
