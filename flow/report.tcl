# Routed block report of one corner

foreach name {REPORT_ODB REPORT_SDC REPORT_SPEF REPORT_LIBS REPORT_CORNER REPORT_OUT} {
  if {![info exists ::env($name)] || $::env($name) eq ""} {
    error "report.tcl: $name is not set"
  }
}
set out $::env(REPORT_OUT)

# Only this corner's Liberty is read, so that every arrival and slew below
# belongs to it
foreach lib $::env(REPORT_LIBS) {
  read_liberty $lib
}
read_db $::env(REPORT_ODB)
read_sdc $::env(REPORT_SDC)
read_spef $::env(REPORT_SPEF)

proc section {out name} {
  set channel [open $out a]
  puts $channel "== $name"
  close $channel
}

proc line {out text} {
  set channel [open $out a]
  puts $channel $text
  close $channel
}

# run
close [open $out w]
section $out run
line $out "corner $::env(REPORT_CORNER)"
line $out "openroad [ord::openroad_version]"
line $out "odb $::env(REPORT_ODB)"
line $out "spef $::env(REPORT_SPEF)"
foreach lib $::env(REPORT_LIBS) {
  line $out "liberty $lib"
}

# PADL library cells
section $out libcells
foreach cell [get_lib_cells -quiet */padl_*] {
  line $out [get_name $cell]
}

# critical path
section $out path
report_checks -path_delay max -group_path_count 1 -format json >> $out

# Worst path through an output of any instance of the cells that match a
# pattern, or none in a block without one
proc through {out pattern} {
  set pins {}
  foreach inst [get_cells *] {
    if {![string match $pattern [get_property $inst ref_name]]} {
      continue
    }
    foreach pin [get_pins -of_objects $inst] {
      if {[get_property $pin direction] eq "output"} {
        lappend pins $pin
      }
    }
  }
  if {[llength $pins] == 0} {
    line $out none
  } else {
    report_checks -path_delay max -group_path_count 1 -through $pins -format json >> $out
  }
}

# Adder path, from the adder's inputs to its sum or carry-out registers
section $out adder
through $out padl_fa_*

# CCS group path, from the operand or carry-in registers through the
# conditional carries and the group select to the group carry's register
section $out group
through $out padl_ccs_*

# slew violations
section $out slew
report_check_types -max_slew -violators -digits 4 >> $out

# area
section $out area
line $out [format "cell_area_um2 %.3f" [expr {[rsz::design_area] * 1e12}]]

# Every pin of every PADL instance, with the latest arrival of each edge and
# the dont_touch marks of the instance and of the pin's net (- for none)
section $out padl_pins
foreach inst [get_cells *] {
  set master [get_property $inst ref_name]
  if {![string match padl_* $master]} {
    continue
  }
  set inst_mark [[sta::sta_to_db_inst $inst] isDoNotTouch]
  foreach pin [get_pins -of_objects $inst] {
    set net [get_nets -quiet -of_objects $pin]
    set net_mark [expr {$net eq "" ? "-" : [[sta::sta_to_db_net $net] isDoNotTouch]}]
    line $out [format "%s %s %s %s %s %s %s" [get_full_name $pin] $master [get_property $pin direction] \
      [get_property $pin arrival_max_rise] [get_property $pin arrival_max_fall] $inst_mark $net_mark]
  }
}
section $out end
