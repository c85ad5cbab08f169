source [file join [file dirname [info script]] draw.tcl]

# Every leg of xschem/ibias.sch is a count of one unit device, NMOS or PMOS.
#      name  model             w   l    why
set sizes {
    N    nfet_01v8          1   4    {NMOS unit 1/4: L 4 keeps the legs within 4.4% of their ratios over their loads' V_DS}
    P    pfet_01v8          2   2    {PMOS unit 2/2: V_SDsat about 0.2 V, under the 0.4 V that vstart leaves ISTART at ss_cold}
}
foreach {n model w l why} $sizes { set dev($n) [list $model $w $l 1] }

# The rows, NMOS units in one and PMOS units in the other, west to east, one letter a unit:
# d dummy (one at each row's end); NMOS a M0 (the IBIAS diode), b M1 (NBCP), c M2 (IFLOOR), e M3
# (PST); PMOS p M4 (the PST diode), s M5 (ISTART). The diodes' units stand among the legs' in
# common centroid. NMOS: one half, from the centre out, mirrored about the row's centre, with
# the odd counts' single units (c, e) at the centre (their centroids 0.17 and 0.1 of a pitch
# off it); PMOS: the diode's two units at +-2 pitches of the centre.
set half {a b e a b c a b e a b a b}
set nrow [concat d [lreverse $half] c e $half d]
set prow {d s s s s s p s s s p s s s s s d}
array set net {a IBIAS b NBCP c IFLOOR e PST p PST s ISTART}

set cur ibias
cellname rename (UNNAMED) $cur
load $cur

# ---- Geometry (um). Bottom to top: VSS rail on its p-tap; the NMOS row; five m2 tracks that
# collect the drains; the PMOS row in its n-well; VDD rail on its n-tap; a p-tap guard ring
# around it all. Units stand w + 0.27 apart (p(N), p(P)); both rows centred on xc, the PMOS
# row (the wider) setting the block's width; no NMOS drain stub comes within 0.6 um of a PMOS
# one where they pass each other (at the ISTART track).
foreach k {N P} {
    lassign [lrange $dev($k) 1 2] w l
    set p($k) [expr {$w + 0.27}]
    set sd($k) [expr {$l / 2.0 + 0.145}]             ;# a unit's strip pads from its centre
    set hu($k) [expr {$l / 2.0 + 0.29}]              ;# a unit's diffusion half-height
    set hw($k) [expr {$w / 2.0}]                     ;# and half-width
    set gc($k) [expr {$w / 2.0 + 0.55}]              ;# gate contact from the end unit's centre
}
set nn [llength $nrow]; set np [llength $prow]
set xc [expr {0.52 + 1.1 + $gc(P) + ($np - 1) / 2.0 * $p(P)}]   ;# guard ring, n-well, contact
set xE [expr {2 * $xc - 0.52}]                       ;# the guard ring's inner east edge
set yN [expr {0.52 + 0.35 + $hu(N)}]                 ;# NMOS row, clear of the VSS tap
set yt0 [expr {$yN + $sd(N) + 0.115 + 0.5}]          ;# track 0, then 0.6 apart
foreach {k n} {0 IBIAS 1 NBCP 2 IFLOOR 3 ISTART 4 PST} { set trk($n) [expr {$yt0 + 0.6*$k}] }
set yP [expr {$trk(PST) + 0.16 + 0.6 + $hu(P)}]      ;# PMOS row
set yV [expr {$yP + $hu(P) + 0.35}]                  ;# VDD rail's bottom
set yT [expr {$yV + 0.52 + 0.7}]                     ;# the guard ring's top side

# ---- The rows: units, gate lines with a contact at each end (the NMOS row's on IBIAS, the
# PMOS row's on PST), sources to the rail, drains up (NMOS) or down (PMOS) to their tracks on
# m1 stubs. A dummy's strips join its gate line's
# track (IBIAS, PST): every terminal on one net but the body, so it carries no current and LVS
# drops it.
proc row {kind letters y rail} {
    global p sd hw gc net trk span xc
    set net(d) [expr {$kind eq "N" ? "IBIAS" : "PST"}]
    set n [llength $letters]
    set x0 [expr {$xc - ($n - 1) / 2.0 * $p($kind)}]
    set dir [expr {$y < $rail ? 1 : -1}]             ;# +1: the rail is above (PMOS)
    set hl [expr {[lindex $::dev($kind) 2] / 2.0}]
    set i 0
    foreach k $letters {
        set x [expr {$x0 + $i*$p($kind)}]
        unit ${kind}_$i $x $y
        set ys [expr {$y + $dir*$sd($kind)}]; set yd [expr {$y - $dir*$sd($kind)}]
        if {$k eq "d"} {
            R m1 [expr {$x-0.13}] [expr {min($ys,$yd)}] [expr {$x+0.13}] [expr {max($ys,$yd)}]
        } else {
            R m1 [expr {$x-$hw($kind)}] [expr {min($ys,$rail)}] [expr {$x+$hw($kind)}] [expr {max($ys,$rail)}]
        }
        set yk $trk($net($k))
        R m1 [expr {$x-0.13}] [expr {min($yd,$yk)}] [expr {$x+0.13}] [expr {max($yd,$yk)}]
        V1 $x $yk
        lappend span($net($k)) $x
        if {$i > 0} { R poly [expr {$x-$p($kind)+$hw($kind)+0.05}] [expr {$y-$hl}] [expr {$x-$hw($kind)-0.05}] [expr {$y+$hl}] }
        incr i
    }
    # the gate line's end contacts, each up or down on m2 to the gate's track
    set gnet $net(d)
    set xr [expr {$x0 + ($n-1)*$p($kind)}]
    foreach {xg xu} [list [expr {$x0-$gc($kind)}] [expr {$x0-$hw($kind)-0.05}] [expr {$xr+$gc($kind)}] [expr {$xr+$hw($kind)+0.05}]] {
        R poly [expr {min($xg,$xu)-0.165}] [expr {$y-$hl}] [expr {max($xg,$xu)+0.165}] [expr {$y+$hl}]
        pcon $xg $y
        V1 $xg $y
        R m2 [expr {$xg-0.13}] [expr {min($y,$trk($gnet))}] [expr {$xg+0.13}] [expr {max($y,$trk($gnet))}]
        lappend span($gnet) $xg
    }
}
row N $nrow $yN 0.26
row P $prow $yP [expr {$yV + 0.26}]

# ---- Tracks, each as long as its stubs need, IBIAS on to the west edge and IFLOOR to the east
# one; NBCP and ISTART rise on m3 to the top edge (cp and vstart sit above).
set xnb [expr {$xE - 1.0}]                           ;# NBCP's riser, at the east end
set xst $xc                                          ;# ISTART's, on the centre unit's stub
lappend span(IBIAS) 0
lappend span(IFLOOR) [expr {$xE + 0.52}]
lappend span(NBCP) $xnb
foreach n {IBIAS NBCP IFLOOR ISTART PST} {
    set xs [lsort -real $span($n)]
    R m2 [expr {[lindex $xs 0]-0.13}] [expr {$trk($n)-0.16}] [expr {[lindex $xs end]+0.13}] [expr {$trk($n)+0.16}]
}
foreach {n x} [list NBCP $xnb ISTART $xst] {
    V2 $x $trk($n)
    R m3 [expr {$x-0.165}] $trk($n) [expr {$x+0.165}] [expr {$yT+0.52}]
}

# ---- Rails, taps, the n-well and the p-tap guard ring
set xw1 [expr {$xc - ($np-1)/2.0*$p(P) - $gc(P) - 0.6}]; set xw2 [expr {2*$xc - $xw1}]
tap p 0 [expr {$xE + 0.52}] 0
tap n [expr {$xw1 + 0.3}] [expr {$xw2 - 0.3}] $yV
R m1 1.02 $yV [expr {$xE - 0.5}] [expr {$yV + 0.52}]
R nwell $xw1 [expr {$yP - $hu(P) - 0.2}] $xw2 [expr {$yV + 0.72}]
foreach {x1 y1 x2 y2} [list 0 0 0.52 [expr {$yT+0.52}] $xE 0 [expr {$xE+0.52}] [expr {$yT+0.52}] \
        0 $yT [expr {$xE+0.52}] [expr {$yT+0.52}]] {
    ptapbox $x1 $y1 $x2 $y2
}

# each port at the edge that faces its neighbour: IBIAS west (the pin), IFLOOR east (vco_core),
# NBCP and ISTART on m3 at the top (cp and vstart above)
ports [list IBIAS 0.1 $trk(IBIAS) m2 IFLOOR [expr {$xE+0.42}] $trk(IFLOOR) m2 \
    NBCP $xnb [expr {$yT+0.42}] m3 ISTART $xst [expr {$yT+0.42}] m3 \
    VDD 1.3 [expr {$yV+0.26}] m1 VSS 1.3 0.26 m1]
puts "ibias: [g [expr {$xE + 0.52}]] x [g [expr {$yT + 0.52}]] um; unit pitches [g $p(N)] and [g $p(P)] um"
finish ibias
