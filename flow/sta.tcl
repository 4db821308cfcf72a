foreach v {RSB_NETLIST RSB_SPEF RSB_SDC RSB_SLOW_LIB RSB_FAST_LIB} {
  if {![info exists ::env($v)] || ![file readable $::env($v)]} {
    puts "sta: $v is unset or unreadable"
    exit 1
  }
}

# design and corners
define_corners slow fast
read_liberty -corner slow $::env(RSB_SLOW_LIB)
read_liberty -corner fast $::env(RSB_FAST_LIB)
read_verilog $::env(RSB_NETLIST)
link_design rsb_ctrl
read_spef $::env(RSB_SPEF)
read_sdc $::env(RSB_SDC)

# unconstrained endpoints
set bad 0
with_output_to_variable cs { check_setup -verbose -unconstrained_endpoints -loops -generated_clocks }
if {[string trim $cs] ne ""} {
  puts "sta: check_setup reports:\n$cs"
  set bad 1
}

# every input starts a path
set outs {}
foreach p [all_outputs] { lappend outs [get_full_name $p] }
set outs [lsort $outs]
set ins {}
foreach p [all_inputs] { lappend ins [get_full_name $p] }
set ins [lsort $ins]
if {[llength $outs] != 10 || [llength $ins] != 4} {
  puts "sta: expected 4 inputs and 10 outputs, read [llength $ins] and [llength $outs]"
  exit 1
}
foreach in $ins {
  if {[llength [find_timing_paths -from [get_ports $in] -path_delay max]] == 0} {
    puts "sta: no timed path starts at input $in"
    set bad 1
  }
}
# worst slack per corner
set worst(max) ""
set worst(min) ""
foreach c {slow fast} {
  foreach d {max min} {
    set cw ""
    set cwhere ""
    foreach out $outs {
      set paths [find_timing_paths -to [get_ports $out] -path_delay $d -corner $c]
      if {[llength $paths] == 0} {
        puts "sta: no $d path to $out at the $c corner (unconstrained)"
        set bad 1
        continue
      }
      set p [lindex $paths 0]
      set s [get_property $p slack]
      if {![string is double -strict $s] || abs($s) > 1e3} {
        puts "sta: $d slack to $out at the $c corner is $s (not finite)"
        set bad 1
        continue
      }
      if {$cw eq "" || $s < $cw} {
        set cw $s
        set cwhere "at $out from [get_full_name [get_property $p startpoint]]"
      }
    }
    if {$cw eq ""} continue
    set kind [expr {$d eq "max" ? "setup" : "hold"}]
    puts [format "corner %s %s %.3f ns %s" $c $kind $cw $cwhere]
    if {$worst($d) eq "" || $cw < $worst($d)} { set worst($d) $cw }
  }
}
# reports and figures
foreach c {slow fast} {
  report_checks -path_delay max -corner $c -fields {slew cap} -digits 3
  report_checks -path_delay min -corner $c -fields {slew cap} -digits 3
}
if {$bad || $worst(max) eq "" || $worst(min) eq ""} {
  puts "sta: timing not judged"
  exit 1
}
puts [format "setup_slack_ns = %.3f" $worst(max)]
puts [format "hold_slack_ns = %.3f" $worst(min)]
exit 0
