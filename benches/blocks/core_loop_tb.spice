biavel core open-loop bench, loop broken at vnp
* ------------------------------------------------------------------------
* core_loop_tb.spice   core open-loop gain and loop margin
* ------------------------------------------------------------------------

* kit models, .temp and the supply param from the runner's corner.spice
.include corner.spice
.include ../../spice/biavel_core.spice
.option gmin=1e-15

.param offset = 0
.param vbias  = 0.4

* ----------------------------------------------------------------------------
* Supplies and reference
* ----------------------------------------------------------------------------

vdd           vdd      0        {supply}
* supply of the bias block and trim DAC stand-ins
vaux          aux      0        {supply}
* reference buffer stand-in
vref          vref     0        0.65

* ----------------------------------------------------------------------------
* Electrode model
* ----------------------------------------------------------------------------

vsig          source   vref     dc {offset}
rseries       source   contact  1k
rcharge       contact  elec     51k
cdouble       contact  elec     47n

* ----------------------------------------------------------------------------
* Neighbours
* ----------------------------------------------------------------------------

* ladder stand-in at 35.5 dB, 1 MOhm with the tap at 1/59.57
rfeedback     out      tap      983213
rground       tap      vref     16787
cload         out      0        5p

* Loop break: the inductor closes the loop at DC only, and the
* capacitor drives vnp with the test signal above a few mHz.
lbreak        tap      vnp      1T
cinject       inject   vnp      1
vinject       inject   0        dc 0 ac 1

* bias block stand-ins
iip1          ip1      0        0.5u
iip2          ip2      0        0.5u
iin1          aux      in1      0.5u
iin2          aux      in2      0.5u

* trim DAC stand-ins at mid-code
itrim_a       aux      trim_a   42.5n
itrim_b       aux      trim_b   42.5n

* Fast settle is held on so that the transmission gate, not the
* pseudo-resistors, holds vpn at elec. The operating point then does not
* hang on vb, which would need its own search at every corner. vpn carries
* no test signal here.
vvb           vb       0        {vbias}
vfs           fs       0        {supply}
vfsb          fsb      0        0

xcore elec vref vnp vb fs fsb ip1 ip2 in1 in2 trim_a trim_b out vdd 0 biavel_core

.control
set noaskquit

* elec at 0.35, 0.65 and 0.95 V
set index = 0
foreach tag 0p35 0p65 0p95
  let level = 0.3 * $index - 0.3
  alterparam offset = $&level
  reset
  ac dec 20 1m 100Meg

  * open-loop gain from vnp, which is the inverting input
  let open_loop  = -v(out) / v(vnp)
  let open_db    = db(open_loop)
  meas ac a0_db_$tag find open_db at=1m
  meas ac gbw_hz_$tag when open_db=0

  * loop gain through the ladder tap
  let loop_gain  = -v(tap) / v(vnp)
  let loop_db    = db(loop_gain)
  let loop_phase = 180 / pi * cph(loop_gain)
  meas ac crossover_hz_$tag when loop_db=0
  meas ac crossover_deg_$tag find loop_phase when loop_db=0
  let pm_deg     = 180 + crossover_deg_$tag
  echo "pm_deg_$tag = $&pm_deg"
  let next = $index + 1
  set index = "$&next"
end
.endc

.end
