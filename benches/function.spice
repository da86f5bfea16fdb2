biavel function: transient gain at every word on a +-300 mV electrode offset
* ------------------------------------------------------------------------
* function.spice   whole channel at work
* ------------------------------------------------------------------------
.include channel_blocks.spice
.include channel_fixture.spice

.control
op
let vpp_vpn_uv = (v(elec) - v(xdut.xcore.vpn)) * 1e6
print vpp_vpn_uv
let supply_level = v(vdd)
set supply = "$&supply_level"

* vb rises while the response at 1 Hz is within 3 dB of the passband
let corner_ratio = (1/sqrt(2)) * sqrt(1 + 40^2) / 40
set corner_ratio = "$&corner_ratio"
set vb_low = 0
set vb_high = $supply
repeat 16
  let vb_try = ($vb_low + $vb_high) / 2
  set vb_try = "$&vb_try"
  alter vvb dc = $vb_try
  ac lin 3 1 40
  let response = mag(v(out)[0]) / mag(v(out)[2])
  if response > $corner_ratio
    set vb_low = $vb_try
  else
    set vb_high = $vb_try
  end
end
let vb_1hz = ($vb_low + $vb_high) / 2
alter vvb dc = $&vb_1hz
print vb_1hz

* the corner reached, on which every figure below rests
ac dec 50 0.5 40
let corner_db = vdb(out)[length(frequency) - 1] - 3.0103
meas ac corner_hz when vdb(out)=$&corner_db rise=1 from=0.5 to=2
let corner_error_pct = (corner_hz / 1 - 1) * 100
print corner_error_pct

* each word on each electrode offset, from its settled operating point
foreach offset 0.3 -0.3
  alter @voffset[pulse] = [ $offset $offset 1m 10u 10u 1 2 ]

  alter vgain1 dc = 0
  alter vgain0 dc = 0
  alter @vsignal[sin] = [ 0 4e-3 40 ]
  tran 20u 75m 0 100u
  meas tran out_pp_v pp v(out) from=50m to=75m
  let gain_err_db = db(out_pp_v / (2 * 4e-3)) - 35.5
  print gain_err_db

  alter vgain1 dc = 0
  alter vgain0 dc = $supply
  alter @vsignal[sin] = [ 0 2e-3 40 ]
  tran 20u 75m 0 100u
  meas tran out_pp_v pp v(out) from=50m to=75m
  let gain_err_db = db(out_pp_v / (2 * 2e-3)) - 41.5
  print gain_err_db

  alter vgain1 dc = $supply
  alter vgain0 dc = 0
  alter @vsignal[sin] = [ 0 1e-3 40 ]
  tran 20u 75m 0 100u
  meas tran out_pp_v pp v(out) from=50m to=75m
  let gain_err_db = db(out_pp_v / (2 * 1e-3)) - 47.6
  print gain_err_db

  alter vgain1 dc = $supply
  alter vgain0 dc = $supply
  alter @vsignal[sin] = [ 0 0.5e-3 40 ]
  tran 20u 75m 0 100u
  meas tran out_pp_v pp v(out) from=50m to=75m
  let gain_err_db = db(out_pp_v / (2 * 0.5e-3)) - 53.6
  print gain_err_db
end
.endc
.end
