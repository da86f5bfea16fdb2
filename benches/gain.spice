biavel gain: 40 Hz gain error at every word, upper corner at 47.6 dB
* ------------------------------------------------------------------------
* gain.spice   closed-loop gain of the channel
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

* level shift at the operating point: follower and pseudo-resistor Vsg.
* The drawn core's devices are renumbered by extraction, so the follower's
* current is taken in the core block bench, and here its Vsg shows it on.
op
let follower_vsg_mv = (v(xdut.xcore.ls) - v(elec)) * 1e3
let pseudo_vsg_mv = (v(elec) - v(xdut.xcore.vg)) * 1e3
print follower_vsg_mv pseudo_vsg_mv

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
