set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root measure measure.tcl]
source [file join $root measure cp_post.tcl]
source [file join $root measure vco_post.tcl]
source [file join $root measure model_post.tcl]
source [file join $root measure spread.tcl]

# the part of the bench: loop (the loop, starts, LOCK and the reference range: bench "model") or
# ssc (the spread and the deepest pattern: bench "ssc"); each simulates the blocks itself
set part [expr {$argc > 0 ? [lindex $argv 0] : "loop"}]
if {$part ni {loop ssc}} { puts stderr "model: unknown part '$part' (loop or ssc)"; exit 1 }

proc say {msg} { puts stderr "model: $msg" }
proc die {msg} { say $msg; exit 1 }

foreach v {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER SIGNOFF_VDD PDK_ROOT} {
    if {![info exists env($v)]} { die "$v is not set" }
}
set dir $env(SIGNOFF_DIR)
set vdd $env(SIGNOFF_VDD)
set half [expr {$vdd / 2.0}]
set kit_spice [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]
# the model's step (ps): the longest interval between two updates of its state
set hmax_ps 2500

proc slurp {path} {
    set fh [open $path r]
    set s [read $fh]
    close $fh
    return $s
}
proc spit {path text} {
    set fh [open $path w]
    puts -nonewline $fh $text
    close $fh
}

# One ngspice run of a deck in $dir: its title, this corner's header and cells, the kit
# cells it uses, then its body with the project's .include paths made absolute.
proc spice {deck} {
    global dir root env kit_spice
    set lines [split [slurp [file join $root $deck]] "\n"]
    set body {}
    set texts [list [slurp $env(SIGNOFF_NETLIST)]]
    foreach line [lrange $lines 1 end] {
        if {[regexp -nocase {^\s*\.include\s+(\S+)} $line - inc] && [file pathtype $inc] eq "relative"} {
            set inc [file join $root $inc]
            if {![file exists $inc]} { die "$deck: no file $inc" }
            lappend texts [slurp $inc]
            set line ".include $inc"
        }
        append body $line "\n"
    }
    lappend texts $body
    set name [file rootname [file tail $deck]]
    spit [file join $dir $name.kit.spice] [model_post::kit_cells $texts $kit_spice]
    spit [file join $dir $name.sp] "[lindex $lines 0]\n.include $env(SIGNOFF_HEADER)\n.include $env(SIGNOFF_NETLIST)\n.include $name.kit.spice\n$body"
    set t0 [clock seconds]
    if {[catch {exec ngspice -b $name.sp >& [file join $dir $name.log]} err]} {
        die "$deck: ngspice failed ($err); see $name.log"
    }
    set log [slurp [file join $dir $name.log]]
    foreach l [split $log "\n"] {
        if {[regexp -nocase {^\s*error|fatal|singular matrix|timestep too small} $l]} {
            die "$deck: ngspice reports '$l' in $name.log"
        }
    }
    say "$deck ran in [expr {[clock seconds] - $t0}] s"
}

proc vvp {args} {
    global dir
    if {[catch {exec vvp -n model.vvp +params=params.txt {*}$args 2>@1} out]} {
        die "the model ($args) failed: $out"
    }
    if {[regexp -line {^(ERROR|FATAL|VVP).*$} $out l]} { die "the model ($args): $l" }
    return $out
}

cd $dir

# ---------------------------------------------------------------- 1. block simulations
spice model/vco_char.sp
spice model/cp_char.sp
spice model/start_char.sp

# ---------------------------------------------------------------- 2. the parameters
if {[catch {
    set vco [model_post::vco_table [model_post::vco_points $dir $half]]

    set w [meas::read_wave cp_char.txt]
    set t [meas::column $w time]
    set iout [meas::column $w iout]
    set cp [model_post::cp_table $t $iout $vdd]
    lassign [model_post::pulse_table $t [meas::column $w v(up)] [meas::column $w v(dn)] $iout \
                 [meas::column $w iup] [meas::column $w idn] $half] t_rst q
    set lpf [model_post::read_lpf lpf.txt]

    set start [model_post::start_figures [meas::read_wave start_char.txt] $half]
    set d_rel [model_post::d_rel $start $vco]
} err]} { die "block figures: $err" }
spit params.txt [model_post::params_text $env(SIGNOFF_CORNER) $vdd $t_rst $lpf $start $d_rel $vco $cp $q]

set figs {}
proc fig {name value {fmt %.6g}} {
    global figs
    if {![meas::is_number $value]} { die "$name = '$value' is not a number" }
    lappend figs [format "%s = $fmt" $name $value]
}
fig par_t_rst_ps [expr {$t_rst * 1e12}]
fig par_r_p_kohm [expr {[dict get $lpf r_p] / 1e3}]
fig par_c_p_pf [expr {[dict get $lpf c_p] * 1e12}]
fig par_c2_pf [expr {[dict get $lpf c2] * 1e12}]
fig par_v_start_v [dict get $start v_start]
fig par_dv_rel_mv [expr {[dict get $start dv_rel] * 1e3}]
fig par_d_rel_ns [expr {$d_rel * 1e9}]
fig par_n_fb1 [dict get $start n_fb1]
fig par_f_start_mhz [expr {[model_post::f_at $vco [dict get $start v_start]] / 1e6}]
fig par_fb1_ns [expr {([dict get $start t_fb1] - [dict get $start t_pdn]) * 1e9}]

# ---------------------------------------------------------------- 3. the model's runs
set src [list [file join $here model_tb.sv] [file join $here citclk_pll.sv] \
             {*}[lmap m {citclk_ctl citclk_seq citclk_ssc} { file join $root rtl $m.sv }]]
if {[catch {exec iverilog -g2012 -o model.vvp {*}$src 2>@1} out]} { die "iverilog: $out" }

if {$part eq "ssc"} {
    source [file join $here ssc.tcl]
    foreach l $figs { puts $l }
    exit 0
}

# the loop gain at the lock point
set r [model_post::figures [vvp +mode=pm]]
foreach k {pm_deg pm_sampled_deg fc_mhz kvco_mhz_per_v icp_ua vlock_v} {
    if {![dict exists $r $k]} { die "the model's pm run printed no $k" }
    fig $k [dict get $r $k]
}

# The lock from EN (mid REF period: 210 ns at 50 MHz, as the pll bench), with REF at fref_khz;
# the lock time by measure/'s procedure on the CLK rises, inside 8 x REF within 1%. Returns the
# lock time, the CLK rises, LOCK's first rise after EN (ns) and LOCK's falls after it.
proc lock_run {h {fref_khz 50000}} {
    set out [vvp +mode=lock +hmax_ps=$h +fref_khz=$fref_khz]
    set clk [model_post::read_edges clk.txt]
    set f8 [expr {8e-3 * $fref_khz}]
    set lk [meas::lock_ns $clk [expr {10.5e-3 / $fref_khz}] [expr {0.99 * $f8}] [expr {1.01 * $f8}] 8]
    if {![regexp -line {^sv_lock_ns = (\S+)$} $out - sv] || ![meas::is_number $sv]} {
        die "the model's lock run printed no sv_lock_ns: $out"
    }
    # the bench's own transcription of the procedure must agree with measure/'s
    if {abs($sv - $lk) > 1e-3} { die "lock time: the model bench's procedure gives $sv ns, measure/'s $lk ns" }
    if {![regexp -line {^lock_flag_ns = (\S+)$} $out - flag] || ![meas::is_number $flag]} {
        die "LOCK did not rise in the lock run at $fref_khz kHz"
    }
    # LOCK's falls after its rise are a figure (row model_lock_held), not an end of the bench, so
    # that a loop that rings (the planted C2 = C_P fault) is still judged by its phase margin
    if {![regexp -line {^lock_flag_falls = (\d+)$} $out - falls]} {
        die "the lock run at $fref_khz kHz printed no lock_flag_falls"
    }
    if {$falls} { say "LOCK fell $falls times after rising in the lock run at $fref_khz kHz" }
    return [list $lk $clk $flag $falls]
}
lassign [lock_run [expr {$hmax_ps / 2}]] lk_half
lassign [lock_run $hmax_ps] lk clk flag falls
set lock_falls $falls
fig lock_ns $lk
fig step_check_pct [expr {100.0 * abs($lk - $lk_half) / $lk_half}]
# LOCK: EN's rise to LOCK's rise, and its delay after the lock time
fig lock_flag_ns $flag
fig lock_flag_delay_ns [expr {$flag - $lk}]
if {[catch {
    set ref [model_post::read_edges ref.txt]
    set fb [model_post::read_edges fb.txt]
    fig fout_mhz [meas::freq_mhz $clk 9.5e-6 10e-6]
    fig phase_offset_ps [meas::phase_offset_ps $ref $fb 20]
    # the first FB rise after the release: PDN falls at the second REF rise after EN (240 ns)
    set f1 {}
    foreach x $fb { if {$x > 240e-9} { set f1 $x; break } }
    if {$f1 eq {}} { error "no FB rise after the release" }
    fig fb_first_ns [expr {($f1 - 240e-9) * 1e9}]
} err]} { die "lock run: $err" }
file copy -force clk.txt clk_lock.txt

# every start state: FB edges only, and a 20 ns step (the sweep judges lock or no lock; at tt,
# on CI's parameters of d7d8cd9, its slowest start's lock time moved by 0.003 ns from the 2.5 ns
# step's, and the sweep ran in 45 s against 96 s)
set t0 [clock seconds]
set out [vvp +mode=starts +fb_only +hmax_ps=20000]
set r [model_post::figures $out]
# with the lock detector cleared at each start: LOCK rises judged against the 8-period mean
set keys {starts unlocked_starts worst_start_lock_ns false_lock_starts starts_without_lock_flag}
foreach k $keys {
    if {![dict exists $r $k]} { die "the starts run printed no $k" }
}
if {[dict get $r starts] < 500} { die "[dict get $r starts] start states; need at least 500" }
foreach k $keys { fig $k [dict get $r $k] }
foreach l [split $out "\n"] { if {[string match "# unlocked*" $l] || [string match "# false*" $l]} { say $l } }
say "starts ran in [expr {[clock seconds] - $t0}] s"

# the reference spur, and REF lost for 5 us
set r [model_post::figures [vvp +mode=spur +hmax_ps=$hmax_ps]]
foreach k {spur_dbc spur_vctrl_uv} {
    if {![dict exists $r $k]} { die "the spur run printed no $k" }
    fig $k [dict get $r $k]
}
set out [vvp +mode=refloss +hmax_ps=$hmax_ps]
if {[regexp -line {^refloss_lock_ns = unlocked} $out]} { die "no lock after REF's return" }
if {[regexp -line {^refloss_lock_at_stop = 0} $out]} { die "LOCK was low when REF stopped" }
if {[regexp -line {^refloss_lock_flag_ns = none} $out]} { die "LOCK did not rise again after REF's return" }
set r [model_post::figures $out]
foreach k {refloss_fmin_mhz refloss_lock_ns refloss_fout_mhz refloss_lock_fall_fb refloss_lock_fall_ns refloss_lock_flag_ns} {
    if {![dict exists $r $k]} { die "the refloss run printed no $k" }
    fig $k [dict get $r $k]
}

# The reference range, 8 x REF over 300 to 500 MHz: lock within 1% of 8 x REF from EN at
# REF 37.5 to 62.5 MHz in 2.5 MHz steps; the rows judge the two ends
# (range_lock.txt: the table that doc/plots.py draws)
set range "fref_mhz lock_ns lock_flag_ns\n"
foreach khz {37500 40000 42500 45000 47500 50000 52500 55000 57500 60000 62500} {
    lassign [lock_run $hmax_ps $khz] lk_r - flag_r falls_r
    incr lock_falls $falls_r
    fig range_lock_ns_$khz $lk_r
    fig range_lock_flag_ns_$khz $flag_r
    append range [format "%.4f %.4f %.4f\n" [expr {$khz / 1e3}] $lk_r $flag_r]
}
spit range_lock.txt $range
# LOCK's falls after its first rise in the lock run and the eleven reference-range runs
fig lock_held_falls $lock_falls

foreach l $figs { puts $l }
exit 0
