# tcltest cases for measure/spread.tcl: edge lists with known answers, a worst picked in both
# orders, and garbled or short input, which must fail.
package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
source [file join $here .. measure spread.tcl]

# rising edges of a steady tone at f (Hz) from 1/f to t1
proc tone {f t1} {
    set e {}
    set n [expr {int($t1 * $f)}]
    for {set i 1} {$i <= $n} {incr i} { lappend e [expr {$i / $f}] }
    return $e
}
# rising edges of f0 (1 - d(t)), d a triangle from 0 to depth and back every tm seconds
proc tri {f0 depth tm t1} {
    set e {}
    set t 0.0
    while {$t < $t1} {
        set x [expr {fmod($t, $tm) / $tm}]
        set d [expr {$x < 0.5 ? 2.0 * $x * $depth : 2.0 * (1.0 - $x) * $depth}]
        set t [expr {$t + 1.0 / ($f0 * (1.0 - $d))}]
        lappend e $t
    }
    return $e
}
proc close_to {a b tol} { expr {abs($a - $b) <= $tol} }

# ---- the spectrum's peak
test peak-1 {a pure tone at f0 reads 0 dB at offset 0} -body {
    lassign [spread::peak_db [tone 400e6 48e-6] 400e6 0 1 120e3 -3e6 1e6] db f
    list [close_to $db 0.0 0.01] [close_to $f 0.0 1e3]
} -result {1 1}
test peak-2 {a tone 300 kHz above f0 reads 0 dB at +300 kHz} -body {
    lassign [spread::peak_db [tone 400.3e6 48e-6] 400e6 0 1 120e3 -3e6 1e6] db f
    list [close_to $db 0.0 0.01] [close_to $f 300e3 1e3]
} -result {1 1}
# an ideal 0.5% down-spread triangle at 31.25 kHz over three profiles: its peak at 120 kHz lies
# 10.2 dB below the carrier ("citclk architecture", After the specification, LOCK and spread
# spectrum, paragraph "Spread spectrum")
test peak-3 {a 0.5% triangular FM lies 10.2 dB down within 0.5 dB, below f0} -body {
    lassign [spread::peak_db [tri 400e6 0.005 32e-6 96e-6] 400e6 0 1 120e3 -3e6 1e6] db f
    list [close_to $db -10.2 0.5] [expr {$f < -1.0e6 && $f > -2.1e6}]
} -result {1 1}
test peak-4 {half the depth gives a peak over 2 dB higher} -body {
    lassign [spread::peak_db [tri 400e6 0.0025 32e-6 96e-6] 400e6 0 1 120e3 -3e6 1e6] db
    expr {$db > -10.2 + 2.0 && $db < -5.0}
} -result 1
test peak-5 {a record shorter than one segment fails} -body {
    spread::peak_db [tone 400e6 5e-6] 400e6 0 1 120e3 -3e6 1e6
} -returnCodes error -match glob -result {*a segment needs*}
test peak-6 {swapped edges fail} -body {
    set e [tone 400e6 48e-6]
    set e [lreplace $e 100 101 [lindex $e 101] [lindex $e 100]]
    spread::peak_db $e 400e6 0 1 120e3 -3e6 1e6
} -returnCodes error -match glob -result {*not strictly increasing*}
test peak-7 {a garbled edge fails} -body {
    spread::peak_db [lreplace [tone 400e6 48e-6] 50 50 1.2x-7] 400e6 0 1 120e3 -3e6 1e6
} -returnCodes error -match glob -result {*not a number*}
test peak-8 {an empty band fails} -body {
    spread::peak_db [tone 400e6 48e-6] 400e6 0 1 120e3 1e6 -3e6
} -returnCodes error -match glob -result {*no band*}

# ---- the lowest 1 us mean
# the triangle's bottom: d averaged over 0.5 us either side of its peak is
# 0.005 (1 - 0.25 / 16) = 0.4921875 %
test low-1 {the triangle's lowest 1 us mean is 0.4922% below f0} -body {
    close_to [spread::lowest_mean_pct [tri 400e6 0.005 32e-6 96e-6] 400e6 1e-6 0 1] 0.4921875 0.0005
} -result 1
test low-2 {a tone 0.5% low and 0.5% high, with the sign} -body {
    list [close_to [spread::lowest_mean_pct [tone 398e6 10e-6] 400e6 1e-6 0 1] 0.5 1e-6] \
         [close_to [spread::lowest_mean_pct [tone 402e6 10e-6] 400e6 1e-6 0 1] -0.5 1e-6]
} -result {1 1}
test low-3 {a record shorter than the span fails} -body {
    spread::lowest_mean_pct [tone 400e6 0.5e-6] 400e6 1e-6 0 1
} -returnCodes error -match glob -result {*shorter than*}

# ---- the 8-period ceiling
# one edge of a 400 MHz tone 100 ps early: 8 / (20 ns - 100 ps) = 402.01 MHz, +0.50251 %
test ceil-1 {one edge 100 ps early: +0.5025%} -body {
    set e [tone 400e6 2e-6]
    lset e 300 [expr {[lindex $e 300] - 100e-12}]
    close_to [spread::ceiling_pct $e 400e6 8 0 1] 0.502513 1e-4
} -result 1
test ceil-2 {the worst of two displaced edges, in both orders} -body {
    set a [tone 400e6 2e-6]
    set b $a
    lset a 100 [expr {[lindex $a 100] - 50e-12}]
    lset a 500 [expr {[lindex $a 500] - 100e-12}]
    lset b 100 [expr {[lindex $b 100] - 100e-12}]
    lset b 500 [expr {[lindex $b 500] - 50e-12}]
    list [close_to [spread::ceiling_pct $a 400e6 8 0 1] 0.502513 1e-4] \
         [close_to [spread::ceiling_pct $b 400e6 8 0 1] 0.502513 1e-4]
} -result {1 1}
test ceil-3 {a steady tone 0.5% low reads -0.5%} -body {
    close_to [spread::ceiling_pct [tone 398e6 2e-6] 400e6 8 0 1] -0.5 1e-6
} -result 1
test ceil-4 {fewer than nine edges in the window fail} -body {
    spread::ceiling_pct [tone 400e6 2e-6] 400e6 8 0 10e-9
} -returnCodes error -match glob -result {*need at least 9*}

# ---- the mean over a span
test mean-1 {a 398 MHz tone between two times off its edges} -body {
    close_to [spread::mean_freq [tone 398e6 4e-6] 1.0001e-6 3.00037e-6] 398e6 1.0
} -result 1
test mean-2 {a span outside the record fails} -body {
    spread::mean_freq [tone 400e6 2e-6] 1e-6 3e-6
} -returnCodes error -match glob -result {*not inside the record*}

# ---- the deepest pattern: a 398 MHz tone, ADV every 100 ns, VCTRL a sawtooth of 2 mV at REF
test deep-1 {mean, ceiling, VCTRL's peak-to-peak and the count of whole patterns} -body {
    set ref {}; set vref {}
    for {set k 0} {$k < 200} {incr k} {
        lappend ref [expr {$k * 20e-9}]
        lappend vref [expr {0.6 + 0.0005 * ($k % 5)}]
    }
    set adv {}
    for {set k 1} {$k < 40} {incr k} { lappend adv [expr {$k * 100e-9 + 1e-9}] }
    lassign [spread::deep_figures $ref $vref $adv [tone 398e6 4.1e-6] 1e-6] m c v n
    list [close_to $m 398e6 10.0] [close_to $c 398e6 10.0] [close_to $v 0.002 1e-9] $n
} -result {1 1 1 29}
test deep-2 {VCTRL samples fewer than REF rises fail} -body {
    spread::deep_figures {0 2e-8 4e-8} {0.6 0.6} {1e-9 2e-9 3e-9} [tone 400e6 1e-6] 0
} -returnCodes error -match glob -result {*2 VCTRL samples for 3 REF rises*}

cleanupTests
