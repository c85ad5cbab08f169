# ---- Sizes, as in the schematics (xschem/ring_stage.sch, spice/ring.spice, xschem/v2i.sch,
# xschem/vcobuf.sch, spice/vco_core.spice): each MOS's w per finger (the generators' w), l, nf;
# a resistor's strip width, length per unit strip and number of unit strips in series.
#      name  model             w     l     nf   why
set sizes {
    MP1  pfet_01v8_lvt      5     0.5   5    {ring PMOS starver, 1.25 x M3 on M3's finger}
    MP2  pfet_01v8          3     0.15  1    {ring switching PMOS, 2 x MN2}
    MP3  pfet_01v8          0.42  0.15  1    {ring preset to VDD, minimum}
    MN2  nfet_01v8          1.5   0.15  1    {ring switching NMOS}
    MN3  nfet_01v8          0.42  0.15  1    {ring preset to VSS, minimum}
    MN1  nfet_01v8          2     0.5   5    {ring NMOS starver, 2.5 x M5 on M5's finger}
    MPI  pfet_01v8          0.84  0.15  1    {ring's preset inverter (PDN to pdnb), static}
    MNI  nfet_01v8          0.42  0.15  1    {ring's preset inverter}
    VM1  nfet_01v8_lvt      10    0.5   16   {v2i V-to-I device, low V_T and wide: near V_T}
    VM2  nfet_01v8          5     0.15  2    {v2i power-down switch at R_vi's foot}
    VM3  pfet_01v8_lvt      5     0.5   5    {v2i PMOS diode (PB), the starvers' finger}
    VM4  pfet_01v8_lvt      5     0.5   2    {v2i NB leg, half of M3}
    VM5  nfet_01v8          2     0.5   2    {v2i NB diode, the NMOS starvers' finger}
    VM6  pfet_01v8          1     0.15  1    {v2i PB pull-up in power-down}
    VM7  nfet_01v8          0.5   0.15  1    {v2i NB pull-down in power-down}
    VM8  pfet_01v8          1     0.15  1    {v2i local PDN inverter}
    VM9  nfet_01v8          0.5   0.15  1    {v2i local PDN inverter}
    VR1  res_high_po_1p41   1.41  3.0   4    {R_vi: unit strips in series, a dummy strip at each end}
    VR2  res_high_po_1p41   1.41  1.41  1    {floor resistor, IFLOOR to PB}
    TM1  pfet_01v8          0.84  0.15  1    {tap restorer input: small on its ring node}
    TM2  nfet_01v8          0.42  0.15  1    {tap restorer input}
    TM3  pfet_01v8          2     0.15  1    {tap restorer output (B)}
    TM4  nfet_01v8          1     0.15  1    {tap restorer output}
    TM5  pfet_01v8          2.5   0.15  2    {tap taper to CLK, or B's equal dummy load}
    TM6  nfet_01v8          1.25  0.15  2    {tap taper}
    TM9  pfet_01v8          2     0.15  1    {tap phase driver, first inverter}
    TM10 nfet_01v8          1     0.15  1    {tap phase driver, first inverter}
    TM11 pfet_01v8          2     0.15  2    {tap phase driver (PH)}
    TM12 nfet_01v8          1     0.15  2    {tap phase driver (PH)}
    CM7  pfet_01v8          2.5   0.15  6    {CLK driver, on stage 5's taper}
    CM8  nfet_01v8          1.25  0.15  6    {CLK driver}
}
foreach {n model w l nf why} $sizes { set dev($n) [list $model $w $l $nf] }
# end dummies: one finger of the starvers' (and the diodes') own
set dev(DPL) [lreplace $dev(MP1) 3 3 1]; set dev(DPR) $dev(DPL)
set dev(DNL) [lreplace $dev(MN1) 3 3 1]; set dev(DNR) $dev(DNL)

# ---- The shared primitives (box, vias, taps, kit devices, poly contact, links, resistor strips,
# labels); the script finds them beside itself.
source [file join [file dirname [info script]] draw.tcl]

# an inverter column on the tile's grid: PMOS above the gate row yin, NMOS below, no
# contacts of their own; a poly bar at yin joins the gates, with the input contact east of
# the fingers at xpad. Drains (odd strips) join through yin on m1; sources go to the rails.
proc inv {pn nn xpad} {
    global T
    lassign [lrange $::dev($pn) 1 end] wp lp nf
    lassign [lrange $::dev($nn) 1 end] wn
    set he [expr {$lp / 2.0}]
    set x [expr {$xpad - 0.45 - $nf / 2.0 * (2*$he + 0.29)}]
    mos $pn $x [expr {$T(yin) + 0.4 + $wp/2.0}] {topc 0 botc 0 min_allc 0}
    mos $nn $x [expr {$T(yin) - 0.275 - $wn/2.0}] {topc 0 botc 0 min_allc 0}
    R poly [expr {[strip $pn 0]}] [expr {$T(yin)-0.165}] $xpad [expr {$T(yin)+0.165}]
    for {set k 0} {$k < $nf} {incr k} {
        set xg [expr {[strip $pn $k] + $he + 0.145}]
        R poly [expr {$xg-$lp/2.0}] $T(yin) [expr {$xg+$lp/2.0}] [G $pn bot]
    }
    pcon $xpad $T(yin)
    for {set j 0} {$j <= $nf} {incr j} {
        if {$j % 2} {
            set xs [strip $pn $j]
            R m1 [expr {$xs-0.115}] [expr {[G $nn top]-0.1}] [expr {$xs+0.115}] [expr {[G $pn bot]+0.1}]
        } else {
            link $pn $j [expr {$T(ht)-0.5}]
            link $nn $j 0.5
        }
    }
    R m1 [expr {[strip $pn 1]-0.115}] [expr {$T(yin)-0.115}] [expr {[strip $pn [expr {$nf - 1 + ($nf % 2)}]]+0.115}] [expr {$T(yin)+0.115}]
}
# ---- The ring tile: one current-starved stage (ring_stage.sch) as it sits in the row.
# Bottom to top: VSS rail on a p-tap strip; MN1 (NMOS starver, gates up to the NB bar);
# MN3 (preset) and MN2; the inverter's shared gate contact IN; MP2 and MP3 (preset);
# the PB bar; MP1 (PMOS starver, gates down to PB); VDD rail on an n-tap strip.
# PB and NB are m1 bars across the tile, continuous along the row. Horizontal m3 tracks
# over MP2 carry the stage wires (drawn by the core); m2 stubs reach them from OUT and IN.
proc ring_tile {} {
    global T
    set xv 0.2                                     ;# m2 drops of VDD/VSS to the presets
    set so3 [expr {[lindex $::dev(MP3) 2] / 2.0 + 0.145}]
    set so2 [expr {[lindex $::dev(MP2) 2] / 2.0 + 0.145}]
    set x3 [expr {$xv + $so3}]                     ;# preset column (MP3, MN3)
    set xi [expr {$x3 + $so3 + $so2 + 0.29 + 0.42}] ;# inverter column (MP2, MN2)
    lassign [lrange $::dev(MN1) 1 end] wn1 ln1 nfn1
    lassign [lrange $::dev(MN2) 1 end] wn2
    lassign [lrange $::dev(MN3) 1 end] wn3
    lassign [lrange $::dev(MP1) 1 end] wp1 lp1 nfp1
    lassign [lrange $::dev(MP2) 1 end] wp2
    lassign [lrange $::dev(MP3) 1 end] wp3
    # y stack: gate contacts clear the next device's poly by poly.2 and its p-diffusion by licon.9
    set yn1 [expr {0.8 + $wn1/2.0}]
    set ynb [expr {0.8 + $wn1 + 0.275}]
    set yn2 [expr {$ynb + 0.52 + $wn2/2.0}]
    set yn3 [expr {$ynb + 0.52 + $wn3/2.0}]
    set yin [expr {$yn2 + $wn2/2.0 + 0.275}]
    set yp2 [expr {$yin + 0.4 + $wp2/2.0}]
    set trk [list [expr {$yin+0.6}] [expr {$yin+1.25}] [expr {$yin+1.9}]]
    set ypb [expr {max($yin + 0.4 + $wp2 + 0.52, $yin + 2.55 + 0.32 + $wp3 + 0.52)}]
    set yp3 [expr {$ypb - 0.52 - $wp3/2.0}]
    set yp1 [expr {$ypb + 0.32 + $wp1/2.0}]
    set ht [expr {$yp1 + $wp1/2.0 + 0.3 + 0.47}]
    # x of the starvers: MP1's first strip clear of the VDD drop; MN1's N strip under MN2's source
    set xp1 [expr {$xv + 0.42 + $nfp1 / 2.0 * ($lp1 + 0.29)}]
    set xn1 [expr {$xv + 0.42 + ($nfn1 / 2.0 - 1) * ($ln1 + 0.29)}]
    # pitch: the widest band (starvers) plus diffusion spacing with margin
    set wt [expr {max(2*($nfp1*($lp1/2.0+0.145)+0.145), 2*($nfn1*($ln1/2.0+0.145)+0.145)) + 0.36}]
    array set T [list wt $wt ht $ht xi $xi x3 $x3 xv $xv yin $yin trk $trk ypb $ypb ynb $ynb \
        yn1 $yn1 yp1 $yp1 yn3 $yn3 yp3 $yp3 ynw [expr {$yin + 0.09}] \
        sethib [expr {$yp3 - $wp3/2.0 - 0.32}] setlo [expr {$yn3 + $wn3/2.0 + 0.275}] \
        out [expr {$xi - 0.43}] in [expr {$xi + 0.63}]]

    # devices
    mos MN1 $xn1 $yn1 {topc 1 botc 0}
    mos MN3 $x3 $yn3 {topc 1 botc 0}
    mos MN2 $xi $yn2 {topc 1 botc 0}
    mos MP2 $xi $yp2 {topc 0 botc 0}
    mos MP3 $x3 $yp3 {topc 0 botc 1}
    mos MP1 $xp1 $yp1 {topc 0 botc 1}

    # rails, taps and the n-well
    set xnb [expr {$xn1 - [G MN1 half] - 0.1}]
    tap p $xnb [expr {$xnb + $wt}] 0
    tap n 0 $wt [expr {$ht - 0.52}]
    R nwell -0.2 $T(ynw) [expr {$wt + 0.2}] [expr {$ht + 0.2}]
    # starvers' rail strips: MN1 even strips to VSS, MP1 odd strips to VDD
    for {set j 0} {$j <= $nfn1} {incr j 2} {
        set x [strip MN1 $j]; R m1 [expr {$x-0.115}] 0.5 [expr {$x+0.115}] [expr {[G MN1 bot]+0.1}]
    }
    for {set j 1} {$j <= $nfp1} {incr j 2} {
        set x [strip MP1 $j]; R m1 [expr {$x-0.115}] [expr {[G MP1 top]-0.1}] [expr {$x+0.115}] [expr {$ht-0.5}]
    }
    # bias bars across the tile, over the starvers' gate contacts
    # (NB's starts at MN1, as the VSS rail, so that an end dummy's gate contact, a pitch
    # away, stays clear)
    R m1 $xnb [expr {$ynb-0.125}] [expr {$xnb+$wt}] [expr {$ynb+0.125}]
    set T(xnb) $xnb
    R m1 0 [expr {$ypb-0.125}] $wt [expr {$ypb+0.125}]
    # P: MP1's even strips by an m2 bar, down to MP2's source strip
    for {set j 0} {$j <= $nfp1} {incr j 2} { V1 [strip MP1 $j] $yp1 }
    R m2 [expr {[strip MP1 0]-0.13}] [expr {$yp1-0.16}] [expr {[strip MP1 [expr {$nfp1 - ($nfp1 % 2)}]]+0.13}] [expr {$yp1+0.16}]
    set xs2 [expr {$xi + $so2}]
    V1 $xs2 [expr {[G MP2 top]-0.2}]
    R m2 [expr {$xs2-0.13}] [expr {[G MP2 top]-0.2}] [expr {$xs2+0.13}] $yp1
    # N: MN1's odd strips by an m2 bar, up to MN2's source strip
    for {set j 1} {$j <= $nfn1} {incr j 2} { V1 [strip MN1 $j] $yn1 }
    set xs2 [expr {$xi + $so2}]
    R m2 [expr {min([strip MN1 1],$xs2)-0.13}] [expr {$yn1-0.16}] [expr {max([strip MN1 [expr {$nfn1 - 1 + ($nfn1 % 2)}]],$xs2)+0.13}] [expr {$yn1+0.16}]
    V1 $xs2 [expr {[G MN2 bot]+0.2}]
    R m2 [expr {$xs2-0.13}] $yn1 [expr {$xs2+0.13}] [expr {[G MN2 bot]+0.2}]
    # OUT: MP2 and MN2 drains joined west of the gate contact; presets' drains jog in
    set xd2 [expr {$xi - $so2}]
    R m1 [expr {$xi-0.56}] [expr {[G MN2 top]-0.25}] [expr {$xi-0.30}] [expr {[G MP2 bot]+0.25}]
    R m1 [expr {$x3+$so3-0.115}] [expr {$yp3-0.115}] [expr {$xd2+0.115}] [expr {$yp3+0.115}]
    R m1 [expr {$x3+$so3-0.115}] [expr {$yn3-0.115}] [expr {$xd2+0.115}] [expr {$yn3+0.115}]
    V1 $T(out) $yin
    # IN: the shared gate contact, out east to its via
    # (MP2 has no contact of its own: its gate runs down to MN2's; the generator's n-well
    # would cover a contact and come too near MN2)
    set lp2 [lindex $::dev(MP2) 2]
    R poly [expr {$xi-$lp2/2.0}] $yin [expr {$xi+$lp2/2.0}] [G MP2 bot]
    R m1 $xi [expr {$yin-0.115}] [expr {$T(in)+0.13}] [expr {$yin+0.115}]
    V1 $T(in) $yin
    # presets: sources to the VDD/VSS m2 drops, gates to via pads (tied by the core)
    V1 $xv $yp3
    V1 $xv [expr {$ht-0.26}]
    R m2 [expr {$xv-0.13}] $yp3 [expr {$xv+0.13}] [expr {$ht-0.26}]
    V1 $xv $yn3
    V1 $xv 0.26
    R m2 [expr {$xv-0.13}] 0.26 [expr {$xv+0.13}] $yn3
    V1h $x3 $T(sethib)
    V1h $x3 $T(setlo)
}

# ---- Tile alone (VCO_TILE=1 in the environment), to measure its extracted node capacitance:
# the ring_stage cell with its ports, and OUT's stage wire of the row (two pitches of m3 on the
# middle track) and IN's stub to its own track.
if {[info exists env(VCO_TILE)]} {
    set cur ring_stage
    cellname rename (UNNAMED) $cur
    load $cur
    ring_tile
    load $cur
    lassign $T(trk) t0 t1 t2
    R m2 [expr {$T(out)-0.13}] $T(yin) [expr {$T(out)+0.13}] $t1
    V2 $T(out) $t1
    R m3 $T(out) [expr {$t1-0.165}] [expr {$T(in) + 2*$T(wt)}] [expr {$t1+0.165}]
    R m2 [expr {$T(in)-0.13}] $T(yin) [expr {$T(in)+0.13}] $t0
    V2 $T(in) $t0
    R m3 [expr {$T(in)-0.6}] [expr {$t0-0.165}] [expr {$T(in)+0.165}] [expr {$t0+0.165}]
    ports [list IN [expr {$T(xi)+0.3}] $T(yin) m1 OUT $T(out) [expr {$T(yin)+0.4}] m1 \
            PB 0.1 $T(ypb) m1 NB [expr {$T(xnb)+0.1}] $T(ynb) m1 SETLO [expr {$T(x3)+0.145}] $T(setlo) m2 \
            SETHIB [expr {$T(x3)+0.145}] $T(sethib) m2 VDD [expr {$T(wt)-0.1}] [expr {$T(ht)-0.26}] m1 VSS [expr {$T(xnb)+0.1}] 0.05 m1]
    puts "tile: pitch $T(wt) um, height $T(ht) um"
    finish ring_stage
}

# ---- The core. The ring tile is one cell, placed five times in a row at one pitch W in the
# order 1 5 2 4 3, so that every stage wire is two pitches of m3 whichever way it runs. West
# of the row: end dummies and the ring's preset inverter (under stage 5's wire's far end);
# east: v2i's mirror devices in the starvers' bands (M3 beside the PMOS starvers, M5 beside
# the NMOS starvers, same orientation, dummies at the far ends), then the rest of v2i.
set cur vco_core
cellname rename (UNNAMED) $cur
cellname create ring_tile
set cur ring_tile
load ring_tile
ring_tile
set cur vco_core
load vco_core
set W $T(wt)
set yin $T(yin); set ypb $T(ypb); set ynb $T(ynb); set ht $T(ht)
lassign $T(trk) t0 t1 t2
set order {1 5 2 4 3}
for {set p 0} {$p < 5} {incr p} {
    set k [lindex $order $p]
    box values 0 0 0 0
    getcell ring_tile child 0 0 parent [g [expr {$p*$W}]]um 0
    identify xs$k
    set px($k) [expr {$p*$W}]
}
select clear

# stage wires: stage k's OUT to stage k+1's IN, each 2W + (in - out) long: the short hops
# run on past their ends (ext l/r) over the row's ends. Stage 5's runs west over the preset inverter.
set L [expr {2*$W + $T(in) - $T(out)}]
foreach {k ty ext} [list 1 $t1 - 2 $t2 - 3 $t1 r 4 $t0 r 5 $t0 l] {
    set n [expr {$k % 5 + 1}]
    set xo [expr {$px($k) + $T(out)}]
    set xn [expr {$px($n) + $T(in)}]
    set x1 [expr {min($xo,$xn)}]; set x2 [expr {max($xo,$xn)}]
    if {$ext eq "l"} { set x1 [expr {$x2 - $L}] }
    if {$ext eq "r"} { set x2 [expr {$x1 + $L}] }
    R m3 [expr {$x1-0.165}] [expr {$ty-0.165}] [expr {$x2+0.165}] [expr {$ty+0.165}]
    foreach x [list $xo $xn] { R m2 [expr {$x-0.13}] $yin [expr {$x+0.13}] $ty; V2 $x $ty }
    set ty_($k) $ty
    if {$k == 5} { set xbuf $x1 }
}
# presets: stages 1, 3, 5 SETLO = PDN, SETHIB = VDD; stages 2, 4 SETLO = VSS, SETHIB = pdnb
foreach k {1 2 3 4 5} {
    set x0 $px($k)
    set xv [expr {$x0 + $T(xv)}]; set x3 [expr {$x0 + $T(x3)}]
    if {$k % 2} {
        V2 $x3 $T(setlo)
        R m2 [expr {$xv-0.13}] [expr {$T(sethib)-0.13}] $x3 [expr {$T(sethib)+0.13}]
        R m2 [expr {$xv-0.13}] $T(sethib) [expr {$xv+0.13}] $T(yp3)
    } else {
        V2 $x3 $T(sethib)
        R m2 [expr {$xv-0.13}] [expr {$T(setlo)-0.13}] $x3 [expr {$T(setlo)+0.13}]
        R m2 [expr {$xv-0.13}] $T(yn3) [expr {$xv+0.13}] $T(setlo)
    }
}

# end dummies and v2i's mirror devices, at the starvers' pitch
set spP [expr {$W - 2*[G MP1 half]}]
set spN [expr {$W - 2*[G MN1 half]}]
set eP [expr {[G MP1 x] - [G MP1 half]}]               ;# MP1's west edge in a tile
set eN [expr {[G MN1 x] - [G MN1 half]}]
proc dummy {name side} {
    # all strips to the rail; the gate tied to one strip, the one away from the bias bar
    global T
    set up [string match DP* $name]
    set j [expr {$side eq "w" ? 0 : 1}]
    set rail [expr {$up ? $T(ht)-0.5 : 0.5}]
    set yb [expr {$up ? $T(ypb) : $T(ynb)}]
    link $name 0 $rail; link $name 1 $rail; link $name $j $yb
    set xs [strip $name $j]; set xg [G $name x]
    R m1 [expr {min($xs,$xg)-0.25}] [expr {$yb-0.125}] [expr {max($xs,$xg)+0.25}] [expr {$yb+0.125}]
}
place DPL [expr {$eP - $spP - [width DPL]}] $T(yp1) {topc 0 botc 1}
dummy DPL w
place DNL [expr {$eN - $spN - [width DNL]}] $T(yn1) {topc 1 botc 0}
dummy DNL w
set e [place VM3 [expr {5*$W + $eP}] $T(yp1) {topc 0 botc 1}]
set e [place VM4 [expr {$e + $spP}] $T(yp1) {topc 0 botc 1}]
set xpbe [expr {$e - 0.31}]                          ;# PB bar's east end: M4's last gate contact
set e [place DPR [expr {$e + $spP}] $T(yp1) {topc 0 botc 1}]
dummy DPR e
set xe $e
set w5 [lindex $dev(VM5) 1]
set e [place VM5 [expr {5*$W + $eN}] [expr {$ynb - 0.275 - $w5/2.0}] {topc 1 botc 0}]
set xnbe [expr {$e + 0.5}]                           ;# NB bar's east end, past M5's contact
set e [place DNR [expr {$e + $spN}] $T(yn1) {topc 1 botc 0}]
dummy DNR e
set xe [expr {max($xe, $e)}]
# PB and NB bars on from the row over M3, M4 and M5's gate contacts
R m1 [expr {5*$W - 0.1}] [expr {$ypb-0.125}] $xpbe [expr {$ypb+0.125}]
R m1 [expr {5*$W + [G MN1 x] - [G MN1 half] - 0.2}] [expr {$ynb-0.125}] $xnbe [expr {$ynb+0.125}]
# M3, the PB diode: sources (even strips) to VDD; drains (odd) to its gate contacts' bar:
# the diode's gate-to-drain link
for {set j 0} {$j <= [G VM3 nf]} {incr j} {
    if {$j % 2} { link VM3 $j $ypb } else { link VM3 $j [expr {$ht-0.5}] }
}
# M4: sources to VDD; drain (NB) down on m2, beside M5, onto the NB bar
for {set j 0} {$j <= [G VM4 nf]} {incr j 2} { link VM4 $j [expr {$ht-0.5}] }
for {set j 1} {$j <= [G VM4 nf]} {incr j 2} { V1 [strip VM4 $j] $T(yp1) }
set x4 [strip VM4 1]
R m2 [expr {$x4-0.13}] [expr {$T(yp1)-0.16}] [expr {[strip VM4 [expr {[G VM4 nf] - 1 + ([G VM4 nf] % 2)}]]+0.13}] [expr {$T(yp1)+0.16}]
set xnl [expr {$xnbe - 0.16}]
V1h $xnl $ynb
R m2 [expr {$x4-0.13}] $ynb [expr {$x4+0.13}] $T(yp1)
R m2 $xnl [expr {$ynb-0.13}] [expr {$x4+0.13}] [expr {$ynb+0.13}]
# M5, the NB diode: source to VSS, drain up to its gate contact on the NB bar
for {set j 0} {$j <= [G VM5 nf]} {incr j} {
    if {$j % 2} { link VM5 $j $ynb } else { link VM5 $j 0.5 }
}
# M6 (PB pull-up) under M3 below the PB bar, M7 (NB pull-down) under M5 above the NB bar
set w6 [lindex $dev(VM6) 1]; set w7 [lindex $dev(VM7) 1]
mos VM6 [G VM3 x] [expr {$ypb - 0.52 - $w6/2.0}] {topc 0 botc 1}
link VM6 1 $ypb
V1 [strip VM6 0] [G VM6 y]
R m2 [expr {[strip VM6 0]-0.13}] [G VM6 y] [expr {[strip VM6 0]+0.13}] [expr {$ht-0.26}]
V1 [strip VM6 0] [expr {$ht-0.26}]
V1h [G VM6 x] [G VM6 padb]
set ypdnb [G VM6 padb]
V2 [G VM6 x] $ypdnb
mos VM7 [G VM5 x] [expr {$ynb + 0.52 + $w7/2.0}] {topc 1 botc 0}
link VM7 1 $ynb
V1 [strip VM7 0] [G VM7 y]
R m2 [expr {[strip VM7 0]-0.13}] 0.26 [expr {[strip VM7 0]+0.13}] [G VM7 y]
V1 [strip VM7 0] 0.26
V1h [G VM7 x] [G VM7 padt]
V2 [G VM7 x] [G VM7 padt]

# v2i's column east of the dummies, out of the main n-well: M1 (tall) and M2 over the
# VSS rail, R_vi's strips, R2, then the local PDN inverter M8/M9 in its own n-well
set xnw1 [expr {$xe + 0.5}]                          ;# the main n-well's east edge
set x0 [expr {$xe + 1.0}]
set w1 [lindex $dev(VM1) 1]
set e [place VM1 $x0 [expr {0.8 + $w1/2.0}] {topc 1 botc 0}]
set nf1 [G VM1 nf]
R m1 [expr {[strip VM1 0]}] [expr {[G VM1 padt]-0.125}] [expr {[strip VM1 $nf1]}] [expr {[G VM1 padt]+0.125}]
set yd1 [expr {[G VM1 top] - 1.2}]; set ys1 [expr {[G VM1 bot] + 1.2}]
for {set j 0} {$j <= $nf1} {incr j} {
    if {$j % 2} { V1 [strip VM1 $j] $yd1 } else { V1 [strip VM1 $j] $ys1 }
}
R m2 [expr {[strip VM1 1]-0.13}] [expr {$yd1-0.16}] [expr {[strip VM1 [expr {$nf1 - 1 + ($nf1 % 2)}]]+0.13}] [expr {$yd1+0.16}]
R m2 [expr {[strip VM1 0]-0.13}] [expr {$ys1-0.16}] [expr {[strip VM1 [expr {$nf1 - ($nf1 % 2)}]]+0.13}] [expr {$ys1+0.16}]
# M1's drain (PB) up on m2 and west on m3 to the PB bar
set xd [strip VM1 [expr {$nf1 - 1 + ($nf1 % 2)}]]
R m2 [expr {$xd-0.13}] [expr {min($yd1,$ypb)}] [expr {$xd+0.13}] [expr {max($yd1,$ypb)}]
V2 $xd $ypb
set xpl $xpbe
V1h $xpl $ypb
V2 $xpl $ypb
# M2: no contacts of its own; a poly bar above joins its gates, contact at the east end
set e2 [place VM2 [expr {$e + 0.6}] [expr {0.8 + [lindex $dev(VM2) 1]/2.0}] {topc 0 botc 0 min_allc 0}]
set lg [lindex $dev(VM2) 2]
set yg2 [expr {[G VM2 top] + 0.3}]
set xg2 [expr {$e2 + 0.3}]
R poly [strip VM2 0] [expr {$yg2-0.165}] $xg2 [expr {$yg2+0.165}]
for {set k 0} {$k < [G VM2 nf]} {incr k} {
    set xg [expr {[strip VM2 $k] + [G VM2 pitch]/2.0}]
    R poly [expr {$xg-$lg/2.0}] [G VM2 top] [expr {$xg+$lg/2.0}] $yg2
}
pcon $xg2 $yg2
V1 $xg2 $yg2
R m2 [expr {$xg2-0.13}] $yg2 [expr {$xg2+0.13}] $ypdnb
V2 $xg2 $ypdnb
for {set j 0} {$j <= [G VM2 nf]} {incr j 2} { link VM2 $j 0.5 }
set yrb [expr {[G VM2 y] + 1.0}]
V1 [strip VM2 1] $yrb
# R_vi: the unit strips in series, end to end alternately at the bottom and top heads;
# strip 0 and strip n+1 are dummies, covered in m1 and tied to VSS at both ends
lassign [lrange $dev(VR1) 1 end] wr lr nr
set hc [expr {($lr - 0.16) / 2.0 + 1.08}]
set xr [expr {$xg2 + 1.2 + ($nr + 2) * ($wr + 0.48) / 2.0}]
res VR1 $xr [expr {1.1 + 1.05 + $hc}] [expr {$nr + 2}]
foreach i [list 0 [expr {$nr + 1}]] {
    set x [rstrip VR1 $i]
    R m1 [expr {$x-0.655}] 0.3 [expr {$x+0.655}] [expr {[rhead VR1 $i top]+1.05}]
}
for {set i 1} {$i < $nr} {incr i} {
    set end [expr {$i % 2 ? "top" : "bot"}]
    set y [rhead VR1 $i $end]
    R m1 [rstrip VR1 $i] [expr {$y-0.5}] [rstrip VR1 [expr {$i+1}]] [expr {$y+0.5}]
}
# SRC: M1's sources to strip 1's foot; RB: strip n's free end to M2's drain
set xs [rstrip VR1 1]
set ysh [rhead VR1 1 bot]
V1 $xs $ysh
R m2 [strip VM1 0] [expr {$ys1-0.16}] [expr {$xs+0.13}] [expr {$ys1+0.16}]
R m2 [expr {$xs-0.13}] [expr {min($ys1,$ysh)}] [expr {$xs+0.13}] [expr {max($ys1,$ysh)}]
set xrb [rstrip VR1 $nr]
set yrbh [rhead VR1 $nr [expr {$nr % 2 ? "top" : "bot"}]]
V1 $xrb $yrbh
R m2 [strip VM2 1] [expr {$yrb-0.16}] [expr {$xrb+0.13}] [expr {$yrb+0.16}]
R m2 [expr {$xrb-0.13}] [expr {min($yrb,$yrbh)}] [expr {$xrb+0.13}] [expr {max($yrb,$yrbh)}]
# R2: its top head on PB (m3 from M1's drain), its foot is IFLOOR
lassign [lrange $dev(VR2) 1 end] wr2 lr2
set hc2 [expr {($lr2 - 0.16) / 2.0 + 1.08}]
set xr2 [expr {[rstrip VR1 [expr {$nr+1}]] + $wr/2.0 + 1.6 + $wr2/2.0}]
res VR2 $xr2 [expr {$ypb - $hc2}] 1
V1 $xr2 $ypb
V2 $xr2 $ypb
R m3 [expr {$xpl-0.165}] [expr {$ypb-0.165}] [expr {$xr2+0.165}] [expr {$ypb+0.165}]
set yfl [rhead VR2 0 bot]
R m1 [expr {$xr2-0.5}] [expr {$yfl-0.5}] [expr {$xr2+0.5}] [expr {$yfl+0.5}]    ;# IFLOOR's label
# M8/M9: PDN in from its track, PDNB out on m3 to M2's and M6's gates
set xpad [expr {$xr2 + $wr2/2.0 + 1.2 + [width VM8] + 0.45}]
inv VM8 VM9 $xpad
V1 $xpad $yin
R m2 [expr {$xpad-0.13}] $T(setlo) [expr {$xpad+0.13}] $yin
V2 $xpad $T(setlo)
set xo [strip VM8 1]
V1 $xo $yin
R m2 [expr {$xo-0.13}] $yin [expr {$xo+0.13}] $ypdnb
V2 $xo $ypdnb
R m3 [expr {[G VM6 x]-0.165}] [expr {$ypdnb-0.165}] [expr {$xo+0.165}] [expr {$ypdnb+0.165}]
set xR [expr {$xpad + 1.0}]
set xnw2 [expr {[strip VM8 0] - 0.145 - 0.5}]       ;# M8's own n-well, west edge

# the ring's preset inverter west of the row, under the far end of stage 5's wire: PDN in from
# its track, pdnb out to its track
set xp $xbuf
inv MPI MNI $xp
V1 $xp $yin
R m2 [expr {$xp-0.13}] $T(setlo) [expr {$xp+0.13}] $yin
V2 $xp $T(setlo)
set xo [strip MPI 1]
V1 $xo $yin
R m2 [expr {$xo-0.13}] $yin [expr {$xo+0.13}] $T(sethib)
V2 $xo $T(sethib)
R m3 [expr {$xp-0.165}] [expr {$T(setlo)-0.165}] [expr {$xpad+0.165}] [expr {$T(setlo)+0.165}]
# (pdnb stops at the last tile that takes it, stage 4: less of it beside the stage wires)
R m3 [expr {$xo-0.165}] [expr {$T(sethib)-0.165}] [expr {max($px(2),$px(4)) + $T(x3) + 0.165}] [expr {$T(sethib)+0.165}]
set xL [expr {[strip MPI 0] - 0.145 - 1.2}]

# ---- The phase taps (vcobuf.sch), one a ring node, each one tap_tile cell: a row of inverters
# chained westward from the restorer's gate at the cell's east end (x = 0): TM1/TM2, TM3/TM4 (B),
# the phase driver TM9/TM10 and TM11/TM12 (PH), then B's branch on m2 over the driver to the
# taper TM5/TM6 (CT) at the west end. Rails and n-well are the row's, drawn by the core.
proc tap_tile {} {
    global T TP
    set sy $T(yin); set sh $T(ht)
    set T(yin) $TP(yin); set T(ht) $TP(ht)
    set y $TP(yin)
    set xp 0
    foreach {pn nn} {TM1 TM2 TM3 TM4 TM9 TM10 TM11 TM12 TM5 TM6} {
        inv $pn $nn $xp
        set TP(pad,$pn) $xp
        set xp [expr {[strip $pn 0] - 0.55}]
    }
    set TP(next) $xp
    foreach {a b} {TM1 TM3 TM3 TM9 TM9 TM11} {
        R m1 $TP(pad,$b) [expr {$y-0.115}] [strip $a 1] [expr {$y+0.115}]
    }
    V1 [strip TM3 1] $y
    V1 $TP(pad,TM5) $y
    R m2 $TP(pad,TM5) [expr {$y-0.16}] [strip TM3 1] [expr {$y+0.16}]
    # PH: a via on the driver's drain strip over its PMOS, for the core's drop to its track
    set TP(ph) [strip TM11 1]
    set TP(phy) [expr {$y + 0.4 + [lindex $::dev(TM11) 1]/2.0}]
    V1 $TP(ph) $TP(phy)
    set TP(ct) [strip TM5 1]
    set TP(west) [expr {[G TM5 x] - [G TM5 half]}]
    set T(yin) $sy; set T(ht) $sh
}
# the CLK driver (vco_core.spice's M7/M8), on the tap row's grid, its gate at x = 0
proc clk_drv {} {
    global T TP
    set sy $T(yin); set sh $T(ht)
    set T(yin) $TP(yin); set T(ht) $TP(ht)
    inv CM7 CM8 0
    set TP(clk) [strip CM7 1]
    set TP(cwest) [expr {[G CM7 x] - [G CM7 half]}]
    set T(yin) $sy; set T(ht) $sh
}
# tap row grid: the widest NMOS finger (TM6) over the VSS rail, the widest PMOS (TM5) under VDD
set TP(yin) [expr {0.8 + [lindex $dev(TM6) 1] + 0.275}]
set TP(ht) [expr {$TP(yin) + 0.4 + [lindex $dev(TM5) 1] + 0.77}]
foreach c {tap_tile clk_drv} {
    cellname create $c
    set cur $c
    load $c
    $c
}
set cur vco_core
load vco_core

# Two tap rows, 0.7 um clear of the ring's rails: above it the taps of stages 1, 2 and 3, below
# it those of stages 5 and 4, each cell with its gate at its own stage's OUT stub (x), so each
# sits over its own tile. Every ring node reaches its tap by one m4 riser from its stage wire,
# all cut to the longest one's length (the shorter ones run on past their landing), so the five
# nodes carry the same wire as well as the same restorer.
set y0N [expr {$ht + 0.7}]
set y0S [expr {-0.7 - $TP(ht)}]
array set rowof {1 N 2 N 3 N 5 S 4 S}
array set phase {1 P0 3 P1 5 P2 2 P3 4 P4}
array set trk {1 0 2 1 3 2 5 0 4 1}
set Lr 0
foreach k {1 2 3 4 5} {
    set yr($k) [expr {$rowof($k) eq "N" ? $y0N : $y0S}]
    set yl($k) [expr {$yr($k) + $TP(yin)}]
    set xt($k) [expr {$px($k) + $T(out)}]
    set Lr [expr {max($Lr, abs($yl($k) - $ty_($k)))}]
}
set xw 1e9; set xtE -1e9
foreach k {1 2 3 4 5} {
    set x $xt($k)
    box values 0 0 0 0
    getcell tap_tile child 0 0 parent [g $x]um [g $yr($k)]um
    identify tap$k
    select clear
    set xw [expr {min($xw, $x + $TP(west))}]
    set xtE [expr {max($xtE, $x)}]
    # the riser: from the stage wire up (or down) to the restorer's gate, Lr long
    set ye [expr {$rowof($k) eq "N" ? $ty_($k) + $Lr : $ty_($k) - $Lr}]
    V3 $x $ty_($k)
    R m4 [expr {$x-0.165}] [expr {min($ty_($k),$ye)}] [expr {$x+0.165}] [expr {max($ty_($k),$ye)}]
    V3 $x $yl($k)
    R m3 [expr {$x-0.19}] [expr {$yl($k)-0.35}] [expr {$x+0.19}] [expr {$yl($k)+0.35}]
    V2 $x $yl($k)
    V1 $x $yl($k)
}
# Trims: the ring row's stage wires leave the five nodes unequally loaded (their neighbours on
# the tracks differ: node 1's wire runs 10.3 um beside others, node 5's 4.6 um), which skews the
# phase steps by up to 4% of a step. Each fast node gets a dangling m3 trim, tapped off its
# riser, in the clear 0.7 um gap above the ring (stages 1, 3) or below the lower tap row
# (stages 5, 4, their risers run on down to it); lengths (um, west and east of the riser) from
# the extracted phase steps at tt, 400 MHz (about 21 ps a fF a stage, 0.12 fF an um), two passes.
array set trimw {1 2.3 2 0 3 0 4 0 5 9.4}
array set trime {1 0 2 0 3 5.1 4 7.4 5 0}
foreach k {1 2 3 4 5} {
    if {$trimw($k) + $trime($k) == 0} continue
    set x $xt($k)
    if {$rowof($k) eq "N"} {
        set yg [expr {$ht + 0.35}]
    } else {
        set yg [expr {$y0S - 0.35}]
        R m4 [expr {$x-0.165}] $yg [expr {$x+0.165}] [expr {$ty_($k) - $Lr}]
    }
    V3 $x $yg
    R m3 [expr {$x - $trimw($k)}] [expr {$yg-0.15}] [expr {$x + $trime($k)}] [expr {$yg+0.15}]
}
# the CLK driver west of stage 5's tap, on the chain's grid; its gate on the taper's drain (CT)
set xcd [expr {$xt(5) + $TP(next)}]
box values 0 0 0 0
getcell clk_drv child 0 0 parent [g $xcd]um [g $y0S]um
identify clkdrv
select clear
R m1 $xcd [expr {$yl(5)-0.115}] [expr {$xt(5) + $TP(ct)}] [expr {$yl(5)+0.115}]
set xw2 [expr {min($xw, $xcd + $TP(cwest))}]
set xL [expr {min($xL, $xw2 - 1.2)}]
# P0..P4: each driver's drain up on m2 to its own m3 track over its row, every track from the
# rows' west end to the core's east edge, where psel stands: five equal wires, each between two
# VSS shields (tied to the guard ring at the east edge), so each has the same neighbours
foreach k {1 2 3 4 5} {
    set x [expr {$xt($k) + $TP(ph)}]
    set yp [expr {$yr($k) + $TP(phy)}]
    set ytr [expr {$yl($k) + 1.75 + 1.8*$trk($k)}]
    R m2 [expr {$x-0.13}] [expr {min($yp,$ytr)}] [expr {$x+0.13}] [expr {max($yp,$ytr)}]
    V2 $x $ytr
    R m3 $xw [expr {$ytr-0.15}] [expr {$xR+0.52}] [expr {$ytr+0.15}]
    set yph($phase($k)) $ytr
}
foreach {y0 n} [list $y0N 3 $y0S 2] {
    for {set i 0} {$i <= $n} {incr i} {
        set ysh [expr {$y0 + $TP(yin) + 0.85 + 1.8*$i}]
        R m3 $xw [expr {$ysh-0.15}] [expr {$xR+0.52}] [expr {$ysh+0.15}]
        V2 [expr {$xR+0.26}] $ysh
        V1 [expr {$xR+0.26}] $ysh
    }
}
# the rows' rails (VSS on to the guard ring's west side), n-wells, and m2 straps from their VDD
# rails to the ring's: above at the rows' east end, below at the core's west end
set xs [expr {$xtE + 0.8}]
set xeR [expr {$xs + 0.4}]
foreach y0 [list $y0N $y0S] {
    tap p [expr {$xL-0.52}] $xeR $y0
    tap n [expr {$xL + 1.0}] $xeR [expr {$y0 + $TP(ht) - 0.52}]
    R m1 [expr {$xL+0.5}] [expr {$y0+$TP(ht)-0.52}] $xeR [expr {$y0+$TP(ht)}]
    R nwell [expr {$xL + 0.7}] [expr {$y0 + $TP(yin) + 0.09}] [expr {$xeR + 0.2}] [expr {$y0 + $TP(ht) + 0.2}]
}
foreach {x ya yb} [list $xs [expr {$ht-0.26}] [expr {$y0N+$TP(ht)-0.26}] \
        [expr {$xL+0.75}] [expr {$y0S+$TP(ht)-0.26}] [expr {$ht-0.26}]] {
    V1 $x $ya; V1 $x $yb
    R m2 [expr {$x-0.13}] $ya [expr {$x+0.13}] $yb
}

# the ring's rails and taps outside the tiles, n-wells, and the p-tap guard ring around the core
tap p [expr {$xL-0.52}] $T(xnb) 0
tap p [expr {5*$W + $T(xnb)}] [expr {$xR+0.52}] 0
tap n [expr {$xL + 1.0}] 0 [expr {$ht - 0.52}]
tap n [expr {5*$W}] [expr {$xnw1 - 0.3}] [expr {$ht - 0.52}]
tap n [expr {$xnw2 + 0.3}] [expr {$xR - 0.7}] [expr {$ht - 0.52}]
R m1 [expr {$xL+0.5}] [expr {$ht-0.52}] [expr {$xR-0.5}] $ht
R nwell [expr {$xL + 0.7}] $T(ynw) $xnw1 [expr {$ht + 0.2}]
R nwell $xnw2 $T(ynw) [expr {$xR - 0.4}] [expr {$ht + 0.2}]
set yt [expr {max($y0N + $TP(ht), $y0N + $TP(yin) + 0.85 + 5.4 + 0.15) + 0.7}]
set yb [expr {$y0S - 1.22}]
foreach {x1 y1 x2 y2} [list [expr {$xL-0.52}] $yb $xL [expr {$yt+0.52}] \
        $xR $yb [expr {$xR+0.52}] [expr {$yt+0.52}] [expr {$xL-0.52}] $yt [expr {$xR+0.52}] [expr {$yt+0.52}] \
        [expr {$xL-0.52}] $yb [expr {$xR+0.52}] [expr {$yb+0.52}]] {
    ptapbox $x1 $y1 $x2 $y2
}

# ports, labelled on metal; P0..P4 on their tracks at the east edge
set xclk [expr {$xcd + $TP(clk) + 0.2}]
R m1 [expr {$xclk-0.1}] [expr {$yl(5)-0.115}] [expr {$xclk+0.1}] [expr {$yl(5)+0.115}]   ;# CLK's label shape, on the driver's drain bar
set pl [list VCTRL [G VM1 x] [G VM1 padt] m1 PDN [expr {$xp+0.5}] $T(setlo) m3 \
        IFLOOR $xr2 $yfl m1 CLK $xclk $yl(5) m1 \
        VDD [expr {$xL+0.7}] [expr {$ht-0.05}] m1 VSS [expr {$xL+0.3}] 0.05 m1]
foreach p {P0 P1 P2 P3 P4} { lappend pl $p [expr {$xR+0.42}] $yph($p) m3 }
ports $pl
puts "vco_core: [g [expr {$xR - $xL + 1.04}]] x [g [expr {$yt + 0.52 - $yb}]] um; tile pitch [g $W] um; riser [g $Lr] um"
finish vco_core
