# The spread spectrum's figures from CLK's rising edges (times in s, one list, increasing): the
# lowest mean frequency over a window, the largest n-period mean, and the spectrum's peak at a
# resolution bandwidth. Each raises an error on a short, unsorted or garbled input.
if {![namespace exists ::meas]} { source [file join [file dirname [info script]] measure.tcl] }

namespace eval spread {}

# The edges inside [t0, t1], checked: at least `least`, numbers, strictly increasing.
proc spread::window {where edges t0 t1 least} {
    if {!($t1 > $t0)} { error "spread::$where: window \[$t0, $t1\] is empty" }
    # the whole list first, so that a garbled edge outside the window fails too
    if {[catch {meas::check_edges $where $edges $least} err]} { error "spread::$where: $err" }
    set in [meas::edges_in $edges $t0 $t1]
    if {[llength $in] < $least} { error "spread::$where: [llength $in] edges inside \[$t0, $t1\]; need at least $least" }
    return $in
}

# Lowest mean frequency over any span of w seconds inside [t0, t1], in % below f_nom (Hz):
# CLK's cycle count N(t) rises by one at each edge and is linear between edges, and the mean
# over [t, t + w] is (N(t + w) - N(t)) / w, taken from every edge t with t + w inside the record.
proc spread::lowest_mean_pct {edges f_nom w t0 t1} {
    set e [window lowest_mean_pct $edges $t0 $t1 3]
    set n [llength $e]
    if {[lindex $e end] - [lindex $e 0] < $w} { error "spread::lowest_mean_pct: the record is shorter than $w s" }
    set fmin Inf
    set j 0
    for {set i 0} {$i < $n} {incr i} {
        set ta [lindex $e $i]
        set tb [expr {$ta + $w}]
        if {$tb > [lindex $e end]} { break }
        while {[lindex $e [expr {$j + 1}]] < $tb} { incr j }
        # N(tb) = j + (tb - t_j) / (t_(j+1) - t_j), N(ta) = i
        set tj [lindex $e $j]
        set nb [expr {$j + ($tb - $tj) / ([lindex $e [expr {$j + 1}]] - $tj)}]
        set f [expr {($nb - $i) / $w}]
        if {$f < $fmin} { set fmin $f }
    }
    return [expr {100.0 * (1.0 - $fmin / $f_nom)}]
}

# Largest mean frequency over n whole periods inside [t0, t1], in % above f_nom:
# f_k = n / (t_(k+n) - t_k).
proc spread::ceiling_pct {edges f_nom n t0 t1} {
    set e [window ceiling_pct $edges $t0 $t1 [expr {$n + 1}]]
    set fmax -Inf
    foreach a [lrange $e 0 end-$n] b [lrange $e $n end] {
        set f [expr {$n / ($b - $a)}]
        if {$f > $fmax} { set fmax $f }
    }
    return [expr {100.0 * ($fmax / $f_nom - 1.0)}]
}

# CLK's spectrum near f0 at resolution bandwidth rbw (Hz), as an analyser that averages power:
# CLK's fundamental is taken as z(t) = exp(j 2 pi N(t)), and its offset from f0 as
# theta(t) = N(t) - f0 (t - t_first) in cycles, sampled every dt (N linear between edges);
# z(t) = exp(j 2 pi theta(t)) is cut into Hann-windowed segments of T = 1.44 / rbw (a Hann
# window's 3 dB bandwidth is 1.44 / T), half overlapping, and
#   P(f) = mean over segments of |sum_n w_n z_n exp(-j 2 pi f n dt)|^2 / (sum_n w_n)^2,
# so that a pure tone at f reads 1 (0 dB). P is found from f0 + lo to f0 + hi (offsets, Hz) on a
# grid of rbw / 12, and around its largest point again on a grid of rbw / 240.
# Returns {peak_db f_peak_offset_hz grid}, grid a list of {offset_hz db} over the coarse grid.
proc spread::peak_db {edges f0 t0 t1 rbw lo hi {dt 40e-9}} {
    set e [window peak_db $edges $t0 $t1 3]
    if {!($hi > $lo)} { error "spread::peak_db: no band from $lo to $hi Hz" }
    # z's content lies within a few MHz of f0, far inside the grid's 1 / (2 dt)
    set t_first [lindex $e 0]
    set len [expr {round(1.44 / $rbw / $dt)}]
    set ns [expr {int(([lindex $e end] - $t_first) / $dt) + 1}]
    if {$ns < $len} { error "spread::peak_db: [expr {$ns * $dt}] s of record; a segment needs [expr {$len * $dt}] s" }
    # theta on the grid
    set th {}
    set j 0
    set ne [llength $e]
    for {set k 0} {$k < $ns} {incr k} {
        set t [expr {$t_first + $k * $dt}]
        while {$j < $ne - 2 && [lindex $e [expr {$j + 1}]] <= $t} { incr j }
        set tj [lindex $e $j]
        set nn [expr {$j + ($t - $tj) / ([lindex $e [expr {$j + 1}]] - $tj)}]
        lappend th [expr {$nn - $f0 * ($t - $t_first)}]
    }
    # the windowed segments, w_n z_n, once
    set pi 3.14159265358979
    set wsum 0.0
    set win {}
    for {set n 0} {$n < $len} {incr n} {
        set w [expr {0.5 * (1.0 - cos(2.0 * $pi * $n / $len))}]
        lappend win $w
        set wsum [expr {$wsum + $w}]
    }
    set hop [expr {$len / 2}]
    set segs {}
    for {set s 0} {$s + $len <= $ns} {incr s $hop} {
        set re {}; set im {}
        foreach w $win th_n [lrange $th $s [expr {$s + $len - 1}]] {
            set a [expr {2.0 * $pi * $th_n}]
            lappend re [expr {$w * cos($a)}]
            lappend im [expr {$w * sin($a)}]
        }
        lappend segs [list $re $im]
    }
    set nseg [llength $segs]
    # P(f) at one offset: the rotation exp(-j 2 pi f dt) applied sample by sample
    set power {{f} {
        upvar 1 segs segs dt dt wsum wsum nseg nseg pi pi
        set cr [expr {cos(2.0 * $pi * $f * $dt)}]
        set ci [expr {-sin(2.0 * $pi * $f * $dt)}]
        set p 0.0
        foreach seg $segs {
            lassign $seg re im
            set ar 0.0; set ai 0.0; set rr 1.0; set ri 0.0
            foreach x $re y $im {
                set ar [expr {$ar + $x * $rr - $y * $ri}]
                set ai [expr {$ai + $x * $ri + $y * $rr}]
                set t [expr {$rr * $cr - $ri * $ci}]
                set ri [expr {$rr * $ci + $ri * $cr}]
                set rr $t
            }
            set p [expr {$p + ($ar * $ar + $ai * $ai)}]
        }
        return [expr {$p / $nseg / ($wsum * $wsum)}]
    }}
    set step [expr {$rbw / 12.0}]
    set grid {}
    set best -1.0
    set fbest {}
    for {set f $lo} {$f <= $hi + 1e-6} {set f [expr {$f + $step}]} {
        set p [apply $power $f]
        lappend grid [list $f [expr {10.0 * log10(max($p, 1e-30))}]]
        if {$p > $best} { set best $p; set fbest $f }
    }
    set fine [expr {$rbw / 240.0}]
    set fc $fbest
    for {set f [expr {$fc - $step}]} {$f <= $fc + $step + 1e-6} {set f [expr {$f + $fine}]} {
        set p [apply $power $f]
        if {$p > $best} { set best $p; set fbest $f }
    }
    return [list [expr {10.0 * log10($best)}] $fbest $grid]
}

# Mean frequency (Hz) from ta to tb: (N(tb) - N(ta)) / (tb - ta), N the cycle count, linear
# between edges; both ends must lie inside the record.
proc spread::mean_freq {edges ta tb} {
    if {[catch {meas::check_edges mean_freq $edges 2} err]} { error "spread::$err" }
    if {!($tb > $ta)} { error "spread::mean_freq: window \[$ta, $tb\] is empty" }
    if {$ta < [lindex $edges 0] || $tb > [lindex $edges end]} {
        error "spread::mean_freq: \[$ta, $tb\] is not inside the record"
    }
    set na {}; set nb {}
    set i 0
    foreach a [lrange $edges 0 end-1] b [lrange $edges 1 end] {
        if {$na eq {} && $ta >= $a && $ta <= $b} { set na [expr {$i + ($ta - $a) / ($b - $a)}] }
        if {$nb eq {} && $tb >= $a && $tb <= $b} { set nb [expr {$i + ($tb - $a) / ($b - $a)}]; break }
        incr i
    }
    return [expr {($nb - $na) / ($tb - $ta)}]
}

# The deepest pattern (an ADV every few REF periods): from the first ADV rise after t_from to
# the last, whole patterns (ADV rise to ADV rise). Returns {mean_hz ceiling_hz vstep_v n}: CLK's
# mean frequency over the whole patterns, its largest 8-period mean there, VCTRL's step per ADV
# (the peak-to-peak of VCTRL sampled at the pattern's REF rises, mean over the patterns), and the
# count of whole patterns. ref and vref: REF's rises and VCTRL at each; adv: ADV's rises.
proc spread::deep_figures {ref vref adv clk t_from} {
    foreach {name l} [list REF $ref ADV $adv CLK $clk] {
        if {[catch {meas::check_edges deep_figures $l 2} err]} { error "spread::$err ($name)" }
    }
    if {[llength $vref] != [llength $ref]} { error "spread::deep_figures: [llength $vref] VCTRL samples for [llength $ref] REF rises" }
    set a {}
    foreach t $adv { if {$t >= $t_from} { lappend a $t } }
    if {[llength $a] < 3} { error "spread::deep_figures: [llength $a] ADV rises after $t_from s; need at least 3" }
    set n [expr {[llength $a] - 1}]
    set mean [mean_freq $clk [lindex $a 0] [lindex $a end]]
    # the largest 8-period mean over the whole patterns: ceiling_pct's procedure, in Hz
    set ceil [expr {1.0 + [ceiling_pct $clk 1.0 8 [lindex $a 0] [lindex $a end]] / 100.0}]
    # VCTRL's peak-to-peak at each whole pattern's REF rises
    set sum 0.0
    set j 0
    set nr [llength $ref]
    for {set k 0} {$k < $n} {incr k} {
        set t0 [lindex $a $k]
        set t1 [lindex $a [expr {$k + 1}]]
        while {$j < $nr && [lindex $ref $j] < $t0} { incr j }
        set lo Inf; set hi -Inf; set m 0
        while {$j < $nr && [lindex $ref $j] < $t1} {
            set v [lindex $vref $j]
            if {![meas::is_number $v]} { error "spread::deep_figures: VCTRL '$v' is not a number" }
            if {$v < $lo} { set lo $v }
            if {$v > $hi} { set hi $v }
            incr m; incr j
        }
        if {$m < 2} { error "spread::deep_figures: a pattern from $t0 s holds $m REF rises" }
        set sum [expr {$sum + $hi - $lo}]
    }
    return [list $mean $ceil [expr {$sum / $n}] $n]
}
