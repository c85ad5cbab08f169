# ctl_slack: the routed control logic's figures, on the stock flow's results.
# Run by flow/ctl_flow.sh (openroad -exit -no_init flow/ctl_slack.tcl), which sets
# CTL_RESULTS and CTL_REPORTS (the flow's folders) and CTL_SLOW_LIB and CTL_FAST_LIB
# (flow/config.mk's Liberty). Prints, each as "name = number":
#   setup_slack_ns  worse of the slow and fast corners' worst setup-type slack (both clocks,
#                   REF and FB, and the bounded input paths)
#   hold_slack_ns   worse of the two corners' worst hold-type slack
#   violations      the detailed router's DRC violations plus check_antennas' nets
# A missing file, an unread report or a figure with no path behind it is an error
# (exit 1), never a zero.

proc need {path {may_be_empty 0}} {
  if {![file readable $path] || (!$may_be_empty && [file size $path] == 0)} {
    error "ctl_slack: missing or empty $path"
  }
  return $path
}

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

puts [format "setup_slack_ns = %.3f" [tcl::mathfunc::min {*}$setup]]
puts [format "hold_slack_ns = %.3f" [tcl::mathfunc::min {*}$hold]]
puts "violations = [expr {$drc + $ant}]"
