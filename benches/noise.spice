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

* vb rises while the response at 0.1 Hz is within 3 dB of the passband
let corner_ratio = (1/sqrt(2)) * sqrt(1 + 400^2) / 400
set corner_ratio = "$&corner_ratio"
set vb_low = 0
set vb_high = $supply
repeat 16
  let vb_try = ($vb_low + $vb_high) / 2
  set vb_try = "$&vb_try"
  alter vvb dc = $vb_try
  ac lin 3 0.1 40
  let response = mag(v(out)[0]) / mag(v(out)[2])
  if response > $corner_ratio
    set vb_low = $vb_try
  else
    set vb_high = $vb_try
  end
end
let vb_0p1hz = ($vb_low + $vb_high) / 2
alter vvb dc = $&vb_0p1hz
print vb_0p1hz

* the corner reached, on which every figure below rests
ac dec 50 0.05 40
let corner_db = vdb(out)[length(frequency) - 1] - 3.0103
meas ac corner_hz when vdb(out)=$&corner_db rise=1 from=0.05 to=0.2
let corner_error_pct = (corner_hz / 0.1 - 1) * 100
print corner_error_pct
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
