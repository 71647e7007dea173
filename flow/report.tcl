set results $::env(LIRAS_RESULTS)
set corner $::env(LIRAS_CORNER)
set mode $::env(LIRAS_MODE)
if {$mode ni {timing pulse power stock_power}} {
  error "unknown mode $mode"
}
set library_dir $::env(FLOW_HOME)/platforms/ihp-sg13g2/lib
array set libraries {
  slow sg13g2_stdcell_slow_1p08V_125C.lib
  fast sg13g2_stdcell_fast_1p32V_m40C.lib
  typ  sg13g2_stdcell_typ_1p20V_25C.lib
}

proc figure {name value} {
  puts [format "%s = %.4f" $name $value]
}

# In Liberty an internal_power group without a when applies to the states that the
# conditional groups of its pin leave out. OpenSTA counts such a group on an input pin at
# every transition, on top of the conditional ones, which nearly doubles a register's
# clock-pin energy. The power copy spells the default's condition out.
proc complete_defaults {source target} {
  set in [open $source]
  set out [open $target w]
  set inside 0
  while {[gets $in line] >= 0} {
    if {!$inside} {
      if {[regexp {^    pin \(} $line]} {
        set inside 1
        set block [list $line]
      } else {
        puts $out $line
      }
      continue
    }
    lappend block $line
    if {$line ne "    \}"} continue

    set inside 0
    set conditions {}
    set defaults {}
    if {[lsearch -regexp $block {direction : "?input"?;}] >= 0} {
      for {set index 0} {$index < [llength $block] - 1} {incr index} {
        if {![regexp {^      internal_power \(\) \{} [lindex $block $index]]} continue
        if {[regexp {^        when : "(.*)";} [lindex $block $index+1] -> when]} {
          lappend conditions "($when)"
        } else {
          lappend defaults $index
        }
      }
    }
    if {[llength $conditions]} {
      foreach index [lsort -integer -decreasing $defaults] {
        set block [linsert $block $index+1 "        when : \"!([join $conditions { + }])\";"]
      }
    }
    puts $out [join $block \n]
  }
  close $in
  close $out
}

set liberty $library_dir/$libraries($corner)
if {$mode eq "power"} {
  file mkdir $::env(LIRAS_COPY_DIR)
  set completed [file join $::env(LIRAS_COPY_DIR) $libraries($corner)]
  complete_defaults $liberty $completed
  set liberty $completed
}
read_liberty $liberty
read_db $results/6_final.odb
read_spef $results/6_final.spef

# block size
proc report_size {} {
  set block [ord::get_db_block]
  set cells 0
  foreach inst [$block getInsts] {
    set master [$inst getMaster]
    if {[$master getType] in {CORE_SPACER CORE_WELLTAP} || [string match "*fill*" [$master getName]]} continue
    incr cells
  }
  set core [$block getCoreArea]
  set micron [$block getDbUnitsPerMicron]
  puts "cells, fillers left out: $cells"
  puts "core area: [format %.1f [expr {double([$core dx]) * [$core dy] / $micron / $micron}]] um2"
}

# timing, one corner
if {$mode eq "timing"} {
  report_size
  set ::clock_tree_built 1
  read_sdc $::env(LIRAS_SDC)
  set_propagated_clock [all_clocks]

  check_setup -verbose
  report_checks -path_delay max -group_path_count 5 -format full_clock_expanded -digits 3
  report_checks -path_delay min -group_path_count 5 -format full_clock_expanded -digits 3
  report_check_types -max_slew -max_capacitance -max_fanout -violators

  foreach side {max min} name {setup hold} {
    set ends [find_timing_paths -path_delay $side -group_path_count 1 -sort_by_slack]
    if {![llength $ends]} {
      error "no $name paths at $corner"
    }
    set path [lindex $ends 0]
    figure ${name}_slack_${corner}_ns [get_property $path slack]
    puts "worst $name path at $corner: [get_full_name [get_property $path startpoint]]\
      to [get_full_name [get_property $path endpoint]]"
  }
  exit
}

# OpenSTA's pulse-width report is empty for a clock that an exception starts from, so the
# pulse widths are checked in a session of their own, on the SDC without its exceptions.
if {$mode eq "pulse"} {
  file mkdir $::env(LIRAS_COPY_DIR)
  set plain [file join $::env(LIRAS_COPY_DIR) no_exceptions.sdc]
  set in [open $::env(LIRAS_SDC)]
  set out [open $plain w]
  while {[gets $in line] >= 0} {
    if {![regexp {^set_(max_delay|false_path|multicycle_path) } $line]} {
      puts $out $line
    }
  }
  close $in
  close $out

  set ::clock_tree_built 1
  read_sdc $plain
  set_propagated_clock [all_clocks]
  sta::redirect_string_begin
  report_check_types -min_pulse_width -digits 4
  set text [sta::redirect_string_end]
  puts $text
  if {![regexp {\n(\S+) \((high|low)\)\s+\S+\s+\S+\s+(-?[0-9.]+) \(} $text -> pin level slack]} {
    error "no pulse-width check at $corner"
  }
  figure pulse_width_slack_${corner}_ns $slack
  puts "narrowest pulse at $corner: $pin ($level)"
  exit
}

# Power over the span of a VCD from a simulation of the routed netlist. OpenSTA takes a
# clock pin's activity from the clock's period and not from the VCD, and won's period is
# the shortest round, so only a virtual clock is defined here. Every pin must take its
# activity from the VCD, since OpenSTA would otherwise propagate a default.
create_clock -name virtual -period 50
read_vcd -scope $::env(LIRAS_SCOPE) $::env(LIRAS_VCD)

sta::redirect_string_begin
report_activity_annotation
set text [sta::redirect_string_end]
puts $text
if {![regexp -line {^vcd\s+(\d+)$} $text -> annotated] || ![regexp -line {^unannotated\s+(\d+)$} $text -> unannotated]} {
  error "no annotation counts in the activity report"
}
if {$annotated == 0} {
  error "no pin took its activity from $::env(LIRAS_VCD)"
}
if {$unannotated != 0} {
  error "$unannotated pins have no activity from $::env(LIRAS_VCD)"
}

report_power -digits 6
set power_uw [expr {[lindex [sta::design_power [sta::cmd_scene]] 3] * 1e6}]
figure ${mode}_uw $power_uw

# OpenSTA charges switching to the driving cell's output, so the nets that the input
# ports drive are left out. Their capacitance goes to the bench, which counts their edges.
foreach port [get_ports -filter "direction == input"] {
  set name [get_full_name $port]
  sta::redirect_string_begin
  report_net -digits 6 $name
  set text [sta::redirect_string_end]
  if {![regexp {Total capacitance: ([0-9.]+)(?:-([0-9.]+))?} $text -> low high]} {
    error "no capacitance for the net of port $name"
  }
  if {$high eq ""} {
    set high $low
  }
  puts [format "port_net_ff %s = %.4f" $name [expr {$high * 1e3}]]
}
