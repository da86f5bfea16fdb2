biavel step: output shift 100 ms after a +-300 mV electrode step
* ------------------------------------------------------------------------
* step.spice   DC step recovery with fast settle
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

* +300 mV step at 5 ms, fast settle held 10 ms from the step
alter @voffset[pulse] = [ 0 0.3 5m 10u 10u 1 2 ]
alter @vfs[pulse] = [ 0 $supply 5m 100n 100n 10m 1 ]
tran 20u 110m 0 200u
meas tran prior_up_v avg v(out) from=3m to=5m
meas tran after_up_v find v(out) at=105m
let err_up_mv = (after_up_v - prior_up_v) * 1e3
print err_up_mv

* -300 mV step in a transient of its own, from a settled zero offset
alter @voffset[pulse] = [ 0 -0.3 5m 10u 10u 1 2 ]
tran 20u 110m 0 200u
meas tran prior_down_v avg v(out) from=3m to=5m
meas tran after_down_v find v(out) at=105m
let err_down_mv = (after_down_v - prior_down_v) * 1e3
print err_down_mv
.endc
.end
