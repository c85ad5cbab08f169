# cp bench figures from the run's cp.txt (wrdata of REF, FB, UP, DN, the
# current into the held OUT node, the drain currents of the steering gates
# to OUT (iun, iup: UP's N and P; idn, idp: DN's N and P), and VD, pu, nu).
# The time windows follow the sequence in benches/cp.sp.
# Prints i_up_ua, i_dn_ua, t_rst_ps, spo_ps, spo_abs_ps, q_up_fc, q_dn_fc,
# q_net_fc, q_up_rel_pct, q_dn_rel_pct, i_mismatch_max_pct, i_tail_pdn_na
# as "name = number"; a figure that can't be measured is reported on stderr
# and the script exits non-zero.
# The computations are procedures in cp_post:: (tests/posts.test calls them);
# the main part runs only when the script is run itself (tclsh measure/cp_post.tcl).
source [file join [file dirname [info script]] measure.tcl]

namespace eval cp_post {
    namespace export figure
    variable ns 1e-9
}

# Mean current into OUT over [a, b] ns (positive: into OUT).
proc cp_post::iwin {t iout a b} {
    variable ns
    meas::mean $t $iout [expr {$a * $ns}] [expr {$b * $ns}]
}

# DC currents at the lock voltage (uA): UP held from 10 ns, DN held from 110 ns,
# each read over the last 5 ns of a 20 ns settle.
proc cp_post::i_up_ua {t iout} {
    set i [iwin $t $iout 24 29]
    if {!($i > 0)} { error "no current into OUT with UP held ($i A)" }
    expr {$i * 1e6}
}
proc cp_post::i_dn_ua {t iout} {
    set i [expr {-[iwin $t $iout 124 129]}]
    if {!($i > 0)} { error "no current out of OUT with DN held ($i A)" }
    expr {$i * 1e6}
}

# Coincident pulses: REF and FB rise together at 210, 230, .. 290 ns; the
# last three (250, 270, 290 ns) are measured.
# Each of UP and DN must show exactly three pulses there; t_rst is the mean
# width at VDD/2 of all six (ps). waves: {name values} for UP and DN.
proc cp_post::t_rst_ps {t waves half {from 245e-9}} {
    variable ns
    set widths {}
    foreach {node v} $waves {
        set r {}; set f {}
        foreach x [meas::crossings $t $v $half rise] { if {$x > $from} { lappend r $x } }
        foreach x [meas::crossings $t $v $half fall] { if {$x > $from} { lappend f $x } }
        if {[llength $r] != 3 || [llength $f] != 3} {
            error "$node: [llength $r] rises and [llength $f] falls after [format %g [expr {$from / $ns}]] ns; need three pulses"
        }
        foreach a $r b $f {
            if {!($b > $a) || $b - $a > 2 * $ns} { error "$node: pulse from $a to $b is not one reset pulse" }
            lappend widths [expr {$b - $a}]
        }
    }
    set s 0.0
    foreach x $widths { set s [expr {$s + $x}] }
    expr {$s / [llength $widths] * 1e12}
}

# Charge per coincident pulse (C): the current through each steering gate to
# OUT (UP: MN20 + MP20 into OUT; DN: MN22 + MP22 out of OUT) integrated from
# the REF edge over 19.5 ns (the whole cycle, so every gate kick and its
# return are counted), mean of the fourth and fifth pulses (the first ones
# follow the held states, from which the cp's buffer recovers). q_net is the charge into
# the held OUT node over the same windows. currents: the columns to add.
proc cp_post::qwin {t currents {starts {270 290}}} {
    variable ns
    set qs {}
    foreach tk $starts {
        set q 0.0
        foreach i $currents {
            set q [expr {$q + [meas::mean $t $i [expr {$tk * $ns}] [expr {($tk + 19.5) * $ns}]] * 19.5 * $ns}]
        }
        lappend qs $q
    }
    expr {([lindex $qs 0] + [lindex $qs 1]) / 2.0}
}
# A side's charge (fC) that must be positive
proc cp_post::q_fc {t currents what} {
    set q [qwin $t $currents]
    if {!($q > 0)} { error "$what ($q C)" }
    expr {$q * 1e15}
}

# A side's charge (fC) against its own DC current (uA) times the coincident
# width (ps), I_CP t_rst, in per cent
proc cp_post::q_rel_pct {q_fc i_ua t_rst_ps} {
    expr {100.0 * ($q_fc / ($i_ua * $t_rst_ps * 1e-3) - 1.0)}
}

# |I_UP - I_DN| relative to their mean (per cent), the worst of OUT stepped
# 0.45 .. 1.1 V; each step read over its last 2.5 ns. Steps end at these times
# (UP held; DN 100 ns later).
proc cp_post::i_mismatch_max_pct {t iout {ends {38 46 54 62 70 78}}} {
    set pct {}
    foreach e $ends {
        set a [iwin $t $iout [expr {$e - 3}] [expr {$e - 0.5}]]
        set b [expr {-[iwin $t $iout [expr {$e + 97}] [expr {$e + 99.5}]]}]
        if {!($a > 0) || !($b > 0)} { error "step ending at $e ns: I_UP $a, I_DN $b" }
        lappend pct [expr {100.0 * ($a - $b) / (0.5 * ($a + $b))}]
    }
    expr {abs([meas::worst_abs $pct])}
}

# PDN high with each switch's input held on, read 5 to 7.5 ns after PDN
# rises (nA, the worse of UP's and DN's): the gates to OUT are held off, and what still reaches OUT is a
# decaying transient (about 0.1 uA at 5 ns, falling as 1/t) while the
# stopped source's and sink's nodes settle through the off gates, not a
# steady leak.
proc cp_post::i_tail_pdn_na {t iout} {
    expr {abs([meas::worst_abs [list [iwin $t $iout 85 87.5] [iwin $t $iout 185 187.5]]]) * 1e9}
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
    set i_up [figure i_up_ua { cp_post::i_up_ua $t $iout }]
    set i_dn [figure i_dn_ua { cp_post::i_dn_ua $t $iout }]
    set t_rst [figure t_rst_ps {
        cp_post::t_rst_ps $t [list v(up) [meas::column $w v(up)] v(dn) [meas::column $w v(dn)]] $half
    }]
    if {$t_rst ne {} && $i_up ne {} && $i_dn ne {}} {
        set spo [figure spo_ps { meas::spo_ps $t_rst $i_up $i_dn }]
        if {$spo ne {}} { figure spo_abs_ps { expr {abs($spo)} } }
    } else {
        puts stderr "cp_post: spo_ps and spo_abs_ps not measured: t_rst or a current is missing"
        incr bad 2
    }

    set q_up [figure q_up_fc {
        cp_post::q_fc $t [list [meas::column $w iun] [meas::column $w iup]] "UP delivered no charge"
    }]
    set q_dn [figure q_dn_fc {
        cp_post::q_fc $t [list [meas::column $w idn] [meas::column $w idp]] "DN took no charge"
    }]
    figure q_net_fc { expr {[cp_post::qwin $t [list $iout]] * 1e15} }
    if {$q_up ne {} && $q_dn ne {} && $t_rst ne {} && $i_up ne {} && $i_dn ne {}} {
        figure q_up_rel_pct { cp_post::q_rel_pct $q_up $i_up $t_rst }
        figure q_dn_rel_pct { cp_post::q_rel_pct $q_dn $i_dn $t_rst }
    } else {
        puts stderr "cp_post: q_up_rel_pct and q_dn_rel_pct not measured: a charge, t_rst or a current is missing"
        incr bad 2
    }
    figure i_mismatch_max_pct { cp_post::i_mismatch_max_pct $t $iout }
    figure i_tail_pdn_na { cp_post::i_tail_pdn_na $t $iout }

    exit [expr {$bad ? 1 : 0}]
}
