# cp bench figures from the run's cp.txt (wrdata of REF, FB, UP, DN, the
# current into the held OUT node, the drain currents of the steering gates
# to OUT (iun, iup: UP's N and P; idn, idp: DN's N and P), and VD, pu, nu).
# The time windows follow the sequence in benches/cp.sp.
# Prints i_up_ua, i_dn_ua, t_rst_ps, spo_ps, spo_abs_ps, q_up_fc, q_dn_fc,
# q_net_fc, q_up_rel_pct, q_dn_rel_pct, i_mismatch_max_pct, i_tail_pdn_na
# as "name = number"; a figure that can't be measured is reported on stderr
# and the script exits non-zero.
source [file join [file dirname [info script]] measure.tcl]

set dir [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "."}]
if {![info exists env(SIGNOFF_VDD)]} { puts stderr "cp_post: SIGNOFF_VDD is not set"; exit 2 }
set half [expr {$env(SIGNOFF_VDD) / 2.0}]
set ns 1e-9

set w [meas::read_wave [file join $dir cp.txt]]
set t [meas::column $w time]
set iout [meas::column $w iout]

set bad 0
proc figure {name script} {
    upvar bad bad
    if {[catch {uplevel 1 $script} v]} {
        puts stderr "cp_post: $name not measured: $v"
        incr bad
        return {}
    }
    puts [format "%s = %.6g" $name $v]
    return $v
}

# Mean current into OUT over [a, b] ns (positive: into OUT).
proc iwin {a b} {
    upvar t t iout iout ns ns
    meas::mean $t $iout [expr {$a * $ns}] [expr {$b * $ns}]
}

# DC currents at the lock voltage: UP held from 10 ns, DN held from 110 ns,
# each read over the last 5 ns of a 20 ns settle.
set i_up [figure i_up_ua {
    set i [iwin 24 29]
    if {!($i > 0)} { error "no current into OUT with UP held ($i A)" }
    expr {$i * 1e6}
}]
set i_dn [figure i_dn_ua {
    set i [expr {-[iwin 124 129]}]
    if {!($i > 0)} { error "no current out of OUT with DN held ($i A)" }
    expr {$i * 1e6}
}]

# Coincident pulses: REF and FB rise together at 210, 230, .. 290 ns; the
# last three (250, 270, 290 ns) are measured.
# Each of UP and DN must show exactly three pulses there; t_rst is the mean
# width at VDD/2 of all six.
set t_rst [figure t_rst_ps {
    set widths {}
    foreach node {v(up) v(dn)} {
        set v [meas::column $w $node]
        set r {}; set f {}
        foreach x [meas::crossings $t $v $half rise] { if {$x > 245 * $ns} { lappend r $x } }
        foreach x [meas::crossings $t $v $half fall] { if {$x > 245 * $ns} { lappend f $x } }
        if {[llength $r] != 3 || [llength $f] != 3} {
            error "$node: [llength $r] rises and [llength $f] falls after 245 ns; need three pulses"
        }
        foreach a $r b $f {
            if {!($b > $a) || $b - $a > 2 * $ns} { error "$node: pulse from $a to $b is not one reset pulse" }
            lappend widths [expr {$b - $a}]
        }
    }
    set s 0.0
    foreach x $widths { set s [expr {$s + $x}] }
    expr {$s / [llength $widths] * 1e12}
}]

if {$t_rst ne {} && $i_up ne {} && $i_dn ne {}} {
    set spo [figure spo_ps { meas::spo_ps $t_rst $i_up $i_dn }]
    if {$spo ne {}} { figure spo_abs_ps { expr {abs($spo)} } }
} else {
    puts stderr "cp_post: spo_ps and spo_abs_ps not measured: t_rst or a current is missing"
    incr bad 2
}

# Charge per coincident pulse: the current through each steering gate to
# OUT (UP: MN20 + MP20 into OUT; DN: MN22 + MP22 out of OUT) integrated from
# the REF edge over 19.5 ns (the whole cycle, so every gate kick and its
# return are counted), mean of the fourth and fifth pulses (the first ones
# follow the held states, from which the cp's buffer recovers). q_net is the charge into
# the held OUT node over the same windows.
proc qwin {cols} {
    upvar t t w w ns ns
    set qs {}
    foreach tk {270 290} {
        set q 0.0
        foreach col $cols {
            set i [meas::column $w $col]
            set q [expr {$q + [meas::mean $t $i [expr {$tk * $ns}] [expr {($tk + 19.5) * $ns}]] * 19.5 * $ns}]
        }
        lappend qs $q
    }
    expr {([lindex $qs 0] + [lindex $qs 1]) / 2.0}
}
set q_up [figure q_up_fc {
    set q [qwin {iun iup}]
    if {!($q > 0)} { error "UP delivered no charge ($q C)" }
    expr {$q * 1e15}
}]
set q_dn [figure q_dn_fc {
    set q [qwin {idn idp}]
    if {!($q > 0)} { error "DN took no charge ($q C)" }
    expr {$q * 1e15}
}]
figure q_net_fc { expr {[qwin iout] * 1e15} }
# each side's charge against I_CP t_rst (its own DC current times the
# coincident width), in per cent
if {$q_up ne {} && $q_dn ne {} && $t_rst ne {} && $i_up ne {} && $i_dn ne {}} {
    figure q_up_rel_pct { expr {100.0 * ($q_up / ($i_up * $t_rst * 1e-3) - 1.0)} }
    figure q_dn_rel_pct { expr {100.0 * ($q_dn / ($i_dn * $t_rst * 1e-3) - 1.0)} }
} else {
    puts stderr "cp_post: q_up_rel_pct and q_dn_rel_pct not measured: a charge, t_rst or a current is missing"
    incr bad 2
}

# |I_UP - I_DN| relative to their mean, OUT stepped 0.45 .. 1.1 V; each step
# read over its last 2.5 ns. Steps end at these times (UP held; DN 100 ns later).
figure i_mismatch_max_pct {
    set pct {}
    foreach e {38 46 54 62 70 78} {
        set a [iwin [expr {$e - 3}] [expr {$e - 0.5}]]
        set b [expr {-[iwin [expr {$e + 97}] [expr {$e + 99.5}]]}]
        if {!($a > 0) || !($b > 0)} { error "step ending at $e ns: I_UP $a, I_DN $b" }
        lappend pct [expr {100.0 * ($a - $b) / (0.5 * ($a + $b))}]
    }
    expr {abs([meas::worst_abs $pct])}
}

# PDN high with each switch's input held on, read 5 to 7.5 ns after PDN
# rises: the gates to OUT are held off, and what still reaches OUT is a
# decaying transient (about 0.1 uA at 5 ns, falling as 1/t) while the
# stopped source's and sink's nodes settle through the off gates, not a
# steady leak.
figure i_tail_pdn_na {
    expr {abs([meas::worst_abs [list [iwin 85 87.5] [iwin 185 187.5]]]) * 1e9}
}

exit [expr {$bad ? 1 : 0}]
