biavel hpcorner: lowest high-pass corner, vb at the end of its range
* ------------------------------------------------------------------------
* hpcorner.spice   high-pass corner with vb at 0 V
* ------------------------------------------------------------------------
.include channel_blocks.spice
.include channel_fixture.spice

* At vb = 0 the replica sink is off and vg rises to within a few mV of ls,
* far from the fixture's typical levels. Without a guess there the
* operating point at ss_cold failed outright, gmin and source stepping
* included, once the trim DAC was redrawn.
.nodeset v(xdut.xcore.vg)={vref+0.5}

.control
op
let vpp_vpn_uv = (v(elec) - v(xdut.xcore.vpn)) * 1e6
print vpp_vpn_uv
let supply_level = v(vdd)
set supply = "$&supply_level"

* vb at 0 V leaves the replica sink off, the highest pseudo-resistance.
* Vpn is then held through about 1e15 ohm, and its operating point needs
* more Newton steps than the default 100.
option itl1=2000
alter vvb dc = 0
ac dec 10 1e-7 40
let passband_db = vdb(out)[length(frequency) - 1]
let corner_db = passband_db - 3.0103
meas ac fc_min_hz when vdb(out)=$&corner_db rise=1
.endc
.end
