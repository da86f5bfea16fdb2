* ------------------------------------------------------------------------
* highpass_search.spice   vb search for a set high-pass corner
* ------------------------------------------------------------------------
* Included between control sections, after the deck has set $supply, the
* target corner $corner_target in Hz and $vb_name, the name vb is printed
* under. It leaves vb at the corner and corner_hz as measured there.

.control
* vb steps down from 0.7 V in 25 mV steps until the response at the corner
* is within 3 dB of the passband, then bisection closes on it. No trial
* sits far below the corner: with the periphery extracted, a trial 0.1 V
* under the 0.1 Hz setting at tt holds Vpn through about 3e13 ohm, and its
* operating point failed and fell back to a transient that ran for minutes.
* A 25 mV step stays within a factor of 8 of the corner's resistance at
* ss_cold, where R(vb) is steepest. Every corner's vb for 1 Hz and 0.1 Hz
* lies under 0.6 V.
let corner_span = 40 / $corner_target
let corner_ratio = (1/sqrt(2)) * sqrt(1 + corner_span^2) / corner_span
set corner_ratio = "$&corner_ratio"
set vb_low = 0
set vb_high = $supply
set vb_step = 0.725
while $vb_step > 0.03
  let vb_next = $vb_step - 0.025
  set vb_step = "$&vb_next"
  alter vvb dc = $vb_step
  ac lin 3 $corner_target 40
  let response = mag(v(out)[0]) / mag(v(out)[2])
  if response > $corner_ratio
    set vb_low = $vb_step
    break
  end
  set vb_high = $vb_step
end
repeat 10
  let vb_try = ($vb_low + $vb_high) / 2
  set vb_try = "$&vb_try"
  alter vvb dc = $vb_try
  ac lin 3 $corner_target 40
  let response = mag(v(out)[0]) / mag(v(out)[2])
  if response > $corner_ratio
    set vb_low = $vb_try
  else
    set vb_high = $vb_try
  end
end
let vb_set = ($vb_low + $vb_high) / 2
alter vvb dc = $&vb_set
let $vb_name = vb_set
print $vb_name

* leaks through the pseudo-resistors show at Vpn once vb is set
op
let vpp_vpn_uv = (v(elec) - v(xdut.xcore.vpn)) * 1e6
print vpp_vpn_uv

* the corner reached, on which every figure of the deck rests
let corner_low = $corner_target / 2
let corner_high = $corner_target * 2
set corner_low = "$&corner_low"
set corner_high = "$&corner_high"
ac dec 50 $corner_low 40
let corner_db = vdb(out)[length(frequency) - 1] - 3.0103
meas ac corner_hz when vdb(out)=$&corner_db rise=1 from=$corner_low to=$corner_high
let corner_error_pct = (corner_hz / $corner_target - 1) * 100
print corner_error_pct
.endc
