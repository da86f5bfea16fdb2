biavel startup: output 100 ms after a supply ramp
* ------------------------------------------------------------------------
* startup.spice   start-up from a supply ramp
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
