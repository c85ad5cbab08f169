# model bench procedures: the block figures that the model takes, from the model bench's own
# ngspice runs (model/*.sp), and the parameter file that model/citclk_pll.sv reads.
# model/run.tcl calls them; tests/model.test tests them.
# Each procedure raises an error on a missing, garbled or unmeasurable input; none returns a
# default.

if {![namespace exists ::meas]} { source [file join [file dirname [info script]] measure.tcl] }
if {![namespace exists ::cp_post]} { source [file join [file dirname [info script]] cp_post.tcl] }
if {![namespace exists ::vco_post]} { source [file join [file dirname [info script]] vco_post.tcl] }

namespace eval model_post {
    variable ns 1e-9
    # model/cp_char.sp: the settled currents' OUT voltages (VDD-relative ones as offsets from
    # VDD, negative) and the ends (ns) of their steps with UP held; DN's come dn_later later
    variable dc_steps {0.05 142 0.15 148 0.3 154 0.45 160 0.6 166 0.75 172 0.9 178 1.05 184
                       1.2 190 1.35 196 -0.2 202 -0.1 208 -0.05 214}
    variable dn_later 108
    # coincident pulses: OUT voltage and the REF edges (ns) measured, as on the cp bench
    variable groups {0.45 {20 30} 0.8 {60 70} 1.05 {100 110}}
    # model/start_char.sp: EN is low until 10 ns; v_start is read at 9 ns
    variable t_pre 9e-9
}

# Subcircuits of the kit's standard-cell netlist that a deck instantiates (names
# sky130_fd_sc_hd__*) and that none of the texts in have defines: returns their text.
proc model_post::kit_cells {texts kit_spice} {
    set used {}
    set defined {}
    foreach text $texts {
        foreach {- name} [regexp -all -inline -nocase {\m(sky130_fd_sc_hd__\w+)\M} $text] {
            set name [string tolower $name]
            if {$name ni $used} { lappend used $name }
        }
        foreach {- name} [regexp -all -inline -nocase -line {^\s*\.subckt\s+(sky130_fd_sc_hd__\w+)} $text] {
            lappend defined [string tolower $name]
        }
    }
    if {![file exists $kit_spice]} { error "no kit cell netlist $kit_spice" }
    # the kit's subcircuits by name, each from its .subckt line to its .ends line
    set fh [open $kit_spice r]
    set cells [dict create]
    set cur {}
    foreach line [split [read $fh] "\n"] {
        if {$cur eq {} && [regexp -nocase {^\s*\.subckt\s+(\S+)} $line - n]} {
            set cur [string tolower $n]
            set body {}
        }
        if {$cur ne {}} {
            append body $line "\n"
            if {[regexp -nocase {^\s*\.ends} $line]} { dict set cells $cur $body; set cur {} }
        }
    }
    close $fh
    set out {}
    foreach name [lsort $used] {
        if {$name in $defined} { continue }
        if {![dict exists $cells $name]} { error "the kit's cell netlist has no $name" }
        append out "* $name, from the kit's sky130_fd_sc_hd.spice\n[dict get $cells $name]"
    }
    return $out
}

# The VCO's points from model/vco_char.sp's two runs in dir: {{vctrl MHz} ...} in increasing
# VCTRL, each step's frequency as the vco bench's post script takes it (vco_post::step_freq:
# at least five periods in its window), the coarse points outside the fine span and the fine
# points (vco_post::curve). The 0 V floor level must give a point, and five fine steps.
proc model_post::vco_points {dir half} {
    lassign [vco_post::clk_edges [file join $dir vco_coarse.txt] $half] - - ec
    set coarse {}
    set floor0 {}
    foreach st [vco_post::read_steps [file join $dir steps_coarse.txt] {2 3 5}] {
        set f [vco_post::step_freq $ec $st]
        lappend coarse [list [lindex $st 3] $f]
        if {[lindex $st 4] == 5 && abs([lindex $st 3]) < 1e-9} { set floor0 $f }
    }
    if {$floor0 eq {}} { error "no frequency at VCTRL = 0 V (the floor level holds under five periods)" }
    lassign [vco_post::clk_edges [file join $dir vco.txt] $half] - - ef
    set fine {}
    foreach st [vco_post::read_steps [file join $dir steps.txt] {1 4}] {
        if {[lindex $st 4] == 1} { lappend fine [list [lindex $st 3] [vco_post::step_freq $ef $st]] }
    }
    set n 0
    foreach p $fine { if {[lindex $p 1] ne {}} { incr n } }
    if {$n < 5} { error "$n fine steps with a frequency; need at least 5" }
    return [vco_post::curve $coarse $fine]
}

# The VCO table {vctrl f_hz ...} from points {{vctrl MHz} ...} in increasing VCTRL; f must rise
# with VCTRL.
proc model_post::vco_table {pts} {
    if {[llength $pts] < 5} { error "VCO table of [llength $pts] points" }
    set out {}
    set last {}
    foreach p $pts {
        lassign $p v f
        if {![meas::is_number $v] || ![meas::is_number $f]} { error "VCO point '$p'" }
        if {$last ne {} && !($v > [lindex $last 0])} { error "VCO table: VCTRL does not rise at $v V" }
        if {$last ne {} && !($f > [lindex $last 1])} {
            error "VCO table: f does not rise from [lindex $last 0] V to $v V ([lindex $last 1] to $f MHz)"
        }
        lappend out $v [expr {$f * 1e6}]
        set last $p
    }
    return $out
}

# The cp's settled currents over the rail-to-rail steps: {vctrl i_up i_dn ...} (A), with the
# rails' own points, where a source has no voltage left: I_DN = 0 at 0 V and I_UP = 0 at VDD.
proc model_post::cp_table {t iout vdd} {
    variable dc_steps
    variable dn_later
    set sched {}
    foreach {v e} $dc_steps {
        if {$v < 0} { set v [expr {$vdd + $v}] }
        lappend sched [format %.4f $v] $e
    }
    set dc [cp_post::dc_currents $t $iout $sched $dn_later]
    set rows {}
    dict for {v ud} $dc { lappend rows [list $v {*}$ud] }
    set rows [lsort -real -index 0 $rows]
    set first [lindex $rows 0]
    set out [list 0.0 [lindex $first 1] 0.0]
    foreach r $rows { lappend out {*}$r }
    lappend out $vdd 0.0 [lindex $rows end 2]
    return $out
}

# Coincident pulses: {t_rst_s {vctrl q_net ...}}: t_rst the mean of the groups' widths (s),
# q_net the charge into OUT per coincident pulse (C) at each group's OUT.
proc model_post::pulse_table {t up dn iout iup idn half} {
    variable groups
    set p [cp_post::pulses $t $up $dn $iout $iup $idn $half $groups]
    set tr 0.0
    set q {}
    dict for {v x} $p {
        lassign $x qu qd qn trv
        set tr [expr {$tr + $trv}]
        lappend q $v [expr {$qn * 1e-15}]
    }
    return [list [expr {$tr / [dict size $p] * 1e-12}] $q]
}

# The loop filter from model/cp_char.sp's lpf.txt: a dict r_p c_p c2 (ohm, F), each positive.
proc model_post::read_lpf {path} {
    if {![file exists $path]} { error "no file $path" }
    set fh [open $path r]
    set lines [split [string trim [read $fh]] "\n"]
    close $fh
    set out [dict create]
    foreach line $lines {
        set row [regexp -inline -all {\S+} $line]
        if {[llength $row] != 2} { error "[file tail $path]: '$line'" }
        lassign $row k v
        if {$k ni {r_p c_p c2}} { error "[file tail $path]: unknown '$k'" }
        if {![meas::is_number $v] || !($v > 0)} { error "[file tail $path]: $k = '$v'" }
        dict set out $k $v
    }
    foreach k {r_p c_p c2} { if {![dict exists $out $k]} { error "[file tail $path]: no $k" } }
    return $out
}

# f (Hz) on a VCO table {v f ...} at v, linear between its points, flat outside (as the model).
proc model_post::f_at {table v} {
    set n [expr {[llength $table] / 2}]
    if {$n < 2} { error "VCO table of $n points" }
    if {$v <= [lindex $table 0]} { return [lindex $table 1] }
    foreach {va fa} [lrange $table 0 end-2] {vb fb} [lrange $table 2 end] {
        if {$v <= $vb} { return [expr {$fa + ($v - $va) * ($fb - $fa) / ($vb - $va)}] }
    }
    return [lindex $table end]
}

# The start from model/start_char.sp's wave: a dict of v_start (V at t_pre), t_ref (the REF
# rise before PDN's first fall after EN's rise), t_fb1 (the first FB rise after that fall),
# n_fb1 (the CLK rises from the fall to t_fb1, t_fb1's own included), dv_rel (VCTRL at t_fb1
# less v_start).
proc model_post::start_figures {w half} {
    variable t_pre
    set t [meas::column $w time]
    set vctrl [meas::column $w v(vctrl)]
    set v_start [meas::value_at $t $vctrl $t_pre]
    set ten [lindex [meas::crossings $t [meas::column $w v(en)] $half rise] 0]
    if {$ten eq {}} { error "EN never rises" }
    set tp {}
    foreach x [meas::crossings $t [meas::column $w v(pdn)] $half fall] { if {$x > $ten} { set tp $x; break } }
    if {$tp eq {}} { error "PDN never falls after EN's rise" }
    set tr {}
    foreach x [meas::crossings $t [meas::column $w v(ref)] $half rise] { if {$x < $tp} { set tr $x } }
    if {$tr eq {} || $tr < $ten} { error "no REF rise between EN's rise and PDN's fall" }
    set tf {}
    foreach x [meas::crossings $t [meas::column $w v(fb)] $half rise] { if {$x > $tp} { set tf $x; break } }
    if {$tf eq {}} { error "no FB rise after PDN's fall" }
    set n 0
    foreach x [meas::crossings $t [meas::column $w v(clk)] $half rise] { if {$x > $tp && $x <= $tf} { incr n } }
    if {$n < 1 || $n > 8} { error "$n CLK rises before the first FB rise; a div8 gives 1 to 8" }
    return [dict create v_start $v_start t_ref $tr t_pdn $tp t_fb1 $tf n_fb1 $n \
                dv_rel [expr {[meas::value_at $t $vctrl $tf] - $v_start}]]
}

# The ring's hold after the release (s): the first FB rise less the REF rise, less n_fb1
# periods at the VCO table's frequency after the release step. Must not be negative.
proc model_post::d_rel {start vco} {
    set f [f_at $vco [expr {[dict get $start v_start] + [dict get $start dv_rel]}]]
    set d [expr {[dict get $start t_fb1] - [dict get $start t_ref] - [dict get $start n_fb1] / $f}]
    if {$d < 0} { error "the first FB rise comes [format %.3f [expr {-$d * 1e9}]] ns before n_fb1 periods at f(v_start)" }
    return $d
}

# The parameter file's text (model/citclk_pll.sv reads it in this order).
proc model_post::params_text {corner vdd t_rst lpf start d_rel vco cp q} {
    set s "# citclk model parameters at $corner: generated by model/run.tcl from this run's block simulations\n"
    append s [format "vdd %.6g\nt_rst %.6e\n" $vdd $t_rst]
    foreach k {r_p c_p c2} { append s [format "%s %.6e\n" $k [dict get $lpf $k]] }
    append s [format "v_start %.6f\ndv_rel %.6e\nd_rel %.6e\nn_fb1 %d\n" \
                  [dict get $start v_start] [dict get $start dv_rel] $d_rel [dict get $start n_fb1]]
    append s "vco [expr {[llength $vco] / 2}]\n"
    foreach {v f} $vco { append s [format "%.5f %.6e\n" $v $f] }
    append s "cp [expr {[llength $cp] / 3}]\n"
    foreach {v a b} $cp { append s [format "%.5f %.6e %.6e\n" $v $a $b] }
    append s "q [expr {[llength $q] / 2}]\n"
    foreach {v x} $q { append s [format "%.5f %.6e\n" $v $x] }
    append s "end\n"
    return $s
}

# "name = value" lines of a run's output: a dict; a name given twice, or a value that is not a
# number, is an error.
proc model_post::figures {text} {
    set out [dict create]
    foreach line [split $text "\n"] {
        if {[regexp {^(\w+) = (\S+)$} [string trim $line] - k v]} {
            if {[dict exists $out $k]} { error "figure $k printed twice" }
            if {![meas::is_number $v]} { error "figure $k = '$v' is not a number" }
            dict set out $k $v
        }
    }
    return $out
}

# Edge times (s), one a line; lines starting with # are comments.
proc model_post::read_edges {path} {
    if {![file exists $path]} { error "no file $path" }
    set fh [open $path r]
    set out {}
    foreach line [split [read $fh] "\n"] {
        set line [string trim $line]
        if {$line eq {} || [string index $line 0] eq "#"} { continue }
        if {![meas::is_number $line]} { close $fh; error "[file tail $path]: '$line' is not a time" }
        lappend out $line
    }
    close $fh
    return $out
}
