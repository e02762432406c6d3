set corners {slow fast}
define_corners {*}$corners
foreach corner $corners {
  foreach library $::env([string toupper $corner]_LIB_FILES) {
    read_liberty -corner $corner $library
  }
}

read_db $::env(SEQUENCER_ODB)
foreach corner $corners {
  read_spef -corner $corner $::env(SEQUENCER_SPEF)
}

set ::clock_tree_built 1
read_sdc $::env(SEQUENCER_SDC)

# A load set after the SPEF is timed wrongly until the SPEF is read again.
foreach corner $corners {
  read_spef -corner $corner $::env(SEQUENCER_SPEF)
}

if {![check_setup -verbose]} {
  puts stderr "check_setup is not clean"
  exit 1
}

# worst paths
foreach corner $corners {
  report_checks -path_delay min_max -scenes $corner -fields {slew capacitance fanout}
}

# worst slack of each corner
foreach corner $corners {
  set scene [sta::find_scene $corner]
  foreach {check side} {setup max hold min} {
    set slack [sta::time_sta_ui [sta::worst_slack_scene $scene $side]]
    puts "worst_slack $check $corner [format %.4f $slack]"
  }
}
