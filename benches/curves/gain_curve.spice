* ------------------------------------------------------------------------
* gain_curve.spice   gain against frequency for the datasheet
* ------------------------------------------------------------------------
* Included after the channel and its fixture. Curves go to gain_*.txt in
* the working folder.

.control
set wr_singlescale
set wr_vecnames
op
let supply_level = v(vdd)
set supply = "$&supply_level"

* vb for the 1 Hz corner
set corner_target = 1
set vb_name = vb_1hz
.endc
.include ../highpass_search.spice
.control

* every word at the 1 Hz corner
set word = 0
while $word < 4
  let level1 = floor($word / 2) * $supply
  let level0 = ($word - 2 * floor($word / 2)) * $supply
  alter vgain1 dc = $&level1
  alter vgain0 dc = $&level0
  ac dec 40 0.01 1meg
  let gain_db = db(mag(v(out)) / mag(v(signal) - v(offset)))
  wrdata gain_1hz_word{$word}.txt gain_db
  let next = $word + 1
  set word = "$&next"
end
alter vgain1 dc = 0
alter vgain0 dc = 0

* vb for the 0.1 Hz corner
set corner_target = 0.1
set vb_name = vb_0p1hz
.endc
.include ../highpass_search.spice
.control

* 35.5 dB at the 0.1 Hz corner
ac dec 40 0.01 1meg
let gain_db = db(mag(v(out)) / mag(v(signal) - v(offset)))
wrdata gain_0p1hz_word0.txt gain_db
.endc
