biavel_ladder block bench
* ------------------------------------------------------------------------
* ladder_tb.spice   tap ratios, string and switch resistance
* ------------------------------------------------------------------------

* kit models, .temp and the supply param from the runner's corner.spice
.include corner.spice
.include ../../spice/biavel_ladder.spice
.include ../../spice/biavel_decode.spice
.option gmin=1e-15

* scale must match the argument given to scripts/gen_ladder.tcl
.param vdd   = {supply}
.param vref  = 0.65
.param scale = 1.0
.csparam scale = {scale}
.csparam rail  = {vdd}
.csparam rest  = {vref + 10m}

* ---------------------------------------------------------------- supplies

vsupply  vdd  0  {vdd}
vground  vss  0  0

* stand-in for the reference buffer
vref     vref  0  {vref}

* ---------------------------------------------------------------- drive

* stand-in for the DDA output stage
vout     drive  0    dc {vref + 10m} ac 1
rout     drive  out  100

* stand-ins for the control logic's gain register
vgain1   gain1  0  0
vgain0   gain0  0  0

xdecode  gain1 gain0 vss vss vss vss vss vss vss
+        sel3 sel2 sel1 sel0 sel3b sel2b sel1b sel0b fsp fsn
+        t5 t4 t3 t2 t1 t0 t5b t4b t3b t2b t1b t0b vdd vss biavel_decode

* ---------------------------------------------------------------- ladder

xladder  out vref vnp sel3 sel2 sel1 sel0 vss biavel_ladder

* ---------------------------------------------------------------- DDA input

* pair B device on vnp, 1600 um2, with stand-ins for its tail and folding node
xinput   fold  vnp  tail  tail  sky130_fd_pr__pfet_01v8_lvt  l=20 w=80 nf=1 ad=23.2 as=23.2 pd=160.58 ps=160.58
itail    vdd   tail  1u
vfold    fold  0     0.3

* test current into vnp for the switch resistance, off unless altered
iprobe   0     vnp   0

.control
compose target_db values 35.5 41.5 47.6 53.6
let target = 10 ^ (target_db / 20) / scale

* every word, out 10 mV above vref (inner sweep gain0, outer gain1)
dc vgain0 0 $&rail $&rail vgain1 0 $&rail $&rail
let rise     = v(out) - v(vref)
let ratio    = rise / (v(vnp) - v(vref))
let error_db = 20 * log10(ratio / const.target)
let string   = rise / (-i(vout))
let tapped   = vector(4)
let tapped[0] = v(xladder.tap0)[0]
let tapped[1] = v(xladder.tap1)[1]
let tapped[2] = v(xladder.tap2)[2]
let tapped[3] = v(xladder.tap3)[3]
let offset_uv = 1e6 * abs(v(vnp) - tapped)
let r0 = ratio[0]
let r1 = ratio[1]
let r2 = ratio[2]
let r3 = ratio[3]
let e0 = error_db[0]
let e1 = error_db[1]
let e2 = error_db[2]
let e3 = error_db[3]
let worst_error = vecmax(abs(error_db))
let string_ohm  = string[0]
let offset_low  = vecmax(offset_uv)
echo "ratio_sel0 = $&r0"
echo "ratio_sel1 = $&r1"
echo "ratio_sel2 = $&r2"
echo "ratio_sel3 = $&r3"
echo "err_sel0_db = $&e0"
echo "err_sel1_db = $&e1"
echo "err_sel2_db = $&e2"
echo "err_sel3_db = $&e3"
echo "err_worst_db = $&worst_error"
echo "r_string_ohm = $&string_ohm"
echo "vnp_offset_uv = $&offset_low"

* out near the top rail: off switches see the largest tap spread
alter vout dc = 1.6
dc vgain0 0 $&rail $&rail vgain1 0 $&rail $&rail
let tapped   = vector(4)
let tapped[0] = v(xladder.tap0)[0]
let tapped[1] = v(xladder.tap1)[1]
let tapped[2] = v(xladder.tap2)[2]
let tapped[3] = v(xladder.tap3)[3]
let offset_high = 1e6 * vecmax(abs(v(vnp) - tapped))
echo "vnp_offset_high_uv = $&offset_high"

* 1 uA through each switch in turn
alter vout dc = $&rest
alter iprobe dc = 1u
dc vgain0 0 $&rail $&rail vgain1 0 $&rail $&rail
let drop   = vector(4)
let drop[0] = v(vnp)[0] - v(xladder.tap0)[0]
let drop[1] = v(vnp)[1] - v(xladder.tap1)[1]
let drop[2] = v(vnp)[2] - v(xladder.tap2)[2]
let drop[3] = v(vnp)[3] - v(xladder.tap3)[3]
let ron    = drop / 1u
let ron0   = ron[0]
let ron1   = ron[1]
let ron2   = ron[2]
let ron3   = ron[3]
echo "ron_sel0_ohm = $&ron0"
echo "ron_sel1_ohm = $&ron1"
echo "ron_sel2_ohm = $&ron2"
echo "ron_sel3_ohm = $&ron3"

* tap phase at the 35.5 dB word near loop crossover
alter iprobe dc = 0
alter vout dc = $&rest
ac lin 1 15k 15k
let lag = -180 / pi * ph(v(vnp) / v(out))
echo "lag_sel0_15k_deg = $&lag"
.endc

.end
