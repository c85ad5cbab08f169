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

# The test clock must be at least 1.1 x the core's fastest, within 0.5% (the deck's own timing of
# the core against this one), else the run tested the wrong speed.
proc div_post::check_test_clock {f_test f_core} {
    if {!($f_core > 0)} { error "the core's fastest is $f_core MHz" }
    if {$f_test < 1.1 * $f_core * 0.995} {
        error [format "test clock %.1f MHz is not 1.1 x the core's %.1f MHz" $f_test $f_core]
    }
}

# The CK rise that launched FB's first rise, walked back through the chain, and the chain's
# latency. ck, fb: rises after the release; s_rise, q1_rise, q2_rise: all rises; stran: the
# transitions of s after the release, in order. Returns {div_first_fb_periods latency (s)}.
# The first stage's state node s (xdut.x1.s) makes one transition for every CK rise it takes,
# and settles within one CK period whenever the stage divides (its toggle loop needs it), so the
# CK rise that launches a transition of s is the last one before it. FB's first rise is walked
# back through the ripple chain (the last Q2 rise before it, the last Q1 rise before that, the
# last rise of s before that; each is shorter than its input's period), and the transitions of
# s up to there are counted:
#   div_first_fb_periods = (CK rises up to the one that launched s's first transition) - 1
#                          + (transitions of s up to the one behind FB's first rise).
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

# WIN's pulses after the release and the FB rises they hold. ck, fb: rises after the release;
# wr, wf: WIN's rising and falling crossings (all); lo, hi: the bounds, in CK periods, on WIN's
# rise before and fall after each FB rise. WIN must be low at the release (reset holds it), so
# its crossings after it alternate from a rise. Returns a dict: ok (0 or 1), why (reasons),
# lead, lag, width (lists, in CK periods, one for each pulse that holds exactly one FB rise).
proc div_post::win_check {ck fb wr wf trel lo hi} {
    if {[llength $ck] < 2} { error "fewer than two CK rises after the release" }
    set tck [expr {([lindex $ck end] - [lindex $ck 0]) / double([llength $ck] - 1)}]
    set ev {}
    foreach x [after_t $wr $trel] { lappend ev [list $x 1] }
    foreach x [after_t $wf $trel] { lappend ev [list $x 0] }
    set ev [lsort -real -index 0 $ev]
    set ok 1
    set why {}
    if {[llength $ev] && [lindex $ev 0 1] == 0} {
        set ok 0
        lappend why [format "WIN high at the release (falls at %.3f ns)" [expr {[lindex $ev 0 0] * 1e9}]]
        set ev [lrange $ev 1 end]
    }
    set pulses {}
    for {set i 0} {$i < [llength $ev]} {incr i 2} {
        set r [lindex $ev $i 0]
        if {$i + 1 < [llength $ev]} {
            lappend pulses [list $r [lindex $ev [expr {$i + 1}] 0]]
        } else {
            set ok 0
            lappend why [format "WIN pulse at %.3f ns does not end before the run's end" [expr {$r * 1e9}]]
            lappend pulses [list $r Inf]
        }
    }
    set lead {}; set lag {}; set width {}
    foreach f $fb {
        set in 0
        foreach p $pulses { if {[lindex $p 0] < $f && $f < [lindex $p 1]} { incr in } }
        if {!$in} { set ok 0; lappend why [format "FB rise at %.3f ns lies outside WIN" [expr {$f * 1e9}]] }
    }
    foreach p $pulses {
        lassign $p r e
        set held {}
        foreach f $fb { if {$r < $f && $f < $e} { lappend held $f } }
        if {[llength $held] != 1} {
            set ok 0
            lappend why [format "WIN pulse at %.3f ns holds %d FB rises" [expr {$r * 1e9}] [llength $held]]
            continue
        }
        if {$e == Inf} continue
        set f [lindex $held 0]
        set a [expr {($f - $r) / $tck}]
        set b [expr {($e - $f) / $tck}]
        lappend lead $a; lappend lag $b; lappend width [expr {($e - $r) / $tck}]
        if {$a < $lo || $a > $hi} {
            set ok 0; lappend why [format "FB rise at %.3f ns: WIN rises %.3f CK periods before it" [expr {$f * 1e9}] $a]
        }
        if {$b < $lo || $b > $hi} {
            set ok 0; lappend why [format "FB rise at %.3f ns: WIN falls %.3f CK periods after it" [expr {$f * 1e9}] $b]
        }
    }
    if {[llength $fb] < 2} { set ok 0; lappend why "run too short: [llength $fb] FB rises" }
    return [dict create ok $ok why $why lead $lead lag $lag width $width]
}

proc div_post::avg {list} {
    set s 0.0
    foreach x $list { set s [expr {$s + $x}] }
    return [expr {$s / [llength $list]}]
}

# The window's clock must be 400 MHz within 1% (the PLL's locked CK), or it was judged at
# the wrong speed.
proc div_post::check_win_clock {f_mhz} {
    if {abs($f_mhz - 400.0) > 4.0} { error [format "the window's CK is %.1f MHz, not 400 MHz" $f_mhz] }
}

# Run as a script (tclsh measure/div_post.tcl, the div bench's post script); tests/posts.test
# calls the procedures above. A missing or garbled wave, a clock that cannot be timed, a test
# clock too slow, no release, CK not rail to rail or too few edges stop it with an error
# (exit 1) before it prints a figure it could not measure.
if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    namespace eval div_post {
        set vdd  $::env(SIGNOFF_VDD)
        set half [expr {$vdd / 2.0}]                ;# every crossing's level
        # benches/div.sp's three runs, in $SIGNOFF_DIR: the core alone (run 1), div8 on the test
        # clock (run 2), div8 at 400 MHz for its window (run 3)
        set fcore [core_fmax [file join $::env(SIGNOFF_DIR) div_core.txt] $half]
        set w    [meas::read_wave [file join $::env(SIGNOFF_DIR) div.txt]]
        set t    [meas::column $w time]
        set tend [lindex $t end]
        foreach {key col} {ck v(ck) rstn v(rstn) s v(xdut.x1.s) q1 v(xdut.q1) q2 v(xdut.q2) fb v(fb) win v(win)} {
            set r($key) [meas::crossings $t [meas::column $w $col] $half rise]
        }
        set sfall [meas::crossings $t [meas::column $w v(xdut.x1.s)] $half fall]
        set winfall [meas::crossings $t [meas::column $w v(win)] $half fall]

        # run 3: div8 at 400 MHz for its window
        set w3   [meas::read_wave [file join $::env(SIGNOFF_DIR) div_win.txt]]
        set t3   [meas::column $w3 time]
        foreach {key col} {ck v(ck) rstn v(rstn) fb v(fb) win v(win)} {
            set r3($key) [meas::crossings $t3 [meas::column $w3 $col] $half rise]
        }
        set win3fall [meas::crossings $t3 [meas::column $w3 v(win)] $half fall]
        if {[llength $r3(rstn)] < 1} { error "run 3: RSTN never rises" }
        set trel3 [lindex $r3(rstn) 0]
        set ck3   [after_t $r3(ck) $trel3]
        if {[llength $ck3] < 16} { error "run 3: fewer than 16 CK rises after the release" }
        set f3_mhz [meas::freq_mhz $ck3 $trel3 [lindex $t3 end]]
        check_swing $t3 [meas::column $w3 v(ck)] $trel3 $vdd
        check_win_clock $f3_mhz
        set win3 [win_check $ck3 [after_t $r3(fb) $trel3] $r3(win) $win3fall $trel3 0.75 1.25]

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
        set fast [win_check $ck $fb $r(win) $winfall $trel 0 1e9]
        foreach line [dict get $fast why] { puts stderr "test clock: $line" }
        foreach line [dict get $win3 why] { puts stderr "400 MHz: $line" }

        # 1 when FB is exactly CK/8 over the whole run and its first rise is launched by the 8th
        # CK rise after RSTN's release, else 0
        puts "fmax_ok = $ok"
        # CK rises from RSTN's release up to the one that launches FB's first rise
        puts "div_first_fb_periods = $first"
        # the VCO core's CLK with VCTRL at VDD (run 1), from its rising crossings from 20 ns to
        # the run's end (at least eight periods)
        puts [format "f_core_max_mhz = %.1f" $fcore]
        # CK at the divider's input (run 2), from its rising crossings
        puts [format "f_test_mhz = %.1f" $f_mhz]
        # from the launching CK rise to FB's rise: the ripple chain's delay
        puts [format "div_latency_ps = %.0f" [expr {$lat * 1e12}]]
        # 1 when, at the test clock, every FB rise after the release lies inside one WIN pulse
        # and every WIN pulse holds one FB rise, else 0
        puts "win_fast_ok = [dict get $fast ok]"
        # run 3's CK, which must be 400 MHz within 1%
        puts [format "f_win_mhz = %.1f" $f3_mhz]
        # no FB rise marked: the window's means cannot be formed
        if {![llength [dict get $win3 lead]]} {
            puts "win_ok = 0"
            puts stderr "run 3: WIN marks no FB rise; its window cannot be measured"
            exit 1
        }
        # run 3: WIN's rise before FB's rise, its fall after it, and its width, in CK periods
        # (run 3's mean CK period), means over the FB rises
        puts [format "win_lead_ck = %.3f" [avg [dict get $win3 lead]]]
        puts [format "win_lag_ck = %.3f" [avg [dict get $win3 lag]]]
        puts [format "win_width_ck = %.3f" [avg [dict get $win3 width]]]
        # 1 when, in run 3, every FB rise lies inside one WIN pulse that rises 0.75 to 1.25 CK
        # periods before it and falls 0.75 to 1.25 after it, and WIN makes no other pulse (none
        # without an FB rise, none cut by the run's end, none at the release), else 0
        puts "win_ok = [dict get $win3 ok]"
    }
}
