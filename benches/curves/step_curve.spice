* ------------------------------------------------------------------------
* step_curve.spice   electrode step recovery for the datasheet
* ------------------------------------------------------------------------
* Included after the channel and its fixture. Curves go to step_up.txt
* and step_down.txt in the working folder.

.control
set wr_singlescale
set wr_vecnames
op
let supply_level = v(vdd)
set supply = "$&supply_level"

* vb for the 1 Hz corner
set corner_target = 1
set vb_name = vb_1hz
.endc
.include ../highpass_search.spice
.control

* +300 mV step at 5 ms, fast settle held 10 ms from the step
alter @voffset[pulse] = [ 0 0.3 5m 10u 10u 1 2 ]
alter @vfs[pulse] = [ 0 $supply 5m 100n 100n 10m 1 ]
tran 20u 150m 0 200u
let elec_vpn = v(elec) - v(xdut.xcore.vpn)
wrdata step_up.txt v(out) elec_vpn

* -300 mV step in a transient of its own, from a settled zero offset
alter @voffset[pulse] = [ 0 -0.3 5m 10u 10u 1 2 ]
tran 20u 150m 0 200u
let elec_vpn = v(elec) - v(xdut.xcore.vpn)
wrdata step_down.txt v(out) elec_vpn
.endc
