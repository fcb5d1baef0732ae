Conveyor transfer with Z held mid-ramp
* The model extraction fills in the fields in dollar braces and saves the filled deck by its log.
.include ${header}
.include ${netlist}
.include ${fixture}
.option num_threads=1
.param analyte=1n

* Supply, levels, bias and comparator load
XSURROUNDINGS vdd vset vrst rst_b z pbias pcas ncas nbias ibias core_surroundings

* Hold Z, and measure the current into it
VZ z_source 0 ${z_v}
RZ z_source z 10

* Core, X joined to XS
XCORE vdd 0 vset we vrst rst_b z x x pbias pcas ncas nbias core

* Randles cell behind an ammeter at WE
VWE we we_cell 0
XCELL we_cell 0 randles iana={analyte}

.control
set num_threads=1
let points = ${points}
let index = 0
set analyte_list = ( )
set ix_list = ( )
set iz_list = ( )

* Step the analyte current from 1 nA to 100 nA, log-spaced
while index < points
  let analyte_now = 1e-9 * 10 ^ (2 * index / (points - 1))
  alterparam analyte = $&analyte_now
  reset
  op
  let ix_now = i(vwe)
  let iz_now = -i(vz)
  set analyte_list = ( $analyte_list $&analyte_now )
  set ix_list = ( $ix_list $&ix_now )
  set iz_list = ( $iz_list $&iz_now )
  destroy all
  let index = index + 1
end

* Write the sweep
setplot new
compose analyte values $analyte_list
compose ix values $ix_list
compose iz values $iz_list
set wr_singlescale
set wr_vecnames
wrdata ${data} ix iz
echo "transfer_done = 1"
.endc
.end
