* ------------------------------------------------------------------------
* highpass_search.spice   vb bisection for a set high-pass corner
* ------------------------------------------------------------------------
* Included between control sections, after the deck has set $supply, the
* target corner $corner_target in Hz and $vb_name, the name vb is printed
* under. It leaves vb at the corner and corner_hz as measured there.

.control
* vb rises while the response at the corner is within 3 dB of the passband
let corner_span = 40 / $corner_target
let corner_ratio = (1/sqrt(2)) * sqrt(1 + corner_span^2) / corner_span
set corner_ratio = "$&corner_ratio"
set vb_low = 0
set vb_high = $supply
repeat 16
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
