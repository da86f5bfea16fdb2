* ------------------------------------------------------------------------
* loop.spice   loop crossover of every gain word, Tian probe
* ------------------------------------------------------------------------
* Included after benches/loop_fixture.spice. The crossover of the loop
* gain is beta times the open-loop GBW, and its phase margin places the
* loop's second pole.

.control
let supply_level = @vsupply[dc]
set word = 0
while $word < 4
  let level1 = floor($word / 2) * supply_level
  let level0 = ($word - 2 * floor($word / 2)) * supply_level
  alter vgain1 dc = $&level1
  alter vgain0 dc = $&level0

  alter iinject ac = 0
  alter vinject ac = 1
  ac dec 20 500 5meg
  let voltage_ratio = -v(vnp_ladder) / v(probe)
  set voltage_plot = $curplot
  alter vinject ac = 0
  alter iinject ac = 1
  ac dec 20 500 5meg
  let current_ratio = -i(vinject) / i(vmeter)
  let loop_gain = ({$voltage_plot}.voltage_ratio * current_ratio - 1) / ({$voltage_plot}.voltage_ratio + current_ratio + 2)
  let loop_db = db(loop_gain)
  let loop_deg = ph(loop_gain) * 180 / pi
  meas ac crossover_$word when loop_db=0 fall=1
  meas ac crossover_deg_$word find loop_deg at=crossover_$word

  * a lag past 180 degrees reads as a positive angle, as in the loop bench
  let lag_deg = crossover_deg_$word - 360 * (crossover_deg_$word gt 0)
  let margin_$word = 180 + lag_deg
  print margin_$word
  let next = $word + 1
  set word = "$&next"
end
.endc
