Electrode noise of the conveyor
.option num_threads=1
.include $ROOT/bench/fixture.spice
.param iin=100n

* Supply, levels, bias and comparator load
XSURROUNDINGS vdd vset vrst rst_b z pbias pcas ncas nbias ibias core_surroundings vset_level=0.5

* Hold Z mid-ramp, also the nominal input of the noise run
VZ z_source 0 dc 1.05 ac 1
RZ z_source z 10

* Core, X joined to XS
XCORE vdd 0 vset we vrst rst_b z x x pbias pcas ncas nbias core

* Randles cell
XCELL we 0 randles iana={iin}

.control
set sqrnoise

* Integrate the WE noise from the conversion rate of each current up
* Noise below 1/T moves both ends of a conversion alike, so it is left out of the estimate.
foreach current 1e-7 1e-9
  alterparam iin = $current
  reset
  let start_hz = $current / 10e-12
  noise v(we) vz dec 20 $&start_hz 10meg
  let we_noise_uv = 1e6 * sqrt(onoise_total)
  let count_noise_pct = 100 * sqrt(2) * 10e-9 * we_noise_uv * 1e-6 / 10e-12
  if $current > 1e-8
    echo "we_noise_100na_uv = $&we_noise_uv"
    echo "count_noise_100na_pct = $&count_noise_pct"
  else
    echo "we_noise_1na_uv = $&we_noise_uv"
    echo "count_noise_1na_pct = $&count_noise_pct"
  end
end
.endc
.end
