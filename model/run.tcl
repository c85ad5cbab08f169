# citclk model bench (signoff command bench "model"): block simulations at this corner, then
# the real-number model in Icarus. Run by signoff from the project's root:
#   tclsh model/run.tcl
# with SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_CORNER and SIGNOFF_VDD set.
#
# 1. ngspice, each deck with this corner's header and cells (the extracted VCO core, the other
#    blocks' schematics) and the kit's standard cells that it uses, one run at a time:
#      model/vco_char.sp  the VCO core's curve from 0 V to VDD, finely from 300 to 520 MHz
#      model/cp_char.sp   t_rst, the charge per coincident pulse, the settled I_UP and I_DN
#                         from rail to rail, and the loop filter's R_P, C_P, C2 by .ac
#      model/start_char.sp the precharge voltage and the first FB rise after the release
# 2. params.txt from those (measure/model_post.tcl), and the model's runs (model/model_tb.sv):
#      pm, lock (at the step h and at h / 2), starts, spur, refloss.
# 3. Prints, each as "name = number": pm_deg, pm_sampled_deg, fc_mhz, lock_ns (measure/'s lock
#    procedure on the model's CLK rises, EN rising at 210 ns as on the pll bench, a 10 us
#    record), step_check_pct (the lock time's change when the step is halved), unlocked_starts
#    and starts, spur_dbc, refloss_lock_ns and refloss_fout_mhz, fout_mhz (the model's CLK over
#    the record's last 0.5 us) and phase_offset_ps (REF to FB), fb_first_ns, and the block
#    figures the model took (par_*).
# Exits non-zero when a simulation fails or a figure cannot be measured. Nothing is cached:
# every figure comes from this run's own simulations.

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root measure measure.tcl]
source [file join $root measure cp_post.tcl]
source [file join $root measure vco_post.tcl]
source [file join $root measure model_post.tcl]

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
set src [list [file join $here model_tb.sv] [file join $here citclk_pll.sv] [file join $root rtl citclk_ctl.sv]]
if {[catch {exec iverilog -g2012 -o model.vvp {*}$src 2>@1} out]} { die "iverilog: $out" }

# the loop gain at the lock point
set r [model_post::figures [vvp +mode=pm]]
foreach k {pm_deg pm_sampled_deg fc_mhz kvco_mhz_per_v icp_ua vlock_v} {
    if {![dict exists $r $k]} { die "the model's pm run printed no $k" }
    fig $k [dict get $r $k]
}

# the lock from EN, at the step and at half of it; the lock time from measure/'s procedure
proc lock_run {h} {
    global half
    set out [vvp +mode=lock +hmax_ps=$h]
    set clk [model_post::read_edges clk.txt]
    set lk [meas::lock_ns $clk 210e-9 396 404 8]
    if {![regexp -line {^sv_lock_ns = (\S+)$} $out - sv] || ![meas::is_number $sv]} {
        die "the model's lock run printed no sv_lock_ns: $out"
    }
    # the bench's own transcription of the procedure must agree with measure/'s
    if {abs($sv - $lk) > 1e-3} { die "lock time: the model bench's procedure gives $sv ns, measure/'s $lk ns" }
    return [list $lk $clk]
}
lassign [lock_run [expr {$hmax_ps / 2}]] lk_half
lassign [lock_run $hmax_ps] lk clk
fig lock_ns $lk
fig step_check_pct [expr {100.0 * abs($lk - $lk_half) / $lk_half}]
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
foreach k {starts unlocked_starts worst_start_lock_ns} {
    if {![dict exists $r $k]} { die "the starts run printed no $k" }
}
if {[dict get $r starts] < 500} { die "[dict get $r starts] start states; need at least 500" }
foreach k {starts unlocked_starts worst_start_lock_ns} { fig $k [dict get $r $k] }
foreach l [split $out "\n"] { if {[string match "# unlocked*" $l]} { say $l } }
say "starts ran in [expr {[clock seconds] - $t0}] s"

# the reference spur, and REF lost for 5 us
set r [model_post::figures [vvp +mode=spur +hmax_ps=$hmax_ps]]
foreach k {spur_dbc spur_vctrl_uv} {
    if {![dict exists $r $k]} { die "the spur run printed no $k" }
    fig $k [dict get $r $k]
}
set out [vvp +mode=refloss +hmax_ps=$hmax_ps]
if {[regexp -line {^refloss_lock_ns = unlocked} $out]} { die "no lock after REF's return" }
set r [model_post::figures $out]
foreach k {refloss_fmin_mhz refloss_lock_ns refloss_fout_mhz} {
    if {![dict exists $r $k]} { die "the refloss run printed no $k" }
    fig $k [dict get $r $k]
}

foreach l $figs { puts $l }
exit 0
