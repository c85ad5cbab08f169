# vco_core layout: citclk's VCO core (v2i, five-stage ring, vcobuf) drawn with the kit's
# own device generators, placement and wiring by hand-written coordinates (um) and small
# loops over the tiles. Run from build/layout (make layout):
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc vco_core.tcl
# VCO_TILE=1 in the environment draws one ring tile alone as cell ring_stage, with its
# ports labelled, to measure its extracted node capacitance.

# ---- Sizes: each device's w per finger, l and nf, as in the schematics (xschem/*.sch).
#      name  model          w     l    nf   why
set sizes {
    MP1  pfet_01v8_lvt   5     0.5  5    {ring PMOS starver, 1.25 x M3's current on M3's finger}
    MP2  pfet_01v8       3     0.15 1    {ring switching PMOS, 2 x MN2}
    MP3  pfet_01v8       0.42  0.15 1    {ring preset to VDD, minimum}
    MN2  nfet_01v8       1.5   0.15 1    {ring switching NMOS}
    MN3  nfet_01v8       0.42  0.15 1    {ring preset to VSS, minimum}
    MN1  nfet_01v8       5     0.5  2    {ring NMOS starver, 2.5 x M5}
}
foreach {n model w l nf why} $sizes { set dev($n) [list $model $w $l $nf] }

# ---- Drawing helpers. Coordinates in um, snapped to the 5 nm grid.
proc g {v} { return [format %.3f [expr {round($v * 200.0) / 200.0}]] }
proc R {layer x1 y1 x2 y2} {
    box values [g $x1]um [g $y1]um [g $x2]um [g $y2]um
    paint $layer
}
# via1 (m1-m2) and via2 (m2-m3) centred at x y, with their metals' enclosures
proc V1 {x y} {
    R m1 [expr {$x-0.13}] [expr {$y-0.16}] [expr {$x+0.13}] [expr {$y+0.16}]
    R m2 [expr {$x-0.13}] [expr {$y-0.16}] [expr {$x+0.13}] [expr {$y+0.16}]
    R via1 [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}]
}
# the same, flat (m1 wider than tall) for a gate contact row
proc V1h {x y} {
    R m1 [expr {$x-0.16}] [expr {$y-0.13}] [expr {$x+0.16}] [expr {$y+0.13}]
    R m2 [expr {$x-0.16}] [expr {$y-0.13}] [expr {$x+0.16}] [expr {$y+0.13}]
    R via1 [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}]
}
proc V2 {x y} {
    R m2 [expr {$x-0.14}] [expr {$y-0.185}] [expr {$x+0.14}] [expr {$y+0.185}]
    R m3 [expr {$x-0.165}] [expr {$y-0.165}] [expr {$x+0.165}] [expr {$y+0.165}]
    R via2 [expr {$x-0.14}] [expr {$y-0.14}] [expr {$x+0.14}] [expr {$y+0.14}]
}
# a tap strip under a rail: p (VSS, in the substrate) or n (VDD, in the nwell), x1..x2, bottom y
proc tap {kind x1 x2 y} {
    set d [expr {$kind eq "p" ? "psubdiff" : "nsubdiff"}]
    set c [expr {$kind eq "p" ? "psc" : "nsc"}]
    R $d $x1 [expr {$y+0.05}] $x2 [expr {$y+0.47}]
    R li $x1 [expr {$y+0.095}] $x2 [expr {$y+0.425}]
    R $c [expr {$x1+0.2}] [expr {$y+0.175}] [expr {$x2-0.2}] [expr {$y+0.345}]
    R mcon [expr {$x1+0.2}] [expr {$y+0.175}] [expr {$x2-0.2}] [expr {$y+0.345}]
    R m1 $x1 $y $x2 [expr {$y+0.52}]
}

# A MOS from the kit's generator, centred at x y, without its own guard ring (the tile's
# tap strips and the core's guard rings serve). Fingers are side by side in x, gates
# vertical; strip j (0..nf) of source/drain lies at x + (j - nf/2) * pitch.
array set gcell {}
proc mos {name x y {opts {}}} {
    global dev gcell geo
    lassign $dev([regsub {_.*} $name {}]) model w l nf
    set key "$model $w $l $nf $opts"
    if {![info exists gcell($key)]} {
        set gcell($key) [magic::gencell_makecell sky130::sky130_fd_pr__$model \
            w $w l $l nf $nf guard 0 {*}$opts]
    }
    # the generator centres the cell's extent, not the gate: a contact row on one side
    # only (topc/botc) shifts the gate away from it
    set gp [expr {[string match p* $model] ? 0.32 : 0.275}]
    set o [dict merge {topc 1 botc 1} $opts]
    set et [expr {[dict get $o topc] ? $gp + 0.165 : 0.13}]
    set eb [expr {[dict get $o botc] ? $gp + 0.165 : 0.13}]
    load $::cur
    box values 0 0 0 0
    getcell $gcell($key) child 0 0 parent [g $x]um [g [expr {$y + ($et - $eb) / 2.0}]]um
    identify $name
    select clear
    set he [expr {($nf > 1 && $l < 0.185) ? 0.0925 : $l / 2.0}]
    set geo($name) [dict create x $x y $y w $w l $l nf $nf pitch [expr {2*$he + 0.29}] \
        top [expr {$y + $w/2.0}] bot [expr {$y - $w/2.0}] \
        padt [expr {$y + $w/2.0 + $gp}] padb [expr {$y - $w/2.0 - $gp}] \
        half [expr {$nf * ($he + 0.145) + 0.145}]]
}
proc G {name key} { return [dict get $::geo($name) $key] }
proc strip {name j} {
    return [expr {[G $name x] + ($j - [G $name nf] / 2.0) * [G $name pitch]}]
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
    set xn1 [expr {$xi + $so2 - (($nfn1 % 2) ? 0.5 * ($ln1 + 0.29) : 0)}]
    # pitch: the widest band (starvers) plus diffusion spacing with margin
    set wt [expr {max(2*($nfp1*($lp1/2.0+0.145)+0.145), 2*($nfn1*($ln1/2.0+0.145)+0.145)) + 0.36}]
    array set T [list wt $wt ht $ht xi $xi x3 $x3 xv $xv yin $yin trk $trk ypb $ypb ynb $ynb \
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
    tap p 0 $wt 0
    tap n 0 $wt [expr {$ht - 0.52}]
    R nwell -0.2 [expr {[G MP2 bot] - 0.31}] [expr {$wt + 0.2}] [expr {$ht + 0.2}]
    # starvers' rail strips: MN1 even strips to VSS, MP1 odd strips to VDD
    for {set j 0} {$j <= $nfn1} {incr j 2} {
        set x [strip MN1 $j]; R m1 [expr {$x-0.115}] 0.5 [expr {$x+0.115}] [expr {[G MN1 bot]+0.1}]
    }
    for {set j 1} {$j <= $nfp1} {incr j 2} {
        set x [strip MP1 $j]; R m1 [expr {$x-0.115}] [expr {[G MP1 top]-0.1}] [expr {$x+0.115}] [expr {$ht-0.5}]
    }
    # bias bars across the tile, over the starvers' gate contacts
    R m1 0 [expr {$ynb-0.115}] $wt [expr {$ynb+0.115}]
    R m1 0 [expr {$ypb-0.115}] $wt [expr {$ypb+0.115}]
    # P: MP1's even strips by an m2 bar, down to MP2's source strip
    for {set j 0} {$j <= $nfp1} {incr j 2} { V1 [strip MP1 $j] $yp1 }
    R m2 [expr {[strip MP1 0]-0.13}] [expr {$yp1-0.16}] [expr {[strip MP1 [expr {$nfp1 - ($nfp1 % 2)}]]+0.13}] [expr {$yp1+0.16}]
    set xs2 [expr {$xi + $so2}]
    V1 $xs2 [expr {[G MP2 top]-0.2}]
    R m2 [expr {$xs2-0.13}] [expr {[G MP2 top]-0.2}] [expr {$xs2+0.13}] $yp1
    # N: MN1's odd strips by an m2 bar, up to MN2's source strip
    for {set j 1} {$j <= $nfn1} {incr j 2} { V1 [strip MN1 $j] $yn1 }
    if {$nfn1 > 2} {
        R m2 [expr {[strip MN1 1]-0.13}] [expr {$yn1-0.16}] [expr {[strip MN1 [expr {$nfn1 - 1 + ($nfn1 % 2)}]]+0.13}] [expr {$yn1+0.16}]
    }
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

# ---- Tile alone (VCO_TILE=1): the ring_stage cell with its ports, and OUT's stage wire
# of the row (two pitches of m3 on the middle track) and IN's stub to its own track.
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
    foreach {p x y l} [list IN [expr {$T(xi)+0.3}] $T(yin) m1 OUT $T(out) [expr {$T(yin)+0.4}] m1 \
            PB 0.1 $T(ypb) m1 NB 0.1 $T(ynb) m1 SETLO [expr {$T(x3)+0.145}] $T(setlo) m2 \
            SETHIB [expr {$T(x3)+0.145}] $T(sethib) m2 VDD [expr {$T(wt)-0.1}] [expr {$T(ht)-0.26}] m1 VSS [expr {$T(wt)-0.1}] 0.26 m1] {
        box values [g $x]um [g $y]um [g $x]um [g $y]um
        label $p c $l
        port make
    }
    puts "tile: pitch $T(wt) um, height $T(ht) um"
    select top cell
    writeall force
    gds write ring_stage.gds
    quit -noprompt
}
