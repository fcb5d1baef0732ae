# Cell delays of the routed control at one corner

# read the routed database with the corner's library and the extracted wires
foreach name {LIBERTY RESULTS SDF} {
  if { ![info exists ::env($name)] } {
    error "sdf.tcl: $name is not set"
  }
}
read_liberty $::env(LIBERTY)
read_db $::env(RESULTS)/6_final.odb
read_sdc $::env(RESULTS)/6_final.sdc
read_spef $::env(RESULTS)/6_final.spef

# write the delays with a typical value, which Icarus reads
write_sdf -divider . -include_typ -no_timestamp -no_version $::env(SDF)
