biavel loop: loop gain at 35.5 dB by a Tian probe on the vnp net
* ------------------------------------------------------------------------
* loop.spice   loop stability of the channel
* ------------------------------------------------------------------------
.include channel_blocks.spice
.include loop_fixture.spice

.control
op
let vpp_vpn_uv = (v(elec) - v(xcore.vpn)) * 1e6
print vpp_vpn_uv

* voltage injection, then current injection; the first sweep's plot is ac1
alter vinject ac = 1
ac dec 20 0.1 100meg
let voltage_ratio = -v(vnp_ladder) / v(probe)
let feedback = v(vnp_ladder) / v(out)
alter vinject ac = 0
alter iinject ac = 1
ac dec 20 0.1 100meg
let current_ratio = -i(vinject) / i(vmeter)
let loop_gain = (ac1.voltage_ratio * current_ratio - 1) / (ac1.voltage_ratio + current_ratio + 2)
let loop_db = db(loop_gain)
let loop_deg = ph(loop_gain) * 180 / pi

* margin at unity loop gain, open-loop gain and its unity frequency
meas ac f_cross_hz when loop_db=0 fall=1
meas ac phase_cross_deg find loop_deg at=f_cross_hz

* A lag past 180 degrees reads as a positive angle, so it is taken back
* by a turn. The loop never leads at its crossover.
let lag_deg = phase_cross_deg - 360 * (phase_cross_deg gt 0)
let pm_deg = 180 + lag_deg
print pm_deg
let open_db = loop_db - db(ac1.feedback)
let a0_db = open_db[0]
print a0_db
meas ac gbw_hz when open_db=0 fall=1
.endc
.end
