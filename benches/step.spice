biavel step: output shift 100 ms after a +-300 mV electrode step
* ------------------------------------------------------------------------
* step.spice   DC step recovery with fast settle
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
