# ----------------------------------------------------------------------------
# dont_touch.tcl
# Freezes the clock driver and the library's clock nets
# ----------------------------------------------------------------------------

# Pins whose nets are frozen, by master: every net of the clock driver, and
# the CLK net of a flip-flop. The data nets stay free, so the flow can repair
# hold on them. Of the instances only the clock driver is frozen, because the
# resizer cannot buffer the pins of a frozen instance; the libraries hold no
# other cell of a flip-flop's function, so it cannot be swapped either.
set frozen_masters {detclkdrv_2}
set frozen_pins {
  detclkdrv_2 {CLK CLK_N CLK_P CLKD_N CLKD_P}
  detffq_1    {CLK}
}

# supply pins
# global_connect skips an instance that is dont_touch (ODB-0383), which
# would leave VDD and VSS of the library's cells on no net in the database.
# They are joined here with the platform's rules before the flag is set.
add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
global_connect

# clock driver and clock nets
set frozen_instances {}
set frozen_nets {}
foreach inst [[ord::get_db_block] getInsts] {
  set master [[$inst getMaster] getName]
  if { ![dict exists $frozen_pins $master] } {
    continue
  }
  if { [lsearch -exact $frozen_masters $master] >= 0 } {
    lappend frozen_instances [$inst getName]
  }
  foreach iterm [$inst getITerms] {
    set net [$iterm getNet]
    if { $net == "NULL" || [$net getSigType] != "SIGNAL" } {
      continue
    }
    if { [lsearch -exact [dict get $frozen_pins $master] [[$iterm getMTerm] getName]] >= 0 } {
      lappend frozen_nets [$net getName]
    }
  }
}
set frozen_nets [lsort -unique $frozen_nets]

# The flag is kept in the database, so it holds for every later stage.
set_dont_touch [get_cells $frozen_instances]
set_dont_touch [get_nets $frozen_nets]
puts "dont_touch: [llength $frozen_instances] instances, [llength $frozen_nets] nets"
