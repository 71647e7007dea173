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

# timing, one corner
if {$mode eq "timing"} {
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

# block size
if {$mode eq "power"} {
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

# Power at a continuous 2 MS/s. The SDC's won clock would make OpenSTA toggle the counter
# at 787 MHz, so the clocks here run at their mean rates over a 500 ns slot: clk at 40 MHz
# for the whole slot, won at 70 rising edges a slot and the gated upper clock at a quarter
# of that. Every register output has its own rate below, and gates get theirs from those.
set slot 500.0
set rounds 70
set upper_driver [get_pins -of_objects [get_nets counter.upper_clk] -filter "direction == output"]
create_clock -name clk -period 25 [get_ports clk]
create_clock -name won -period [expr {$slot / $rounds}] [get_ports won]
create_clock -name upper_clk -period [expr {4 * $slot / $rounds}] $upper_driver
set_sense -type clock -stop_propagation -clocks [get_clocks won] $upper_driver
set_propagated_clock [all_clocks]

# set_power_activity -activity counts against the fastest clock, not the pin's own, so
# every rate goes in as a density (transitions a nanosecond).
proc per_slot {transitions} {
  return [expr {$transitions / $::slot}]
}

proc count_toggles {bit length} {
  set toggles 0
  for {set value 0} {$value < $length} {incr value} {
    set next [expr {($value + 1) % $length}]
    incr toggles [expr {(($value ^ $next) >> $bit) & 1}]
  }
  return $toggles
}

set_power_activity -input_ports done -density [per_slot 2]
set_power_activity -input_ports {enable rst_n} -density 0

# OpenSTA takes a clock behind an AND gate for data and rates it from the gate's inputs,
# so both gate outputs get their clock's own rate. The controller's gate stays open.
set gated_driver [get_pins -of_objects [get_nets ctrl.gated_clk] -filter "direction == output"]
set_power_activity -pins $gated_driver -density [per_slot 40] -duty 0.5
set_power_activity -pins $upper_driver -density [per_slot [expr {$rounds / 2.0}]] -duty 0.125

# The count runs from 0 to 70 and is cleared, and the phase runs from 0 to 19. The code
# register and the analog controls change at most once each way a slot, the carry latch
# opens every fourth round, and the reset and enable synchronisers and active hold at 1.
set registers [concat [all_registers -edge_triggered] [all_registers -level_sensitive]]
foreach register $registers {
  set name [get_full_name $register]
  if {![regexp {^(?:ctrl|counter)\.(\w+)(?:\\?\[(\d+)\\?\])?\$} $name -> field bit]} {
    error "register $name has no rate"
  }
  set duty 0.5
  switch $field {
    prescale { set transitions [count_toggles $bit [expr {$rounds + 1}]] }
    upper { set transitions [count_toggles [expr {$bit + 2}] [expr {$rounds + 1}]] }
    phase { set transitions [count_toggles $bit 20] }
    carry_open { set transitions [expr {$rounds / 2.0}]; set duty 0.25 }
    done_sync - sample - start - clear_n - code - valid - invalid { set transitions 2 }
    reset_sync - enable_sync - active - gate_latch { set transitions 0; set duty 1.0 }
    default { error "register $name has no rate" }
  }
  set_power_activity -pins [get_pins -of_objects $register -filter "direction == output"] \
    -density [per_slot $transitions] -duty $duty
}

report_power -digits 6
set power_uw [expr {[lindex [sta::design_power [sta::cmd_scene]] 3] * 1e6}]
if {$mode eq "stock_power"} {
  figure stock_liberty_power_uw $power_uw
  exit
}

# Hand check: each register's clock pin takes about 31 fJ a cycle at the typical corner
# (Liberty's CLK energy, 21 fJ with Q low and 32 fJ with Q high, plus 2.8 fF switched at
# 1.2 V) at its clock's mean rate. The clock tree, the data and the gates come on top.
set clock_energy 31e-15
set estimate 0.0
foreach clock {clk won upper_clk} {
  set rate [expr {1e9 / [get_property [get_clocks $clock] period]}]
  set count [llength [all_registers -clock $clock]]
  puts "registers on $clock: $count"
  set estimate [expr {$estimate + $count * $clock_energy * $rate}]
}
set estimate_uw [expr {$estimate * 1e6}]
puts [format "hand estimate, register clock pins only: %.1f uW" $estimate_uw]
if {$power_uw < $estimate_uw || $power_uw > 4 * $estimate_uw} {
  error "power of [format %.1f $power_uw] uW is far from the hand estimate"
}
figure logic_power_uw $power_uw
figure energy_per_slot_pj [expr {$power_uw * $slot * 1e-3}]
