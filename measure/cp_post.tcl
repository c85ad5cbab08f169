# cp bench figures from the run's cp.txt (wrdata of UP, DN, the current into
# the held OUT node, and the currents into OUT through the steering switches
# of UP (iup, MP20) and of DN (idn, MN22, positive out of OUT)).
# The time windows and OUT voltages follow the sequence in benches/cp.sp.
# Every figure is the worst over a fixed list of OUT voltages that covers the
# lock voltages of every corner and crossing (0.45 to 1.05 V); none depends on the corner.
# Prints i_up_ua, i_dn_ua, spo_out_v, t_rst_ps, spo_ps, spo_abs_ps, q_up_fc,
# q_dn_fc, q_net_fc, q_net_out_v, spo_net_ps, spo_net_abs_ps, q_up_rel_pct,
# q_dn_rel_pct, i_mismatch_max_pct, i_tail_pdn_na as "name = number"; a
# figure that can't be measured is reported on stderr and the script exits
# non-zero.
# The computations are procedures in cp_post:: (tests/posts.test calls them);
# the main part runs only when the script is run itself (tclsh measure/cp_post.tcl).
source [file join [file dirname [info script]] measure.tcl]

namespace eval cp_post {
    namespace export figure
    variable ns 1e-9
    # DC steps while a switch is held on: OUT voltage and the end of its step
    # (ns) with UP held; DN's steps end dn_later ns later. Each is read from
    # 2.5 to 0.5 ns before its end.
    variable steps {0.45 142 0.55 148 0.675 154 0.8 160 0.925 166 1.05 172 1.1 178}
    variable dn_later 88
    # the lock range: the OUT voltages at which the offsets are judged
    variable lock {0.45 0.55 0.675 0.8 0.925 1.05}
    # coincident pulses: OUT voltage and the REF edges (ns) of the measured
    # pulses (the last two of each group of three, 10 ns apart); each pulse's
    # charge is integrated over window ns from its REF edge
    variable groups {0.45 {20 30} 0.8 {60 70} 1.05 {100 110}}
    variable window 9.5
    # PDN high with a switch held on: the windows (ns) read for the tail
    variable tails {185 187.5 273 275.5}
}

# Mean current into OUT over [a, b] ns (positive: into OUT).
proc cp_post::iwin {t iout a b} {
    variable ns
    meas::mean $t $iout [expr {$a * $ns}] [expr {$b * $ns}]
}

# Held currents (A) at each DC step: a dict OUT voltage -> {I_UP I_DN}, both
# positive (UP's into OUT, DN's out of it) or an error. sched and dn_later default
# to the cp bench's schedule.
proc cp_post::dc_currents {t iout {sched {}} {dn_later {}}} {
    if {$sched eq {}} { variable steps; set sched $steps }
    if {$dn_later eq {}} { set dn_later $cp_post::dn_later }
    set out [dict create]
    foreach {v e} $sched {
        set a [iwin $t $iout [expr {$e - 2.5}] [expr {$e - 0.5}]]
        set b [expr {-[iwin $t $iout [expr {$e + $dn_later - 2.5}] [expr {$e + $dn_later - 0.5}]]}]
        if {!($a > 0)} { error "no current into OUT with UP held at OUT = $v V ($a A)" }
        if {!($b > 0)} { error "no current out of OUT with DN held at OUT = $v V ($b A)" }
        dict set out $v [list $a $b]
    }
    return $out
}

# |I_UP - I_DN| relative to their mean (per cent), the worst of all the steps.
proc cp_post::i_mismatch_max_pct {dc} {
    set pct {}
    dict for {v ud} $dc {
        lassign $ud a b
        lappend pct [expr {100.0 * ($a - $b) / (0.5 * ($a + $b))}]
    }
    expr {abs([meas::worst_abs $pct])}
}

# The static phase offset t_rst (I_DN - I_UP) / I_UP (ps) at each voltage of
# vlist, worst by magnitude: returns {spo_ps volts I_UP I_DN}.
proc cp_post::spo_worst {t_rst_ps dc vlist} {
    set best {}
    foreach v $vlist {
        if {![dict exists $dc $v]} { error "no held currents at OUT = $v V" }
        lassign [dict get $dc $v] a b
        set s [meas::spo_ps $t_rst_ps $a $b]
        if {$best eq {} || abs($s) > abs([lindex $best 0])} { set best [list $s $v $a $b] }
    }
    return $best
}

# Coincident pulses: the mean width (ps) at VDD/2 of UP's and DN's pulses that
# start after each REF edge in starts (ns): each node must show exactly one
# pulse, rising and falling, within 2 ns of each edge. waves: {name values}.
proc cp_post::t_rst_ps {t waves half starts} {
    variable ns
    set widths {}
    foreach {node v} $waves {
        set rs [meas::crossings $t $v $half rise]
        set fs [meas::crossings $t $v $half fall]
        foreach tk $starts {
            set a [expr {$tk * $ns}]; set b [expr {($tk + 2) * $ns}]
            set r {}; set f {}
            foreach x $rs { if {$x > $a && $x < $b} { lappend r $x } }
            foreach x $fs { if {$x > $a && $x < $b} { lappend f $x } }
            if {[llength $r] != 1 || [llength $f] != 1 || !([lindex $f 0] > [lindex $r 0])} {
                error "$node: [llength $r] rises and [llength $f] falls within 2 ns of $tk ns; need one reset pulse"
            }
            lappend widths [expr {[lindex $f 0] - [lindex $r 0]}]
        }
    }
    set s 0.0
    foreach x $widths { set s [expr {$s + $x}] }
    expr {$s / [llength $widths] * 1e12}
}

# Charge (C) per coincident pulse: the sum of the given current columns
# integrated from each REF edge in starts (ns) over the window (every gate
# kick and its return are counted), mean over starts.
proc cp_post::qwin {t currents starts} {
    variable ns
    variable window
    set qs {}
    foreach tk $starts {
        set q 0.0
        foreach i $currents {
            set q [expr {$q + [meas::mean $t $i [expr {$tk * $ns}] [expr {($tk + $window) * $ns}]] * $window * $ns}]
        }
        lappend qs $q
    }
    set s 0.0
    foreach q $qs { set s [expr {$s + $q}] }
    expr {$s / [llength $qs]}
}

# Per group: a dict OUT voltage -> {q_up q_dn q_net t_rst} (fC, fC, fC, ps);
# q_up and q_dn must be positive (UP's into OUT, DN's out of it).
proc cp_post::pulses {t up dn iout iup idn half {sched {}}} {
    if {$sched eq {}} { variable groups; set sched $groups }
    set out [dict create]
    foreach {v starts} $sched {
        set tr [t_rst_ps $t [list v(up) $up v(dn) $dn] $half $starts]
        set qu [expr {[qwin $t [list $iup] $starts] * 1e15}]
        set qd [expr {[qwin $t [list $idn] $starts] * 1e15}]
        set qn [expr {[qwin $t [list $iout] $starts] * 1e15}]
        if {!($qu > 0)} { error "UP delivered no charge at OUT = $v V ($qu fC)" }
        if {!($qd > 0)} { error "DN took no charge at OUT = $v V ($qd fC)" }
        dict set out $v [list $qu $qd $qn $tr]
    }
    return $out
}

# A side's charge (fC) against its own DC current (uA) times the coincident
# width (ps), I_CP t_rst, in per cent
proc cp_post::q_rel_pct {q_fc i_ua t_rst_ps} {
    expr {100.0 * ($q_fc / ($i_ua * $t_rst_ps * 1e-3) - 1.0)}
}

# The loop's phase offset with the net charge: at lock UP leads DN by the
# time that makes the cycle's net charge zero, I_UP dt + q_net = 0, so
# dt = -q_net / I_UP (ps; positive: REF leads FB). q_net is the whole charge
# into OUT per coincident pulse, which already holds (I_UP - I_DN) t_rst, so
# this equals t_rst (I_DN - I_UP) / I_UP - q_x / I_UP with q_x the charge
# beyond the DC currents' difference.
proc cp_post::spo_net_ps {q_net_fc i_up} {
    if {![meas::is_number $q_net_fc] || ![meas::is_number $i_up]} { error "spo_net_ps: '$q_net_fc $i_up' is not a pair of numbers" }
    if {!($i_up > 0)} { error "spo_net_ps: I_UP must be positive ($i_up)" }
    expr {-$q_net_fc * 1e-15 / $i_up * 1e12}
}

# The charge figures, each the worst over the groups: returns a dict of
# q_up_fc q_dn_fc q_net_fc q_net_out_v (at the group of the largest |q_net|),
# spo_net_ps (largest magnitude), q_up_rel_pct and q_dn_rel_pct (each the
# largest magnitude), t_rst_ps (the widest group's, the worst for spo).
proc cp_post::charge_figures {pulses dc} {
    set wq {}; set ws {}; set ru {}; set rd {}; set tmax {}
    dict for {v p} $pulses {
        lassign $p qu qd qn tr
        if {![dict exists $dc $v]} { error "no held currents at OUT = $v V" }
        lassign [dict get $dc $v] a b
        if {$wq eq {} || abs($qn) > abs([lindex $wq 2])} { set wq [list $qu $qd $qn $v] }
        set s [spo_net_ps $qn $a]
        if {$ws eq {} || abs($s) > abs($ws)} { set ws $s }
        lappend ru [q_rel_pct $qu [expr {$a * 1e6}] $tr]
        lappend rd [q_rel_pct $qd [expr {$b * 1e6}] $tr]
        if {$tmax eq {} || $tr > $tmax} { set tmax $tr }
    }
    dict create q_up_fc [lindex $wq 0] q_dn_fc [lindex $wq 1] q_net_fc [lindex $wq 2] \
        q_net_out_v [lindex $wq 3] spo_net_ps $ws \
        q_up_rel_pct [meas::worst_abs $ru] q_dn_rel_pct [meas::worst_abs $rd] t_rst_ps $tmax
}

# PDN high with each switch's input held on, read 5 to 7.5 ns after PDN
# rises (nA, the worse of UP's and DN's): the switches to OUT are held off,
# and what still reaches OUT is a decaying transient while the stopped
# source's and sink's nodes settle, not a steady leak.
proc cp_post::i_tail_pdn_na {t iout} {
    variable tails
    lassign $tails a b c d
    expr {abs([meas::worst_abs [list [iwin $t $iout $a $b] [iwin $t $iout $c $d]]]) * 1e9}
}

# Prints one figure, or reports it on stderr and counts it in the caller's bad.
proc cp_post::figure {name script} {
    upvar bad bad
    if {[catch {uplevel 1 $script} v]} {
        puts stderr "cp_post: $name not measured: $v"
        incr bad
        return {}
    }
    puts [format "%s = %.6g" $name $v]
    return $v
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    namespace import cp_post::figure
    set dir [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "."}]
    if {![info exists env(SIGNOFF_VDD)]} { puts stderr "cp_post: SIGNOFF_VDD is not set"; exit 2 }
    set half [expr {$env(SIGNOFF_VDD) / 2.0}]

    set w [meas::read_wave [file join $dir cp.txt]]
    set t [meas::column $w time]
    set iout [meas::column $w iout]

    set bad 0
    set dc {}
    if {[catch {cp_post::dc_currents $t $iout} dc]} {
        puts stderr "cp_post: i_up_ua, i_dn_ua, spo_out_v, spo_ps, spo_abs_ps, i_mismatch_max_pct not measured: $dc"
        incr bad 6
        set dc {}
    } else {
        figure i_mismatch_max_pct { cp_post::i_mismatch_max_pct $dc }
    }
    set cf {}
    if {[catch {
        cp_post::pulses $t [meas::column $w v(up)] [meas::column $w v(dn)] $iout \
            [meas::column $w iup] [meas::column $w idn] $half
    } p]} {
        puts stderr "cp_post: t_rst_ps and the charge figures not measured: $p"
        incr bad 10
    } elseif {$dc eq {}} {
        puts stderr "cp_post: the charge figures not measured: no held currents"
        incr bad 10
    } elseif {[catch {cp_post::charge_figures $p $dc} cf]} {
        puts stderr "cp_post: the charge figures not measured: $cf"
        incr bad 10
        set cf {}
    }
    if {$cf ne {}} {
        set t_rst [figure t_rst_ps { dict get $cf t_rst_ps }]
        if {$dc ne {}} {
            set sw [figure spo_ps { lindex [set s [cp_post::spo_worst $t_rst $dc $cp_post::lock]] 0 }]
            figure spo_abs_ps { expr {abs($sw)} }
            figure spo_out_v { lindex $s 1 }
            figure i_up_ua { expr {[lindex $s 2] * 1e6} }
            figure i_dn_ua { expr {[lindex $s 3] * 1e6} }
        }
        foreach n {q_up_fc q_dn_fc q_net_fc q_net_out_v spo_net_ps} { figure $n { dict get $cf $n } }
        figure spo_net_abs_ps { expr {abs([dict get $cf spo_net_ps])} }
        foreach n {q_up_rel_pct q_dn_rel_pct} { figure $n { dict get $cf $n } }
    } elseif {$dc ne {}} {
        puts stderr "cp_post: spo_ps and spo_abs_ps not measured: t_rst is missing"
        incr bad 2
    }
    figure i_tail_pdn_na { cp_post::i_tail_pdn_na $t $iout }

    exit [expr {$bad ? 1 : 0}]
}
