# tcltest cases for measure/psel_post.tcl, the psel bench's post script: its step, pass-through
# and recovery checks on edges with known answers (a step of 0.8 T read exactly, a step the wrong
# way, a shortened half too narrow, a swallowed edge, a second step), and whole runs of the script
# on synthetic run folders, where a missing or garbled input must make it exit non-zero and print
# no figure.
package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root measure measure.tcl]
source [file join $root measure psel_post.tcl]

set tmp [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] citclk_psel_[pid]]
file delete -force $tmp
file mkdir $tmp

proc close_to {a b tol} { expr {abs($a - $b) <= $tol} }

# A clock of period T from t0 to t1 whose phase moves by -frac T at the CK rise that comes
# nth after each time in advs (the high time shortened: the fall comes (0.5 - frac) T after
# that rise, and the next rise 1 - frac periods after it). Returns {rises falls}.
proc stepped_clock {T t0 t1 advs nth frac} {
    set rises {}; set falls {}
    set t $t0; set k 0; set count -1
    while {$t < $t1} {
        lappend rises $t
        if {$k < [llength $advs] && $t > [lindex $advs $k]} {
            incr count
            if {$count == $nth} {
                lappend falls [expr {$t + (0.5 - $frac) * $T}]
                set t [expr {$t + (1 - $frac) * $T}]
                incr k; set count -1
                continue
            }
        }
        lappend falls [expr {$t + 0.5 * $T}]
        set t [expr {$t + $T}]
    }
    return [list $rises $falls]
}

# ---- steps: known answers
set T 2.5e-9
set advs {17e-9 45e-9 73e-9 101e-9 129e-9}
test psel-steps-exact {five steps of exactly 0.8 T: no error, shortened half 0.3} -body {
    lassign [stepped_clock $T 10.2e-9 160e-9 $advs 3 0.2] r f
    set s [psel_post::steps $r $f $advs 10e-9]
    list [dict get $s ok] [llength [dict get $s err]] \
        [close_to [meas::worst_abs [dict get $s err]] 0 1e-15] \
        [close_to [tcl::mathfunc::min {*}[dict get $s short]] 0.3 1e-9] \
        [close_to [dict get $s T] $T 1e-15]
} -result {1 5 1 1 1}

test psel-steps-wrong-way {the pointer stepping the wrong way (1.2 T) fails} -body {
    lassign [stepped_clock $T 10.2e-9 160e-9 $advs 3 -0.2] r f
    set s [psel_post::steps $r $f $advs 10e-9]
    list [dict get $s ok] [close_to [meas::worst_abs [dict get $s err]] [expr {0.4 * $T}] 1e-15]
} -result {0 1}

test psel-steps-err-ps {a step of 0.8 T + 12 ps reads 12 ps and fails; + 8 ps passes} -body {
    set out {}
    foreach d {12e-12 8e-12} {
        lassign [stepped_clock $T 10.2e-9 160e-9 $advs 3 [expr {0.2 - $d / $T}]] r f
        set s [psel_post::steps $r $f $advs 10e-9]
        lappend out [dict get $s ok] [format %.1f [expr {1e12 * [meas::worst_abs [dict get $s err]]}]]
    }
    set out
} -result {0 12.0 1 8.0}

test psel-steps-quarter-step {a quarter-period step (0.75 T, half 0.25) fails on both counts} -body {
    lassign [stepped_clock $T 10.2e-9 160e-9 $advs 3 0.25] r f
    set s [psel_post::steps $r $f $advs 10e-9]
    list [dict get $s ok] [llength [dict get $s why]]
} -result {0 10}

test psel-steps-missing {an ADV with no step, or with two, fails} -body {
    lassign [stepped_clock $T 10.2e-9 160e-9 [lrange $advs 0 3] 3 0.2] r f
    set a [psel_post::steps $r $f $advs 10e-9]
    lassign [stepped_clock $T 10.2e-9 160e-9 [lsort -real [concat $advs 30e-9]] 3 0.2] r f
    set b [psel_post::steps $r $f $advs 10e-9]
    list [dict get $a ok] [dict get $b ok]
} -result {0 0}

test psel-steps-glitch {a runt pulse inside a period fails} -body {
    lassign [stepped_clock $T 10.2e-9 160e-9 $advs 3 0.2] r f
    set r [lsort -real [concat $r 60.1e-9]]
    set f [lsort -real [concat $f 60.05e-9]]
    dict get [psel_post::steps $r $f $advs 10e-9] ok
} -result 0

test psel-steps-no-adv {no ADV rise after the release is an error} -body {
    lassign [stepped_clock $T 10.2e-9 160e-9 {} 3 0.2] r f
    psel_post::steps $r $f {5e-9} 10e-9
} -returnCodes error -match glob -result {no ADV*}

# ---- leads: the phases' spacing, with P2 late by 10 ps
test psel-leads {P2 10 ps late: P1 leads it by T/5 + 10 ps, it leads P3 by T/5 - 10 ps} -body {
    set T 2.5e-9
    set r {}
    for {set k 0} {$k < 5} {incr k} {
        set d [expr {$k == 2 ? 10e-12 : 0.0}]
        set l {}
        for {set n 0} {$n < 10} {incr n} { lappend l [expr {1e-9 + $k * $T / 5 + $n * $T + $d}] }
        lappend r $l
    }
    lmap x [psel_post::leads $r 2e-9] {format %.1f [expr {$x * 1e12}]}
} -result {500.0 500.0 510.0 490.0 500.0}

test psel-steps-expect {a step judged against the phases' own spacing: 0.8 T + 12 ps passes when expected} -body {
    lassign [stepped_clock $T 10.2e-9 160e-9 $advs 3 [expr {0.2 - 12e-12 / $T}]] r f
    set e [lrepeat 5 [expr {0.8 * $T + 12e-12}]]
    set s [psel_post::steps $r $f $advs 10e-9 $e]
    list [dict get $s ok] [format %.1f [expr {1e12 * [meas::worst_abs [dict get $s err]]}]]
} -result {1 0.0}

# ---- fast: known answers
proc clk {T t0 t1} { set o {}; for {set t $t0} {$t < $t1} {set t [expr {$t + $T}]} { lappend o $t }; return $o }
test psel-fast-ok {CK follows the input, FB is CK / 8} -body {
    set Tin 0.6e-9
    set s [psel_post::fast [clk $Tin 1e-9 40e-9] [clk $Tin 1.1e-9 40e-9] [clk [expr {8*$Tin}] 6e-9 40e-9] 5e-9]
    list [dict get $s ok] [format %.1f [dict get $s f_mhz]]
} -result {1 1666.7}

test psel-fast-fail {FB at CK / 4, or CK at half the input, fails} -body {
    set Tin 0.6e-9
    set a [psel_post::fast [clk $Tin 1e-9 40e-9] [clk $Tin 1.1e-9 40e-9] [clk [expr {4*$Tin}] 6e-9 40e-9] 5e-9]
    set b [psel_post::fast [clk $Tin 1e-9 40e-9] [clk [expr {2*$Tin}] 1.1e-9 40e-9] [clk [expr {16*$Tin}] 6e-9 40e-9] 5e-9]
    list [dict get $a ok] [dict get $b ok]
} -result {0 0}

# ---- recovery: s0..s4 as PWL columns; ck rises every 2.5 ns from 0.2 ns
proc level_col {t0s v0 toggles} {
    # a 0/1.8 V signal starting at v0, toggling at the given times (20 ps ramps)
    set v $v0; set p [list 0.0 $v]
    foreach x $toggles {
        lappend p [expr {$x - 10e-12}] $v
        set v [expr {$v > 0 ? 0.0 : 1.8}]
        lappend p [expr {$x + 10e-12}] $v
    }
    lappend p 50e-9 $v
    return $p
}
proc sample_cols {cols dt tend} {
    set t {}; set out {}
    for {set x 0.0} {$x <= $tend} {set x [expr {$x + $dt}]} { lappend t $x }
    foreach c $cols {
        set v {}
        set ts {}; set vs {}
        foreach {a b} $c { lappend ts $a; lappend vs $b }
        foreach x $t { lappend v [meas::value_at $ts $vs $x] }
        lappend out $v
    }
    return [list $t $out]
}
test psel-recovery-count {a state that turns one-hot after the second CK rise reads 2; 1 and 3 as well} -body {
    set ck [clk 2.5e-9 0.2e-9 50e-9]
    set out {}
    foreach k {1 2 3} {
        # illegal (all hot) until the k-th CK rise after 20 ns, then s0 hot alone
        set tl [expr {[lindex [psel_post::after_t $ck 20e-9] [expr {$k - 1}]] + 0.1e-9}]
        set cols [list [level_col {} 0.0 {}]]
        foreach j {1 2 3 4} { lappend cols [level_col {} 0.0 [list $tl]] }
        lassign [sample_cols $cols 50e-12 50e-9] t sv
        lappend out [psel_post::recovery $t $sv $ck 20e-9 50e-9 0.9 all]
    }
    set out
} -result {1 2 3}

test psel-recovery-not-illegal {a forcing that left a legal state is an error} -body {
    set ck [clk 2.5e-9 0.2e-9 50e-9]
    set cols [list [level_col {} 0.0 {}]]
    foreach j {1 2 3 4} { lappend cols [level_col {} 1.8 {}] }
    lassign [sample_cols $cols 50e-12 50e-9] t sv
    psel_post::recovery $t $sv $ck 20e-9 50e-9 0.9 all
} -returnCodes error -match glob -result {the forcing left 1 flops hot*}

# ---- whole runs on synthetic folders
proc write_cols {path names t cols} {
    set fh [open $path w]
    puts $fh " time [join $names { }]"
    set n [llength $t]
    for {set i 0} {$i < $n} {incr i} {
        set row [format " %.12e" [lindex $t $i]]
        foreach c $cols { append row [format " %.6e" [lindex $c $i]] }
        puts $fh $row
    }
    close $fh
}
proc edges_col {rises falls t} {
    # a 0/1.8 V clock from its rise and fall times, sampled at t (40 ps ramps, so that two 10 ps samples lie on the ramp around each crossing)
    set ev {}
    foreach r $rises { lappend ev [list $r 1] }
    foreach f $falls { lappend ev [list $f 0] }
    set ev [lsort -real -index 0 $ev]
    set p [list 0.0 0.0]; set v 0.0
    foreach e $ev {
        lassign $e x u
        lappend p [expr {$x - 20e-12}] $v
        set v [expr {$u ? 1.8 : 0.0}]
        lappend p [expr {$x + 20e-12}] $v
    }
    lappend p 1.0 $v
    set ts {}; set vs {}
    foreach {a b} $p { lappend ts $a; lappend vs $b }
    set out {}
    foreach x $t { lappend out [meas::value_at $ts $vs $x] }
    return $out
}
proc grid {dt tend} { set t {}; for {set x 0.0} {$x <= $tend} {set x [expr {$x + $dt}]} { lappend t $x }; return $t }
proc folder {name {frac 0.2}} {
    set d [file join $::tmp $name]
    file delete -force $d; file mkdir $d
    set advs {17e-9 45e-9 73e-9 101e-9 129e-9}
    foreach f {300 400 500} {
        set T [expr {1e-6 / $f}]
        set t [grid 10e-12 162e-9]
        lassign [stepped_clock $T 10.2e-9 162e-9 $advs 3 $frac] r fl
        # before the release: P0 running
        set r0 {}; set f0 {}
        for {set x [expr {10.2e-9 - $T}]} {$x > 0} {set x [expr {$x - $T}]} { lappend r0 $x; lappend f0 [expr {$x + $T/2}] }
        set ck [edges_col [lsort -real [concat $r0 $r]] [lsort -real [concat $f0 $fl]] $t]
        set adv [edges_col $advs [lmap a $advs {expr {$a + 20e-9}}] $t]
        set rst [edges_col {10e-9} {} $t]
        set i [lrepeat [llength $t] -2.0e-5]
        set cols [list $ck $adv $rst $i]
        # the five phases at psel's inputs, T/5 apart
        for {set k 0} {$k < 5} {incr k} {
            set pr [clk $T [expr {0.3e-9 + $k * $T / 5}] 162e-9]
            lappend cols [edges_col $pr [lmap x $pr {expr {$x + $T / 2}}] $t]
        }
        write_cols [file join $d psel_$f.txt] {v(ck) v(adv) v(rstn) i(vpsel) v(i0) v(i1) v(i2) v(i3) v(i4)} $t $cols
    }
    set t [grid 10e-12 40e-9]
    set Tin 0.6e-9
    set fin [clk $Tin 1e-9 40e-9]
    set ckr [clk $Tin 1.1e-9 40e-9]
    set fbr [clk [expr {8*$Tin}] 6.1e-9 40e-9]
    write_cols [file join $d psel_fast.txt] {v(f0) v(ck) v(fb) v(rstn)} $t [list \
        [edges_col $fin [lmap x $fin {expr {$x + $Tin/2}}] $t] \
        [edges_col $ckr [lmap x $ckr {expr {$x + $Tin/2}}] $t] \
        [edges_col $fbr [lmap x $fbr {expr {$x + 4*$Tin}}] $t] [edges_col {5e-9} {} $t]]
    set t [grid 20e-12 78e-9]
    set ck [clk 2.5e-9 0.2e-9 78e-9]
    set ckc [edges_col $ck [lmap x $ck {expr {$x + 1.25e-9}}] $t]
    set fon [edges_col {14e-9 30e-9 50e-9} {20e-9 36e-9 56e-9} $t]
    # s0: hot except from the none-hot forcing (30.3 to 37.8 ns); s4: hot in the all-hot forcing
    # (14.3 to 22.8 ns) and the pair forcing (50.3 to 60.3 ns: 3 CK rises after its release at
    # 56 ns); s1..s3: hot in the all-hot forcing, else cold
    set s0 [edges_col {30.3e-9} {37.8e-9} $t]
    set cols [list $ckc $fon $s0]
    foreach j {1 2 3} { lappend cols [lmap x [edges_col {14.3e-9} {22.8e-9} $t] {expr {1.8 - $x}}] }
    lappend cols [lmap x [edges_col {14.3e-9 50.3e-9} {22.8e-9 60.3e-9} $t] {expr {1.8 - $x}}]
    write_cols [file join $d psel_rec.txt] {v(ck) v(fon) v(xdut.s0) v(xdut.s1) v(xdut.s2) v(xdut.s3) v(xdut.s4)} $t $cols
    return $d
}
proc run_post {dir} {
    set ::env(SIGNOFF_DIR) $dir
    set ::env(SIGNOFF_VDD) 1.8
    set rc 0
    if {[catch {exec [info nameofexecutable] [file join $::root measure psel_post.tcl] 2>@1} out opts]} { set rc 1 }
    return [list $rc $out]
}
proc figures {out} {
    set d [dict create]
    foreach line [split $out "\n"] { if {[regexp {^(\S+) = (\S+)$} $line -> n v]} { dict set d $n $v } }
    return $d
}
set good [folder good]
test psel-run-good {a good folder: every figure, steps exact, recovery in 2, 1 and 2 periods} -body {
    lassign [run_post $good] rc out
    set f [figures $out]
    list $rc [dict get $f step_ok] [dict get $f step_err_ps] [dict get $f short_half_min] \
        [dict get $f fast_ok] [dict get $f recover_all_ck] [dict get $f recover_none_ck] [dict get $f recover_pair_ck] \
        [dict get $f i_psel_ua] [dict get $f f_ck_300_mhz] [dict get $f steps_500] [dict get $f psel_ok] \
        [dict get $f phase_skew_ps]
} -result {0 1 0.00 0.3000 1 2 1 2 20.00 300.00 5 1 0.00}

test psel-run-wrong-way {the wrong way's folder: psel_ok 0} -body {
    lassign [run_post [folder wrong -0.2]] rc out
    set f [figures $out]
    list $rc [dict get $f step_ok] [dict get $f psel_ok]
} -result {0 0 0}

test psel-run-missing {a missing file: exit 1, no figure} -body {
    set d [folder missing]
    file delete [file join $d psel_400.txt]
    lassign [run_post $d] rc out
    list $rc [dict size [figures $out]]
} -result {1 0}

test psel-run-garbled {a garbled row, or a missing column: exit 1, no figure} -body {
    set d [folder garbled]
    set fh [open [file join $d psel_rec.txt] a]; puts $fh " 7.9e-08 0.1 x 0 0 0 0 0"; close $fh
    lassign [run_post $d] rc1 out1
    set d [folder nocol]
    set fh [open [file join $d psel_fast.txt]]; set txt [read $fh]; close $fh
    set fh [open [file join $d psel_fast.txt] w]; puts -nonewline $fh [string map {v(fb) v(fbx)} $txt]; close $fh
    lassign [run_post $d] rc2 out2
    list $rc1 [dict size [figures $out1]] $rc2 [dict size [figures $out2]]
} -result {1 0 1 0}

file delete -force $tmp
cleanupTests
