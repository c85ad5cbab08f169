# citclk measurement procedures.
#
# Every bench's post script sources this file. Each procedure works on
# plain lists (times in seconds, values in volts or amperes) and raises a
# Tcl error, so that the post script exits non-zero, on an empty, garbled,
# unsorted or too short input. None of them returns a default figure.

namespace eval meas {
    namespace export read_wave crossings periods freq_mhz mean worst_abs \
        lock_ns phase_offset_ps ripple_mv column
}

# Fail with a message that names the procedure.
proc meas::fail {where msg} {
    return -code error "meas::$where: $msg"
}

proc meas::is_number {x} {
    return [expr {[string is double -strict $x] && $x == $x}]
}

# Read a file written by ngspice's wrdata with wr_singlescale and
# wr_vecnames set: one header line of column names (the first is the
# scale: "time" by default, "v-sweep" for a .dc sweep), then one row of
# numbers a point; the scale must not go back. Returns a dict name -> list.
proc meas::read_wave {path {scale time}} {
    if {![file exists $path]} { fail read_wave "no file $path" }
    set fh [open $path r]
    set text [read $fh]
    close $fh
    set lines [split [string trim $text] "\n"]
    if {[llength $lines] < 3} {
        fail read_wave "$path holds [llength $lines] lines; need a header and at least two rows"
    }
    set names [regexp -inline -all {\S+} [lindex $lines 0]]
    if {[lindex $names 0] ne $scale} {
        fail read_wave "$path: the header's first column is '[lindex $names 0]', not '$scale'"
    }
    set ncol [llength $names]
    set cols [lrepeat $ncol {}]
    set lineno 1
    set last -Inf
    foreach line [lrange $lines 1 end] {
        incr lineno
        set row [regexp -inline -all {\S+} $line]
        if {[llength $row] != $ncol} {
            fail read_wave "$path line $lineno: [llength $row] fields, header has $ncol"
        }
        foreach x $row {
            if {![is_number $x]} { fail read_wave "$path line $lineno: '$x' is not a number" }
        }
        set t [lindex $row 0]
        if {$t < $last} { fail read_wave "$path line $lineno: $scale goes back ($t after $last)" }
        set last $t
        for {set i 0} {$i < $ncol} {incr i} {
            lset cols $i end+1 [lindex $row $i]
        }
    }
    set out [dict create]
    foreach n $names c $cols { dict set out $n $c }
    return $out
}

# Read a table file: one header line, then rows of ncol numbers each; at least least rows.
# Returns the rows, each a list of numbers.
proc meas::read_rows {path ncol least} {
    if {![file exists $path]} { fail read_rows "no file $path" }
    set fh [open $path r]
    set lines [split [string trim [read $fh]] "\n"]
    close $fh
    set name [file tail $path]
    if {[llength $lines] < $least + 1} { fail read_rows "$name holds [llength $lines] lines" }
    set rows {}
    foreach line [lrange $lines 1 end] {
        set row [regexp -inline -all {\S+} $line]
        if {[llength $row] != $ncol} { fail read_rows "$name: '$line'" }
        foreach x $row { if {![is_number $x]} { fail read_rows "$name: '$x' is not a number" } }
        lappend rows $row
    }
    return $rows
}

# One column of a wave read by read_wave, by name; fails when it is absent.
proc meas::column {wave name} {
    if {![dict exists $wave $name]} {
        fail column "no column '$name' (have: [dict keys $wave])"
    }
    return [dict get $wave $name]
}

proc meas::check_pair {where times values} {
    if {[llength $times] != [llength $values]} {
        fail $where "[llength $times] times but [llength $values] values"
    }
    if {[llength $times] < 2} { fail $where "fewer than two samples" }
    set last -Inf
    foreach t $times v $values {
        if {![is_number $t] || ![is_number $v]} { fail $where "'$t $v' is not a pair of numbers" }
        if {$t < $last} { fail $where "times go back ($t after $last)" }
        set last $t
    }
}

# Times at which the sampled signal crosses level in the given direction
# (rise or fall), linearly interpolated between the two samples around it.
proc meas::crossings {times values level edge} {
    check_pair crossings $times $values
    if {$edge ni {rise fall}} { fail crossings "edge must be rise or fall, not '$edge'" }
    set out {}
    set t0 [lindex $times 0]
    set v0 [lindex $values 0]
    foreach t1 [lrange $times 1 end] v1 [lrange $values 1 end] {
        if {$edge eq "rise"} {
            set hit [expr {$v0 < $level && $v1 >= $level}]
        } else {
            set hit [expr {$v0 > $level && $v1 <= $level}]
        }
        if {$hit} {
            lappend out [expr {$t0 + ($level - $v0) * ($t1 - $t0) / double($v1 - $v0)}]
        }
        set t0 $t1
        set v0 $v1
    }
    return $out
}

proc meas::check_edges {where edges {least 2}} {
    if {[llength $edges] < $least} {
        fail $where "[llength $edges] edges; need at least $least"
    }
    set last -Inf
    foreach e $edges {
        if {![is_number $e]} { fail $where "edge '$e' is not a number" }
        if {$e <= $last} { fail $where "edges not strictly increasing ($e after $last)" }
        set last $e
    }
}

# Periods between successive crossings.
proc meas::periods {edges} {
    check_edges periods $edges
    set out {}
    foreach a [lrange $edges 0 end-1] b [lrange $edges 1 end] {
        lappend out [expr {$b - $a}]
    }
    return $out
}

# Mean frequency in MHz of the edges inside [t0, t1]: (n - 1) periods over
# the time from the first to the last of them.
# The edges that lie inside [t0, t1], ends included, in their order.
proc meas::edges_in {edges t0 t1} {
    set in {}
    foreach e $edges { if {$e >= $t0 && $e <= $t1} { lappend in $e } }
    return $in
}

proc meas::freq_mhz {edges t0 t1} {
    check_edges freq_mhz $edges
    if {!($t1 > $t0)} { fail freq_mhz "window \[$t0, $t1\] is empty" }
    set in [edges_in $edges $t0 $t1]
    if {[llength $in] < 2} {
        fail freq_mhz "[llength $in] edges inside \[$t0, $t1\]; need at least two"
    }
    return [expr {([llength $in] - 1) / ([lindex $in end] - [lindex $in 0]) / 1e6}]
}

# Linear interpolation of a sampled signal at time t, which must lie inside
# the record (no extrapolation).
proc meas::value_at {times values t} {
    set n [llength $times]
    if {$n < 2} { fail value_at "fewer than two samples" }
    if {$t < [lindex $times 0] || $t > [lindex $times end]} {
        fail value_at "time $t lies outside the record \[[lindex $times 0], [lindex $times end]\]"
    }
    set lo 0
    set hi [expr {$n - 1}]
    while {$hi - $lo > 1} {
        set mid [expr {($lo + $hi) / 2}]
        if {[lindex $times $mid] <= $t} { set lo $mid } else { set hi $mid }
    }
    set ta [lindex $times $lo]
    set tb [lindex $times $hi]
    set va [lindex $values $lo]
    set vb [lindex $values $hi]
    if {$tb == $ta} { return $vb }
    return [expr {$va + ($vb - $va) * ($t - $ta) / ($tb - $ta)}]
}

proc meas::check_window {where times t0 t1} {
    if {!($t1 > $t0)} { fail $where "window \[$t0, $t1\] is empty" }
    if {$t0 < [lindex $times 0] || $t1 > [lindex $times end]} {
        fail $where "window \[$t0, $t1\] lies outside the record \[[lindex $times 0], [lindex $times end]\]"
    }
}

# Time-weighted (trapezoidal) mean of a sampled signal over [t0, t1].
proc meas::mean {times values t0 t1} {
    check_pair mean $times $values
    check_window mean $times $t0 $t1
    set ts [list $t0]
    set vs [list [value_at $times $values $t0]]
    foreach t $times v $values {
        if {$t > $t0 && $t < $t1} { lappend ts $t; lappend vs $v }
    }
    lappend ts $t1
    lappend vs [value_at $times $values $t1]
    set area 0.0
    foreach ta [lrange $ts 0 end-1] tb [lrange $ts 1 end] \
            va [lrange $vs 0 end-1] vb [lrange $vs 1 end] {
        set area [expr {$area + 0.5 * ($va + $vb) * ($tb - $ta)}]
    }
    return [expr {$area / ($t1 - $t0)}]
}

# The value of largest magnitude in a list (its sign kept).
proc meas::worst_abs {values} {
    if {[llength $values] == 0} { fail worst_abs "empty list" }
    set best {}
    foreach v $values {
        if {![is_number $v]} { fail worst_abs "'$v' is not a number" }
        if {$best eq {} || abs($v) > abs($best)} { set best $v }
    }
    return $best
}

# Lock time in ns from t_en. At each output rise k (counting only rises
# after t_en), the frequency is averaged over the navg periods that end
# there: f_k = navg / (t_k - t_(k-navg)). The loop is locked from the end of
# the last such average that lies outside [lo_mhz, hi_mhz]; if none does,
# from the end of the first average. A record whose last average is
# outside the band has not locked, and is an error.
proc meas::lock_ns {edges t_en lo_mhz hi_mhz {navg 8}} {
    set after {}
    foreach e $edges {
        if {$e >= $t_en} { lappend after $e }
    }
    check_edges lock_ns $after [expr {$navg + 1}]
    set last_out {}
    set first_end [lindex $after $navg]
    set f {}
    for {set k $navg} {$k < [llength $after]} {incr k} {
        set tk [lindex $after $k]
        set f [expr {$navg / ($tk - [lindex $after [expr {$k - $navg}]]) / 1e6}]
        if {$f < $lo_mhz || $f > $hi_mhz} { set last_out $tk }
    }
    if {$f < $lo_mhz || $f > $hi_mhz} {
        fail lock_ns "the record ends outside $lo_mhz to $hi_mhz MHz (last average [format %.2f $f] MHz): not locked"
    }
    if {$last_out eq {}} { set last_out $first_end }
    return [expr {($last_out - $t_en) * 1e9}]
}

# Static phase offset in ps: for each of the last n feedback edges, the
# time from the nearest reference edge to it (positive when the feedback
# lags the reference), averaged. The nearest reference edge must lie
# within half of a reference period, else the pairing is ambiguous.
proc meas::phase_offset_ps {ref_edges fb_edges n} {
    check_edges phase_offset_ps $ref_edges 2
    check_edges phase_offset_ps $fb_edges $n
    set tref [expr {([lindex $ref_edges end] - [lindex $ref_edges 0]) / ([llength $ref_edges] - 1)}]
    # a feedback edge within half a period after the record's last reference
    # edge is paired with that edge; one past it has its reference edge
    # beyond the record's end, and is left out
    set fbs {}
    foreach fb $fb_edges {
        if {$fb <= [lindex $ref_edges end] + 0.5 * $tref} { lappend fbs $fb }
    }
    if {[llength $fbs] < $n} {
        fail phase_offset_ps "[llength $fbs] feedback edges within the reference record; need $n"
    }
    set sum 0.0
    foreach fb [lrange $fbs end-[expr {$n - 1}] end] {
        set best {}
        foreach r $ref_edges {
            if {$best eq {} || abs($fb - $r) < abs($fb - $best)} { set best $r }
        }
        set d [expr {$fb - $best}]
        if {abs($d) > 0.5 * $tref} {
            fail phase_offset_ps "feedback edge at $fb has no reference edge within half a period"
        }
        set sum [expr {$sum + $d}]
    }
    return [expr {$sum / $n * 1e12}]
}

# Largest peak-to-peak (mV) of a sampled signal within successive windows
# of one period each, over [t0, t1]; the span must hold a whole period.
proc meas::ripple_mv {times values period t0 t1} {
    check_pair ripple_mv $times $values
    check_window ripple_mv $times $t0 $t1
    if {!($period > 0) || $t1 - $t0 < $period} {
        fail ripple_mv "span [expr {$t1 - $t0}] holds no whole period of $period"
    }
    set worst 0.0
    for {set ws $t0} {$ws + $period <= $t1 * (1 + 1e-12)} {set ws [expr {$ws + $period}]} {
        set we [expr {$ws + $period}]
        # the windows' starts add up in floating point: the last may end an ulp past t1
        if {$we > $t1} { set we $t1 }
        set lo [value_at $times $values $ws]
        set hi $lo
        set ve [value_at $times $values $we]
        if {$ve < $lo} { set lo $ve }
        if {$ve > $hi} { set hi $ve }
        foreach t $times v $values {
            if {$t <= $ws} continue
            if {$t >= $we} break
            if {$v < $lo} { set lo $v }
            if {$v > $hi} { set hi $v }
        }
        if {$hi - $lo > $worst} { set worst [expr {$hi - $lo}] }
    }
    return [expr {$worst * 1e3}]
}

# Static phase offset (ps) that a charge-pump mismatch gives at lock:
# the loop settles where the net charge per cycle is zero, so
# I_UP (t_rst + t_off) = I_DN t_rst, and t_off = t_rst (I_DN - I_UP) / I_UP
# (positive: the feedback edge lags the reference edge). t_rst in ps.
proc meas::spo_ps {t_rst_ps i_up i_dn} {
    foreach x [list $t_rst_ps $i_up $i_dn] {
        if {![is_number $x]} { fail spo_ps "'$x' is not a number" }
    }
    if {!($i_up > 0) || !($i_dn > 0)} { fail spo_ps "currents must be positive (I_UP $i_up, I_DN $i_dn)" }
    if {!($t_rst_ps > 0)} { fail spo_ps "reset width must be positive ($t_rst_ps)" }
    return [expr {$t_rst_ps * ($i_dn - $i_up) / $i_up}]
}
