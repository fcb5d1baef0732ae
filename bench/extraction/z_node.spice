Capacitance and leakage of Z
* The model extraction fills in the fields in dollar braces and saves the filled deck by its log.
.include ${header}
.include ${netlist}
.include ${fixture}
.option num_threads=1

* Lower gmin to keep its 1 pS per junction out of a picoampere figure
.option gmin=1e-15
.param vz=1.05

* Supply, levels, bias and comparator load, and the channel's wire on Z
XSURROUNDINGS vdd vset vrst rst_b z pbias pcas ncas nbias ibias core_surroundings
CWZ z 0 ${wire_f}

* Hold Z with a small AC drive
VZ z_source 0 dc {vz} ac 1
RZ z_source z 10

* Core, X joined to XS
XCORE vdd 0 vset we vrst rst_b z x x pbias pcas ncas nbias core

* Randles cell with no analyte current and Rct taken out
XCELL we 0 randles iana=0 rct=1e15

.control
set num_threads=1
set vz_list = ( )
set leak_list = ( )
set cap_list = ( )

* Step Z over the ramp, leakage from the operating point and C from the AC current
foreach level ${levels}
  alterparam vz = $level
  reset
  op
  let leak_now = -i(vz)
  set leak_list = ( $leak_list $&leak_now )
  ac lin 1 ${probe_hz} ${probe_hz}
  let cap_now = -imag(i(vz)) / (2 * pi * ${probe_hz})
  set cap_list = ( $cap_list $&cap_now )
  set vz_list = ( $vz_list $level )
  destroy all
end

* Write the sweep
setplot new
compose vz values $vz_list
compose leak values $leak_list
compose cap values $cap_list
set wr_singlescale
set wr_vecnames
wrdata ${data} leak cap
echo "z_node_done = 1"
.endc
.end
