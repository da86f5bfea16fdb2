* ------------------------------------------------------------------------
* loop.spice   loop crossover of every gain word, Tian probe
* ------------------------------------------------------------------------
* Included after benches/loop_fixture.spice. The crossover of the loop
* gain is the closed loop's upper pole, beta times the open-loop GBW.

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
  meas ac crossover_$word when loop_db=0 fall=1
  let next = $word + 1
  set word = "$&next"
end
.endc
