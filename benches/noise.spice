biavel noise: input-referred noise, 1 Hz to 1 kHz, 0.1 Hz corner
* ------------------------------------------------------------------------
* noise.spice   input-referred noise at 35.5 dB
* ------------------------------------------------------------------------
.include channel_blocks.spice
.include channel_fixture.spice

* test current into Vpn, idle but for one ac point
iprobe    0        xdut.xcore.vpn dc 0 ac 0

.control
op
let supply_level = v(vdd)
set supply = "$&supply_level"

* vb for the 0.1 Hz corner
set corner_target = 0.1
set vb_name = vb_0p1hz
.endc
.include highpass_search.spice
.control
set corner = "$&corner_hz"

* divider at Vpn and temperature
ac lin 1 40 40
let divider = mag(v(elec) - v(xdut.xcore.vpn)) / mag(v(signal) - v(offset))
print divider
set divider = "$&divider"
let kelvin = @r.xrecelec.rseries[temp] + 273.15
print kelvin
set kelvin = "$&kelvin"

* Junctions on Vpn at zero bias conduct as much as the pseudo-resistors at
* 70 C and make 4kTG of noise that .noise does not show, so the resistance
* that sets the corner is taken from a test current at a hundredth of it.
let probe_hz = $corner / 100
set probe_hz = "$&probe_hz"
alter vsignal ac = 0
alter iprobe ac = 1
ac lin 1 $probe_hz $probe_hz
let vpn_ohm = mag(v(xdut.xcore.vpn) - v(elec))
print vpn_ohm
set vpn_ohm = "$&vpn_ohm"
alter iprobe ac = 0
alter vsignal ac = 1

* integrated over 1 Hz to 1 kHz, referred to the electrode source
noise v(out) vsignal dec 20 1 1k 1
print all > noise_devices.txt
let vin_noise_uvrms = inoise_total * 1e6

* The kit's channel noise at Vds = 0 is far below 4kT/R, so the
* pseudo-resistor share is added as 4kTR (fc/d)^2 (1/f1 - 1/f2), with R the
* whole resistance at Vpn. The kit's own small share of those devices stays
* in, since extraction renumbers them, which overstates the total slightly.
let pseudo_kt_uvrms = sqrt(4 * boltz * $kelvin * $vpn_ohm * ($corner / $divider)^2 * (1 - 1 / 1000)) * 1e6
let vin_uvrms = sqrt(vin_noise_uvrms^2 + pseudo_kt_uvrms^2)
print vin_noise_uvrms pseudo_kt_uvrms vin_uvrms
.endc
.end
