# vco bench, post script: reads steps_coarse.txt, vco_coarse.txt, steps.txt, vco.txt and
# v2i_dc.txt (written by benches/vco.sp in $SIGNOFF_DIR) and prints, each as "name = number":
#   f_at_0v4_mhz    frequency at VCTRL = 0.4 V (run A's floor step, from 150 ns to its end)
#   f_at_1v1_mhz    frequency at VCTRL = 1.1 V (run A's coarse step)
#   kvco_mhz_per_v  K_VCO at 400 MHz: least-squares slope of the fine points within 370-430 MHz
#   kvco_dev_pct    largest |K_i - K_mean| / K_mean over the fine slopes that span 300-500 MHz,
#                   both end slopes included (each uses the point just outside the range);
#                   K_mean = the chord from that first point to that last point
#   fmax_mhz        frequency at VCTRL = VDD (run A's last step)
#   lock_v          VCTRL at 400 MHz, interpolated between the two fine points around it
#   i_core_ua       mean VDD current of the VCO core over the fine step nearest 400 MHz, taken
#                   from its first to its last CLK rise in the window (whole periods: a window
#                   that ends mid-period moves the mean by several per cent)
#   clk_rise_ps, ckdiv_rise_ps   10-90% rise time of CLK and CKDIV on that step
#   kvco_slopes     the number of fine slopes that kvco_dev_pct judges
#   vgs_lock_v      V_GS of the v2i NMOS at lock_v (for vstart's replica),
#   gm_rvi_lock     gm R_vi of the v2i NMOS at lock_v (R_vi with its foot switch), and
#   vds_margin_mv   V_DS - V_DSsat of the v2i NMOS at VCTRL = 1.1 V: all three from the schematic
#                   v2i held beside the core (run C, .dc), interpolated in VCTRL; the drawn
#                   core's inner nets and devices are not in its extracted netlist
# Every other figure is the core's as simulated (schematic or extracted).
# Frequencies are from rising crossings of VDD/2 on CLK: the mean over the crossings inside a
# step's window (after its settling time); a step counts only when its window is at least five
# periods long and holds at least five crossings. A fine step too slow for that is left out;
# every fine step from the last one at or below 300 MHz to the first at or above 500 MHz must
# count. Writes vco_curve.txt (VCTRL, MHz) for the datasheet and the model: the floor point,
# the coarse points outside the fine window and the fine points, by VCTRL. Exits non-zero,
# printing nothing, when a file is missing or garbled or a figure cannot be measured.
# The computations are procedures in vco_post:: (tests/posts.test calls them); the main part
# runs only when the script is run itself (tclsh measure/vco_post.tcl).

if {![namespace exists ::meas]} { source [file join [file dirname [info script]] measure.tcl] }

namespace eval vco_post {
    # the fine window's step, as benches/vco.sp sets it (dvf): 10 mV
    variable fine_dv 0.010
}

# steps.txt and steps_coarse.txt: a header, then one row a step: start, end, settling (ns),
# VCTRL, kind (1 fine, 2 coarse, 3 VDD, 4 lead-in, 5 floor); kinds lists the kinds that the
# file may hold. Returns {t0 t1 tsettle vctrl kind} a step, in seconds.
proc vco_post::read_steps {path {kinds {1 2 3 4 5}}} {
    set steps {}
    foreach row [meas::read_rows $path 5 9] {
        lassign $row a b c v k
        set k [expr {int(round($k))}]
        if {$k ni $kinds} { error "[file tail $path]: step kind $k (this file holds kinds $kinds)" }
        lappend steps [list [expr {$a*1e-9}] [expr {$b*1e-9}] [expr {$c*1e-9}] $v $k]
    }
    return $steps
}

# frequency of one step, or {} when its window holds fewer than five whole periods
proc vco_post::step_freq {edges st} {
    lassign $st t0 t1 ts
    if {[llength [meas::edges_in $edges [expr {$t0 + $ts}] $t1]] < 5} { return {} }
    set f [meas::freq_mhz $edges [expr {$t0 + $ts}] $t1]
    if {($t1 - $t0 - $ts) * $f * 1e6 < 5.0} { return {} }
    return $f
}

# The fine points {VCTRL MHz step} (MHz {} where a step does not count), checked: fine_dv apart,
# one at or below 300 MHz, every one measured from the last such on, the last at or above
# 500 MHz. Returns the points from the last one at or below 300 MHz on.
proc vco_post::fine_span {fine} {
    variable fine_dv
    for {set i 1} {$i < [llength $fine]} {incr i} {
        set dv [expr {[lindex $fine $i 0] - [lindex $fine $i-1 0]}]
        if {abs($dv - $fine_dv) > 1e-6} {
            error "fine steps not [format %g [expr {1000 * $fine_dv}]] mV apart near [lindex $fine $i 0] V"
        }
    }
    # from the last fine step at or below 300 MHz on, every step must be measured
    set lo -1
    for {set i 0} {$i < [llength $fine]} {incr i} {
        set f [lindex $fine $i 1]
        if {$f ne {} && $f <= 300.0} { set lo $i }
    }
    if {$lo < 0} { error "no fine step at or below 300 MHz: the window starts too high" }
    set fine [lrange $fine $lo end]
    foreach p $fine {
        if {[lindex $p 1] eq {}} { error "fine step at [lindex $p 0] V not measured" }
    }
    if {!([lindex $fine end 1] >= 500.0)} { error "the fine window ends at [lindex $fine end 1] MHz, below 500 MHz" }
    return $fine
}

# K_VCO flatness over the points from fine_span: the fine slopes from the last point at or
# below 300 MHz to the first at or above 500 MHz, each against the chord over that span.
# Returns {largest |K_i - K_mean| / K_mean in per cent, number of slopes}.
proc vco_post::kvco_dev {fine} {
    set i0 -1; set i1 -1
    for {set i 0} {$i < [llength $fine]} {incr i} {
        set f [lindex $fine $i 1]
        if {$f <= 300.0} { set i0 $i }
        if {$i1 < 0 && $f >= 500.0} { set i1 $i }
    }
    if {$i0 < 0 || $i1 < 0 || $i1 <= $i0 + 1} { error "300-500 MHz not spanned by the fine points" }
    set ks {}
    for {set i $i0} {$i < $i1} {incr i} {
        lassign [lindex $fine $i] va fa
        lassign [lindex $fine $i+1] vb fb
        lappend ks [expr {($fb - $fa) / ($vb - $va)}]
    }
    set kmean [expr {([lindex $fine $i1 1] - [lindex $fine $i0 1]) / ([lindex $fine $i1 0] - [lindex $fine $i0 0])}]
    if {!($kmean > 0)} { error "K_VCO mean is $kmean" }
    set devs {}
    foreach k $ks { lappend devs [expr {($k - $kmean) / $kmean}] }
    return [list [expr {100.0 * abs([meas::worst_abs $devs])}] [llength $ks]]
}

# K at 400 MHz: least-squares slope (MHz/V) over the points within [lo, hi] MHz, at least three
proc vco_post::kvco_ls {fine {lo 370.0} {hi 430.0}} {
    set sx 0.0; set sy 0.0; set sxx 0.0; set sxy 0.0; set n 0
    foreach p $fine {
        lassign $p v f
        if {$f >= $lo && $f <= $hi} {
            set sx [expr {$sx + $v}]; set sy [expr {$sy + $f}]
            set sxx [expr {$sxx + $v*$v}]; set sxy [expr {$sxy + $v*$f}]
            incr n
        }
    }
    if {$n < 3} { error "only $n points within $lo-$hi MHz" }
    return [expr {($n*$sxy - $sx*$sy) / ($n*$sxx - $sx*$sx)}]
}

# VCTRL at f_mhz, interpolated between the two fine points around its (last) upward
# crossing, and the index of the nearer of those two points: {vctrl index}
proc vco_post::lock_point {fine {f_mhz 400.0}} {
    set lockv {}
    set best {}
    for {set i 1} {$i < [llength $fine]} {incr i} {
        lassign [lindex $fine $i-1] va fa
        lassign [lindex $fine $i] vb fb
        if {$fa < $f_mhz && $fb >= $f_mhz} {
            set lockv [expr {$va + ($f_mhz - $fa) * ($vb - $va) / ($fb - $fa)}]
            set best [expr {($f_mhz - $fa) < ($fb - $f_mhz) ? $i - 1 : $i}]
        }
    }
    if {$lockv eq {}} { error "no [format %g $f_mhz] MHz crossing among the fine points" }
    return [list $lockv $best]
}

# 10-90% rise time (ps), mean over the rising edges whose 10% crossing lies inside [a, b]
proc vco_post::rise_ps {t v vdd a b} {
    set lo [meas::crossings $t $v [expr {0.1*$vdd}] rise]
    set hi [meas::crossings $t $v [expr {0.9*$vdd}] rise]
    set sum 0.0; set n 0
    foreach x $lo {
        if {$x < $a || $x > $b} continue
        foreach y $hi { if {$y > $x} { set sum [expr {$sum + $y - $x}]; incr n; break } }
    }
    if {$n < 3} { error "fewer than 3 rising edges to time in \[$a, $b\]" }
    return [expr {1e12 * $sum / $n}]
}

# Mean of values over whole CLK periods inside [a, b]: from the first to the last of edges
# within the window; fails with fewer than two edges there.
proc vco_post::period_mean {times values edges a b} {
    set in [meas::edges_in $edges $a $b]
    if {[llength $in] < 2} { error "fewer than two CLK rises in \[$a, $b\] to average over" }
    return [meas::mean $times $values [lindex $in 0] [lindex $in end]]
}

# The rising VDD/2 crossings of CLK in a wave file
proc vco_post::clk_edges {path half} {
    set w [meas::read_wave $path]
    set t [meas::column $w time]
    set edges [meas::crossings $t [meas::column $w v(clk)] $half rise]
    if {[llength $edges] < 10} { error "[file tail $path]: CLK has [llength $edges] rising crossings" }
    return [list $w $t $edges]
}

# The curve for the datasheet and the model: the points {VCTRL MHz} of coarse that lie
# outside the fine points' span, and the fine points, in increasing VCTRL; a point that
# did not count ({} for MHz) is left out.
proc vco_post::curve {coarse fine} {
    set fv {}
    foreach p $fine { if {[lindex $p 1] ne {}} { lappend fv [lindex $p 0] } }
    if {[llength $fv] < 2} { error "fewer than two fine points for the curve" }
    set lo [tcl::mathfunc::min {*}$fv]
    set hi [tcl::mathfunc::max {*}$fv]
    set pts {}
    foreach p $coarse {
        lassign $p v f
        if {$f ne {} && ($v < $lo - 1e-9 || $v > $hi + 1e-9)} { lappend pts [list $v $f] }
    }
    foreach p $fine {
        lassign $p v f
        if {$f ne {}} { lappend pts [list $v $f] }
    }
    return [lsort -real -index 0 $pts]
}

# The schematic v2i's figures from its .dc table (v2i_dc.txt: v-sweep, vgs, vds, vdsat, gm, rvi):
# {V_GS at lockv (V), V_DS - V_DSsat at 1.1 V (mV), gm R_vi at lockv}; no value outside the sweep.
proc vco_post::v2i_figures {path lockv} {
    set w [meas::read_wave $path v-sweep]
    set vc [meas::column $w v-sweep]
    set vgs [meas::value_at $vc [meas::column $w vgs] $lockv]
    set vds [meas::value_at $vc [meas::column $w vds] 1.1]
    set vdsat [meas::value_at $vc [meas::column $w vdsat] 1.1]
    if {!($vdsat > 0)} { error "v2i_dc.txt: V_DSsat at 1.1 V is $vdsat" }
    set gm [meas::value_at $vc [meas::column $w gm] $lockv]
    set rvi [meas::value_at $vc [meas::column $w rvi] $lockv]
    if {!($gm > 0) || !($rvi > 0)} { error "v2i_dc.txt: gm $gm and R $rvi at $lockv V" }
    return [list $vgs [expr {1000.0 * ($vds - $vdsat)}] [expr {$gm * $rvi}]]
}

proc vco_post::main {dir vdd} {
    set half [expr {$vdd / 2.0}]

    # run A: the floor, the coarse steps and VDD
    set csteps [read_steps [file join $dir steps_coarse.txt] {2 3 5}]
    lassign [clk_edges [file join $dir vco_coarse.txt] $half] cw ct cedges
    set f04 {}; set f11 {}; set fmax {}
    set coarse {}
    foreach st $csteps {
        lassign $st t0 t1 ts v k
        set f [step_freq $cedges $st]
        switch $k {
            5 { set f04 $f }
            2 { if {abs($v - 1.1) < 1e-6} { set f11 $f } }
            3 { set fmax $f }
        }
        lappend coarse [list $v $f]
    }
    if {$f04 eq {}} { error "no five periods at VCTRL = 0.4 V" }
    if {$f11 eq {}} { error "no five periods at VCTRL = 1.1 V" }
    if {$fmax eq {}} { error "no five periods at VCTRL = VDD" }

    # run B: the fine window
    set steps [read_steps [file join $dir steps.txt] {1 4}]
    lassign [clk_edges [file join $dir vco.txt] $half] w t edges
    set fine {}
    foreach st $steps {
        lassign $st t0 t1 ts v k
        if {$k == 1} { lappend fine [list $v [step_freq $edges $st] $st] }
    }
    set allfine $fine
    set fine [fine_span $fine]
    lassign [kvco_dev $fine] kdev nslopes
    set kvco [kvco_ls $fine]

    # lock voltage and the step nearest 400 MHz
    lassign [lock_point $fine] lockv best
    lassign [lindex $fine $best 2] l0 l1 ls
    set icore [expr {-1e6 * [period_mean $t [meas::column $w i(vcore)] $edges [expr {$l0 + $ls}] $l1]}]
    set clkr [rise_ps $t [meas::column $w v(clk)] $vdd [expr {$l0 + $ls}] $l1]
    set ckdr [rise_ps $t [meas::column $w v(ckdiv)] $vdd [expr {$l0 + $ls}] $l1]

    # run C: the schematic v2i at the lock voltage and at 1.1 V
    lassign [v2i_figures [file join $dir v2i_dc.txt] $lockv] vgsl margin gmr

    # the curve, for the datasheet and the model
    set fh [open [file join $dir vco_curve.txt] w]
    puts $fh "vctrl_v f_mhz"
    foreach p [curve $coarse $allfine] { puts $fh [format "%.4f %.3f" {*}$p] }
    close $fh

    return [join [list \
        [format "f_at_0v4_mhz = %.2f" $f04] \
        [format "f_at_1v1_mhz = %.2f" $f11] \
        [format "kvco_mhz_per_v = %.1f" $kvco] \
        [format "kvco_dev_pct = %.2f" $kdev] \
        [format "fmax_mhz = %.1f" $fmax] \
        [format "vds_margin_mv = %.1f" $margin] \
        [format "lock_v = %.4f" $lockv] \
        [format "vgs_lock_v = %.4f" $vgsl] \
        [format "gm_rvi_lock = %.2f" $gmr] \
        [format "i_core_ua = %.1f" $icore] \
        [format "clk_rise_ps = %.1f" $clkr] \
        [format "ckdiv_rise_ps = %.1f" $ckdr] \
        [format "kvco_slopes = %d" $nslopes]] "\n"]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {![info exists env(SIGNOFF_DIR)] || ![info exists env(SIGNOFF_VDD)]} {
        puts stderr "vco_post: SIGNOFF_DIR and SIGNOFF_VDD must be set"; exit 2
    }
    if {[catch {vco_post::main $env(SIGNOFF_DIR) $env(SIGNOFF_VDD)} out]} {
        puts stderr "vco_post: $out"
        exit 1
    }
    puts $out
}
