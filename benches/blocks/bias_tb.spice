biavel bias mirror block bench
* ------------------------------------------------------------------------
* bias_tb.spice   bias mirror currents over supply, pins and start-up
* ------------------------------------------------------------------------

* kit models, .temp and the supply param from the runner's corner.spice
.include corner.spice
.include ../../spice/biavel_bias.spice
.option gmin=1e-15
.csparam run_supply = {supply}

* ---------------------------------------------------------------- supply
vdd           vdd       0          dc {supply}  pwl(0 0 20u {supply})
vsupply_bias  vdd       vdd_bias   0
vsupply_dac   vdd       vdd_dac    0

* Ideal source, stands in for the bench bias current. The off pfet is the
* output junction of a real bench mirror, which holds ibias below vdd plus
* a diode drop while the supply ramps.
ibench        vdd       ibias      1u
xbench_clamp  ibias  vdd  vdd  vdd  sky130_fd_pr__pfet_01v8  l=1  w=4  ad=1.16  as=1.16  pd=8.58  ps=8.58

* ---------------------------------------------------------------- block
xbias  ibias  ip1  ip2  in1  in2  idac  vdd_bias  0  biavel_bias

* ---------------------------------------------------------------- loads
* The diodes that each pin feeds in the core and the trim DAC, at their
* sizes: ip pins sink from pmos diodes, in pins source into nmos diodes.
vsense_ip1    ip1_load  ip1        0
vsense_ip2    ip2_load  ip2        0
vsense_in1    in1       in1_load   0
vsense_in2    in2       in2_load   0
vsense_idac   idac_load idac       0

xload_ip1_1  ip1_mid   ip1_load  vdd       vdd  sky130_fd_pr__pfet_01v8      l=10  w=50   ad=14.5   as=14.5   pd=100.58  ps=100.58
xload_ip1_2  ip1_load  ip1_load  ip1_mid   vdd  sky130_fd_pr__pfet_01v8      l=10  w=50   ad=14.5   as=14.5   pd=100.58  ps=100.58
xload_ip2    ip2_load  ip2_load  vdd       vdd  sky130_fd_pr__pfet_01v8_lvt  l=20  w=1.6  ad=0.464  as=0.464  pd=3.78    ps=3.78
xload_in1_1  in1_load  in1_load  in1_1     0    sky130_fd_pr__nfet_01v8      l=19  w=7.5  ad=2.175  as=2.175  pd=15.58   ps=15.58
xload_in1_2  in1_1     in1_load  in1_2     0    sky130_fd_pr__nfet_01v8      l=19  w=7.5  ad=2.175  as=2.175  pd=15.58   ps=15.58
xload_in1_3  in1_2     in1_load  in1_3     0    sky130_fd_pr__nfet_01v8      l=19  w=7.5  ad=2.175  as=2.175  pd=15.58   ps=15.58
xload_in1_4  in1_3     in1_load  in1_4     0    sky130_fd_pr__nfet_01v8      l=19  w=7.5  ad=2.175  as=2.175  pd=15.58   ps=15.58
xload_in1_5  in1_4     in1_load  in1_5     0    sky130_fd_pr__nfet_01v8      l=19  w=7.5  ad=2.175  as=2.175  pd=15.58   ps=15.58
xload_in1_6  in1_5     in1_load  0         0    sky130_fd_pr__nfet_01v8      l=19  w=7.5  ad=2.175  as=2.175  pd=15.58   ps=15.58
xload_in2    in2_load  in2_load  0         0    sky130_fd_pr__nfet_01v8      l=20  w=0.6  ad=0.174  as=0.174  pd=1.78    ps=1.78

* trim DAC diode, its 40 unit sources as one device
xload_idac idac_load idac_load vdd_dac vdd_dac  sky130_fd_pr__pfet_01v8  l=20  w=120  ad=34.8   as=34.8   pd=240.58  ps=240.58

* ---------------------------------------------------------------- compliance copy
* A second block with its pins on swept sources gives the output
* current against pin voltage. Its own supply stays on during the ramp.

xsweep  ibias_sweep  ip_pin  ip_pin  in_pin  in_pin  idac_pin  vdd_sweep  0  biavel_bias
vsupply_sweep vdd_sweep 0          {supply}
ibench_sweep  vdd_sweep ibias_sweep  1u
vip_pin       ip_pin    0          1.0
vin_pin       in_pin    0          0.6
vidac_pin     idac_pin  0          1.0

.control
let ip1_na     = vector(3)
let ip2_na     = vector(3)
let in1_na     = vector(3)
let in2_na     = vector(3)
let idac_na    = vector(3)
let supply_ua  = vector(3)
let ip_worst   = vector(3)
let in_worst   = vector(3)
let idac_worst = vector(3)
let index = 0

* supply points, the run's own in the middle
foreach supply 1.71 $&run_supply 1.89
  alter vdd dc = $supply
  alter vsupply_sweep dc = $supply
  op
  let ip1_na[index]    = i(vsense_ip1)*1e9
  let ip2_na[index]    = i(vsense_ip2)*1e9
  let in1_na[index]    = i(vsense_in1)*1e9
  let in2_na[index]    = i(vsense_in2)*1e9
  let idac_na[index]   = i(vsense_idac)*1e9
  let supply_ua[index] = i(vsupply_bias)*1e6

  * pin ranges, two outputs of each kind tied together
  dc vip_pin 0.4 $supply 0.025
  let error_ip = 100*abs(-i(vip_pin)/1u - 1)
  let ip_worst[index] = vecmax(error_ip)
  let upper = $supply - 0.4
  dc vin_pin 0 $&upper 0.025
  let error_in = 100*abs(i(vin_pin)/1u - 1)
  let in_worst[index] = vecmax(error_in)
  dc vidac_pin 0.8 1.5 0.025
  let error_idac = 100*abs(-i(vidac_pin)/(idac_na[index]*1e-9) - 1)
  let idac_worst[index] = vecmax(error_idac)
  let index = index + 1
end

* figures at the run's supply
let nominal_ip1  = ip1_na[1]
let nominal_ip2  = ip2_na[1]
let nominal_in1  = in1_na[1]
let nominal_in2  = in2_na[1]
let nominal_idac = idac_na[1]
let nominal_supply = supply_ua[1]
echo "ip1_na = $&nominal_ip1"
echo "ip2_na = $&nominal_ip2"
echo "in1_na = $&nominal_in1"
echo "in2_na = $&nominal_in2"
echo "idac_na = $&nominal_idac"
echo "supply_ua = $&nominal_supply"

* spread over 1.71 to 1.89 V
let spread_ip1  = 100*(vecmax(ip1_na) - vecmin(ip1_na))/ip1_na[1]
let spread_ip2  = 100*(vecmax(ip2_na) - vecmin(ip2_na))/ip2_na[1]
let spread_in1  = 100*(vecmax(in1_na) - vecmin(in1_na))/in1_na[1]
let spread_in2  = 100*(vecmax(in2_na) - vecmin(in2_na))/in2_na[1]
let spread_idac = 100*(vecmax(idac_na) - vecmin(idac_na))/idac_na[1]
let supply_max  = vecmax(supply_ua)
echo "ip1_supply_spread_pct = $&spread_ip1"
echo "ip2_supply_spread_pct = $&spread_ip2"
echo "in1_supply_spread_pct = $&spread_in1"
echo "in2_supply_spread_pct = $&spread_in2"
echo "idac_supply_spread_pct = $&spread_idac"
echo "supply_max_ua = $&supply_max"

* worst error over the pin ranges
let worst_ip   = vecmax(ip_worst)
let worst_in   = vecmax(in_worst)
let worst_idac = vecmax(idac_worst)
echo "ip_pin_range_error_pct = $&worst_ip"
echo "in_pin_range_error_pct = $&worst_in"
echo "idac_pin_range_error_pct = $&worst_idac"

* start-up on a 20 us supply ramp
tran 0.5u 200u
let final_ip1  = i(vsense_ip1)[length(time) - 1]*1e9
let final_in1  = i(vsense_in1)[length(time) - 1]*1e9
let final_idac = i(vsense_idac)[length(time) - 1]*1e9
let away_ip1   = abs(i(vsense_ip1)*1e9/final_ip1 - 1) gt 0.01
let away_in1   = abs(i(vsense_in1)*1e9/final_in1 - 1) gt 0.01
let away_idac  = abs(i(vsense_idac)*1e9/final_idac - 1) gt 0.01
let settle_us  = 1e6*vecmax(time*(away_ip1 + away_in1 + away_idac))
echo "startup_ip1_na = $&final_ip1"
echo "startup_in1_na = $&final_in1"
echo "startup_idac_na = $&final_idac"
echo "startup_settle_us = $&settle_us"
.endc

.end
