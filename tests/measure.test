# tcltest cases for measure/measure.tcl: signals with known answers,
# tight enough to catch a doubled period, a swapped edge or sign, and
# garbled or missing input, which must fail.
package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
source [file join $here .. measure measure.tcl]
set cases [file join $here cases]

# A square wave of period p from t0, sampled every dt, with linear edges
# of width tr centred on the nominal edge times: returns {times values}.
proc square {p t0 t1 dt {tr 20e-12} {vdd 1.8}} {
    set ts {}; set vs {}
    set n [expr {int(round($t1 / $dt))}]
    for {set i 0} {$i <= $n} {incr i} {
        set t [expr {$i * $dt}]
        set ph [expr {fmod($t - $t0 + 100 * $p, $p)}]
        if {$t < $t0 - $tr / 2} { set v 0.0 } elseif {$ph < $tr / 2} {
            set v [expr {$vdd * (0.5 + $ph / $tr)}]
        } elseif {$ph < $p / 2 - $tr / 2} { set v $vdd } elseif {$ph < $p / 2 + $tr / 2} {
            set v [expr {$vdd * (0.5 - ($ph - $p / 2) / $tr)}]
        } elseif {$ph < $p - $tr / 2} { set v 0.0 } else {
            set v [expr {$vdd * (0.5 + ($ph - $p) / $tr)}]
        }
        lappend ts $t; lappend vs $v
    }
    return [list $ts $vs]
}

proc close_to {a b tol} { expr {abs($a - $b) <= $tol} }

# ---- reading wrdata files
test read-1 {reads a wrdata file with its header} -body {
    set w [meas::read_wave [file join $cases wave_ramp.txt]]
    list [dict keys $w] [lindex [dict get $w v(clk)] 1] [llength [dict get $w time]]
} -result {{time v(clk) v(ref)} 1.80000000e+00 4}
test read-2 {a garbled number fails} -body {
    meas::read_wave [file join $cases wave_garbled.txt]
} -returnCodes error -match glob -result {*line 3*not a number*}
test read-3 {a short row fails} -body {
    meas::read_wave [file join $cases wave_short_row.txt]
} -returnCodes error -match glob -result {*line 3: 2 fields, header has 3*}
test read-4 {an empty file fails} -body {
    meas::read_wave [file join $cases wave_empty.txt]
} -returnCodes error -match glob -result {*need a header*}
test read-5 {a missing file fails} -body {
    meas::read_wave [file join $cases no_such_wave.txt]
} -returnCodes error -match glob -result {*no file*}
test read-6 {a file with no header fails} -body {
    meas::read_wave [file join $cases wave_no_header.txt]
} -returnCodes error -match glob -result {*not 'time'*}
test read-7 {time going back fails} -body {
    meas::read_wave [file join $cases wave_time_back.txt]
} -returnCodes error -match glob -result {*time goes back*}
test read-9 {a .dc sweep's file reads with its scale named} -body {
    set w [meas::read_wave [file join $cases wave_dc_sweep.txt] v-sweep]
    list [dict keys $w] [lindex [dict get $w vgs] 2] [format %.4f [meas::value_at [dict get $w v-sweep] [dict get $w vds] 0.31]]
} -result {{v-sweep vgs vds} 5.20000000e-01 1.3450}
test read-10 {a .dc sweep's file read as a transient's (scale time) fails, and the other way round} -body {
    list [catch {meas::read_wave [file join $cases wave_dc_sweep.txt]} m1] [string match {*'v-sweep', not 'time'*} $m1] \
         [catch {meas::read_wave [file join $cases wave_ramp.txt] v-sweep} m2] [string match {*'time', not 'v-sweep'*} $m2]
} -result {1 1 1 1}
test read-8 {an absent column fails} -body {
    meas::column [meas::read_wave [file join $cases wave_ramp.txt]] v(fb)
} -returnCodes error -match glob -result {*no column 'v(fb)'*}

# ---- crossings, periods, frequency
test cross-1 {rising crossings of a 400 MHz square sit on its edges} -body {
    lassign [square 2.5e-9 1e-9 20e-9 5e-12] ts vs
    set c [meas::crossings $ts $vs 0.9 rise]
    list [llength $c] [close_to [lindex $c 0] 1e-9 1e-15] [close_to [lindex $c 1] 3.5e-9 1e-15]
} -result {8 1 1}
test cross-2 {falling crossings lie half a period after the rising ones} -body {
    lassign [square 2.5e-9 1e-9 20e-9 5e-12] ts vs
    set f [meas::crossings $ts $vs 0.9 fall]
    close_to [lindex $f 0] 2.25e-9 1e-15
} -result 1
test cross-3 {interpolation between two samples} -body {
    meas::crossings {0 1e-9} {0 1.8} 0.45 rise
} -result 2.5e-10
test cross-4 {an unknown edge fails} -body {
    meas::crossings {0 1} {0 1} 0.5 up
} -returnCodes error -match glob -result {*rise or fall*}
test cross-5 {unequal list lengths fail} -body {
    meas::crossings {0 1 2} {0 1} 0.5 rise
} -returnCodes error -match glob -result {*3 times but 2 values*}
test freq-1 {400 MHz reads 400 MHz, not 200 or 800} -body {
    lassign [square 2.5e-9 0 100e-9 5e-12] ts vs
    format %.3f [meas::freq_mhz [meas::crossings $ts $vs 0.9 rise] 10e-9 90e-9]
} -result 400.000
test freq-2 {a doubled period reads 200 MHz} -body {
    lassign [square 5e-9 0 100e-9 5e-12] ts vs
    format %.3f [meas::freq_mhz [meas::crossings $ts $vs 0.9 rise] 10e-9 90e-9]
} -result 200.000
test freq-3 {a window with one edge fails} -body {
    meas::freq_mhz {1e-9 3.5e-9 6e-9} 2e-9 4e-9
} -returnCodes error -match glob -result {*1 edges inside*}
test freq-4 {no edges fail} -body {
    meas::freq_mhz {} 0 1
} -returnCodes error -match glob -result {*0 edges*}
test periods-1 {periods of an edge list} -body {
    meas::periods {1.0 3.5 6.0}
} -result {2.5 2.5}
test periods-2 {edges out of order fail} -body {
    meas::periods {1.0 6.0 3.5}
} -returnCodes error -match glob -result {*not strictly increasing*}
test periods-3 {a garbled edge fails} -body {
    meas::periods {1.0 x3.5 6.0}
} -returnCodes error -match glob -result {*not a number*}

test cross-6 {times that go back fail} -body {
    meas::crossings {0 2 1} {0 1 2} 0.5 rise
} -returnCodes error -match glob -result {*times go back*}
test value-1 {a time outside the record fails, with no extrapolation} -body {
    meas::value_at {0 1 2} {0 1 2} 5
} -returnCodes error -match glob -result {*outside the record*}
test value-2 {interpolation inside the record} -body {
    meas::value_at {0 1 2} {0 1 4} 1.5
} -result 2.5

# ---- mean and worst
test mean-1 {mean of a ramp over a window} -body {
    format %.6f [meas::mean {0 1 2} {0 1 2} 0.5 1.5]
} -result 1.000000
test mean-2 {a window outside the record fails} -body {
    meas::mean {0 1 2} {0 1 2} 1.5 3
} -returnCodes error -match glob -result {*outside the record*}
test worst-1 {worst by magnitude, negative last} -body {
    meas::worst_abs {3 -7 5}
} -result -7
test worst-2 {worst by magnitude, in the other order} -body {
    meas::worst_abs {5 -7 3}
} -result -7
test worst-3 {worst, positive first and larger} -body {
    list [meas::worst_abs {8 -7}] [meas::worst_abs {-7 8}]
} -result {8 8}
test worst-4 {an empty list fails} -body {
    meas::worst_abs {}
} -returnCodes error -match glob -result {*empty*}

# ---- phase offset: sign tells which edge leads
test spo-1 {feedback 30 ps late gives +30 ps} -body {
    set ref {}; set fb {}
    for {set i 0} {$i < 30} {incr i} {
        lappend ref [expr {$i * 20e-9}]
        lappend fb [expr {$i * 20e-9 + 30e-12}]
    }
    format %.3f [meas::phase_offset_ps $ref $fb 20]
} -result 30.000
test spo-2 {swapped lists give the opposite sign} -body {
    set ref {}; set fb {}
    for {set i 0} {$i < 30} {incr i} {
        lappend ref [expr {$i * 20e-9}]
        lappend fb [expr {$i * 20e-9 + 30e-12}]
    }
    format %.3f [meas::phase_offset_ps $fb $ref 20]
} -result -30.000
test spo-3 {too few feedback edges fail} -body {
    meas::phase_offset_ps {0 20e-9 40e-9} {1e-12 20.001e-9} 20
} -returnCodes error -match glob -result {*need at least 20*}
test spo-4 {a feedback edge before the reference record fails} -body {
    meas::phase_offset_ps {50e-9 70e-9 90e-9} {35e-9} 1
} -returnCodes error -match glob -result {*half a period*}
test spo-4b {a feedback edge whose reference edge lies past the record is left out} -body {
    # the last feedback edge (99.9 ns) leads a reference edge at 100 ns that the record misses
    format %.3f [meas::phase_offset_ps {0 20e-9 40e-9 60e-9 80e-9} {0.01e-9 20.01e-9 40.01e-9 60.01e-9 80.01e-9 99.9e-9} 3]
} -result 10.000
test spo-4c {too few feedback edges inside the reference record fail} -body {
    meas::phase_offset_ps {0 20e-9} {0.01e-9 35e-9 55e-9} 2
} -returnCodes error -match glob -result {*within the reference record*}

test spo-5 {offset from currents: DN larger makes the feedback lag} -body {
    format %.3f [meas::spo_ps 200 10e-6 10.5e-6]
} -result 10.000
test spo-6 {swapped UP and DOWN currents flip the sign} -body {
    format %.3f [meas::spo_ps 200 10.5e-6 10e-6]
} -result -9.524
test spo-7 {a garbled or non-positive current fails} -body {
    list [catch {meas::spo_ps 200 abc 10e-6}] [catch {meas::spo_ps 200 0 10e-6}] [catch {meas::spo_ps 0 10e-6 10e-6}]
} -result {1 1 1}

# ---- ripple
test ripple-1 {a 4 mV step inside one period} -body {
    format %.3f [meas::ripple_mv {0 5e-9 6e-9 20e-9 40e-9} {0.7 0.7 0.704 0.704 0.704} 20e-9 0 40e-9]
} -result 4.000
test ripple-2 {drift across windows is not ripple within one} -body {
    # 1 mV a window of slow drift, no step inside a window bigger than that
    format %.3f [meas::ripple_mv {0 20e-9 40e-9} {0.700 0.701 0.702} 20e-9 0 40e-9]
} -result 1.000
test ripple-4 {windows that add up to an ulp past the span's end still read (0.7 to 1.2 us by 20 ns)} -body {
    format %.3f [meas::ripple_mv {0 1000e-9 1005e-9 1010e-9 1.2e-6} {0.7 0.7 0.703 0.7 0.7} 20e-9 0.7e-6 1.2e-6]
} -result 3.000
test ripple-3 {a span under one period fails} -body {
    meas::ripple_mv {0 1e-9 2e-9} {0 0 0} 20e-9 0 2e-9
} -returnCodes error -match glob -result {*no whole period*}

# ---- lock time
# Edge list whose frequency follows f(t) in MHz, from t_start to t_end.
proc edges_from {fproc t_start t_end} {
    set out {}; set t $t_start
    while {$t < $t_end} {
        lappend out $t
        set t [expr {$t + 1e-6 / [$fproc $t]}]
    }
    return $out
}
proc f_settle {t} { expr {$t < 1e-6 ? 300.0 + 100.0 * $t / 1e-6 : 400.0} }
proc f_overshoot {t} {
    # enters the band at 0.8 us, overshoots above 404 MHz from 0.9 to 2.05 us, in for good after
    if {$t < 0.8e-6} { return [expr {300.0 + 97.0 * $t / 0.8e-6}] }
    if {$t < 0.9e-6} { return 400.0 }
    if {$t < 2.05e-6} { return 410.0 }
    return 400.0
}
proc f_never {t} { expr {$t < 1e-6 ? 300.0 : 410.0} }
proc f_inband {t} { return 400.0 }
test lock-1 {a monotonic approach locks where its last average leaves the band} -body {
    set e [edges_from f_settle 0.2e-6 2.8e-6]
    set l [meas::lock_ns $e 0.2e-6 396 404]
    # the band is entered at 0.96 us, 760 ns after EN; the 8-period average lags by about 10 ns
    expr {$l > 760 && $l < 790}
} -result 1
test lock-2 {an overshoot counts to its final return, not to its first exit} -body {
    set e [edges_from f_overshoot 0 2.8e-6]
    set l [meas::lock_ns $e 0 396 404]
    expr {$l > 2050 && $l < 2075}
} -result 1
test lock-3 {a record that ends outside the band fails} -body {
    meas::lock_ns [edges_from f_never 0 2.8e-6] 0 396 404
} -returnCodes error -match glob -result {*not locked*}
test lock-4 {a start already in the band locks at the end of the first average} -body {
    format %.1f [meas::lock_ns [edges_from f_inband 0 1e-6] 0 396 404]
} -result 20.0
test lock-5 {too few edges fail} -body {
    meas::lock_ns {1e-9 2e-9} 0 396 404
} -returnCodes error -match glob -result {*need at least 9*}

cleanupTests
