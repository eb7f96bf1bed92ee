read_liberty $::env(TIMING_LIBERTY)
read_db $::env(TIMING_ODB)
set ::timing_corner $::env(TIMING_CORNER)
set ::clock_tree_built 1
read_sdc $::env(TIMING_SDC)
read_spef $::env(TIMING_SPEF)

# every figure goes out as a line "flow_timing NAME VALUE"
proc figure {name value} {
  puts "flow_timing $name $value"
}

# parasitics
# a driver may go without parasitics only where nothing loads its net (spare outputs, tie cells, unused
# inputs, the tree's dummy loads)
sta::redirect_string_begin
report_parasitic_annotation -report_unannotated
set annotation [sta::redirect_string_end]
puts $annotation
foreach line [split $annotation "\n"] {
  if {![regexp {^ (\S+)$} $line -> name]} {
    continue
  }
  set pins [get_pins -quiet $name]
  set nets [expr {[llength $pins] ? [get_nets -quiet -of_objects $pins] : [get_nets -quiet $name]}]
  if {![llength $pins] && ![llength [get_ports -quiet $name]]} {
    figure loaded_unannotated $name
    continue
  }
  set loads 0
  foreach net $nets {
    # an unconnected pin gives the net NULL
    if {$net eq "NULL"} {
      continue
    }
    incr loads [llength [get_pins -quiet -of_objects $net -filter "direction == input"]]
  }
  figure [expr {$loads ? "loaded_unannotated" : "unloaded"}] $name
}

# constraints
# check_setup prints nothing when every endpoint is constrained, so its report is put between markers to
# show that it ran
sta::redirect_string_begin
check_setup -verbose -unconstrained_endpoints -no_input_delay -no_output_delay
set unconstrained [sta::redirect_string_end]
figure unconstrained_report begin
puts -nonewline $unconstrained
figure unconstrained_report end
check_setup -verbose -no_clock -multiple_clock -loops -generated_clocks
foreach port [get_ports *] {
  set direction [get_property $port direction]
  figure port "[get_full_name $port] $direction"
}

# slack
figure setup_slack [sta::worst_slack_cmd max]
figure hold_slack [sta::worst_slack_cmd min]
# found paths last only until the next search, so each list is read at once
foreach {name delay} {data_setup max data_hold min} {
  foreach path [find_timing_paths -path_delay $delay -to [get_ports data*] -group_path_count 1] {
    figure ${name}_slack [$path slack]
    figure ${name}_arrival [$path data_arrival_time]
  }
}
report_checks -path_delay max -to [get_ports data*] -format full_clock_expanded -fields {slew cap} -digits 3
report_checks -path_delay min -to [get_ports data*] -format full_clock_expanded -digits 3
report_checks -path_delay max -group_path_count 5 -digits 3
report_checks -path_delay min -group_path_count 5 -digits 3

# crossings and asynchronous inputs, each held to its max delay
foreach {name from to} [list into_par [get_clocks clk_word] [get_clocks clk_par] \
                             into_word [get_clocks clk_par] [get_clocks clk_word]] {
  foreach path [find_timing_paths -path_delay max -from $from -to $to -group_path_count 1000] {
    set kind [expr {[$path is_path_delay] ? "bounded" : "timed"}]
    figure crossing "$name [get_full_name [$path pin]] $kind [$path slack]"
  }
}
foreach path [find_timing_paths -path_delay max -from [get_ports {rst_n cmp_out}] -group_path_count 1000] {
  set kind [expr {[$path is_path_delay] ? "bounded" : "timed"}]
  figure crossing "asynchronous [get_full_name [$path pin]] $kind [$path slack]"
}

# derate read back from one register-to-register path of each kind, timed again from the same register
# with the derates taken off
foreach {kind delay} {late max early min} {
  set path [lindex [find_timing_paths -path_delay $delay -from [all_registers -clock_pins] \
                      -to [all_registers -data_pins] -group_path_count 1] 0]
  set derate_start($kind) [get_cells -of_objects [get_property $path startpoint]]
  set derate_end($kind) [$path pin]
  set derate_arrival($kind) [$path data_arrival_time]
}
unset_timing_derate
foreach {kind delay} {late max early min} {
  set path [lindex [find_timing_paths -path_delay $delay -from $derate_start($kind) -to $derate_end($kind) \
                      -group_path_count 1] 0]
  figure derate_$kind "[get_full_name $derate_end($kind)] $derate_arrival($kind) [$path data_arrival_time]"
}

figure done 1
