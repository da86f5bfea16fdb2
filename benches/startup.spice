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

* vb rises until the response at 1 Hz is 3 dB under the passband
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
  if response < $corner_ratio
    set vb_low = $vb_try
  else
    set vb_high = $vb_try
  end
end
let vb_1hz = ($vb_low + $vb_high) / 2
alter vvb dc = $&vb_1hz
print vb_1hz

* 100 us ramp at 1 ms, fast settle held 10 ms after it
alter @vsupply[pwl] = [ 0 0 1m 0 1.1m $supply 1 $supply ]
alter @vbiassup[pwl] = [ 0 0 1m 0 1.1m $supply 1 $supply ]
alter @vtrim5[pwl] = [ 0 0 1m 0 1.1m $supply 1 $supply ]
alter @vfs[pulse] = [ 0 $supply 1.1m 100n 100n 10m 1 ]
tran 50u 120m 0 500u
meas tran out_end_v find v(out) at=101.1m
meas tran vref_end_v find v(vref) at=101.1m
let out_err_mv = (out_end_v - vref_end_v) * 1e3
print out_err_mv
.endc
.end
