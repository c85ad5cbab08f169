# vstart bench figures from vstart_lo.txt (VCTRL starting at 0) and
# vstart_hi.txt (starting at VDD): VCTRL at the end of the 5 us precharge,
# and the ring's frequency at that voltage against the 400 MHz target.
#   vstart_v            VCTRL at 5 us, start from 0
#   precharge_err_lo_mv VCTRL(5 us) from 0 minus its final value (5.3 us), mV
#   precharge_err_hi_mv the same from VDD
#   start_error_mhz     the start frequency minus 400 MHz, the worse of the two starts
#   start_error_abs_mhz its magnitude
# The computations are procedures in vstart_post:: (tests/posts.test calls them);
# the main part runs only when the script is run itself (tclsh measure/vstart_post.tcl).
source [file join [file dirname [info script]] measure.tcl]

namespace eval vstart_post {
    variable t_pre 5.0e-6   ;# end of the precharge (PDN falls)
    variable t_f0 5.1e-6    ;# start frequency window
    variable t_f1 5.3e-6    ;# and the record's end
}

# One start: {VCTRL at t_pre, VCTRL at t_f1, CLK's frequency (MHz) over [t_f0, t_f1]}.
# The record must reach t_f1, so that no value is extrapolated past its end.
proc vstart_post::start {file half} {
    variable t_pre; variable t_f0; variable t_f1
    set w [meas::read_wave $file]
    set t [meas::column $w time]
    set v [meas::column $w v(vctrl)]
    if {[lindex $t 0] > $t_pre || [lindex $t end] < $t_f1 * (1 - 1e-9)} {
        error "[file tail $file]: the record \[[lindex $t 0], [lindex $t end]\] does not span $t_pre to $t_f1"
    }
    set v_pre [meas::value_at $t $v $t_pre]
    set v_end [meas::value_at $t $v [lindex $t end]]
    set clk [meas::crossings $t [meas::column $w v(clk)] $half rise]
    set f [meas::freq_mhz $clk $t_f0 $t_f1]
    return [list $v_pre $v_end $f]
}

# The worse (larger in magnitude, sign kept) of the two start errors against f_mhz
proc vstart_post::start_error_mhz {f_lo f_hi {f_mhz 400.0}} {
    meas::worst_abs [list [expr {$f_lo - $f_mhz}] [expr {$f_hi - $f_mhz}]]
}

# VCTRL at the end of the precharge minus its final value, in mV
proc vstart_post::precharge_err_mv {v_pre v_end} {
    expr {($v_pre - $v_end) * 1e3}
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    set dir [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "."}]
    if {![info exists env(SIGNOFF_VDD)]} { puts stderr "vstart_post: SIGNOFF_VDD is not set"; exit 2 }
    set half [expr {$env(SIGNOFF_VDD) / 2.0}]
    if {[catch {
        lassign [vstart_post::start [file join $dir vstart_lo.txt] $half] vlo vlo_end flo
        lassign [vstart_post::start [file join $dir vstart_hi.txt] $half] vhi vhi_end fhi
        set err [vstart_post::start_error_mhz $flo $fhi]
    } msg]} {
        puts stderr "vstart_post: $msg"
        exit 1
    }
    puts [format "vstart_v = %.4f" $vlo]
    puts [format "precharge_err_lo_mv = %.3f" [vstart_post::precharge_err_mv $vlo $vlo_end]]
    puts [format "precharge_err_hi_mv = %.3f" [vstart_post::precharge_err_mv $vhi $vhi_end]]
    puts [format "start_error_mhz = %.2f" $err]
    puts [format "start_error_abs_mhz = %.2f" [expr {abs($err)}]]
}
