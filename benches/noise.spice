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

* vb rises until the response at 0.1 Hz is 3 dB under the passband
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
  if response < $corner_ratio
    set vb_low = $vb_try
  else
    set vb_high = $vb_try
  end
end
let vb_0p1hz = ($vb_low + $vb_high) / 2
alter vvb dc = $&vb_0p1hz
print vb_0p1hz

* integrated over 1 Hz to 1 kHz, referred to the electrode source
noise v(out) vsignal dec 20 1 1k
print inoise_total onoise_total
let vin_uvrms = inoise_total * 1e6
print vin_uvrms

.endc
.end
