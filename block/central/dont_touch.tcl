# ----------------------------------------------------------------------------
# dont_touch.tcl
# Freezes the library's instances and their nets
# ----------------------------------------------------------------------------

set library_masters {detclkdrv_2 detffq_1}

# supply pins
# global_connect skips an instance that is dont_touch (ODB-0383), which
# would leave VDD and VSS of the library's cells on no net in the database.
# They are joined here with the platform's rules before the flag is set.
add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
global_connect

# instances and signal nets
set frozen_instances {}
set frozen_nets {}
foreach inst [[ord::get_db_block] getInsts] {
  if { [lsearch -exact $library_masters [[$inst getMaster] getName]] < 0 } {
    continue
  }
  lappend frozen_instances [$inst getName]
  foreach iterm [$inst getITerms] {
    set net [$iterm getNet]
    if { $net != "NULL" && [$net getSigType] == "SIGNAL" } {
      lappend frozen_nets [$net getName]
    }
  }
}
set frozen_nets [lsort -unique $frozen_nets]

# The flag is kept in the database, so it holds for every later stage.
set_dont_touch [get_cells $frozen_instances]
set_dont_touch [get_nets $frozen_nets]
puts "dont_touch: [llength $frozen_instances] instances, [llength $frozen_nets] nets"
