if {![namespace exists ::meas]} { source [file join [file dirname [info script]] measure.tcl] }

namespace eval psel_post {
    variable dev_tol  0.02     ;# a period within 2% of T is undisturbed
    variable step_tol 10e-12   ;# the step's period: 0.8 T within 10 ps
    variable short_min 0.29    ;# the shortened half: 0.3 T less 1% of T (CK's duty error)
    variable half_min 0.4      ;# every other half
    variable rec_max 3         ;# CK periods from an illegal pointer state to a legal one
}

proc psel_post::median {list} {
    if {![llength $list]} { error "median of an empty list" }
    set s [lsort -real $list]
    set n [llength $s]
    if {$n % 2} { return [lindex $s [expr {$n / 2}]] }
    return [expr {([lindex $s [expr {$n / 2 - 1}]] + [lindex $s [expr {$n / 2}]]) / 2.0}]
}
proc psel_post::after_t {list t} {
    set out {}
    foreach x $list { if {$x > $t} { lappend out $x } }
    return $out
}
proc psel_post::in {list t0 t1} {
    set out {}
    foreach x $list { if {$x > $t0 && $x <= $t1} { lappend out $x } }
    return $out
}

# The phase step on one run: CK's rises and falls from the first ADV rise after RSTN's release
# trel (before it the core may still be settling from its start), ADV's rises. T is the median
# CK period. A period more than dev_tol from T is disturbed; each ADV rise must be
# followed (before the next) by exactly one. A
# disturbed period must hold exactly one fall; its shorter half (high or low) is the shortened
# one. expect: each step's period as the phases make it (T less the new phase's lead on the old
# one), in the order of the steps; empty: 0.8 T each. Returns a dict: T, n_adv, err (each step's
# period less its expected one, s), short (each shortened half
# / T), dev (the largest |p/T - 1| of the other periods), half (their smallest half / T), ok, why.
proc psel_post::steps {rise fall adv trel {expect {}}} {
    variable dev_tol; variable step_tol; variable short_min; variable half_min
    set adv [after_t $adv $trel]
    if {![llength $adv]} { error "no ADV rise after the release" }
    set r [after_t $rise [lindex $adv 0]]
    meas::check_edges steps $r 8
    set p [meas::periods $r]
    set T [median $p]
    set why {}
    set err {}; set short {}; set dev 0.0; set hmin 1.0
    set disturbed {}
    foreach a [lrange $r 0 end-1] b [lrange $r 1 end] pp $p {
        set f [in $fall $a $b]
        if {[llength $f] != 1} {
            lappend why [format "CK falls %d times in the period from %.3f ns" [llength $f] [expr {$a*1e9}]]
            continue
        }
        set hi [expr {([lindex $f 0] - $a) / $T}]
        set lo [expr {($b - [lindex $f 0]) / $T}]
        set h [expr {min($hi, $lo)}]
        if {abs($pp / $T - 1) > $dev_tol} {
            set want [expr {0.8 * $T}]
            if {[llength $expect]} {
                if {[llength $disturbed] >= [llength $expect]} { error "more steps than expected periods" }
                set want [lindex $expect [llength $disturbed]]
            }
            lappend disturbed $a
            lappend err [expr {$pp - $want}]
            lappend short $h
            if {abs($pp - $want) > $step_tol} {
                lappend why [format "the period from %.3f ns is %.4f T, not %.4f T within %.0f ps" [expr {$a*1e9}] [expr {$pp/$T}] [expr {$want/$T}] [expr {$step_tol*1e12}]]
            }
            if {$h < $short_min} {
                lappend why [format "the shortened half from %.3f ns is %.4f T" [expr {$a*1e9}] $h]
            }
        } else {
            set dev [expr {max($dev, abs($pp / $T - 1))}]
            set hmin [expr {min($hmin, $h)}]
        }
    }
    if {$hmin < $half_min} { lappend why [format "an undisturbed period has a half of %.4f T" $hmin] }
    set bounds [concat $adv [lindex $r end]]
    foreach a0 [lrange $bounds 0 end-1] a1 [lrange $bounds 1 end] {
        set n [llength [in $disturbed $a0 $a1]]
        if {$n != 1} { lappend why [format "%d disturbed periods after the ADV rise at %.3f ns" $n [expr {$a0*1e9}]] }
    }
    return [dict create T $T n_adv [llength $adv] err $err short $short dev $dev half $hmin \
        ok [expr {[llength $why] == 0}] why $why]
}

# The pass-through: the input phase's rises (fin), CK's and FB's after trel. CK must make one
# period for each input period (periods within dev_tol of the input's) and FB one rise for every
# 8 CK rises (its periods 8 CK periods within 1%). Returns a dict: f_mhz, ok, why.
proc psel_post::fast {fin ck fb trel} {
    variable dev_tol
    set fin [after_t $fin $trel]; set ck [after_t $ck $trel]; set fb [after_t $fb $trel]
    meas::check_edges fast $fin 16
    set Tin [median [meas::periods $fin]]
    set why {}
    if {[llength $ck] < 16} {
        lappend why "CK makes [llength $ck] rises after the release"
    } else {
        foreach pp [meas::periods $ck] {
            if {abs($pp / $Tin - 1) > $dev_tol} {
                lappend why [format "a CK period of %.4f input periods" [expr {$pp/$Tin}]]
                break
            }
        }
    }
    if {[llength $fb] < 3} {
        lappend why "FB makes [llength $fb] rises after the release"
    } else {
        foreach pp [meas::periods [lrange $fb 1 end]] {
            if {abs($pp / (8 * $Tin) - 1) > 0.01} {
                lappend why [format "an FB period of %.3f input periods" [expr {$pp/$Tin}]]
                break
            }
        }
    }
    return [dict create f_mhz [expr {1e-6 / $Tin}] ok [expr {[llength $why] == 0}] why $why]
}

# The recovery: after the forcing's release trel, the flops' state after each CK rise is read
# late in the period (0.1 of a period before the next rise) from s0..s4 (a tile is hot when its
# s is below half); kind is "all", "none" or "pair" (P0 and P4), the state that the forcing
# must have made (read just before the release). Returns the count of CK rises after trel until the state is one-hot
# and stays one-hot up to tend.
proc psel_post::recovery {t svals ck trel tend half kind} {
    set n0 [hot $t $svals [expr {$trel - 50e-12}] $half]
    set want [dict get {all 5 none 0 pair 2} $kind]
    if {$n0 != $want} { error "the forcing left $n0 flops hot at its release, not $want" }
    set r [in $ck $trel $tend]
    if {[llength $r] < 4} { error "fewer than 4 CK rises after the release at [expr {$trel*1e9}] ns" }
    set T [median [meas::periods $r]]
    set k 0; set first -1
    foreach a [lrange $r 0 end-1] b [lrange $r 1 end] {
        incr k
        set n [hot $t $svals [expr {$b - 0.1 * $T}] $half]
        if {$n == 1} { if {$first < 0} { set first $k } } else { set first -1 }
    }
    if {$first < 0} { return 1e9 }
    return $first
}

# The lead of each phase on the one after it, from psel's inputs: rises is a list of five rise
# lists (P0..P4), read from t0 on. Returns lead(k) = the mean time from P(k-1)'s rise to P(k)'s
# next rise, k = 0..4 (P4 before P0), in s.
proc psel_post::leads {rises t0} {
    set out {}
    for {set k 0} {$k < 5} {incr k} {
        set a [after_t [lindex $rises [expr {($k + 4) % 5}]] $t0]
        set b [lindex $rises $k]
        set d {}
        foreach x [lrange $a 0 end-1] {
            set nb [after_t $b $x]
            if {[llength $nb]} { lappend d [expr {[lindex $nb 0] - $x}] }
        }
        if {[llength $d] < 4} { error "fewer than 4 rises of P$k after [expr {$t0*1e9}] ns" }
        lappend out [meas_avg $d]
    }
    return $out
}
proc psel_post::meas_avg {l} {
    set s 0.0; foreach x $l { set s [expr {$s + $x}] }; return [expr {$s / [llength $l]}]
}

# the count of hot flops (s below half) at time x
proc psel_post::hot {t svals x half} {
    set n 0
    foreach s $svals { if {[meas::value_at $t $s $x] < $half} { incr n } }
    return $n
}

# psel's mean supply current (i of its source, negative when it delivers) in uA over whole CK
# periods between t0 and t1
proc psel_post::current_ua {t i ck t0 t1} {
    set r [in $ck $t0 $t1]
    if {[llength $r] < 3} { error "fewer than 3 CK rises in the current's window" }
    return [expr {-1e6 * [meas::mean $t $i [lindex $r 0] [lindex $r end]]}]
}

# Run as a script (tclsh measure/psel_post.tcl, the psel bench's post script). A missing or
# garbled file or column, no release, or a run that is too short stops it with an error (exit 1)
# before it prints a figure.
if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    namespace eval psel_post {
        set vdd  $::env(SIGNOFF_VDD)
        set half [expr {$vdd / 2.0}]
        set dir  $::env(SIGNOFF_DIR)
        set ok 1
        set out {}
        set errs {}; set shorts {}; set skews {}
        foreach f {300 400 500} {
            set w [meas::read_wave [file join $dir psel_$f.txt]]
            set t [meas::column $w time]
            set ck [meas::column $w v(ck)]
            set rst [meas::crossings $t [meas::column $w v(rstn)] $half rise]
            if {![llength $rst]} { error "psel_$f.txt: RSTN never rises" }
            set trel [lindex $rst 0]
            set cr [meas::crossings $t $ck $half rise]
            set cf [meas::crossings $t $ck $half fall]
            set adv [meas::crossings $t [meas::column $w v(adv)] $half rise]
            # the steps from reset: P0 -> P4 -> P3 -> P2 -> P1 -> P0; when P(k) gives way to
            # P(k-1), the short period is T less P(k-1)'s lead on P(k)
            set pr {}
            foreach j {0 1 2 3 4} { lappend pr [meas::crossings $t [meas::column $w v(i$j)] $half rise] }
            set a0 [lindex [after_t $adv $trel] 0]
            set ld [leads $pr $a0]
            set Tph [median [meas::periods [after_t [lindex $pr 0] $a0]]]
            set exp {}
            foreach k {0 4 3 2 1 0 4 3 2 1} { lappend exp [expr {$Tph - [lindex $ld $k]}] }
            foreach x $ld { lappend skews [expr {$x - $Tph / 5}] }
            set s [steps $cr $cf $adv $trel $exp]
            foreach line [dict get $s why] { puts stderr "psel_$f: $line" }
            if {![dict get $s ok]} { set ok 0 }
            set errs [concat $errs [dict get $s err]]
            set shorts [concat $shorts [dict get $s short]]
            lappend out [format "f_ck_%s_mhz = %.2f" $f [expr {1e-6 / [dict get $s T]}]]
            lappend out [format "steps_%s = %d" $f [llength [dict get $s err]]]
            lappend out [format "other_dev_%s_pct = %.3f" $f [expr {100 * [dict get $s dev]}]]
            if {$f == 400} {
                set i [meas::column $w i(vpsel)]
                set a [after_t $adv $trel]
                if {[llength $a] < 3} { error "psel_400.txt: fewer than three ADV rises" }
                set i400 [current_ua $t $i $cr [expr {[lindex $a 1] + 8e-9}] [lindex $a 2]]
            }
        }
        if {![llength $errs]} { error "no step was seen at any frequency" }
        set werr [meas::worst_abs $errs]
        set smin [tcl::mathfunc::min {*}$shorts]

        set w [meas::read_wave [file join $dir psel_fast.txt]]
        set t [meas::column $w time]
        set rst [meas::crossings $t [meas::column $w v(rstn)] $half rise]
        if {![llength $rst]} { error "psel_fast.txt: RSTN never rises" }
        set fs [fast [meas::crossings $t [meas::column $w v(f0)] $half rise] \
            [meas::crossings $t [meas::column $w v(ck)] $half rise] \
            [meas::crossings $t [meas::column $w v(fb)] $half rise] [lindex $rst 0]]
        foreach line [dict get $fs why] { puts stderr "psel_fast: $line" }

        set w [meas::read_wave [file join $dir psel_rec.txt]]
        set t [meas::column $w time]
        set sv {}
        foreach j {0 1 2 3 4} { lappend sv [meas::column $w v(xdut.s$j)] }
        set fon [meas::column $w v(fon)]
        set rel [meas::crossings $t $fon $half fall]
        set on [meas::crossings $t $fon $half rise]
        if {[llength $rel] != 3 || [llength $on] != 3} { error "psel_rec.txt: the forcing is not three pulses" }
        set cr [meas::crossings $t [meas::column $w v(ck)] $half rise]
        set rec_all [recovery $t $sv $cr [lindex $rel 0] [lindex $on 1] $half all]
        set rec_none [recovery $t $sv $cr [lindex $rel 1] [lindex $on 2] $half none]
        set rec_pair [recovery $t $sv $cr [lindex $rel 2] [lindex $t end] $half pair]
        set rec [expr {max($rec_all, $rec_none, $rec_pair)}]

        foreach line $out { puts $line }
        # the worst step: |the step's period less T less the lost phase's lead| over the fifteen
        # steps, in ps: psel's own error, the core's phase spacing taken out
        puts [format "step_err_ps = %.2f" [expr {abs($werr) * 1e12}]]
        # the core's worst phase spacing error (a lead less T/5) at psel's inputs, in ps
        puts [format "phase_skew_ps = %.2f" [expr {abs([meas::worst_abs $skews]) * 1e12}]]
        # the narrowest shortened half over the steps, in periods (0.3 wanted)
        puts [format "short_half_min = %.4f" $smin]
        # 1 when every step check holds at the three frequencies
        puts "step_ok = $ok"
        # the pass-through at 1.1 x the core's fastest: its frequency and 1 when every edge passes
        # and div8 divides by 8
        puts [format "f_fast_mhz = %.1f" [dict get $fs f_mhz]]
        puts "fast_ok = [dict get $fs ok]"
        # CK periods from the release of an all-hot, a none-hot and a P0-and-P4-hot pointer to a
        # lasting one-hot one
        puts "recover_all_ck = $rec_all"
        puts "recover_none_ck = $rec_none"
        puts "recover_pair_ck = $rec_pair"
        # psel's current at 400 MHz (its supply, div8's CK input among it), uA
        puts [format "i_psel_ua = %.2f" $i400]
        set pok [expr {$ok && [dict get $fs ok] && $rec <= $rec_max}]
        puts "psel_ok = $pok"
    }
}
