# div bench, post script: reads div_core.txt and div.txt (written by benches/div.sp in
# $SIGNOFF_DIR) and prints
#   fmax_ok              1 when FB is exactly CK/8 over the whole run and its first rise is
#                        launched by the 8th CK rise after RSTN's release, else 0
#   div_first_fb_periods CK rises from RSTN's release up to the one that launches FB's first rise
#   f_core_max_mhz       the VCO core's CLK with VCTRL at VDD (run 1), from its rising
#                        crossings from 20 ns to the run's end (at least eight periods)
#   f_test_mhz           CK frequency at the divider's input (run 2), from its rising crossings
#   div_latency_ps       from the launching CK rise to FB's rise (the ripple chain's delay)
# The test clock must be at least 1.1 x f_core_max_mhz (within 0.5%, the deck's own timing
# of the core against this one), else the run tested the wrong speed and the script fails.
# Every level is VDD/2. The first stage's state node s (xdut.x1.s) makes one transition for
# every CK rise it takes, and settles within one CK period whenever the stage divides (its
# toggle loop needs it), so the CK rise that launches a transition of s is the last one before
# it. FB's first rise is walked back through the ripple chain (the last Q2 rise before it, the
# last Q1 rise before that, the last rise of s before that; each is shorter than its input's
# period), and the transitions of s up to there are counted:
#   div_first_fb_periods = (CK rises up to the one that launched s's first transition) - 1
#                          + (transitions of s up to the one behind FB's first rise).
# Exits non-zero, printing nothing it could not measure, when a wave is missing or garbled,
# when the core's CLK or the test clock cannot be timed or the test clock is too slow, when
# RSTN never rises, when CK does not swing rail to rail (10%/90%) or when FB has fewer than
# two rises after the release.
# The computations are procedures in div_post:: (tests/posts.test calls them); the main part
# runs only when the script is run itself (tclsh measure/div_post.tcl).

if {![namespace exists ::meas]} { source [file join [file dirname [info script]] measure.tcl] }

namespace eval div_post {}

proc div_post::after_t {list t} {
    set out {}
    foreach x $list { if {$x > $t} { lappend out $x } }
    return $out
}
proc div_post::last_before {list t} {
    set best {}
    foreach x $list { if {$x < $t} { set best $x } }
    if {$best eq {}} { error "no edge before $t" }
    return $best
}
proc div_post::count_in {list t0 t1} {
    set n 0
    foreach x $list { if {$x > $t0 && $x <= $t1} { incr n } }
    return $n
}

# The clock source must swing rail to rail after the release (10% / 90% of VDD), or the
# figure would judge the source.
proc div_post::check_swing {t v trel vdd} {
    set cklo $vdd; set ckhi 0.0
    foreach x $t y $v {
        if {$x > $trel} {
            if {$y < $cklo} { set cklo $y }
            if {$y > $ckhi} { set ckhi $y }
        }
    }
    if {$cklo > 0.1 * $vdd || $ckhi < 0.9 * $vdd} {
        error [format "CK swings only %.3f to %.3f V: the clock source, not the divider, fails" $cklo $ckhi]
    }
}

# The VCO core's fastest (MHz): CLK's rising crossings of half in a wrdata file, from 20 ns
# to its end; at least eight whole periods.
proc div_post::core_fmax {path half} {
    set w [meas::read_wave $path]
    set t [meas::column $w time]
    set e [after_t [meas::crossings $t [meas::column $w v(clk)] $half rise] 20e-9]
    if {[llength $e] < 9} { error "[file tail $path]: [llength $e] CLK rises after 20 ns; need nine" }
    return [meas::freq_mhz $e 20e-9 [lindex $t end]]
}

# The test clock must be at least 1.1 x the core's fastest, within 0.5%.
proc div_post::check_test_clock {f_test f_core} {
    if {!($f_core > 0)} { error "the core's fastest is $f_core MHz" }
    if {$f_test < 1.1 * $f_core * 0.995} {
        error [format "test clock %.1f MHz is not 1.1 x the core's %.1f MHz" $f_test $f_core]
    }
}

# The CK rise that launched FB's first rise, walked back through the chain, and the chain's
# latency. ck, fb: rises after the release; s_rise, q1_rise, q2_rise: all rises; stran: the
# transitions of s after the release, in order. Returns {div_first_fb_periods latency (s)}.
proc div_post::first_fb {ck s_rise stran q1_rise q2_rise fb trel} {
    if {[llength $stran] < 8} { error "the first stage's node s makes [llength $stran] transitions after the release" }
    set k1  [count_in $ck $trel [last_before $ck [lindex $stran 0]]]
    set t2  [last_before $q2_rise [lindex $fb 0]]
    set t1  [last_before $q1_rise $t2]
    set ts  [last_before $s_rise $t1]
    set m   [count_in $stran $trel $ts]
    set first [expr {$k1 - 1 + $m}]
    set lat [expr {[lindex $fb 0] - [last_before $ck $ts]}]
    return [list $first $lat]
}

# fmax_ok: exactly 8 CK rises between consecutive FB rises, the first FB rise from the 8th CK
# rise, no FB rise missing at the end (every 8th CK rise up to tend - latency gives one) and
# at least four FB rises. Returns {flag {reasons}}.
proc div_post::fmax_ok {ck fb trel tend first lat} {
    set why {}
    set ok [expr {$first == 8}]
    for {set i 1} {$i < [llength $fb]} {incr i} {
        set n [count_in $ck [lindex $fb [expr {$i - 1}]] [lindex $fb $i]]
        if {$n != 8} { set ok 0; lappend why "FB period $i holds $n CK rises" }
    }
    set expected [expr {[count_in $ck $trel [expr {$tend - $lat}]] / 8}]
    if {[llength $fb] != $expected} {
        set ok 0
        lappend why "FB rises [llength $fb], expected $expected from the CK rises"
    }
    if {[llength $fb] < 4} { set ok 0; lappend why "run too short: [llength $fb] FB rises" }
    return [list $ok $why]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    namespace eval div_post {
        set vdd  $::env(SIGNOFF_VDD)
        set half [expr {$vdd / 2.0}]
        set fcore [core_fmax [file join $::env(SIGNOFF_DIR) div_core.txt] $half]
        set w    [meas::read_wave [file join $::env(SIGNOFF_DIR) div.txt]]
        set t    [meas::column $w time]
        set tend [lindex $t end]
        foreach {key col} {ck v(ck) rstn v(rstn) s v(xdut.x1.s) q1 v(xdut.q1) q2 v(xdut.q2) fb v(fb)} {
            set r($key) [meas::crossings $t [meas::column $w $col] $half rise]
        }
        set sfall [meas::crossings $t [meas::column $w v(xdut.x1.s)] $half fall]

        if {[llength $r(rstn)] < 1} { error "RSTN never rises" }
        set trel [lindex $r(rstn) 0]
        set ck   [after_t $r(ck) $trel]
        if {[llength $ck] < 16} { error "fewer than 16 CK rises after the release" }
        set f_mhz [meas::freq_mhz $ck $trel $tend]
        check_swing $t [meas::column $w v(ck)] $trel $vdd
        check_test_clock $f_mhz $fcore
        set fb    [after_t $r(fb) $trel]

        if {[llength $fb] < 2} {
            puts "fmax_ok = 0"
            puts [format "f_core_max_mhz = %.1f" $fcore]
            puts [format "f_test_mhz = %.1f" $f_mhz]
            puts stderr "FB has [llength $fb] rises after the release"
            exit 1
        }

        set stran [lsort -real [concat [after_t $r(s) $trel] [after_t $sfall $trel]]]
        lassign [first_fb $ck $r(s) $stran $r(q1) $r(q2) $fb $trel] first lat
        lassign [fmax_ok $ck $fb $trel $tend $first $lat] ok why
        foreach line $why { puts stderr $line }

        puts "fmax_ok = $ok"
        puts "div_first_fb_periods = $first"
        puts [format "f_core_max_mhz = %.1f" $fcore]
        puts [format "f_test_mhz = %.1f" $f_mhz]
        puts [format "div_latency_ps = %.0f" [expr {$lat * 1e12}]]
    }
}
