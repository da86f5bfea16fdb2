biavel power: supply power from a transient at idle
* ------------------------------------------------------------------------
* power.spice   idle supply power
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

* supply current averaged once settled
tran 20u 20m 0 200u
meas tran supply_a avg i(vsupply) from=10m to=20m
let supply_uw = -supply_a * $supply * 1e6
print supply_uw
.endc
.end
