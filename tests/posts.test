# tcltest cases for the benches' post scripts (measure/vco_post.tcl,
# cp_post.tcl, div_post.tcl, vstart_post.tcl, pll_post.tcl): their own computations with
# known answers, tight enough to catch a factor of 2, a swapped edge or sign
# and a worst picked by sign instead of magnitude (unequal values, both
# orders); and whole runs of each script on synthetic run folders, where a
# missing or garbled input must make it exit non-zero and print no figure.
package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root measure measure.tcl]
foreach s {vco_post cp_post div_post vstart_post pll_post} {
    source [file join $root measure $s.tcl]
}
set cases [file join $here cases]

# Run folders are written under one temporary directory, removed at the end.
set tmp [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] citclk_posts_[pid]]
file delete -force $tmp
file mkdir $tmp

proc close_to {a b tol} { expr {abs($a - $b) <= $tol} }

# A fresh run folder under the temporary directory.
proc rundir {name} {
    set d [file join $::tmp $name]
    file delete -force $d
    file mkdir $d
    return $d
}

# Runs a post script on a folder as signoff does, with any arguments after the
# script's name: returns {exit-code stdout stderr}.
proc run_post {script dir vdd args} {
    set err [file join $::tmp stderr.txt]
    set saved [array get ::env SIGNOFF_*]
    set ::env(SIGNOFF_DIR) $dir
    set ::env(SIGNOFF_VDD) $vdd
    set rc 0
    set cwd [pwd]
    cd $::root
    set outf [file join $::tmp stdout.txt]
    if {[catch {exec [info nameofexecutable] [file join measure $script.tcl] {*}$args > $outf 2> $err} msg opts]} {
        set rc 1
        set code [dict get $opts -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} { set rc [lindex $code 2] }
    }
    cd $cwd
    unset -nocomplain ::env(SIGNOFF_DIR) ::env(SIGNOFF_VDD)
    array set ::env $saved
    set fh [open $outf]; set out [read $fh]; close $fh
    set fh [open $err]; set e [read $fh]; close $fh
    return [list $rc [string trim $out] [string trim $e]]
}

# The figures of a post script's stdout as a dict name -> value.
proc figures {out} {
    set d [dict create]
    foreach line [split $out "\n"] {
        if {[regexp {^(\S+) = (\S+)$} $line -> n v]} { dict set d $n $v }
    }
    return $d
}

# Writes a wrdata-like file (header, one row a time point) from PWL columns:
# cols is a list of {name {t0 v0 t1 v1 ...}}; every column is interpolated at
# the union of all breakpoints (held flat outside its own).
proc write_pwl {path cols} {
    set ts {}
    foreach c $cols { foreach {t v} [lindex $c 1] { lappend ts $t } }
    set ts [lsort -real -unique $ts]
    set fh [open $path w]
    puts -nonewline $fh " time"
    foreach c $cols { puts -nonewline $fh " [lindex $c 0]" }
    puts $fh ""
    set k [lrepeat [llength $cols] 0]
    foreach t $ts {
        set row [format " %.12e" $t]
        set j 0
        foreach c $cols {
            set p [lindex $c 1]
            set i [lindex $k $j]
            set n [expr {[llength $p] / 2}]
            while {$i < $n - 1 && [lindex $p [expr {2 * ($i + 1)}]] <= $t} { incr i }
            lset k $j $i
            set ta [lindex $p [expr {2 * $i}]]; set va [lindex $p [expr {2 * $i + 1}]]
            if {$t <= $ta || $i == $n - 1} {
                set v $va
            } else {
                set tb [lindex $p [expr {2 * $i + 2}]]; set vb [lindex $p [expr {2 * $i + 3}]]
                set v [expr {$va + ($vb - $va) * ($t - $ta) / ($tb - $ta)}]
            }
            append row [format " %.12e" $v]
            incr j
        }
        puts $fh $row
    }
    close $fh
}

# PWL breakpoints of a logic signal that starts at level0 (0 or 1) and toggles
# at each time in toggles (its VDD/2 crossings), with linear ramps of width tr
# centred there; held to tend.
proc logic_pwl {level0 toggles tr vdd tend} {
    set v [expr {$level0 ? $vdd : 0.0}]
    set p [list 0.0 $v]
    foreach x $toggles {
        lappend p [expr {$x - $tr / 2}] $v
        set v [expr {$v > 0 ? 0.0 : $vdd}]
        lappend p [expr {$x + $tr / 2}] $v
    }
    lappend p $tend $v
    return $p
}

# Toggle times of a clock whose frequency (MHz) is given by the command fcmd at
# each rise, from t0 to t1, high half of each period: returns {rises toggles}.
proc clock_toggles {fcmd t0 t1} {
    set rises {}; set tog {}
    set t $t0
    while {$t < $t1} {
        set p [expr {1e-6 / [{*}$fcmd $t]}]
        lappend rises $t
        lappend tog $t [expr {$t + $p / 2}]
        set t [expr {$t + $p}]
    }
    return [list $rises $tog]
}
proc const_f {f t} { return $f }

# ============================================================ vco_post
# Fine points {VCTRL MHz step} fine_dv (10 mV) apart from v0, one a frequency given.
proc fine_pts {v0 fs} {
    set out {}; set i 0
    foreach f $fs {
        lappend out [list [expr {$v0 + $vco_post::fine_dv * $i}] $f {}]
        incr i
    }
    return $out
}
# Frequencies from f0 with the given steps (MHz a 10 mV step).
proc f_from_steps {f0 steps} {
    set fs [list $f0]
    foreach s $steps { lappend fs [expr {[lindex $fs end] + $s}] }
    return $fs
}

test vco-fine-dv {the fine step is benches/vco.sp's} -body {
    set fh [open [file join [file dirname [info script]] .. benches vco.sp]]; set deck [read $fh]; close $fh
    regexp -line {^let dvf = (\S+)$} $deck -> dvf
    expr {abs($dvf - $vco_post::fine_dv) < 1e-9}
} -result 1
test vco-dev-1 {a straight 1 GHz/V line deviates by nothing, over 20 slopes} -body {
    lassign [vco_post::kvco_dev [fine_pts 0.6 [f_from_steps 300 [lrepeat 20 10]]]] d n
    list [format %.4f $d] $n
} -result {0.0000 20}
test vco-dev-2 {the largest deviation is a low slope (-30%), larger than a high one (+20%)} -body {
    # 20 slopes of 10 MHz a step but one of 7, one of 12, one of 11: chord 1000 MHz/V
    set s [lrepeat 20 10]; lset s 4 7; lset s 9 12; lset s 14 11
    format %.3f [lindex [vco_post::kvco_dev [fine_pts 0.6 [f_from_steps 300 $s]]] 0]
} -result 30.000
test vco-dev-3 {the same slopes in the other order} -body {
    set s [lrepeat 20 10]; lset s 15 7; lset s 10 12; lset s 5 11
    format %.3f [lindex [vco_post::kvco_dev [fine_pts 0.6 [f_from_steps 300 $s]]] 0]
} -result 30.000
test vco-dev-4 {the largest deviation a high slope (+30%), in both orders} -body {
    set a [lrepeat 20 10]; lset a 4 13; lset a 9 8; lset a 14 9
    set b [lrepeat 20 10]; lset b 15 13; lset b 10 8; lset b 5 9
    list [format %.3f [lindex [vco_post::kvco_dev [fine_pts 0.6 [f_from_steps 300 $a]]] 0]] \
         [format %.3f [lindex [vco_post::kvco_dev [fine_pts 0.6 [f_from_steps 300 $b]]] 0]]
} -result {30.000 30.000}
test vco-dev-5 {both end slopes count, each from the point just outside 300-500 MHz} -body {
    # 290, then 310 .. 500 by 10: the first slope is 2000 MHz/V, the chord 1050 MHz/V;
    # a point past 500 MHz (600) is no slope of the span
    set fs [concat 290 [f_from_steps 310 [lrepeat 19 10]] 600]
    lassign [vco_post::kvco_dev [fine_pts 0.6 $fs]] d n
    list [format %.3f $d] $n
} -result {90.476 20}
test vco-dev-6 {a falling curve fails} -body {
    vco_post::kvco_dev [fine_pts 0.6 {300 290 510}]
} -returnCodes error -match glob -result {*not spanned*}

test vco-ls-1 {K at 400 MHz is the slope inside 370-430 MHz only} -body {
    # 500 MHz/V below 370 and above 430 MHz, 1000 MHz/V between
    set fs [concat [f_from_steps 300 [lrepeat 14 5]] [f_from_steps 380 [lrepeat 5 10]] [f_from_steps 435 [lrepeat 6 5]]]
    format %.1f [vco_post::kvco_ls [fine_pts 0.6 $fs]]
} -result 1000.0
test vco-ls-2 {a doubled slope reads double} -body {
    format %.1f [vco_post::kvco_ls [fine_pts 0.6 [f_from_steps 300 [lrepeat 20 20]]]]
} -result 2000.0
test vco-ls-3 {fewer than three points in the band fail} -body {
    vco_post::kvco_ls [fine_pts 0.6 {300 350 400 450 500}]
} -returnCodes error -match glob -result {*only 1 points*}

test vco-lock-1 {lock voltage interpolated; the nearer point is the lower one} -body {
    lassign [vco_post::lock_point [fine_pts 0.69 {390 398 410}]] v i
    list [format %.6f $v] $i
} -result {0.701667 1}
test vco-lock-2 {the nearer point is the upper one} -body {
    lassign [vco_post::lock_point [fine_pts 0.69 {390 394 401}]] v i
    list [format %.6f $v] $i
} -result {0.708571 2}
test vco-lock-3 {no crossing of 400 MHz fails} -body {
    vco_post::lock_point [fine_pts 0.6 {300 350 399}]
} -returnCodes error -match glob -result {*no 400 MHz crossing*}

test vco-span-1 {unmeasured slow steps before the last one at or below 300 MHz are dropped} -body {
    set fine [concat [fine_pts 0.58 {{} {} 290}] [lrange [fine_pts 0.58 {0 0 0 400 510}] 3 end]]
    llength [vco_post::fine_span $fine]
} -result 3
test vco-span-2 {an unmeasured step inside the span fails} -body {
    vco_post::fine_span [fine_pts 0.6 {290 {} 400 510}]
} -returnCodes error -match glob -result {*at 0.61 V not measured*}
test vco-span-3 {steps not 10 mV apart fail} -body {
    vco_post::fine_span {{0.6 290 {}} {0.61 400 {}} {0.615 510 {}}}
} -returnCodes error -match glob -result {*not 10 mV apart near 0.615 V*}
test vco-span-4 {a window that starts above 300 MHz fails} -body {
    vco_post::fine_span [fine_pts 0.6 {310 400 510}]
} -returnCodes error -match glob -result {*starts too high*}
test vco-span-5 {a window that ends below 500 MHz fails} -body {
    vco_post::fine_span [fine_pts 0.6 {290 400 499}]
} -returnCodes error -match glob -result {*below 500 MHz*}

test vco-step-1 {a 400 MHz step reads 400 MHz; a doubled period 200 MHz} -body {
    lassign [clock_toggles {const_f 400.0} 1e-9 101e-9] e400
    lassign [clock_toggles {const_f 200.0} 1e-9 101e-9] e200
    list [format %.3f [vco_post::step_freq $e400 {0 100e-9 6e-9}]] \
         [format %.3f [vco_post::step_freq $e200 {0 100e-9 6e-9}]]
} -result {400.000 200.000}
test vco-step-2 {a window under five periods does not count} -body {
    lassign [clock_toggles {const_f 100.0} 0 100e-9] e
    vco_post::step_freq $e {0 50e-9 6e-9}
} -result {}

# A trapezoid clock: rise and fall ramps of different widths, 1.8 V.
proc trap_wave {p n trise tfall} {
    set ts {}; set vs {}
    for {set i 0} {$i < $n} {incr i} {
        set t0 [expr {$i * $p}]
        lappend ts $t0 [expr {$t0 + $trise}] [expr {$t0 + $p / 2}] [expr {$t0 + $p / 2 + $tfall}]
        lappend vs 0.0 1.8 1.8 0.0
    }
    return [list $ts $vs]
}
test vco-rise-1 {10-90% rise of a 62.5 ps ramp is 50 ps, not the 100 ps fall} -body {
    lassign [trap_wave 2.5e-9 20 62.5e-12 125e-12] t v
    format %.3f [vco_post::rise_ps $t $v 1.8 5e-9 40e-9]
} -result 50.000
test vco-rise-2 {fewer than three edges in the window fail} -body {
    lassign [trap_wave 2.5e-9 20 62.5e-12 125e-12] t v
    vco_post::rise_ps $t $v 1.8 5e-9 8e-9
} -returnCodes error -match glob -result {*fewer than 3*}

test vco-steps-1 {a garbled steps.txt fails} -body {
    vco_post::read_steps [file join $cases vco_steps_garbled.txt]
} -returnCodes error -match glob -result {*'0.6x05' is not a number*}
test vco-steps-2 {a short steps.txt fails} -body {
    vco_post::read_steps [file join $cases vco_steps_short.txt]
} -returnCodes error -match glob -result {*holds 4 lines*}
test vco-steps-3 {a missing steps.txt fails} -body {
    vco_post::read_steps [file join $cases no_such_steps.txt]
} -returnCodes error -match glob -result {*no file*}

# A whole vco run folder, as benches/vco.sp writes it.
# Run A (steps_coarse.txt, vco_coarse.txt): the floor at 0.4 V, 0 to 350 ns (60 MHz up to
# 150 ns, 100 MHz after); coarse steps of 25 ns (5 ns of settling) at 0.45 .. 1.2 V with
# f = 305 MHz + 2 GHz/V (VCTRL - 0.6 V), but at least 150 MHz (0.45 .. 0.55 V: under five
# periods, so they do not count) and 1300 MHz at 1.1 V; VDD (1.8 V) at 1500 MHz.
# Run B (steps.txt, vco.txt): a lead-in at 0.58 V (200 MHz), then the fine steps 0.595 ..
# 0.705 V, 10 mV apart (295 .. 515 MHz: 11 slopes from 295 to 515 MHz) with the same line; CLK and CKDIV
# with 62.5 ps ramps (50 ps 10-90%); I(VCORE) -186 uA.
# Run C (v2i_dc.txt): VCTRL 0.3 .. 1.2 V, V_GS = 0.5 + 0.2 (VCTRL - 0.3), V_DS = 1.5 - 0.5 VCTRL,
# V_DSsat = 0.05 + 0.1 VCTRL: 0.5695 V at 0.6475 V, and 950 - 160 = 790 mV at 1.1 V;
# gm = 0.5 + (VCTRL - 0.3) mS and R 4 kohm: gm R = 3.39 at 0.6475 V.
# scale multiplies every frequency of runs A and B but the floor's.
proc vco_folder {name {scale 1.0}} {
    set d [rundir $name]
    # run A
    set csteps {{0 350 150 0.4 5}}
    set t 350.0
    for {set i 1} {$i <= 16} {incr i} {
        lappend csteps [list $t [expr {$t + 25}] 5 [expr {0.4 + 0.05 * $i}] 2]
        set t [expr {$t + 25}]
    }
    lappend csteps [list $t [expr {$t + 25}] 5 1.8 3]
    set tenda [expr {($t + 25) * 1e-9}]
    write_steps [file join $d steps_coarse.txt] $csteps
    set ::vco_steps $csteps
    lassign [clock_toggles [list vco_f $scale] 2e-9 [expr {$tenda - 1e-9}]] r tog
    write_pwl [file join $d vco_coarse.txt] [list [list v(clk) [logic_pwl 0 $tog 62.5e-12 1.8 $tenda]] \
        [list v(vctrl) {0 0.4}]]
    # run B
    set steps {{0 20 20 0.58 4}}
    set t 20.0
    for {set i 0} {$i < 12} {incr i} {
        set v [expr {0.595 + 0.01 * $i}]
        lappend steps [list $t [expr {$t + 30}] 6 $v 1]
        set t [expr {$t + 30}]
    }
    set tend [expr {$t * 1e-9}]
    write_steps [file join $d steps.txt] $steps
    set ::vco_steps $steps
    lassign [clock_toggles [list vco_f $scale] 1e-9 [expr {$tend - 1e-9}]] r tog
    set clk [logic_pwl 0 $tog 62.5e-12 1.8 $tend]
    write_pwl [file join $d vco.txt] [list [list v(clk) $clk] [list v(ckdiv) $clk] \
        [list i(vcore) [list 0 -186e-6]] [list v(vctrl) [list 0 0.6]]]
    # run C
    set fh [open [file join $d v2i_dc.txt] w]
    puts $fh " v-sweep vgs vds vdsat gm rvi"
    for {set i 0} {$i <= 18} {incr i} {
        set v [expr {0.3 + 0.05 * $i}]
        puts $fh [format " %.8e %.8e %.8e %.8e %.8e %.8e" $v [expr {0.5 + 0.2 * ($v - 0.3)}] [expr {1.5 - 0.5 * $v}] [expr {0.05 + 0.1 * $v}] [expr {0.5e-3 + 1e-3 * ($v - 0.3)}] 4000.0]
    }
    close $fh
    return $d
}
proc write_steps {path steps} {
    set fh [open $path w]
    puts $fh "tstart_ns tend_ns tsettle_ns vctrl kind"
    foreach s $steps { puts $fh [format "%g %g %g %g %d" {*}$s] }
    close $fh
}
# the frequency at time t of the run whose steps are in ::vco_steps
proc vco_f {scale t} {
    set f 200.0
    foreach s $::vco_steps {
        lassign $s a b ts v k
        if {$t >= $a * 1e-9 && $t < $b * 1e-9} {
            switch $k {
                1 { set f [expr {305.0 + 2000.0 * ($v - 0.6)}] }
                2 { set f [expr {abs($v - 1.1) < 1e-6 ? 1300.0 : max(150.0, 305.0 + 2000.0 * ($v - 0.6))}] }
                3 { set f 1500.0 }
                4 { set f 200.0 }
                5 { return [expr {$t < 150e-9 ? 60.0 : 100.0}] }
            }
        }
    }
    return [expr {$f * $scale}]
}

set vco_expect {f_at_0v4_mhz 100.00 f_at_1v1_mhz 1300.00 kvco_mhz_per_v 2000.0 kvco_dev_pct 0.00
    fmax_mhz 1500.0 vds_margin_mv 790.0 lock_v 0.6475 vgs_lock_v 0.5695 gm_rvi_lock 3.39 i_core_ua 186.0
    clk_rise_ps 50.0 ckdiv_rise_ps 50.0 kvco_slopes 11}
test vco-run-1 {a whole run prints every figure with its known value} -body {
    set d [vco_folder vco_ok]
    lassign [run_post vco_post $d 1.8] rc out err
    set got [figures $out]
    set bad {}
    dict for {n v} $vco_expect {
        if {![dict exists $got $n] || [dict get $got $n] ne $v} { lappend bad $n [expr {[dict exists $got $n] ? [dict get $got $n] : "missing"}] }
    }
    list $rc [dict size $got] $bad
} -result {0 13 {}}
test vco-run-2 {the curve: the floor, the coarse points outside the fine window, the fine points, by VCTRL} -body {
    set fh [open [file join $tmp vco_ok vco_curve.txt]]; set c [split [string trim [read $fh]] "\n"]; close $fh
    list [lindex $c 0] [lindex $c 1] [lindex $c 2] [lindex $c 13] [lindex $c 14] [llength $c] [lindex $c end]
} -result {{vctrl_v f_mhz} {0.4000 100.000} {0.5950 295.000} {0.7050 515.000} {0.7500 605.000} 25 {1.8000 1500.000}}
test vco-run-3 {every frequency doubled: the 300-500 MHz window is lost, and the script fails} -body {
    set d [vco_folder vco_x2 2.0]
    lassign [run_post vco_post $d 1.8] rc out err
    list [expr {$rc != 0}] $out [string match "*starts too high*" $err]
} -result {1 {} 1}
test vco-run-4 {a missing vco.txt, vco_coarse.txt or v2i_dc.txt fails, printing nothing} -body {
    set r {}
    foreach f {vco.txt vco_coarse.txt v2i_dc.txt steps_coarse.txt} {
        set d [vco_folder vco_missing]
        file delete [file join $d $f]
        lassign [run_post vco_post $d 1.8] rc out err
        lappend r [expr {$rc != 0}] $out [string match "*no file*$f*" $err]
    }
    set r
} -result {1 {} 1 1 {} 1 1 {} 1 1 {} 1}
test vco-run-5 {a garbled steps.txt fails, printing nothing} -body {
    set d [vco_folder vco_garbled]
    file copy -force [file join $cases vco_steps_garbled.txt] [file join $d steps.txt]
    lassign [run_post vco_post $d 1.8] rc out err
    list [expr {$rc != 0}] $out
} -result {1 {}}
test vco-run-6 {a garbled v2i_dc.txt fails, printing nothing} -body {
    set d [vco_folder vco_dc_garbled]
    file copy -force [file join $cases vco_v2i_dc_garbled.txt] [file join $d v2i_dc.txt]
    lassign [run_post vco_post $d 1.8] rc out err
    list [expr {$rc != 0}] $out [string match "*not a number*" $err]
} -result {1 {} 1}
test vco-run-7 {the coarse and fine step files swapped: a step kind out of place fails, printing nothing} -body {
    set d [vco_folder vco_swapped]
    file rename [file join $d steps.txt] [file join $d s.txt]
    file rename [file join $d steps_coarse.txt] [file join $d steps.txt]
    file rename [file join $d s.txt] [file join $d steps_coarse.txt]
    lassign [run_post vco_post $d 1.8] rc out err
    list [expr {$rc != 0}] $out [string match "*step kind*" $err]
} -result {1 {} 1}
test vco-run-8 {no 1.1 V step in run A fails, printing nothing} -body {
    set d [vco_folder vco_no11]
    set fh [open [file join $d steps_coarse.txt]]; set txt [read $fh]; close $fh
    set fh [open [file join $d steps_coarse.txt] w]; puts -nonewline $fh [string map {" 1.1 2" " 1.12 2"} $txt]; close $fh
    lassign [run_post vco_post $d 1.8] rc out err
    list [expr {$rc != 0}] $out [string match "*VCTRL = 1.1 V*" $err]
} -result {1 {} 1}

test vco-curve-1 {coarse points inside the fine span and those that did not count are left out} -body {
    vco_post::curve {{0.4 100.0} {0.5 {}} {0.6 300.0} {0.7 500.0} {0.8 700.0}} \
        {{0.60 300.5 x} {0.65 400.0 x} {0.70 499.0 x} {0.55 {} x}}
} -result {{0.4 100.0} {0.60 300.5} {0.65 400.0} {0.70 499.0} {0.8 700.0}}
test vco-curve-2 {the points come out by VCTRL whatever their order in} -body {
    vco_post::curve {{0.8 700.0} {0.4 100.0}} {{0.70 499.0 x} {0.60 300.5 x}}
} -result {{0.4 100.0} {0.60 300.5} {0.70 499.0} {0.8 700.0}}
test vco-v2i-1 {V_GS at the lock voltage and the V_DS margin at 1.1 V, interpolated} -body {
    set d [vco_folder vco_v2i]
    lassign [vco_post::v2i_figures [file join $d v2i_dc.txt] 0.6475] vgs m gmr
    list [format %.4f $vgs] [format %.1f $m] [format %.2f $gmr]
} -result {0.5695 790.0 3.39}
test vco-v2i-2 {a lock voltage outside the sweep fails (no extrapolation)} -body {
    vco_post::v2i_figures [file join $tmp vco_v2i v2i_dc.txt] 1.25
} -returnCodes error -match glob -result {*outside the record*}
test vco-icore-1 {the core current is averaged over whole CLK periods, not to the window's end} -body {
    # 100 uA for the first 0.5 ns of each 2.5 ns period (10 ps ramps), 0 after: 20.4 uA over
    # whole periods; the window 1.2 to 9.7 ns starts and ends mid-period, where a plain mean
    # reads 18.0 uA
    set times {}; set vals {}
    for {set k 0} {$k < 5} {incr k} {
        set p [expr {2.5e-9 * $k}]
        lappend times $p [expr {$p + 0.5e-9}] [expr {$p + 0.51e-9}] [expr {$p + 2.49e-9}]
        lappend vals 100e-6 100e-6 0.0 0.0
    }
    set edges {2.49e-9 4.99e-9 7.49e-9 9.99e-9}
    list [format %.2f [expr {1e6 * [vco_post::period_mean $times $vals $edges 1.2e-9 9.7e-9]}]] \
        [format %.2f [expr {1e6 * [meas::mean $times $vals 1.2e-9 9.7e-9]}]]
} -result {20.40 18.00}
test vco-icore-2 {fewer than two CLK rises in the window fails} -body {
    vco_post::period_mean {0 1e-9 2e-9} {1 1 1} {0.5e-9 5e-9} 0.2e-9 1.8e-9
} -returnCodes error -match glob -result {*fewer than two CLK rises*}
test vco-steps-4 {a step kind that the file may not hold fails} -body {
    vco_post::read_steps [file join $tmp vco_v2i steps.txt] {2 3 5}
} -returnCodes error -match glob -result {*step kind 4*}

# ============================================================ cp_post
# A cp run as benches/cp.sp: coincident pulses at REF edges 10, 20, 30 (OUT
# 0.45 V), 50, 60, 70 (0.80 V) and 90, 100, 110 (1.05 V), the first of each
# group 400 ps wide and the others wup/wdn (one width a group); UP held
# 122-192 ns and DN 210-280 ns with OUT stepped 0.45 .. 1.1 V (steps ending
# 142, 148, .. 178 and 88 ns later), the held currents iu (UP) and id (DN) in
# A, seven values each; the PDN tails (A). The measured pulses carry qup and
# qdn (fC, one a group) through the steering switches and q_net (fC) into OUT.
proc cp_folder {name args} {
    array set o {iu {10e-6 10.2e-6 10e-6 9.9e-6 10e-6 9.8e-6 10.1e-6}
        id {10e-6 10e-6 10e-6 10e-6 10e-6 10e-6 9.6e-6} tail_up 50e-9 tail_dn -80e-9
        wup {200e-12 200e-12 200e-12} wdn {220e-12 240e-12 220e-12}
        qup {2.0 2.1 2.0} qdn {2.2 2.0 2.1} qnet {-0.2 0.1 -0.15} drop {}}
    array set o $args
    set d [rundir $name]
    set e 1e-12   ;# 1 ps transitions
    set ends {142 148 154 160 166 172 178}
    # iout: the held currents and tails, then the net charges of the pulses
    set p [list 0 0]
    foreach {sign iv t0 tail pdn} [list 1 $o(iu) 122.5 $o(tail_up) 180.5 -1 $o(id) 210.5 $o(tail_dn) 268.5] {
        set off [expr {$sign > 0 ? 0 : 88}]
        set a [expr {$t0 * 1e-9}]
        lappend p $a 0
        foreach end $ends i $iv {
            lappend p [expr {$a + $e}] [expr {$sign * $i}]
            set a [expr {($end + $off + 0.1) * 1e-9}]
            lappend p $a [expr {$sign * $i}]
        }
        lappend p [expr {$pdn * 1e-9}] [expr {$sign * [lindex $iv end]}] [expr {$pdn * 1e-9 + $e}] $tail \
            [expr {($pdn + 8) * 1e-9}] $tail [expr {($pdn + 8) * 1e-9 + $e}] 0
    }
    # the pulses, in time order, ahead of the held phases
    set iup {0 0}; set idn {0 0}; set qn {0 0}
    set uptog {}; set dntog {}
    set g 0
    foreach grp {{10 20 30} {50 60 70} {90 100 110}} {
        set k 0
        foreach tk $grp {
            if {$tk in $o(drop)} { incr k; continue }
            set a [expr {$tk * 1e-9 + 0.15e-9}]
            set wu [expr {$k == 0 ? 400e-12 : [lindex $o(wup) $g]}]
            set wd [expr {$k == 0 ? 400e-12 : [lindex $o(wdn) $g]}]
            lappend uptog $a [expr {$a + $wu}]
            lappend dntog $a [expr {$a + $wd}]
            if {$k > 0} {
                foreach {var q w} [list iup [lindex $o(qup) $g] $wu idn [lindex $o(qdn) $g] $wd] {
                    set amp [expr {$q * 1e-15 / $w}]
                    lappend $var $a 0 [expr {$a + $e}] $amp [expr {$a + $w}] $amp [expr {$a + $w + $e}] 0
                }
                set b [expr {$tk * 1e-9 + 2e-9}]
                set amp [expr {[lindex $o(qnet) $g] * 1e-15 / 0.5e-9}]
                lappend qn $b 0 [expr {$b + $e}] $amp [expr {$b + 0.5e-9}] $amp [expr {$b + 0.5e-9 + $e}] 0
            }
            incr k
        }
        incr g
    }
    lappend uptog 122.15e-9 192.15e-9
    lappend dntog 210.15e-9 280.15e-9
    foreach var {iup idn} { lappend $var 286e-9 0 }
    # the pulses' net charge and the held currents never overlap in time
    set iout [concat $qn [lrange $p 2 end] 286e-9 0]
    write_pwl [file join $d cp.txt] [list \
        [list v(up) [logic_pwl 0 $uptog 20e-12 1.8 286e-9]] [list v(dn) [logic_pwl 0 $dntog 20e-12 1.8 286e-9]] \
        [list iout $iout] [list iup $iup] [list idn $idn]]
    return $d
}

test cp-run-1 {a whole run prints every figure with its known value} -body {
    set d [cp_folder cp_ok]
    lassign [run_post cp_post $d 1.8] rc out err
    set g [figures $out]
    set r [list $rc [dict size $g]]
    foreach {n f} {i_mismatch_max_pct %.4f t_rst_ps %.3f spo_ps %.4f spo_abs_ps %.4f spo_out_v %.3f
            i_up_ua %.4f i_dn_ua %.4f q_up_fc %.4f q_dn_fc %.4f q_net_fc %.4f q_net_out_v %.3f
            spo_net_ps %.4f spo_net_abs_ps %.4f q_up_rel_pct %.4f q_dn_rel_pct %.4f i_tail_pdn_na %.3f} {
        lappend r $n [format $f [dict get $g $n]]
    }
    set r
} -result {0 16 i_mismatch_max_pct 5.0761 t_rst_ps 220.000 spo_ps 4.4898 spo_abs_ps 4.4898 spo_out_v 1.050 i_up_ua 9.8000 i_dn_ua 10.0000 q_up_fc 2.0000 q_dn_fc 2.2000 q_net_fc -0.2000 q_net_out_v 0.450 spo_net_ps 20.0000 spo_net_abs_ps 20.0000 q_up_rel_pct -4.7619 q_dn_rel_pct -9.0909 i_tail_pdn_na 80.000}
test cp-run-2 {the worst offsets, the other way round: a larger negative spo, a larger positive q_net} -body {
    set d [cp_folder cp_order iu {10e-6 10.25e-6 10e-6 9.9e-6 10e-6 9.8e-6 10.1e-6} qnet {-0.2 0.3 -0.15}]
    lassign [run_post cp_post $d 1.8] rc out err
    set g [figures $out]
    list $rc [format %.4f [dict get $g spo_ps]] [format %.3f [dict get $g spo_out_v]] [format %.4f [dict get $g i_up_ua]] \
        [format %.4f [dict get $g q_net_fc]] [format %.3f [dict get $g q_net_out_v]] [format %.4f [dict get $g q_up_fc]] \
        [format %.4f [dict get $g spo_net_ps]]
} -result {0 -5.3659 0.550 10.2500 0.3000 0.800 2.1000 -30.3030}
test cp-run-3 {swapped UP and DN currents flip the offset's sign} -body {
    set d1 [cp_folder cp_a iu {10e-6 10e-6 10e-6 10e-6 10e-6 10e-6 10e-6} id {10e-6 10e-6 10e-6 10e-6 10e-6 10.5e-6 10e-6}]
    set d2 [cp_folder cp_b id {10e-6 10e-6 10e-6 10e-6 10e-6 10e-6 10e-6} iu {10e-6 10e-6 10e-6 10e-6 10e-6 10.5e-6 10e-6}]
    set r {}
    foreach d [list $d1 $d2] {
        lassign [run_post cp_post $d 1.8] rc out err
        set g [figures $out]
        lappend r $rc [format %.4f [dict get $g spo_ps]] [format %.4f [dict get $g spo_abs_ps]]
    }
    set r
} -result {0 11.0000 11.0000 0 -10.4762 10.4762}
test cp-run-4 {a missing measured pulse leaves t_rst, the offsets and the charges unmeasured, and fails} -body {
    set d [cp_folder cp_short drop 70]
    lassign [run_post cp_post $d 1.8] rc out err
    set g [figures $out]
    list $rc [lsort [dict keys $g]] [string match "*t_rst_ps and the charge figures not measured*0 rises and 0 falls within 2 ns of 70 ns*" $err]
} -result {1 {i_mismatch_max_pct i_tail_pdn_na} 1}
test cp-run-5 {a missing cp.txt fails, printing nothing} -body {
    lassign [run_post cp_post [rundir cp_missing] 1.8] rc out err
    list [expr {$rc != 0}] $out
} -result {1 {}}
test cp-run-6 {a garbled cp.txt fails, printing nothing} -body {
    set d [rundir cp_garbled]
    file copy [file join $cases cp_garbled.txt] [file join $d cp.txt]
    lassign [run_post cp_post $d 1.8] rc out err
    list [expr {$rc != 0}] $out [string match "*not a number*" $err]
} -result {1 {} 1}
test cp-run-7 {a cp.txt without the switch currents fails on the charges} -body {
    set d [rundir cp_nocol]
    file copy [file join $cases cp_no_gates.txt] [file join $d cp.txt]
    lassign [run_post cp_post $d 1.8] rc out err
    list [expr {$rc != 0}] [string match "*charge figures not measured*no column 'iup'*" $err]
} -result {1 1}

# the procedures alone, on a held-current record
proc cp_rec {pairs} {
    # pairs: {a_ns b_ns amps ...} flat segments; zero elsewhere, 0 .. 286 ns
    set t {0}; set i {0}
    foreach {a b amp} $pairs {
        lappend t [expr {$a * 1e-9}] [expr {$a * 1e-9 + 1e-12}] [expr {$b * 1e-9}] [expr {$b * 1e-9 + 1e-12}]
        lappend i 0 $amp $amp 0
    }
    lappend t 286e-9; lappend i 0
    return [list $t $i]
}
test cp-i-1 {UP's current must flow into OUT, DN's out of it} -body {
    lassign [cp_rec {139 143 -10e-6 227 231 -10e-6}] t i
    list [catch {cp_post::dc_currents $t $i {0.45 142}} m1] [string match {no current into OUT with UP held at OUT = 0.45 V (-1*e-*5 A)} $m1] \
         [catch {cp_post::dc_currents $t [lmap x $i {expr {-$x}}] {0.45 142}} m2] [string match {no current out of OUT with DN held at OUT = 0.45 V (-1*e-*5 A)} $m2]
} -result {1 1 1 1}
test cp-i-2 {held currents in A, read at the end of each step} -body {
    lassign [cp_rec {139 142 9.5e-6 142.1 148 1e-6 227 230 -10.25e-6}] t i
    set dc [cp_post::dc_currents $t $i {0.45 142}]
    lmap x [dict get $dc 0.45] { format %.4g $x }
} -result {9.5e-06 1.025e-05}
test cp-mis-1 {mismatch worst: a larger DN (-) beats a smaller UP excess (+), both orders} -body {
    list [format %.4f [cp_post::i_mismatch_max_pct {0.45 {10.2e-6 10e-6} 1.1 {10e-6 10.4e-6}}]] \
         [format %.4f [cp_post::i_mismatch_max_pct {0.45 {10e-6 10.4e-6} 1.1 {10.2e-6 10e-6}}]]
} -result {3.9216 3.9216}
test cp-spo-1 {the worst spo over the lock list, by magnitude, both orders; steps outside the list are ignored} -body {
    set dc1 {0.45 {10e-6 20e-6} 0.55 {10e-6 10.2e-6} 1.05 {10e-6 9.7e-6}}
    set dc2 {0.45 {10e-6 20e-6} 0.55 {10e-6 9.7e-6} 1.05 {10e-6 10.2e-6}}
    list [lmap x [cp_post::spo_worst 200 $dc1 {0.55 1.05}] { format %.4g $x }] \
         [lmap x [cp_post::spo_worst 200 $dc2 {0.55 1.05}] { format %.4g $x }]
} -result {{-6 1.05 1e-05 9.7e-06} {-6 0.55 1e-05 9.7e-06}}
test cp-spo-2 {a lock voltage with no held currents fails} -body {
    cp_post::spo_worst 200 {0.55 {10e-6 10e-6}} {0.55 0.8}
} -returnCodes error -result {no held currents at OUT = 0.8 V}
test cp-net-1 {spo_net: net charge into OUT makes FB lead (negative), out of it REF lead} -body {
    list [format %.4f [cp_post::spo_net_ps 0.2 10e-6]] [format %.4f [cp_post::spo_net_ps -0.1 5e-6]]
} -result {-20.0000 20.0000}
test cp-net-2 {spo_net needs a positive I_UP and numbers} -body {
    list [catch {cp_post::spo_net_ps 0.2 0} m1] $m1 [catch {cp_post::spo_net_ps x 1e-5} m2]
} -result {1 {spo_net_ps: I_UP must be positive (0)} 1}
test cp-chg-1 {charge figures: the group of largest |q_net| gives q_up, q_dn; rel and spo_net by magnitude, both orders} -body {
    set dc {0.55 {10e-6 10e-6} 1.05 {10e-6 10e-6}}
    set p1 {0.55 {2.0 2.1 -0.1 200} 1.05 {2.3 2.0 0.3 210}}
    set p2 {0.55 {2.3 2.0 0.3 210} 1.05 {2.0 2.1 -0.1 200}}
    set r {}
    foreach p [list $p1 $p2] {
        set f [cp_post::charge_figures $p $dc]
        lappend r [lmap n {q_up_fc q_dn_fc q_net_fc q_net_out_v spo_net_ps q_up_rel_pct q_dn_rel_pct t_rst_ps} { format %.4g [dict get $f $n] }]
    }
    set r
} -result {{2.3 2 0.3 1.05 -30 9.524 5 210} {2.3 2 0.3 0.55 -30 9.524 5 210}}
test cp-tail-1 {the PDN tail is the larger magnitude, both orders} -body {
    lassign [cp_rec {184 188 -120e-9 272 276 90e-9}] t1 i1
    lassign [cp_rec {184 188 90e-9 272 276 -120e-9}] t2 i2
    list [format %.3f [cp_post::i_tail_pdn_na $t1 $i1]] [format %.3f [cp_post::i_tail_pdn_na $t2 $i2]]
} -result {120.000 120.000}
test cp-trst-1 {a pulse that starts before the edge's window (a fall first) is no reset pulse} -body {
    set t {0 20.05e-9 20.1e-9 20.2e-9 20.21e-9 30e-9 30.01e-9 30.2e-9 30.21e-9 40e-9}
    set v {1.8 1.8 0 0 0 0 1.8 1.8 0 0}
    cp_post::t_rst_ps $t [list v(up) $v] 0.9 {20 30}
} -returnCodes error -match glob -result {*v(up): 0 rises and 1 falls within 2 ns of 20 ns*}
test cp-trst-2 {t_rst: the mean width of the pulses after the given edges} -body {
    set t {0 20e-9 20.01e-9 20.21e-9 20.22e-9 30e-9 30.01e-9 30.31e-9 30.32e-9 40e-9}
    set v {0 0 1.8 1.8 0 0 1.8 1.8 0 0}
    # widths 210 and 310 ps
    format %.2f [cp_post::t_rst_ps $t [list v(up) $v] 0.9 {20 30}]
} -result {260.00}
test cp-q-1 {a side with no charge fails} -body {
    set t {0 20e-9 20.01e-9 20.21e-9 20.22e-9 40e-9}
    set v {0 0 1.8 1.8 0 0}; set z {0 0 0 0 0 0}
    cp_post::pulses $t $v $v $z $z $z 0.9 {0.55 {20}}
} -returnCodes error -match glob -result {UP delivered no charge at OUT = 0.55 V*}
test cp-qrel-1 {relative charge: 2.1 fC against 10 uA x 200 ps is +5%} -body {
    list [format %.3f [cp_post::q_rel_pct 2.1 10 200]] [format %.3f [cp_post::q_rel_pct 1.9 10 200]]
} -result {5.000 -5.000}

# ============================================================ div_post
# A div run: CK at f_mhz from 1 ns, RSTN released half a period before a CK
# rise; after it the stage-1 node s toggles at each CK rise it takes (40 ps
# after), Q1 follows s (30 ps), Q2 toggles at each Q1 rise, FB at each Q2
# rise (dq each, 30 ps unless given); all start at 1 (RSTN low holds every Q at 1). skip: CK
# rises (counted from the release, from 1) that s does not take. swing: CK's
# high level as a fraction of VDD. nck: CK rises after the release.
# Run 1 (div_core.txt): the core's CLK at f_core MHz (f_mhz / 1.1 unless given) from 2 ns
# to 40 ns.
proc div_folder {name args} {
    array set o {f_mhz 1000.0 f_core {} skip {} swing 1.0 nck 42 vdd 1.8 rstn 1 stall 0 dq 30e-12}
    array set o $args
    set d [rundir $name]
    if {$o(f_core) eq {}} { set o(f_core) [expr {$o(f_mhz) / 1.1}] }
    core_file [file join $d div_core.txt] $o(f_core)
    set p [expr {1e-6 / $o(f_mhz)}]
    set trel [expr {1e-9 + 2.5 * $p}]
    set tend [expr {1e-9 + (2 + $o(nck)) * $p + 0.05 * $p}]
    lassign [clock_toggles [list const_f $o(f_mhz)] 1e-9 $tend] ckr cktog
    set s 1; set q1 1; set q2 1; set fb 1
    set stog {}; set q1tog {}; set q2tog {}; set fbtog {}
    set n 0
    foreach c $ckr {
        if {$c < $trel} continue
        incr n
        if {$n in $o(skip) || $o(stall)} continue
        set ts [expr {$c + 40e-12}]
        lappend stog $ts
        set s [expr {!$s}]
        lappend q1tog [expr {$ts + 30e-12}]
        set q1 $s
        if {$q1} {
            lappend q2tog [expr {$ts + 30e-12 + $o(dq)}]
            set q2 [expr {!$q2}]
            if {$q2} { lappend fbtog [expr {$ts + 30e-12 + 2 * $o(dq)}]; set fb [expr {!$fb}] }
        }
    }
    set ck [logic_pwl 0 $cktog 20e-12 [expr {$o(swing) * $o(vdd)}] $tend]
    set rstn [expr {$o(rstn) ? [logic_pwl 0 [list $trel] 20e-12 $o(vdd) $tend] : [list 0 0 $tend 0]}]
    write_pwl [file join $d div.txt] [list [list v(ck) $ck] [list v(rstn) $rstn] \
        [list v(xdut.x1.s) [logic_pwl 1 $stog 20e-12 $o(vdd) $tend]] \
        [list v(xdut.q1) [logic_pwl 1 $q1tog 20e-12 $o(vdd) $tend]] \
        [list v(xdut.q2) [logic_pwl 1 $q2tog 20e-12 $o(vdd) $tend]] \
        [list v(fb) [logic_pwl 1 $fbtog 20e-12 $o(vdd) $tend]]]
    return $d
}

# the core's CLK at f_mhz from 2 ns to 40 ns, 30 ps ramps
proc core_file {path f_mhz} {
    lassign [clock_toggles [list const_f $f_mhz] 2e-9 39.9e-9] r tog
    write_pwl $path [list [list v(clk) [logic_pwl 0 $tog 30e-12 1.8 40e-9]]]
}

test div-run-1 {a good divider: FB on the 8th CK rise, 130 ps behind it, exactly CK/8} -body {
    lassign [run_post div_post [div_folder div_ok] 1.8] rc out err
    list $rc $out $err
} -result {0 {fmax_ok = 1
div_first_fb_periods = 8
f_core_max_mhz = 909.1
f_test_mhz = 1000.0
div_latency_ps = 130} {}}
test div-run-2 {a doubled CK period reads 500 MHz} -body {
    lassign [run_post div_post [div_folder div_500 f_mhz 500.0] 1.8] rc out err
    set g [figures $out]
    list $rc [dict get $g f_test_mhz] [dict get $g fmax_ok]
} -result {0 500.0 1}
test div-run-2b {a latency longer than a CK period (270 ps at 4 GHz) is timed from the launching CK rise} -body {
    lassign [run_post div_post [div_folder div_slow f_mhz 4000.0 dq 100e-12] 1.8] rc out err
    list $rc $out
} -result {0 {fmax_ok = 1
div_first_fb_periods = 8
f_core_max_mhz = 3636.4
f_test_mhz = 4000.0
div_latency_ps = 270}}
test div-run-3 {a CK rise swallowed mid-run: one FB period holds 9, fmax_ok 0} -body {
    lassign [run_post div_post [div_folder div_swallow skip 13] 1.8] rc out err
    set g [figures $out]
    list $rc [dict get $g fmax_ok] [dict get $g div_first_fb_periods] [string match "*FB period 1 holds 9 CK rises*" $err]
} -result {0 0 8 1}
test div-run-4 {the first CK rise after the release not taken: FB's first rise on the 9th, fmax_ok 0} -body {
    lassign [run_post div_post [div_folder div_late skip 1] 1.8] rc out err
    set g [figures $out]
    list $rc [dict get $g fmax_ok] [dict get $g div_first_fb_periods] [dict get $g div_latency_ps]
} -result {0 0 9 130}
test div-run-5 {a run too short for four FB rises: fmax_ok 0} -body {
    lassign [run_post div_post [div_folder div_short nck 26] 1.8] rc out err
    set g [figures $out]
    list $rc [dict get $g fmax_ok] [string match "*run too short: 3 FB rises*" $err]
} -result {0 0 1}
test div-run-6 {a stalled divider (FB never rises) prints fmax_ok 0 and fails} -body {
    lassign [run_post div_post [div_folder div_stall stall 1] 1.8] rc out err
    list [expr {$rc != 0}] $out
} -result {1 {fmax_ok = 0
f_core_max_mhz = 909.1
f_test_mhz = 1000.0}}
test div-run-7 {a clock that swings to 80% of VDD fails, printing nothing} -body {
    lassign [run_post div_post [div_folder div_swing swing 0.8] 1.8] rc out err
    list [expr {$rc != 0}] $out [string match "*CK swings only*" $err]
} -result {1 {} 1}
test div-run-8 {RSTN that never rises fails, printing nothing} -body {
    lassign [run_post div_post [div_folder div_norst rstn 0] 1.8] rc out err
    list [expr {$rc != 0}] $out [string match "*RSTN never rises*" $err]
} -result {1 {} 1}
test div-run-9 {a missing div.txt fails, printing nothing} -body {
    lassign [run_post div_post [rundir div_missing] 1.8] rc out err
    list [expr {$rc != 0}] $out [string match "*no file*" $err]
} -result {1 {} 1}
test div-run-10 {a garbled div.txt fails, printing nothing} -body {
    set d [rundir div_garbled]
    core_file [file join $d div_core.txt] 909.0
    file copy [file join $cases div_garbled.txt] [file join $d div.txt]
    lassign [run_post div_post $d 1.8] rc out err
    list [expr {$rc != 0}] $out [string match "*not a number*" $err]
} -result {1 {} 1}
test div-run-11 {a test clock under 1.1 x the core's fastest fails, printing nothing} -body {
    lassign [run_post div_post [div_folder div_slowck f_core 950.0] 1.8] rc out err
    list [expr {$rc != 0}] $out [string match "*test clock 1000.0 MHz is not 1.1 x the core's 950.0 MHz*" $err]
} -result {1 {} 1}
test div-run-12 {a missing div_core.txt fails, printing nothing} -body {
    set d [div_folder div_nocore]
    file delete [file join $d div_core.txt]
    lassign [run_post div_post $d 1.8] rc out err
    list [expr {$rc != 0}] $out [string match "*no file*div_core.txt*" $err]
} -result {1 {} 1}
test div-core-1 {the core's fastest: 2 GHz reads 2000 MHz, a doubled period 1000 MHz} -body {
    core_file [file join $tmp core_2000.txt] 2000.0
    core_file [file join $tmp core_1000.txt] 1000.0
    list [format %.3f [div_post::core_fmax [file join $tmp core_2000.txt] 0.9]] \
         [format %.3f [div_post::core_fmax [file join $tmp core_1000.txt] 0.9]]
} -result {2000.000 1000.000}
test div-core-2 {fewer than nine CLK rises after 20 ns fail} -body {
    core_file [file join $tmp core_400.txt] 400.0
    div_post::core_fmax [file join $tmp core_400.txt] 0.9
} -returnCodes error -match glob -result {*8 CLK rises after 20 ns*}
test div-clk-1 {the test clock: 1.1 x and 0.4% under pass, 0.6% under fails} -body {
    list [div_post::check_test_clock 1100.0 1000.0] [div_post::check_test_clock 1095.6 1000.0] \
         [catch {div_post::check_test_clock 1093.4 1000.0}] [catch {div_post::check_test_clock 1000.0 0}]
} -result {{} {} 1 1}
test div-count-1 {count_in takes (t0, t1]; last_before is strict} -body {
    list [div_post::count_in {1 2 3 4} 1 3] [div_post::last_before {1 2 3 4} 3] [catch {div_post::last_before {1 2} 1}]
} -result {2 2 1}
test div-ok-1 {fmax_ok: exact CK/8 passes; one period of 7 fails} -body {
    set ck {}; for {set i 1} {$i <= 41} {incr i} { lappend ck [expr {$i * 1e-9}] }
    set good {8.13e-9 16.13e-9 24.13e-9 32.13e-9 40.13e-9}
    set bad  {8.13e-9 15.13e-9 23.13e-9 31.13e-9 39.13e-9}
    list [lindex [div_post::fmax_ok $ck $good 0.5e-9 41.5e-9 8 0.13e-9] 0] \
         [div_post::fmax_ok $ck $bad 0.5e-9 41.5e-9 8 0.13e-9]
} -result {1 {0 {{FB period 1 holds 7 CK rises}}}}

# ============================================================ vstart_post
# A vstart record: VCTRL through the given PWL, CLK at f_mhz from 5.02 us to tend.
proc vstart_file {path vpwl f_mhz {tend 5.3e-6}} {
    lassign [clock_toggles [list const_f $f_mhz] 5.02e-6 [expr {$tend - 1e-9}]] r tog
    write_pwl $path [list [list v(vctrl) $vpwl] [list v(clk) [logic_pwl 0 $tog 30e-12 1.8 $tend]]]
}
proc vstart_folder {name flo fhi} {
    set d [rundir $name]
    vstart_file [file join $d vstart_lo.txt] {0 0 4e-6 0.70 5e-6 0.701 5.3e-6 0.7005} $flo
    vstart_file [file join $d vstart_hi.txt] {0 1.8 4e-6 0.71 5e-6 0.702 5.3e-6 0.7005} $fhi
    return $d
}
test vstart-run-1 {a whole run prints every figure with its known value} -body {
    lassign [run_post vstart_post [vstart_folder vs_ok 420.0 370.0] 1.8] rc out err
    list $rc $out
} -result {0 {vstart_v = 0.7010
precharge_err_lo_mv = 0.500
precharge_err_hi_mv = 1.500
start_error_mhz = -30.00
start_error_abs_mhz = 30.00}}
test vstart-run-2 {the starts swapped: the worse one is still the -30 MHz one} -body {
    lassign [run_post vstart_post [vstart_folder vs_swap 370.0 420.0] 1.8] rc out err
    set g [figures $out]
    list $rc [dict get $g start_error_mhz] [dict get $g start_error_abs_mhz]
} -result {0 -30.00 30.00}
test vstart-run-3 {a missing vstart_hi.txt fails, printing nothing} -body {
    set d [vstart_folder vs_missing 420.0 370.0]
    file delete [file join $d vstart_hi.txt]
    lassign [run_post vstart_post $d 1.8] rc out err
    list [expr {$rc != 0}] $out [string match "*no file*" $err]
} -result {1 {} 1}
test vstart-run-4 {a garbled vstart_lo.txt fails, printing nothing} -body {
    set d [vstart_folder vs_garbled 420.0 370.0]
    file copy -force [file join $cases vstart_garbled.txt] [file join $d vstart_lo.txt]
    lassign [run_post vstart_post $d 1.8] rc out err
    list [expr {$rc != 0}] $out
} -result {1 {}}
test vstart-start-1 {the start frequency at 400 MHz and at a doubled period} -body {
    vstart_file [file join $tmp vs_400.txt] {0 0.7} 400.0
    vstart_file [file join $tmp vs_200.txt] {0 0.7} 200.0
    list [format %.3f [lindex [vstart_post::start [file join $tmp vs_400.txt] 0.9] 2]] \
         [format %.3f [lindex [vstart_post::start [file join $tmp vs_200.txt] 0.9] 2]]
} -result {400.000 200.000}
test vstart-start-2 {a record that ends before 5.3 us fails (no value is extrapolated)} -body {
    vstart_file [file join $tmp vs_short.txt] {0 0.7} 400.0 5.25e-6
    vstart_post::start [file join $tmp vs_short.txt] 0.9
} -returnCodes error -match glob -result {*does not span*}
test vstart-err-1 {the worse start error by magnitude, sign kept, both orders} -body {
    list [vstart_post::start_error_mhz 430 360] [vstart_post::start_error_mhz 360 430] \
         [vstart_post::start_error_mhz 440 370] [vstart_post::start_error_mhz 370 440]
} -result {-40.0 -40.0 40.0 40.0}
test vstart-err-2 {precharge error: end of precharge minus the final value, in mV} -body {
    list [format %.3f [vstart_post::precharge_err_mv 0.7010 0.7005]] [format %.3f [vstart_post::precharge_err_mv 0.7005 0.7010]]
} -result {0.500 -0.500}

# ============================================================ pll_post
# A pll run, 0 to 1.2 us: REF rises every 20 ns from 20 ns; EN rises at 210 ns; PDN falls at
# 260.5 ns; CLK at 400 MHz from 262 ns (in the band from its first average: locked at its
# 9th rise after EN, 282 ns, so lock_ns 72); FB rises every 20 ns from fb0 (283.2 ns: 3.2 ns
# after REF's rise at 280 ns, 22.7 ns after PDN's fall); VCTRL 0.7 V with one 3 mV bump at
# 1000-1010 ns; I(VDD) -250 uA (idd_ua 260 with the 10 uA of IBIAS); LOCK rises at lock0
# (900 ns: lock_flag_ns 690, lock_flag_delay_ns 618). nopdn leaves out PDN, nolock LOCK.
proc pll_folder {name args} {
    array set o {fb0 283.2e-9 nopdn 0 nolock 0 lock0 900e-9 file pll.txt}
    array set o $args
    set d [rundir $name]
    set tend 1.2e-6
    lassign [clock_toggles {const_f 400.0} 262e-9 [expr {$tend - 1e-9}]] r clktog
    lassign [clock_toggles {const_f 50.0} 20e-9 [expr {$tend - 1e-9}]] r reftog
    lassign [clock_toggles {const_f 50.0} $o(fb0) [expr {$tend - 1e-9}]] r fbtog
    set cols [list [list v(clk) [logic_pwl 0 $clktog 50e-12 1.8 $tend]] \
        [list v(ref) [logic_pwl 0 $reftog 100e-12 1.8 $tend]] \
        [list v(en) [logic_pwl 0 {210e-9} 100e-12 1.8 $tend]] \
        [list v(xdut.fb) [logic_pwl 0 $fbtog 50e-12 1.8 $tend]] \
        [list v(xdut.vctrl) [list 0 0.7 1000e-9 0.7 1005e-9 0.703 1010e-9 0.7 $tend 0.7]] \
        [list i(vdd) [list 0 -250e-6]]]
    if {!$o(nopdn)} { lappend cols [list v(xdut.pdn) [logic_pwl 1 {260.5e-9} 50e-12 1.8 $tend]] }
    if {!$o(nolock)} { lappend cols [list v(lock) [logic_pwl 0 $o(lock0) 50e-12 1.8 $tend]] }
    write_pwl [file join $d $o(file)] $cols
    return $d
}
proc pll_fig {out name} { format %.4f [dict get [figures $out] $name] }

test pll-run-1 {a whole run prints every figure with its known value} -body {
    lassign [run_post pll_post [pll_folder pll_ok] 1.8] rc out err
    set r [list $rc [dict size [figures $out]]]
    foreach n {fout_mhz lock_ns ripple_mv idd_ua phase_offset_ps fb_first_ns fb_first_lag_ns lock_flag_ns lock_flag_delay_ns lock_flag_falls} { lappend r [pll_fig $out $n] }
    set r
} -result {0 10 400.0000 72.0000 3.0000 260.0000 3200.0000 22.7000 3.2000 690.0000 618.0000 0.0000}
test pll-run-2 {FB's first rise before REF's: the lag turns negative} -body {
    lassign [run_post pll_post [pll_folder pll_early fb0 277e-9] 1.8] rc out err
    list $rc [pll_fig $out fb_first_ns] [pll_fig $out fb_first_lag_ns]
} -result {0 16.5000 -3.0000}
test pll-run-3 {a missing pll.txt fails, printing nothing} -body {
    lassign [run_post pll_post [rundir pll_missing] 1.8] rc out err
    list [expr {$rc != 0}] $out [string match "*no file*pll.txt*" $err]
} -result {1 {} 1}
test pll-run-4 {a record without PDN: the first-edge figures fail, the others print} -body {
    lassign [run_post pll_post [pll_folder pll_nopdn nopdn 1] 1.8] rc out err
    list [expr {$rc != 0}] [lsort [dict keys [figures $out]]] [string match "*fb_first_ns not measured*no column 'v(xdut.pdn)'*" $err] \
        [string match "*fb_first_lag_ns not measured*" $err]
} -result {1 {fout_mhz idd_ua lock_flag_delay_ns lock_flag_falls lock_flag_ns lock_ns phase_offset_ps ripple_mv} 1 1}
test pll-run-5 {a named file and a prefix, as the starts bench runs it} -body {
    lassign [run_post pll_post [pll_folder pll_pre file pll_from0.txt] 1.8 pll_from0.txt from0_] rc out err
    list $rc [pll_fig $out from0_fb_first_ns] [dict exists [figures $out] fb_first_ns]
} -result {0 22.7000 0}
test pll-run-6 {a garbled record fails, printing nothing} -body {
    set d [rundir pll_garbled]
    file copy [file join $cases wave_garbled.txt] [file join $d pll.txt]
    lassign [run_post pll_post $d 1.8] rc out err
    list [expr {$rc != 0}] $out [string match "*not a number*" $err]
} -result {1 {} 1}
test pll-run-7 {a record without LOCK: the three LOCK figures fail, the others print} -body {
    lassign [run_post pll_post [pll_folder pll_nolock nolock 1] 1.8] rc out err
    list [expr {$rc != 0}] [dict size [figures $out]] [string match "*lock_flag_ns not measured*no column 'v(lock)'*" $err] \
        [string match "*lock_flag_delay_ns not measured*" $err]
} -result {1 7 1 1}
test pll-lock-1 {LOCK's first rise after EN's, and its falls after it; a later rise reads later} -body {
    set t {0 100e-9 101e-9 500e-9 501e-9 700e-9 701e-9 900e-9 901e-9 1000e-9}
    set en {0 0 1.8 1.8 1.8 1.8 1.8 1.8 1.8 1.8}
    set lk1 {0 0 0 0 1.8 1.8 1.8 1.8 1.8 1.8}
    set lk2 {0 0 0 0 0 0 0 0 1.8 1.8}
    set lk3 {0 0 0 0 1.8 1.8 0 0 1.8 1.8}
    lmap lk [list $lk1 $lk2 $lk3] { lmap x [pll_post::lock_flag $t $en $lk 0.9] { format %.1f $x } }
} -result {{400.0 0.0} {800.0 0.0} {400.0 1.0}}
test pll-lock-2 {LOCK that never rises, is high at the start or rises before EN fails} -body {
    set t {0 100e-9 101e-9 500e-9 501e-9 1000e-9}
    set en {0 0 0 0 1.8 1.8}
    set r {}
    foreach lk {{0 0 0 0 0 0} {1.8 1.8 1.8 1.8 1.8 1.8} {0 0 1.8 1.8 1.8 1.8}} {
        catch {pll_post::lock_flag $t $en $lk 0.9} m
        lappend r $m
    }
    set r
} -result {{LOCK never rises} {LOCK is high at the record's start} {LOCK rises before EN's rise}}
test pll-fb-1 {the first FB rise after PDN's fall, from it and from the next REF rise} -body {
    # FB rises before the fall (at 250 ns) do not count; a doubled delay reads double
    set r {}
    foreach fb {{250e-9 283.2e-9 303.2e-9} {250e-9 305.9e-9}} {
        lassign [pll_post::fb_first 260.5e-9 {260e-9 280e-9 300e-9} $fb] a b
        lappend r [format %.4f $a] [format %.4f $b]
    }
    set r
} -result {22.7000 3.2000 45.4000 25.9000}
test pll-fb-2 {no FB rise after PDN's fall fails} -body {
    pll_post::fb_first 260.5e-9 {280e-9} {250e-9}
} -returnCodes error -match glob -result {no FB rise after PDN's fall*}
test pll-fb-3 {no REF rise after PDN's fall fails} -body {
    pll_post::fb_first 260.5e-9 {260e-9} {283e-9}
} -returnCodes error -match glob -result {no REF rise after PDN's fall*}
test pll-pdn-1 {PDN's fall is the first after EN's rise; none after it fails} -body {
    set t {0 100e-9 101e-9 200e-9 201e-9 300e-9 301e-9 400e-9}
    set en {0 0 0 0 1.8 1.8 1.8 1.8}
    set pdn1 {1.8 1.8 0 0 1.8 1.8 0 0}
    set pdn2 {1.8 1.8 0 0 0 0 0 0}
    list [format %.4e [pll_post::pdn_fall $t $en $pdn1 0.9]] [catch {pll_post::pdn_fall $t $en $pdn2 0.9} m] $m \
         [catch {pll_post::pdn_fall $t {0 0 0 0 0 0 0 0} $pdn1 0.9} m2] $m2
} -result {3.0050e-07 1 {PDN never falls after EN's rise} 1 {EN never rises}}

file delete -force $tmp
cleanupTests
