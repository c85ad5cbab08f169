# The spread on the model (sourced by model/run.tcl with the part "ssc", after the block
# simulations and params.txt): three whole profiles with SSC_EN's two edges (+mode=ssc), and the
# deepest pattern with the ctl built with FULL_DEPTH (+mode=deep). Figures by measure/spread.tcl.

proc run_image {image args} {
    if {[catch {exec vvp -n $image +params=params.txt {*}$args 2>@1} out]} {
        die "the model ($image $args) failed: $out"
    }
    if {[regexp -line {^(ERROR|FATAL|VVP).*$} $out l]} { die "the model ($image $args): $l" }
    return $out
}
proc need {r keys what} {
    foreach k $keys {
        if {![dict exists $r $k]} { die "the $what run printed no $k" }
    }
}

# the product's build, and the deepest pattern's own (FULL_DEPTH set by the bench alone)
if {[catch {exec iverilog -g2012 -DFULL_DEPTH -o model_deep.vvp {*}$src 2>@1} out]} { die "iverilog (FULL_DEPTH): $out" }

set f_nom 400e6             ;# 8 x REF at 50 MHz
set tref 20e-9
set rbw 120e3               ;# the resolution bandwidth of the peak-reduction row

# ---------------------------------------------------------------- three whole profiles
set out [run_image model.vvp +mode=ssc +hmax_ps=$hmax_ps]
if {[regexp -line {^ssc_lock = none} $out]} { die "the ssc run: LOCK did not rise within 20 us" }
set r [model_post::figures $out]
need $r {ssc_t_unspread_ns ssc_t_on_ns ssc_t_off_ns ssc_t_end_ns ssc_adv ssc_lock_falls ssc_lock_at_end} ssc
foreach k {t_unspread_ns t_on_ns t_off_ns t_end_ns} { set $k [expr {[dict get $r ssc_$k] * 1e-9}] }
if {[catch {
    set clk [model_post::read_edges clk_ssc.txt]
    # The profile starts at the REF rise after SSC_EN's two synchronising flops have seen it:
    # the third REF rise after SSC_EN's rise, half a REF period after a REF rise. Three whole
    # profiles from there: 4800 REF periods.
    set p0 [expr {$t_on_ns + 2.5 * $tref}]
    set p1 [expr {$p0 + 4800 * $tref}]
    # depth: the lowest 1 us mean over the three profiles, % below 8 x REF
    fig depth_pct [spread::lowest_mean_pct $clk $f_nom 1e-6 $p0 $p1]
    # ceiling: the largest 8-period mean from SSC_EN's rise to the record's end (spreading, the
    # run-down, and SSC_EN's two edges), % above 8 x REF
    fig ceiling_pct [spread::ceiling_pct $clk $f_nom 8 $t_on_ns $t_end_ns]
    fig mean_spread_mhz [expr {[spread::mean_freq $clk $p0 $p1] / 1e6}]
    # the peak at 120 kHz: the 24 us unspread record (the carrier) against the three profiles
    lassign [spread::peak_db $clk $f_nom $t_unspread_ns [expr {$t_unspread_ns + 24e-6}] $rbw -3e6 1e6] pk_u f_u grid_u
    lassign [spread::peak_db $clk $f_nom $p0 $p1 $rbw -3e6 1e6] pk_s f_s grid_s
    fig carrier_db $pk_u
    fig spread_peak_db $pk_s
    fig spread_peak_offset_mhz [expr {$f_s / 1e6}]
    fig peak_reduction_db [expr {$pk_u - $pk_s}]
    # after the run-down: the last 2 us
    fig fout_after_mhz [expr {[spread::mean_freq $clk [expr {$t_end_ns - 2e-6}] [lindex $clk end]] / 1e6}]
    set tab "offset_mhz unspread_db spread_db\n"
    foreach a $grid_u b $grid_s {
        append tab [format "%.4f %.4f %.4f\n" [expr {[lindex $a 0] / 1e6}] [lindex $a 1] [lindex $b 1]]
    }
    spit ssc_spectrum.txt $tab
} err]} { die "ssc run: $err" }
fig adv_count [dict get $r ssc_adv]
fig lock_falls [dict get $r ssc_lock_falls]
fig lock_at_end [dict get $r ssc_lock_at_end]

# ---------------------------------------------------------------- the deepest pattern
set out [run_image model_deep.vvp +mode=deep +hmax_ps=$hmax_ps]
if {[regexp -line {^deep_lock_flag_ns = none} $out]} { die "the deep run: LOCK did not rise" }
set r [model_post::figures $out]
need $r {deep_lock_falls deep_lock_flag_ns} deep
if {[catch {
    # deep.txt: "time vctrl" at each REF rise, "adv time" at each ADV rise
    set ref {}; set vref {}; set adv {}
    foreach line [split [slurp deep.txt] "\n"] {
        set line [string trim $line]
        if {$line eq {} || [string index $line 0] eq "#"} { continue }
        if {[lindex $line 0] eq "adv"} { lappend adv [lindex $line 1] } else {
            if {[llength $line] != 2} { error "deep.txt: '$line'" }
            lappend ref [lindex $line 0]; lappend vref [lindex $line 1]
        }
    }
    # whole patterns from 4 us on (LOCK rises near 1.3 us at tt, and the loop follows the 0.5%
    # step within about 2 us)
    lassign [spread::deep_figures $ref $vref $adv [model_post::read_edges clk_deep.txt] 4e-6] mean ceil vstep n
    fig deep_mean_mhz [expr {$mean / 1e6}]
    fig deep_ceiling_pct [expr {100.0 * ($ceil / $f_nom - 1.0)}]
    fig deep_vstep_mv [expr {$vstep * 1e3}]
    fig deep_patterns $n
} err]} { die "deep run: $err" }
fig deep_lock_falls [dict get $r deep_lock_falls]
