biavel noise: input-referred noise, 1 Hz to 1 kHz, 0.1 Hz corner
* ------------------------------------------------------------------------
* noise.spice   input-referred noise at 35.5 dB
* ------------------------------------------------------------------------
.include channel_blocks.spice
.include channel_fixture.spice

.control
op
let vpp_vpn_uv = (v(elec) - v(xdut.xcore.vpn)) * 1e6
print vpp_vpn_uv
let supply_level = v(vdd)
set supply = "$&supply_level"

* vb for the 0.1 Hz corner
set corner_target = 0.1
set vb_name = vb_0p1hz
.endc
.include highpass_search.spice
.control
set corner = "$&corner_hz"

* divider at Vpn and pseudo-resistance at the operating point
ac lin 1 40 40
let divider = mag(v(elec) - v(xdut.xcore.vpn)) / mag(v(signal) - v(offset))
print divider
set divider = "$&divider"
op
let pseudo_ohm = 1 / @m.xdut.xcore.xpseudo_1.msky130_fd_pr__pfet_01v8_lvt[gds] + 1 / @m.xdut.xcore.xpseudo_2.msky130_fd_pr__pfet_01v8_lvt[gds]
let kelvin = @r.xrecelec.rseries[temp] + 273.15
print pseudo_ohm kelvin
set pseudo_ohm = "$&pseudo_ohm"
set kelvin = "$&kelvin"

* integrated over 1 Hz to 1 kHz, referred to the electrode source
noise v(out) vsignal dec 20 1 1k 1
let vin_noise_uvrms = inoise_total * 1e6
let pseudo_model_uvrms = sqrt(inoise_total.m.xdut.xcore.xpseudo_1.msky130_fd_pr__pfet_01v8_lvt^2 + inoise_total.m.xdut.xcore.xpseudo_2.msky130_fd_pr__pfet_01v8_lvt^2) * 1e6

* The kit's channel noise at Vds = 0 is far below 4kT/R, so the
* pseudo-resistor share is replaced by 4kTR (fc/d)^2 (1/f1 - 1/f2).
let pseudo_kt_uvrms = sqrt(4 * boltz * $kelvin * $pseudo_ohm * ($corner / $divider)^2 * (1 - 1 / 1000)) * 1e6
let vin_uvrms = sqrt(vin_noise_uvrms^2 - pseudo_model_uvrms^2 + pseudo_kt_uvrms^2)
print vin_noise_uvrms pseudo_model_uvrms pseudo_kt_uvrms vin_uvrms
.endc
.end
