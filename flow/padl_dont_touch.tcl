# PADL pairs kept whole

proc padl_pair_pin {name names} {
  if {[lsearch -exact $names ${name}_N] >= 0} {
    return 1
  }
  return [expr {[regexp {^(.+)_N$} $name -> base] && [lsearch -exact $names $base] >= 0}]
}

# Connect the rails first, because global_connect skips an instance that is
# dont_touch and the power grid stage would leave PADL cells unpowered
add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
global_connect

# Mark every PADL instance, and every net on a pin of a rail pair, so that
# no resizing, buffering or pin swap of the flow can split a pair. The
# database's own flags are set, because the escaped names of generate
# blocks hold brackets that get_cells would read as a pattern.
set padl_instances 0
set padl_nets 0
foreach inst [[ord::get_db_block] getInsts] {
  set master [$inst getMaster]
  if {![string match padl_* [$master getName]]} {
    continue
  }
  $inst setDoNotTouch 1
  incr padl_instances

  set names {}
  foreach mterm [$master getMTerms] {
    lappend names [$mterm getName]
  }
  foreach iterm [$inst getITerms] {
    set net [$iterm getNet]
    if {$net eq "NULL" || [$net getSigType] ne "SIGNAL"} {
      continue
    }
    if {[padl_pair_pin [[$iterm getMTerm] getName] $names]} {
      $net setDoNotTouch 1
      incr padl_nets
    }
  }
}

puts "padl_dont_touch: $padl_instances PADL instances, $padl_nets pair pins marked"
if {$padl_instances == 0} {
  error "padl_dont_touch: the netlist holds no PADL instance"
}
