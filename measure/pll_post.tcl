# pll bench figures from a run's wrdata file of CLK, REF, EN, FB, VCTRL and
# VDD's current (default pll.txt). Prints fout_mhz, lock_ns, ripple_mv,
# idd_ua and phase_offset_ps as "name = number", each name after an
# optional prefix; a figure that can't be measured is reported on stderr
# and makes the script exit non-zero.
#   tclsh measure/pll_post.tcl ?FILE? ?PREFIX?
source [file join [file dirname [info script]] measure.tcl]

set dir [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "."}]
if {![info exists env(SIGNOFF_VDD)]} { puts stderr "pll_post: SIGNOFF_VDD is not set"; exit 2 }
set vdd $env(SIGNOFF_VDD)
set half [expr {$vdd / 2.0}]
set tref 20e-9        ;# reference period
set ibias 10e-6       ;# bias current into IBIAS, counted in idd_ua
set window 0.5e-6     ;# the last 0.5 us: locked figures

lassign [list pll.txt ""] file prefix
if {$argc >= 1} { set file [lindex $argv 0] }
if {$argc >= 2} { set prefix [lindex $argv 1] }
if {$argc > 2} { puts stderr "usage: pll_post.tcl ?FILE? ?PREFIX?"; exit 2 }
set w [meas::read_wave [file join $dir $file]]
set t [meas::column $w time]
set tend [lindex $t end]
set t0 [expr {$tend - $window}]

set bad 0
proc figure {name script} {
    upvar bad bad prefix prefix
    set name $prefix$name
    if {[catch {uplevel 1 $script} v]} {
        puts stderr "pll_post: $name not measured: $v"
        incr bad
    } else {
        puts [format "%s = %.6g" $name $v]
    }
}

figure fout_mhz {
    set clk [meas::crossings $t [meas::column $w v(clk)] $half rise]
    meas::freq_mhz $clk $t0 $tend
}
figure lock_ns {
    set ten [lindex [meas::crossings $t [meas::column $w v(en)] $half rise] 0]
    if {$ten eq ""} { error "EN never rises" }
    meas::lock_ns $clk $ten 396 404 8
}
figure ripple_mv {
    meas::ripple_mv $t [meas::column $w v(xdut.vctrl)] $tref $t0 $tend
}
figure idd_ua {
    # ngspice gives a source's current flowing into its + node: negate
    set i [meas::column $w i(vdd)]
    expr {(-[meas::mean $t $i $t0 $tend] + $ibias) * 1e6}
}
figure phase_offset_ps {
    set ref [meas::crossings $t [meas::column $w v(ref)] $half rise]
    set fb [meas::crossings $t [meas::column $w v(xdut.fb)] $half rise]
    meas::phase_offset_ps $ref $fb 20
}
exit [expr {$bad ? 1 : 0}]
