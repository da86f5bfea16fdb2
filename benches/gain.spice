biavel gain: 40 Hz gain error at every word, upper corner at 47.6 dB
* ------------------------------------------------------------------------
* gain.spice   closed-loop gain of the channel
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

* gain error at 40 Hz, every word
alter vgain1 dc = 0
alter vgain0 dc = 0
ac lin 1 40 40
let err_35p5_db = db(mag(v(out)) / mag(v(signal) - v(offset))) - 35.5
let divider_db = db(mag(v(elec) - v(xdut.xcore.vpn)) / mag(v(signal) - v(offset)))
print err_35p5_db divider_db
alter vgain0 dc = $supply
ac lin 1 40 40
let err_41p5_db = db(mag(v(out)) / mag(v(signal) - v(offset))) - 41.5
print err_41p5_db
alter vgain1 dc = $supply
alter vgain0 dc = 0
ac lin 1 40 40
let err_47p6_db = db(mag(v(out)) / mag(v(signal) - v(offset))) - 47.6
print err_47p6_db
alter vgain0 dc = $supply
ac lin 1 40 40
let err_53p6_db = db(mag(v(out)) / mag(v(signal) - v(offset))) - 53.6
print err_53p6_db

* upper corner at 47.6 dB
alter vgain0 dc = 0
ac dec 50 40 10meg
let passband_db = vdb(out)[0]
let corner_db = passband_db - 3.0103
meas ac fhigh_47p6_hz when vdb(out)=$&corner_db fall=1
.endc
.end
