# Hold and setup of the routed test block

# take the block and platform from the environment, by default from build/ under the working folder
set results [expr {[info exists ::env(BLOCK_RESULTS)] ? $::env(BLOCK_RESULTS) : "build/block"}]
set platform [expr {[info exists ::env(PLATFORM_DIR)] ? $::env(PLATFORM_DIR) : "build/platform"}]
set setup_corner ss_100C_1v60
set hold_corner ff_n40C_1v95
set stages 8

proc ns { seconds } {
  set text [format %.3f [expr {$seconds * 1e9}]]
  if { $text == "-0.000" } {
    return 0.000
  }
  return $text
}

# read the routed block with its extracted parasitics
define_corners $setup_corner $hold_corner
foreach corner [list $setup_corner $hold_corner] {
  read_liberty -corner $corner $platform/lib/wb_$corner.lib
}
read_db $results/6_final.odb
read_sdc $results/6_final.sdc
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]

proc worst_slack { delay corner } {
  set ends [find_timing_paths -path_delay $delay -scenes $corner -sort_by_slack -group_path_count 1]
  if { [llength $ends] == 0 } {
    error "no $delay path at $corner"
  }
  return [[lindex $ends 0] slack]
}

# hold at the fast corner
set hold_slack [worst_slack min $hold_corner]
set out [open $results/hold_ff.txt w]
puts $out "Hold of wb_block at $hold_corner, routed, with parasitics from 6_final.spef (ns)"
puts $out ""
puts $out "worst hold slack: [ns $hold_slack]"
puts $out "worst hold slack at $setup_corner, where the pulse and the hold time are longer: [ns [worst_slack min $setup_corner]]"
puts $out ""

# tabulate each shift stage on each clock edge and return the shortest path and the least Q to D delay
proc shift_table { out corner stages } {
  puts $out "Shift register at $corner, the tightest check from each stage's Q to the next stage's D on each clock edge."
  puts $out "The clock skew is the launching clock's arrival less the capturing clock's."
  puts $out [format "%-8s %-8s %-5s %10s %8s %10s %10s %10s %8s" \
    from to edge "clock-Q" "Q-D" "data path" "hold time" "clock skew" slack]
  set shortest ""
  for { set stage 0 } { $stage < $stages - 1 } { incr stage } {
    set from shift$stage
    set to shift[expr {$stage + 1}]
    foreach launch { rise fall } {
      # keep the checks against the launching edge itself; those against the other edge have half a period to spare
      set transition [expr {$launch == "rise" ? "^" : "v"}]
      set row ""
      foreach end [find_timing_paths -path_delay min -scenes $corner -${launch}_from [get_pins $from/CLK] \
                     -to [get_pins $to/D] -group_path_count 8 -endpoint_path_count 8] {
        set edge [$end target_clk_edge]
        if { [$edge transition] != $transition } {
          continue
        }
        set path [$end path]
        set capture_clock [expr {[[sta::PathEnd_target_clk_path $end] arrival] - [$edge time]}]
        set launch_clock [expr {$capture_clock + [$end clk_skew]}]
        set q_arrival [[$path start_path] arrival]
        set clock_to_q [expr {$q_arrival - [$edge time] - $launch_clock}]
        set q_to_d [expr {[$path arrival] - $q_arrival}]
        set slack [$end slack]
        if { $row == "" || $slack < [lindex $row 5] } {
          set row [list [expr {$clock_to_q + $q_to_d}] $clock_to_q $q_to_d [$end margin] [$end clk_skew] $slack]
        }
      }
      if { $row == "" } {
        error "no hold check from $from to $to on the $launch edge at $corner"
      }
      lassign $row data_path clock_to_q q_to_d hold skew slack
      puts $out [format "%-8s %-8s %-5s %10s %8s %10s %10s %10s %8s" $from $to $launch \
        [ns $clock_to_q] [ns $q_to_d] [ns $data_path] [ns $hold] [ns $skew] [ns $slack]]
      set need [expr {$hold - $clock_to_q - $skew}]
      if { $shortest == "" || $data_path < [lindex $shortest 0] } {
        set shortest [list $data_path $q_to_d $hold "$from to $to, $launch edge"]
      }
      if { ![info exists least] || $need > $least } {
        set least $need
      }
    }
  }
  lassign $shortest data_path q_to_d hold where
  puts $out ""
  puts $out "shortest data path at $corner, CLK through Q to D: [ns $data_path] ($where)"
  puts $out "  of which Q to D: [ns $q_to_d]"
  puts $out "  wb_detff_1 hold time it must exceed: [ns $hold]"
  puts $out "least Q to D delay that every stage needs at $corner: [ns $least]"
  puts $out ""
  return [list $data_path $hold $least]
}

# the shift register at both corners
lassign [shift_table $out $hold_corner $stages] data_path hold least
shift_table $out $setup_corner $stages
close $out
report_checks -path_delay min -scenes $hold_corner -format full_clock_expanded -fields {slew cap} \
  -digits 3 >> $results/hold_ff.txt

# setup at the slow corner
set setup_slack [worst_slack max $setup_corner]
set out [open $results/setup_ss.txt w]
puts $out "Setup of wb_block at $setup_corner, routed, with parasitics from 6_final.spef (ns)"
puts $out ""
puts $out "worst setup slack: [ns $setup_slack]"
puts $out ""
close $out
report_checks -path_delay max -scenes $setup_corner -format full_clock_expanded -fields {slew cap} \
  -digits 3 >> $results/setup_ss.txt

puts "hold at $hold_corner: worst slack [ns $hold_slack] ns, shortest shift path [ns $data_path] ns\
 against a hold time of [ns $hold] ns; least Q to D delay [ns $least] ns"
puts "setup at $setup_corner: worst slack [ns $setup_slack] ns"
puts "wrote $results/hold_ff.txt and $results/setup_ss.txt"
