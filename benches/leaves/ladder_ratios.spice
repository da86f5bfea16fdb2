biavel ladder ratios: extracted ladder against the ratios the gain words need
* ------------------------------------------------------------------------
* ladder_ratios.spice   tap ratios of the drawn gain ladder
* ------------------------------------------------------------------------
* Each word needs (vnp - vref) / (out - vref) = scale / 10^(gain/20). The
* scale is that of scripts/gen_ladder.tcl: the taps sit 2.05 dB high to
* make up the input divider and the pair ratio of the core.

* The 53.6 dB tap sits only 165 uV above vref, while the default reltol
* alone lets a node settle anywhere within 650 uV of 0.65 V, so the
* tolerances are tightened far below their defaults.
.option reltol=1e-6 vntol=1e-12 abstol=1e-18

.csparam rail  = {vdd}
.csparam scale = 0.7896

* ---------------------------------------------------------------- supplies
vsupply           vdd      0              {vdd}
vreference        vref     0              {vref}

* ---------------------------------------------------------------- drive
* out 0.1 V above vref through 100 ohm
vdrive            drive    0              dc {vref + 0.1} ac 1
rdrive            drive    out            100

* ---------------------------------------------------------------- selects
vsel3             sel3     0              0
vsel2             sel2     0              0
vsel1             sel1     0              0
vsel0             sel0     0              0

* ---------------------------------------------------------------- ladder
xladder     out  vref  vnp  sel3  sel2  sel1  sel0  0  biavel_ladder

* ---------------------------------------------------------------- vnp load
* pair B's vnp gates, as in the core
xgate_1  vdd  vnp  vdd  vdd  sky130_fd_pr__pfet_01v8_lvt  l=4  w=600  ad=174  as=174  pd=1200.58  ps=1200.58
xgate_2  vdd  vnp  vdd  vdd  sky130_fd_pr__pfet_01v8_lvt  l=4  w=600  ad=174  as=174  pd=1200.58  ps=1200.58

.control
* ---------------------------------------------------------------- words
* one select high at a time, the DC ratio and the 40 Hz ratio
let gains_db  = vector(4)
let gains_db[0] = 35.5
let gains_db[1] = 41.5
let gains_db[2] = 47.6
let gains_db[3] = 53.6

foreach word 0 1 2 3
  alter vsel0 dc = 0
  alter vsel1 dc = 0
  alter vsel2 dc = 0
  alter vsel3 dc = 0
  alter vsel$word dc = $&rail

  let target = scale / 10^(gains_db[$word] / 20)
  set target = "$&target"

  op
  let ratio = (v(vnp) - v(vref)) / (v(out) - v(vref))
  let error = 20 * log10(ratio / $target)
  set ratio_$word = "$&ratio"
  set error_$word = "$&error"

  ac lin 1 40 40
  let response = v(vnp) / v(out)
  let ac_error = 20 * log10(mag(response) / $target)
  let ac_phase = 180 / pi * ph(response)
  set ac_error_$word = "$&ac_error"
  set ac_phase_$word = "$&ac_phase"
end

* ---------------------------------------------------------------- figures
let errors    = vector(4)
let ac_errors = vector(4)
let ac_phases = vector(4)
let errors[0]    = $error_0
let errors[1]    = $error_1
let errors[2]    = $error_2
let errors[3]    = $error_3
let ac_errors[0] = $ac_error_0
let ac_errors[1] = $ac_error_1
let ac_errors[2] = $ac_error_2
let ac_errors[3] = $ac_error_3
let ac_phases[0] = $ac_phase_0
let ac_phases[1] = $ac_phase_1
let ac_phases[2] = $ac_phase_2
let ac_phases[3] = $ac_phase_3

let ratio_sel0  = $ratio_0
let ratio_sel1  = $ratio_1
let ratio_sel2  = $ratio_2
let ratio_sel3  = $ratio_3
let err_sel0_db = errors[0]
let err_sel1_db = errors[1]
let err_sel2_db = errors[2]
let err_sel3_db = errors[3]
let worst_error_db       = vecmax(abs(errors))
let ac40_worst_error_db  = vecmax(abs(ac_errors))
let ac40_worst_phase_deg = vecmax(abs(ac_phases))
print ratio_sel0 ratio_sel1 ratio_sel2 ratio_sel3
print err_sel0_db err_sel1_db err_sel2_db err_sel3_db
print worst_error_db ac40_worst_error_db ac40_worst_phase_deg
.endc

.end
