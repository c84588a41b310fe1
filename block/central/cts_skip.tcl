# ----------------------------------------------------------------------------
# cts_skip.tcl
# Keeps clock tree synthesis off the frozen nets
# ----------------------------------------------------------------------------

# clock_tree_synthesis ignores dont_touch on nets and stops with ODB-0370
# when it tries to move a frozen instance's clock pin onto a new buffer, so
# every frozen net is named to it as a net to skip.

set skipped_nets {}
foreach net [[ord::get_db_block] getNets] {
  if { [$net isDoNotTouch] } {
    lappend skipped_nets [$net getName]
  }
}

set_cts_config -skip_nets $skipped_nets
puts "cts skips [llength $skipped_nets] frozen nets"
