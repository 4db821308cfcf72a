if {![info exists ::env(RSB_ODB)] || ![file readable $::env(RSB_ODB)]} {
  puts "check: RSB_ODB is unset or unreadable"
  exit 1
}
read_db $::env(RSB_ODB)

# antenna check
check_antennas
set nets [ant::antenna_violation_count]
puts "antenna violations: $nets nets"

# cells other than fillers
set n 0
foreach inst [lsort -command {apply {{a b} {string compare [$a getName] [$b getName]}}} [[ord::get_db_block] getInsts]] {
  set m [$inst getMaster]
  if {[$m isFiller] || [$m getType] eq "CORE_SPACER" || [$m getType] eq "CORE_WELLTAP"} continue
  puts "cell [$inst getName] [$m getName]"
  incr n
}
puts "cells = $n"
exit 0
