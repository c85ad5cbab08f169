if {![namespace exists ::meas]} { source [file join [file dirname [info script]] measure.tcl] }
if {![namespace exists ::spread]} { source [file join [file dirname [info script]] spread.tcl] }

namespace eval pll_post {
    variable tref 20e-9        ;# reference period
    variable ibias 10e-6       ;# bias current into IBIAS, counted in idd_ua
    variable window 0.5e-6     ;# the last 0.5 us: locked figures
    variable deep_from 3e-6    ;# -deep: whole patterns from here on (LOCK near 1.3 us at tt, then the 0.5% step)
}

# The first of a list of increasing times that lies after t, or {} when none does.
proc pll_post::first_after {times t} {
    foreach x $times { if {$x > $t} { return $x } }
    return {}
}

# The first feedback edge after the release: PDN's fall (s), REF's and FB's rises (s).
# Returns {fb_first_ns fb_first_lag_ns}: the first FB rise after PDN's fall, from that
# fall and from the first REF rise after it.
proc pll_post::fb_first {tpdn ref fb} {
    if {![meas::is_number $tpdn]} { error "PDN's fall '$tpdn' is not a number" }
    set tfb [first_after $fb $tpdn]
    if {$tfb eq {}} { error "no FB rise after PDN's fall at $tpdn s" }
    set tr [first_after $ref $tpdn]
    if {$tr eq {}} { error "no REF rise after PDN's fall at $tpdn s" }
    return [list [expr {($tfb - $tpdn) * 1e9}] [expr {($tfb - $tr) * 1e9}]]
}

# LOCK against EN (VDD/2 crossings): returns {lock_flag_ns falls}, EN's first rise to LOCK's
# first rise after it, and LOCK's falls after that rise. LOCK high before EN's rise, or never
# rising, fails.
proc pll_post::lock_flag {t en lock half} {
    set ten [lindex [meas::crossings $t $en $half rise] 0]
    if {$ten eq {}} { error "EN never rises" }
    if {[lindex $lock 0] > $half} { error "LOCK is high at the record's start" }
    set rises [meas::crossings $t $lock $half rise]
    if {[llength $rises] && [lindex $rises 0] < $ten} { error "LOCK rises before EN's rise" }
    if {![llength $rises]} { error "LOCK never rises" }
    set falls 0
    foreach x [meas::crossings $t $lock $half fall] { if {$x > [lindex $rises 0]} { incr falls } }
    return [list [expr {([lindex $rises 0] - $ten) * 1e9}] $falls]
}

# PDN's first fall (VDD/2) after EN's first rise.
proc pll_post::pdn_fall {t en pdn half} {
    set ten [lindex [meas::crossings $t $en $half rise] 0]
    if {$ten eq {}} { error "EN never rises" }
    set tp [first_after [meas::crossings $t $pdn $half fall] $ten]
    if {$tp eq {}} { error "PDN never falls after EN's rise" }
    return $tp
}

# The control logic's own current as routed (-ctl): the whole-PLL decks carry citclk_seq as its
# synthesised kit cells and citclk_ssc as its input loads alone (spice/citclk_ssc_load.spice),
# yet the routed block's kit cells, clock trees and buffers draw from citclk's one VDD, so the
# pll bench also runs benches/ctl_idd.sp (the routed block, its kit cells as Magic extracts them,
# locked, SSC_EN low, less the deck's citclk_seq and stand-in) in the run's folder at the run's
# corner, and its post adds the mean current. The corner's header is the deck's own, as signoff
# writes it in run.sp (its lines from the second to the one before ".include cells.spice": the
# kit's models at the corner, the seed, .temp and vdd), so both runs hold the same models,
# temperature and supply; then the kit's cell netlists (the bench's buffers and the stand-in).
proc pll_post::ctl_header {deck pdk} {
    set lines [split $deck "\n"]
    set end [lsearch -exact $lines ".include cells.spice"]
    if {$end < 2} { error "the deck holds no header before '.include cells.spice'" }
    set head [lrange $lines 1 [expr {$end - 1}]]
    foreach {what re} {{.include of the corner's models} {^\.include \S+/combined/corners/[a-z_]+\.spice\s*$}
                       .temp {^\.temp\s+\S+\s*$} {.param vdd} {^\.param vdd=\S+\s*$}} {
        if {[lsearch -regexp $head $re] < 0} { error "the deck's header holds no $what" }
    }
    lappend head ".include $pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    return "[join $head \n]\n"
}

# -ctl-start, from the pll deck's .control before its transient, in the run's folder: writes
# ctl_idd_header.spice from run.sp and starts benches/ctl_idd.sp there beside the deck, in the
# background, holding an exclusive lock on ctl_idd.lock from before this returns until its run
# has ended and left its exit status in ctl_idd.rc. The two runs need nothing of each other; the
# deck waits for this one at its end (-ctl-wait), so both end inside the deck's run.
proc pll_post::ctl_start {dir root} {
    global env
    if {![info exists env(PDK_ROOT)]} { error "PDK_ROOT is not set" }
    set deck [file join $root benches ctl_idd.sp]
    if {![file exists $deck]} { error "no deck $deck" }
    set fh [open [file join $dir run.sp] r]; set text [read $fh]; close $fh
    set fh [open [file join $dir ctl_idd_header.spice] w]
    puts -nonewline $fh [ctl_header $text $env(PDK_ROOT)]
    close $fh
    file delete [file join $dir ctl_idd.rc]
    set here [pwd]
    cd $dir
    # the shell takes the lock before it returns, and its background child inherits it (with the
    # lock's descriptor) until ngspice has ended and the exit status is written
    set rc [catch {exec sh -c {exec 9>ctl_idd.lock && flock -x 9 && { (ngspice -b "$0" >ctl_idd.log 2>&1; echo $? >ctl_idd.rc) & }} \
        $deck </dev/null >/dev/null 2>/dev/null} msg]
    cd $here
    if {$rc} { error "ctl_idd: not started ($msg)" }
}

# The ctl_idd run's log: returns ctl_idd_ua. Over the averaged periods LOCK must stay high
# (above 0.9 VDD) and ADV low (under 0.1 VDD), and the sequencer released: PDN and PRE low
# (under 0.1 VDD), RSTN high (above 0.9 VDD), each the worse of the deck's two copies. An ngspice
# error, or a figure missing, garbled or printed twice, fails.
proc pll_post::ctl_figure {text vdd} {
    foreach line [split $text "\n"] {
        if {[regexp {^\s*(Error|ERROR|Fatal|FATAL)\M|error:|simulation\(s\) aborted|Timestep too small|Unable to open|failed!} $line]} {
            error "ctl_idd: ngspice: [string trim $line]"
        }
    }
    foreach n {lock_min adv_max pdn_max pre_max rstn_min ctl_idd_ua} {
        # the value on its own line: an empty one reads as empty, not as the next line's name
        set found [regexp -all -inline -line "^$n\[ \t\]*=\[ \t\]*(\\S*)" $text]
        if {[llength $found] != 2} { error "ctl_idd: $n printed [expr {[llength $found] / 2}] times, not once" }
        set v [lindex $found 1]
        if {![meas::is_number $v]} { error "ctl_idd: $n '$v' is not a number" }
        set f($n) $v
    }
    if {$f(lock_min) < 0.9 * $vdd} { error "ctl_idd: LOCK fell to $f(lock_min) V in the averaged periods: not the locked state" }
    if {$f(adv_max) > 0.1 * $vdd} { error "ctl_idd: ADV rose to $f(adv_max) V with SSC_EN low" }
    if {$f(pdn_max) > 0.1 * $vdd} { error "ctl_idd: PDN rose to $f(pdn_max) V in the averaged periods: the sequencer did not release" }
    if {$f(pre_max) > 0.1 * $vdd} { error "ctl_idd: PRE rose to $f(pre_max) V in the averaged periods: the sequencer did not release" }
    if {$f(rstn_min) < 0.9 * $vdd} { error "ctl_idd: RSTN fell to $f(rstn_min) V in the averaged periods: the sequencer did not release" }
    if {$f(ctl_idd_ua) <= 0} { error "ctl_idd: the mean current $f(ctl_idd_ua) uA is not positive" }
    return $f(ctl_idd_ua)
}

# Waits until the ctl_idd run in dir has ended (its lock is free).
proc pll_post::ctl_wait {dir} {
    set lock [file join $dir ctl_idd.lock]
    if {![file exists $lock]} { error "ctl_idd: not started beside the deck (no ctl_idd.lock)" }
    if {[catch {exec flock -s $lock true} msg]} { error "ctl_idd: cannot wait for its run ($msg)" }
}

# The ctl_idd run beside the deck, in dir: waits for it, then returns ctl_idd_ua. A run
# not started (no lock), one that left no exit status, or one that failed, fails.
proc pll_post::ctl_idd {dir vdd} {
    ctl_wait $dir
    set rcf [file join $dir ctl_idd.rc]
    if {![file exists $rcf]} { error "ctl_idd: its run left no exit status (ctl_idd.rc)" }
    set fh [open $rcf r]; set rc [string trim [read $fh]]; close $fh
    set log [file join $dir ctl_idd.log]
    if {$rc ne "0"} { error "ctl_idd: ngspice failed (exit status '$rc'); see $log" }
    set fh [open $log r]; set text [read $fh]; close $fh
    return [ctl_figure $text $vdd]
}

# Every figure of one run: returns {lines bad}, lines "name = number" of those
# measured, bad the count of those that were not (each reported on stderr).
proc pll_post::main {path prefix vdd {lock 0} {deep 0} {ctl 0}} {
    variable tref
    variable ibias
    variable window
    variable deep_from
    set half [expr {$vdd / 2.0}]
    set w [meas::read_wave $path]
    set t [meas::column $w time]
    set tend [lindex $t end]
    set t0 [expr {$tend - $window}]
    set lines {}
    set bad 0
    set figs {
        fout_mhz {
            # mean CLK frequency over the last 0.5 us (rising VDD/2 crossings)
            set clk [meas::crossings $t [meas::column $w v(clk)] $half rise]
            meas::freq_mhz $clk $t0 $tend
        }
        lock_ns {
            # EN's rise to the end of the last 8-CLK-period mean outside 396-404 MHz
            set ten [lindex [meas::crossings $t [meas::column $w v(en)] $half rise] 0]
            if {$ten eq ""} { error "EN never rises" }
            meas::lock_ns [meas::crossings $t [meas::column $w v(clk)] $half rise] $ten 396 404 8
        }
        ripple_mv {
            # largest VCTRL peak-to-peak within one REF period, last 0.5 us
            meas::ripple_mv $t [meas::column $w v(xdut.vctrl)] $tref $t0 $tend
        }
        idd_deck_ua {
            # the deck's mean VDD current plus IBIAS, last 0.5 us; ngspice gives a source's
            # current flowing into its + node: negate
            set i [meas::column $w i(vdd)]
            set idd_deck [expr {(-[meas::mean $t $i $t0 $tend] + $ibias) * 1e6}]
        }
        phase_offset_ps {
            # REF rise to FB rise, mean of the last 20 (positive: FB late)
            set ref [meas::crossings $t [meas::column $w v(ref)] $half rise]
            set fb [meas::crossings $t [meas::column $w v(xdut.fb)] $half rise]
            meas::phase_offset_ps $ref $fb 20
        }
        fb_first_ns {
            # PDN's first fall after EN's rise to the first FB rise after it
            set tp [pdn_fall $t [meas::column $w v(en)] [meas::column $w v(xdut.pdn)] $half]
            set ref [meas::crossings $t [meas::column $w v(ref)] $half rise]
            set fb [meas::crossings $t [meas::column $w v(xdut.fb)] $half rise]
            set first [fb_first $tp $ref $fb]
            lindex $first 0
        }
        fb_first_lag_ns {
            # that FB rise less the first REF rise after PDN's fall
            lindex $first 1
        }
    }
    # with -ctl, the routed control logic's own current (benches/ctl_idd.sp), and the whole of
    # citclk's
    if {$ctl} {
        lappend figs ctl_idd_ua {
            # the routed control logic locked with SSC_EN low, less what the deck counts of it
            # (citclk_seq's kit cells, citclk_ssc's stand-in): mean current over ten REF periods,
            # from the run that the deck started beside it
            set ctl_ua [ctl_idd [file dirname $path] $vdd]
        } idd_ua {
            # VDD plus IBIAS of the whole of citclk, locked: the deck's and the routed logic's part
            if {$idd_deck eq {} || $ctl_ua eq {}} { error "a part of it is not measured" }
            expr {$idd_deck + $ctl_ua}
        }
    }
    # with -lock, LOCK from the lock detector (the decks that carry it: make lockflag, make starts)
    if {$lock} {
        lappend figs lock_flag_ns {
            # EN's rise to LOCK's first rise
            set flag [lock_flag $t [meas::column $w v(en)] [meas::column $w v(lock)] $half]
            lindex $flag 0
        } lock_flag_falls {
            # LOCK's falls after that rise
            lindex $flag 1
        } lock_flag_delay_ns {
            # LOCK's rise after the lock time
            expr {[lindex $flag 0] - $lock_ns}
        }
    }
    # with -deep, the deepest pattern (make deepest: the ctl's RTL with FULL_DEPTH, SSC_EN high):
    # measure/spread.tcl's figures over the whole patterns from deep_from on
    if {$deep} {
        lappend figs deep_mean_mhz {
            # CLK's mean frequency over the whole patterns (ADV rise to ADV rise)
            set ref [meas::crossings $t [meas::column $w v(ref)] $half rise]
            set vc [meas::column $w v(xdut.vctrl)]
            set vref [lmap x $ref { meas::value_at $t $vc $x }]
            set adv [meas::crossings $t [meas::column $w v(xdut.adv)] $half rise]
            set clk [meas::crossings $t [meas::column $w v(clk)] $half rise]
            set deepf [spread::deep_figures $ref $vref $adv $clk $deep_from]
            expr {[lindex $deepf 0] / 1e6}
        } deep_ceiling_pct {
            # the largest 8-period mean there, above 400 MHz
            expr {100.0 * ([lindex $deepf 1] / 400e6 - 1.0)}
        } deep_vstep_mv {
            # VCTRL's peak-to-peak over a pattern's REF rises, mean over the patterns
            expr {[lindex $deepf 2] * 1e3}
        } deep_patterns {
            lindex $deepf 3
        }
    }
    foreach {name script} $figs {
        if {[catch $script v]} {
            puts stderr "pll_post: $prefix$name not measured: $v"
            incr bad
            # a figure that follows from this one is not measured either
            if {$name eq "fb_first_ns"} { set first {} }
            if {$name eq "idd_deck_ua"} { set idd_deck {} }
            if {$name eq "ctl_idd_ua"} { set ctl_ua {} }
            if {$name eq "lock_flag_ns"} { set flag {} }
            if {$name eq "lock_ns"} { set lock_ns {} }
            if {$name eq "deep_mean_mhz"} { set deepf {} }
        } elseif {$v eq {}} {
            puts stderr "pll_post: $prefix$name not measured"
            incr bad
        } else {
            lappend lines [format "%s%s = %.6g" $prefix $name $v]
            if {$name eq "lock_ns"} { set lock_ns $v }
        }
    }
    return [list $lines $bad]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[lindex $argv 0] in {-ctl-start -ctl-wait}} {
        # from the deck, in its run's folder (signoff sets no SIGNOFF_* there)
        set flag [lindex $argv 0]
        if {[llength $argv] != 1} { puts stderr "pll_post: $flag takes no arguments"; exit 2 }
        if {[catch {
            if {$flag eq "-ctl-start"} {
                pll_post::ctl_start [pwd] [file dirname [file dirname [file normalize [info script]]]]
            } else {
                pll_post::ctl_wait [pwd]
            }
        } out]} {
            puts stderr "pll_post: $flag: $out"
            exit 1
        }
        exit 0
    }
    set dir [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "."}]
    if {![info exists env(SIGNOFF_VDD)]} { puts stderr "pll_post: SIGNOFF_VDD is not set"; exit 2 }
    set lock 0
    set deep 0
    set ctl 0
    while {[string index [lindex $argv 0] 0] eq "-"} {
        switch -- [lindex $argv 0] {
            -ctl { set ctl 1 }
            -lock { set lock 1 }
            -deep { set lock 1; set deep 1 }
            default { puts stderr "pll_post: unknown option [lindex $argv 0]"; exit 2 }
        }
        set argv [lrange $argv 1 end]
    }
    set args $argv
    lassign [list pll.txt ""] file prefix
    if {[llength $args] >= 1} { set file [lindex $args 0] }
    if {[llength $args] >= 2} { set prefix [lindex $args 1] }
    if {[llength $args] > 2} { puts stderr "usage: pll_post.tcl ?-ctl? ?-lock|-deep? ?FILE? ?PREFIX?"; exit 2 }
    if {[catch {pll_post::main [file join $dir $file] $prefix $env(SIGNOFF_VDD) $lock $deep $ctl} out]} {
        puts stderr "pll_post: $out"
        exit 1
    }
    lassign $out lines bad
    foreach line $lines { puts $line }
    exit [expr {$bad ? 1 : 0}]
}
