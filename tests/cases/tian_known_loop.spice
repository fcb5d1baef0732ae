* Known loop for the Tian probe

* Transconductor with loaded output, a series resistor and a loaded sense node
gamp out 0 xs 0 1m
rout out 0 100k
cout out 0 10p
rs out x 1k
rx x 0 10k
cx x 0 1p
rin xs 0 50k
cin xs 0 2p

* Probe placed as in the loop bench
vinj xs x dc 0 ac 1
iinj 0 x dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Run the voltage injection
ac dec 20 1k 1g
let vs_voltage = v(xs)
set voltage_plot = $curplot

* Run the current injection
alter @vinj[acmag] = 0
alter @iinj[acmag] = 1
ac dec 20 1k 1g
let vs_voltage = {$voltage_plot}.vs_voltage
let iv_current = -i(vinj)
wrdata loop.dat vs_voltage iv_current

* Write the return ratio of the transconductor by hand analysis
let s = 2 * pi * frequency * j(1)
let z_out = 1 / (1 / 100k + s * 10p)
let z_in = 1 / (1 / 50k + s * 2p)
let z_x = 1 / (1 / 10k + s * 1p + 1 / z_in)
let z_node = 1 / (1 / z_out + 1 / (1k + z_x))
let t = 1m * z_node * z_x / (1k + z_x)
wrdata expected.dat t
.endc

.end
