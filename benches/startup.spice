biavel startup: output 100 ms after a supply ramp
* ------------------------------------------------------------------------
* startup.spice   start-up from a supply ramp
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

* 1 ms ramp from 1 ms, the bench current with it, fast settle held
* 10 ms after it
alter @vsupply[pwl] = [ 0 0 1m 0 2m $supply 1 $supply ]
alter @vbiassup[pwl] = [ 0 0 1m 0 2m $supply 1 $supply ]
alter @vtrim5[pwl] = [ 0 0 1m 0 2m $supply 1 $supply ]
alter @ibench[pwl] = [ 0 0 1m 0 2m 1u 1 1u ]
alter @vfs[pulse] = [ 0 $supply 2m 100n 100n 10m 1 ]
tran 50u 120m 0 500u
meas tran out_end_v find v(out) at=102m
meas tran vref_end_v find v(vref) at=102m
let out_err_mv = (out_end_v - vref_end_v) * 1e3
print out_err_mv
.endc
.end
