# The path of a file that is there (and not empty unless may_be_empty), else an error: like
# every failure below (an unread report, a figure with no path behind it), it exits 1, never
# printing a zero.
proc need {path {may_be_empty 0}} {
  if {![file readable $path] || (!$may_be_empty && [file size $path] == 0)} {
    error "ctl_slack: missing or empty $path"
  }
  return $path
}

# the stock flow's results and reports folders, and flow/config.mk's Liberty (CTL_SLOW_LIB,
# CTL_FAST_LIB below), as flow/ctl_flow.sh sets them
set res $::env(CTL_RESULTS)
set rep $::env(CTL_REPORTS)

# Both corners in one session; the SPEF (the flow's OpenRCX extraction) on both.
define_corners slow fast
read_liberty -corner slow [need $::env(CTL_SLOW_LIB)]
read_liberty -corner fast [need $::env(CTL_FAST_LIB)]
read_db [need $res/6_final.odb]
read_sdc [need flow/ctl.sdc]
set_propagated_clock [all_clocks]
read_spef [need $res/6_final.spef]

# Worst slack of each corner; a design with no timed path gives about 1e30: refused.
proc corner_slack {corner minmax} {
  set s [worst_slack -corner $corner $minmax]
  if {![string is double -strict $s] || abs($s) > 1e6} {
    error "ctl_slack: no $minmax path timed at the $corner corner ($s)"
  }
  return $s
}
set setup {}
set hold {}
foreach corner {slow fast} {
  set s [corner_slack $corner -max]
  set h [corner_slack $corner -min]
  puts [format "ctl_slack: %s corner: setup %.3f ns, hold %.3f ns" $corner $s $h]
  lappend setup $s
  lappend hold $h
}

# Each clock (REF, the sequencer and the detector's judging side; FB, the watchdog) must
# capture timed paths at each corner, setup and hold: a clock with none is an error. Its worst
# slack is printed beside the figures, which the two corners' worst slack above sets.
foreach corner {slow fast} {
  foreach clk {REF FB} {
    set line "ctl_slack: $corner corner, paths captured by $clk:"
    foreach md {max min} {
      set ends [find_timing_paths -path_delay $md -corner $corner -to [get_clocks $clk] \
                  -group_path_count 1000 -endpoint_path_count 1]
      if {[llength $ends] == 0} {
        error "ctl_slack: no $md path captured by $clk at the $corner corner"
      }
      set w 1e30
      foreach pe $ends { set w [expr {min($w, [$pe slack])}] }
      append line [format " %s %s ns (%d ends)" [expr {$md eq "max" ? "setup" : "hold"}] \
                     [sta::format_time $w 3] [llength $ends]]
    }
    puts $line
  }
}

# The detailed router's DRC report: one "violation type:" line a violation; empty when
# clean. A report with lines but none of those is unread.
set f [open [need $rep/5_route_drc.rpt 1]]
set text [read $f]
close $f
set drc [regexp -all -line {^\s*violation type:} $text]
if {$drc == 0 && [string trim $text] ne ""} {
  error "ctl_slack: 5_route_drc.rpt has lines but no violation record"
}

# Antenna rule on the routed design: check_antennas returns its violating nets.
set ant [check_antennas]
if {![string is integer -strict $ant]} {
  error "ctl_slack: check_antennas returned '$ant'"
}
puts "ctl_slack: routing DRC $drc, antenna nets $ant"

# the worse of the two corners' worst setup-type slack (both clocks, REF and FB, and the
# bounded input paths)
puts [format "setup_slack_ns = %.3f" [tcl::mathfunc::min {*}$setup]]
# the worse of the two corners' worst hold-type slack
puts [format "hold_slack_ns = %.3f" [tcl::mathfunc::min {*}$hold]]
# the detailed router's DRC violations plus check_antennas' nets
puts "violations = [expr {$drc + $ant}]"
