# tcltest cases for the model bench's procedures (measure/model_post.tcl): known answers tight
# enough to catch a factor of 2, a swapped sign or a wrong order, and a missing or garbled
# input must fail. Synthetic inputs are written under a temporary folder; the kit's cell
# netlist is read from $PDK_ROOT.
package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root measure measure.tcl]
source [file join $root measure cp_post.tcl]
source [file join $root measure model_post.tcl]

set tmp [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] citclk_model_[pid]]
file delete -force $tmp
file mkdir $tmp
proc close_to {a b tol} { expr {abs($a - $b) <= $tol} }
proc write {name text} {
    set p [file join $::tmp $name]
    set fh [open $p w]
    puts -nonewline $fh $text
    close $fh
    return $p
}

# A square wave of frequency f (Hz) from t0 to t1 with samples every dt: {times values}.
proc square {f t0 t1 dt vdd} {
    set ts {}
    set vs {}
    for {set t $t0} {$t <= $t1 + 1e-15} {set t [expr {$t + $dt}]} {
        set ph [expr {fmod(($t - $t0) * $f, 1.0)}]
        lappend ts $t
        lappend vs [expr {$ph < 0.5 ? $vdd : 0.0}]
    }
    return [list $ts $vs]
}

# ---------------------------------------------------------------- kit_cells
set kit [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]
test kit-1 {the kit cells a deck uses, each once, none that a text defines} -body {
    set t [model_post::kit_cells [list "x1 a b sky130_fd_sc_hd__buf_2\nx2 c sky130_fd_sc_hd__BUF_2\n" \
        ".subckt sky130_fd_sc_hd__inv_2 A VGND VNB VPB VPWR Y\n.ends\nx3 a sky130_fd_sc_hd__inv_2\n"] $kit]
    list [regexp -all -line {^\.subckt} $t] [regexp -line {^\.subckt sky130_fd_sc_hd__buf_2 } $t] \
        [regexp {inv_2} $t] [regexp -all -line {^\.ends} $t]
} -result {1 1 0 1}
test kit-2 {a cell the kit lacks fails} -body {
    model_post::kit_cells [list "x1 a sky130_fd_sc_hd__nosuchcell_9"] $kit
} -returnCodes error -match glob -result {*has no sky130_fd_sc_hd__nosuchcell_9*}
test kit-3 {a missing kit netlist fails} -body {
    model_post::kit_cells [list "x1 a sky130_fd_sc_hd__buf_2"] /nonexistent/kit.spice
} -returnCodes error -match glob -result {no kit cell netlist*}

# ---------------------------------------------------------------- vco_table
test vco-1 {points in MHz become a table in Hz} -body {
    model_post::vco_table {{0.0 67.5} {0.15 68.0} {0.3 75.0} {0.4 126.7} {0.5 240.0} {1.8 1301.5}}
} -result {0.0 67500000.0 0.15 68000000.0 0.3 75000000.0 0.4 126700000.0 0.5 240000000.0 1.8 1301500000.0}
test vco-2 {f that does not rise with VCTRL fails} -body {
    model_post::vco_table {{0.0 67.5} {0.15 68.0} {0.3 66.0} {0.4 126.7} {0.5 240.0}}
} -returnCodes error -match glob -result {*does not rise*}
test vco-3 {VCTRL out of order, too few points, or a garbled value fail} -body {
    list [catch {model_post::vco_table {{0.0 67.5} {0.3 68.0} {0.15 69.0} {0.4 126.7} {0.5 240.0}}}] \
        [catch {model_post::vco_table {{0.0 67.5} {0.3 68.0}}}] \
        [catch {model_post::vco_table {{0.0 67.5} {0.15 x} {0.3 69.0} {0.4 126.7} {0.5 240.0}}}]
} -result {1 1 1}
test vco-4 {f_at: linear between points, flat outside} -body {
    set t {0.0 100e6 1.0 300e6 2.0 400e6}
    list [model_post::f_at $t -1] [model_post::f_at $t 0.5] [model_post::f_at $t 1.5] [model_post::f_at $t 3]
} -result {100e6 200000000.0 350000000.0 400e6}

# ---------------------------------------------------------------- cp_table
# A held-current record on model/cp_char.sp's schedule: UP's current rises with OUT, DN's falls.
proc cp_record {vdd} {
    set t {}
    set i {}
    foreach {v e} $model_post::dc_steps {
        if {$v < 0} { set v [expr {$vdd + $v}] }
        foreach {side sign dt} [list up 1 0 dn -1 $model_post::dn_later] {
            set a [expr {($e + $dt - 3.0) * 1e-9}]
            set b [expr {($e + $dt - 0.1) * 1e-9}]
            set cur [expr {$side eq "up" ? 9e-6 + 1e-7 * $v : 8e-6 - 1e-7 * $v}]
            lappend t $a $b
            lappend i [expr {$sign * $cur}] [expr {$sign * $cur}]
        }
    }
    # in time order
    set rows {}
    foreach x $t y $i { lappend rows [list $x $y] }
    set rows [lsort -real -index 0 $rows]
    set t {}; set i {}
    foreach r $rows { lappend t [lindex $r 0]; lappend i [lindex $r 1] }
    return [list $t $i]
}
test cp-1 {the settled currents by OUT, with the rails' own points} -body {
    lassign [cp_record 1.8] t i
    set c [model_post::cp_table $t $i 1.8]
    list [llength $c] [lindex $c 0] [close_to [lindex $c 1] 9.005e-6 1e-12] [lindex $c 2] [format %.4f [lindex $c 3]] [close_to [lindex $c 4] 9.005e-6 1e-12] \
        [close_to [lindex $c 5] 7.995e-6 1e-12] [lindex $c end-2] [lindex $c end-1] [close_to [lindex $c end] 7.8250e-6 1e-12]
} -result {45 0.0 1 0.0 0.0500 1 1 1.8 0.0 1}
test cp-2 {no current out of OUT with DN held fails} -body {
    lassign [cp_record 1.8] t i
    set j {}
    foreach x $i { lappend j [expr {abs($x)}] }
    model_post::cp_table $t $j 1.8
} -returnCodes error -match glob -result {*no current out of OUT*}

# ---------------------------------------------------------------- read_lpf
test lpf-1 {R_P, C_P and C2 read, each positive} -body {
    set p [write lpf.txt "r_p 7412.3\nc_p 3.6e-11\nc2 3.6e-12\n"]
    model_post::read_lpf $p
} -result {r_p 7412.3 c_p 3.6e-11 c2 3.6e-12}
test lpf-2 {a missing, negative or garbled value fails} -body {
    set a [write lpf2.txt "r_p 7412.3\nc_p 3.6e-11\n"]
    set b [write lpf3.txt "r_p 7412.3\nc_p -3.6e-11\nc2 3.6e-12\n"]
    set c [write lpf4.txt "r_p 7412.3\nc_p nan\nc2 3.6e-12\n"]
    list [catch {model_post::read_lpf $a}] [catch {model_post::read_lpf $b}] [catch {model_post::read_lpf $c}] \
        [catch {model_post::read_lpf /nonexistent}]
} -result {1 1 1 1}

# ---------------------------------------------------------------- start_figures and d_rel
# EN rises at 50 ns; REF rises every 20 ns (VDD/2 at 79.95 ns, between samples); PDN falls at 80.3 ns; CLK at 500 MHz from 85 ns;
# FB rises on CLK's 8th rise after PDN's fall; VCTRL 0.68 V, 0.67 V after the release.
proc start_wave {} {
    set w [dict create time {} v(ref) {} v(en) {} v(pdn) {} v(clk) {} v(fb) {} v(vctrl) {}]
    for {set k 0} {$k <= 1500} {incr k} {
        set t [expr {$k * 0.1e-9}]
        set tn [expr {$t * 1e9}]
        dict lappend w time $t
        dict lappend w v(ref) [expr {fmod($tn, 20.0) < 10.0 && $tn >= 0.05 ? 1.8 : 0.0}]
        dict lappend w v(en) [expr {$tn > 50.0 ? 1.8 : 0.0}]
        dict lappend w v(pdn) [expr {$tn > 80.3 ? 0.0 : 1.8}]
        set clk [expr {$tn > 85.0 && fmod($tn - 85.0, 2.0) < 1.0 ? 1.8 : 0.0}]
        dict lappend w v(clk) $clk
        # CLK's rises at 85.0x, 87.0x, ...: the 8th is near 99 ns
        dict lappend w v(fb) [expr {$tn > 99.05 ? 1.8 : 0.0}]
        dict lappend w v(vctrl) [expr {$tn > 80.3 ? 0.67 : 0.68}]
    }
    return $w
}
test start-1 {the precharge, the releasing REF rise, the first FB rise and the CLK rises before it} -body {
    set s [model_post::start_figures [start_wave] 0.9]
    list [format %.3f [dict get $s v_start]] [format %.2f [expr {[dict get $s t_ref] * 1e9}]] \
        [format %.2f [expr {[dict get $s t_fb1] * 1e9}]] [dict get $s n_fb1] [format %.4f [dict get $s dv_rel]]
} -result {0.680 79.95 99.05 8 -0.0100}
test start-2 {d_rel: the first FB rise less the REF rise, less n_fb1 periods at f after the release} -body {
    set s [dict create v_start 0.68 dv_rel -0.01 t_ref 80e-9 t_fb1 99e-9 n_fb1 8]
    # f(0.67 V) = 500 MHz: 8 periods are 16 ns, so d_rel = 19 - 16 = 3 ns
    format %.3f [expr {[model_post::d_rel $s {0.0 300e6 0.67 500e6 1.8 900e6}] * 1e9}]
} -result {3.000}
test start-3 {a first FB rise sooner than n_fb1 periods fails} -body {
    set s [dict create v_start 0.68 dv_rel -0.01 t_ref 80e-9 t_fb1 90e-9 n_fb1 8]
    model_post::d_rel $s {0.0 300e6 0.67 500e6 1.8 900e6}
} -returnCodes error -match glob -result {*before n_fb1 periods*}
test start-4 {PDN that never falls fails} -body {
    set w [start_wave]
    dict set w v(pdn) [lrepeat [llength [dict get $w time]] 1.8]
    model_post::start_figures $w 0.9
} -returnCodes error -match glob -result {*PDN never falls*}

# ---------------------------------------------------------------- params_text, figures, read_edges
test params-1 {the parameter file in the model's order} -body {
    set t [model_post::params_text tt 1.8 2.27e-10 {r_p 7412 c_p 3.6e-11 c2 3.6e-12} \
        {v_start 0.684 dv_rel -0.0107 n_fb1 8} 1.1e-8 {0.0 6.7e7 1.8 1.3e9} {0.0 9e-6 0.0 1.8 0.0 9e-6} {0.45 2.2e-16}]
    set keys {}
    foreach l [split $t "\n"] { if {[regexp {^([a-z_0-9]+) } $l - k]} { lappend keys $k } }
    list $keys [regexp -line {^vco 2$} $t] [regexp -line {^cp 2$} $t] [regexp -line {^q 1$} $t] [string match "#*" $t]
} -result {{vdd t_rst r_p c_p c2 v_start dv_rel d_rel n_fb1 vco cp q} 1 1 1 1}
test figures-1 {name = number lines read; others ignored} -body {
    model_post::figures "pm_deg = 56.0\n# comment\nlock_ns = 736.6\n\$finish called\n"
} -result {pm_deg 56.0 lock_ns 736.6}
test figures-2 {a figure twice, or not a number, fails} -body {
    list [catch {model_post::figures "a = 1\na = 2\n"}] [catch {model_post::figures "a = x1\n"}]
} -result {1 1}
test edges-1 {edge times read, comments skipped, garbage fails} -body {
    set a [write e1.txt "# REF returns\n1.0e-9\n2.5e-9\n"]
    set b [write e2.txt "1.0e-9\nx\n"]
    list [model_post::read_edges $a] [catch {model_post::read_edges $b}] [catch {model_post::read_edges /nonexistent}]
} -result {{1.0e-9 2.5e-9} 1 1}

file delete -force $tmp
cleanupTests
