* ------------------------------------------------------------------------
* noise_curve.spice   input-referred noise density for the datasheet
* ------------------------------------------------------------------------
* Included after the channel and its fixture. The density goes to
* noise_density.txt in the working folder, in nV/sqrt(Hz).

* test current into Vpn, idle but for one ac point
iprobe    0        xdut.xcore.vpn dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames
op
let supply_level = v(vdd)
set supply = "$&supply_level"

* vb for the 0.1 Hz corner, 35.5 dB
set corner_target = 0.1
set vb_name = vb_0p1hz
.endc
.include ../highpass_search.spice
.control
set corner = "$&corner_hz"

* divider at Vpn and temperature
ac lin 1 40 40
let divider = mag(v(elec) - v(xdut.xcore.vpn)) / mag(v(signal) - v(offset))
set divider = "$&divider"
let kelvin = @r.xrecelec.rseries[temp] + 273.15
set kelvin = "$&kelvin"

* whole resistance at Vpn, from a test current at a hundredth of the corner
let probe_hz = $corner / 100
set probe_hz = "$&probe_hz"
alter vsignal ac = 0
alter iprobe ac = 1
ac lin 1 $probe_hz $probe_hz
let vpn_ohm = mag(v(xdut.xcore.vpn) - v(elec))
set vpn_ohm = "$&vpn_ohm"
alter iprobe ac = 0
alter vsignal ac = 1

* density referred to the electrode source, from the spectrum plot that
* noise leaves just before its totals
noise v(out) vsignal dec 20 0.1 10k
setplot previous
let transistors_nv = inoise_spectrum * 1e9

* The kit's channel noise at Vds = 0 is far below 4kT/R, so the
* pseudo-resistor share is added as the density 4kTR (fc/d)^2 / f^2, as
* the noise bench integrates it.
let pseudo_nv = sqrt(4 * boltz * $kelvin * $vpn_ohm) * ($corner / $divider) / frequency * 1e9
let total_nv = sqrt(transistors_nv^2 + pseudo_nv^2)
wrdata noise_density.txt transistors_nv pseudo_nv total_nv
.endc
