# vstart bench figures from vstart_lo.txt (VCTRL starting at 0) and
# vstart_hi.txt (starting at VDD): VCTRL at the end of the 5 us precharge,
# and the ring's frequency at that voltage against the 400 MHz target.
#   vstart_v            VCTRL at 5 us, start from 0
#   precharge_err_lo_mv VCTRL(5 us) from 0 minus its final value (5.3 us), mV
#   precharge_err_hi_mv the same from VDD
#   start_error_mhz     the start frequency minus 400 MHz, the worse of the two starts
#   start_error_abs_mhz its magnitude
source [file join [file dirname [info script]] measure.tcl]

set dir [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "."}]
if {![info exists env(SIGNOFF_VDD)]} { puts stderr "vstart_post: SIGNOFF_VDD is not set"; exit 2 }
set half [expr {$env(SIGNOFF_VDD) / 2.0}]
set t_pre 5.0e-6
set t_f0 5.1e-6
set t_f1 5.3e-6

proc start {file} {
    upvar half half t_pre t_pre t_f0 t_f0 t_f1 t_f1
    set w [meas::read_wave $file]
    set t [meas::column $w time]
    set v [meas::column $w v(vctrl)]
    set v_pre [meas::value_at $t $v $t_pre]
    set v_end [meas::value_at $t $v [lindex $t end]]
    set clk [meas::crossings $t [meas::column $w v(clk)] $half rise]
    set f [meas::freq_mhz $clk $t_f0 $t_f1]
    return [list $v_pre $v_end $f]
}
if {[catch {
    lassign [start [file join $dir vstart_lo.txt]] vlo vlo_end flo
    lassign [start [file join $dir vstart_hi.txt]] vhi vhi_end fhi
} msg]} {
    puts stderr "vstart_post: $msg"
    exit 1
}
set err [meas::worst_abs [list [expr {$flo - 400.0}] [expr {$fhi - 400.0}]]]
puts [format "vstart_v = %.4f" $vlo]
puts [format "precharge_err_lo_mv = %.3f" [expr {($vlo - $vlo_end) * 1e3}]]
puts [format "precharge_err_hi_mv = %.3f" [expr {($vhi - $vhi_end) * 1e3}]]
puts [format "start_error_mhz = %.2f" $err]
puts [format "start_error_abs_mhz = %.2f" [expr {abs($err)}]]
