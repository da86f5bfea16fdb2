biavel function: transient gain at every word on a +-300 mV electrode offset
* ------------------------------------------------------------------------
* function.spice   whole channel at work
* ------------------------------------------------------------------------
.include channel_blocks.spice
.include channel_fixture.spice

.control
op
let supply_level = v(vdd)
set supply = "$&supply_level"

* vb for the 1 Hz corner
set corner_target = 1
set vb_name = vb_1hz
.endc
.include highpass_search.spice
.control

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
