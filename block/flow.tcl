# Each step stops the flow on its first error and names itself, so that make
# block leaves nothing behind from a half-finished run.
proc step {name body} {
  puts "== flow: $name"
  if {[catch {uplevel 1 $body} message]} {
    puts stderr "flow: step $name failed: $message"
    exit 1
  }
}

foreach variable {CLAD_TECH_LEF CLAD_LEFS CLAD_LIBERTY CLAD_NETLIST CLAD_SDC CLAD_FLOORPLAN CLAD_OUT} {
  if {![info exists ::env($variable)] || $::env($variable) eq ""} {
    puts stderr "flow: $variable is not set"
    exit 1
  }
}
set out $::env(CLAD_OUT)

step read {
  read_lef $::env(CLAD_TECH_LEF)
  foreach lef $::env(CLAD_LEFS) {
    read_lef $lef
  }
  read_liberty $::env(CLAD_LIBERTY)
  read_verilog $::env(CLAD_NETLIST)
  link_design clad_block
  foreach library [[ord::get_db] getLibs] {
    foreach master [$library getMasters] {
      if {[$master getSite] eq "NULL"} {
        error "cell [$master getName] has no site"
      }
    }
  }
  read_sdc $::env(CLAD_SDC)
}

step floorplan {
  source $::env(CLAD_FLOORPLAN)
}

step power {
  add_global_connection -net VDD -pin_pattern {^VDD$} -power
  add_global_connection -net VSS -pin_pattern {^VSS$} -ground
  global_connect
  set_voltage_domain -name Core -power VDD -ground VSS
  define_pdn_grid -name core -voltage_domains Core -pins Metal4
  add_pdn_stripe -grid core -layer Metal1 -width $rail_width -followpins
  # the straps of each net join the rails of every row, and are the block's supply pins
  add_pdn_stripe -grid core -layer Metal4 -width 1.2 -pitch 15.36 -offset 6.0 -spacing 2.4 -extend_to_boundary
  add_pdn_connect -grid core -layers {Metal1 Metal4}
  pdngen
}

step pins {
  place_pins -hor_layers Metal3 -ver_layers Metal2
}

step place {
  global_placement -density 0.6
  detailed_placement
  check_placement -verbose
}

step route {
  set_routing_layers -signal Metal2-Metal5
  global_route
  detailed_route -output_drc $out/route_drc.rpt -or_seed 1
}

step fill {
  filler_placement {clad_fill_2 clad_fill_1}
  check_placement -verbose
}

step write {
  write_db $out/clad_block.odb
  write_def $out/clad_block.def
}
