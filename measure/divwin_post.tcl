if {![namespace exists ::meas]} { source [file join [file dirname [info script]] measure.tcl] }
if {![namespace exists ::div_post]} { source [file join [file dirname [info script]] div_post.tcl] }

namespace eval divwin_post {}

# The mean current that a supply source delivers (ngspice's i() of a source is negative when it
# delivers), in uA, over [t0, t1].
proc divwin_post::supply_ua {t i t0 t1} {
    return [expr {-1e6 * [meas::mean $t $i $t0 $t1]}]
}

# Run as a script (tclsh measure/divwin_post.tcl, the divwin bench's post script). A missing or
# garbled file or column, no release, CK not rail to rail or not 400 MHz, or fewer than three FB
# rises after the release stop it with an error (exit 1) before it prints a figure.
if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    namespace eval divwin_post {
        set vdd  $::env(SIGNOFF_VDD)
        set half [expr {$vdd / 2.0}]                ;# every crossing's level
        # written by benches/divwin.sp in $SIGNOFF_DIR
        set w    [meas::read_wave [file join $::env(SIGNOFF_DIR) divwin.txt]]
        set t    [meas::column $w time]
        foreach {key col} {ck v(ck) rstn v(rstn) fb v(fb) win v(win)} {
            set r($key) [meas::crossings $t [meas::column $w $col] $half rise]
        }
        set winfall [meas::crossings $t [meas::column $w v(win)] $half fall]
        set iwin [meas::column $w i(vwin)]
        if {[llength $r(rstn)] < 1} { error "RSTN never rises" }
        set trel [lindex $r(rstn) 0]
        set ck   [div_post::after_t $r(ck) $trel]
        if {[llength $ck] < 16} { error "fewer than 16 CK rises after the release" }
        set f_mhz [meas::freq_mhz $ck $trel [lindex $t end]]
        div_post::check_swing $t [meas::column $w v(ck)] $trel $vdd
        div_post::check_win_clock $f_mhz
        set fb [div_post::after_t $r(fb) $trel]
        if {[llength $fb] < 3} { error "FB has [llength $fb] rises after the release; need three" }
        set i_ua [supply_ua $t $iwin [lindex $fb 0] [lindex $fb end]]
        set win [div_post::win_check $ck $fb $r(win) $winfall $trel 0.75 1.25]
        foreach line [dict get $win why] { puts stderr $line }

        # CK's frequency after RSTN's release, which must be 400 MHz within 1%
        puts [format "f_ck_mhz = %.1f" $f_mhz]
        # no FB rise marked: the window's means cannot be formed
        if {![llength [dict get $win lead]]} {
            puts "win_ok = 0"
            puts stderr "WIN marks no FB rise; its window cannot be measured"
            exit 1
        }
        # WIN's rise before FB's rise, its fall after it, and its width, in CK periods (the mean
        # CK period), means over the FB rises after the release
        puts [format "win_lead_ck = %.3f" [div_post::avg [dict get $win lead]]]
        puts [format "win_lag_ck = %.3f" [div_post::avg [dict get $win lag]]]
        puts [format "win_width_ck = %.3f" [div_post::avg [dict get $win width]]]
        # 1 when every FB rise lies inside one WIN pulse that rises 0.75 to 1.25 CK periods before
        # it and falls 0.75 to 1.25 after it, and WIN makes no other pulse, else 0 (as the div
        # bench's run 3)
        puts "win_ok = [dict get $win ok]"
        # divwin's mean supply current (from vwin) from the first to the last FB rise after the
        # release: whole FB periods
        puts [format "i_win_ua = %.2f" $i_ua]
    }
}
