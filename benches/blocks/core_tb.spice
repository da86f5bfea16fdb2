biavel core block bench, closed loop at 35.5 dB
* ------------------------------------------------------------------------
* core_tb.spice   core in closed loop at 35.5 dB
* ------------------------------------------------------------------------

* kit models, .temp and the supply param from the runner's corner.spice
.include corner.spice
.include ../../spice/biavel_core.spice
.option gmin=1e-15
.csparam run_supply = {supply}

.param offset = 0
.param vbias  = 0.5
.param step   = 0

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

* offset, signal and step behind the electrode, body node on vref
vsig          source   vref     dc {offset} ac 1 pwl(0 {offset} 1m {offset} 1.00002m {offset+step})
rseries       source   contact  1k
rcharge       contact  elec     51k
cdouble       contact  elec     47n

* ----------------------------------------------------------------------------
* Neighbours
* ----------------------------------------------------------------------------

* ladder stand-in at 35.5 dB, 1 MOhm with the tap at 1/59.57
rfeedback     out      vnp      983213
rground       vnp      vref     16787
cload         out      0        5p

* bias block stand-ins
iip1          ip1      0        0.5u
iip2          ip2      0        0.5u
iin1          aux      in1      0.5u
iin2          aux      in2      0.5u

* trim DAC stand-ins at mid-code
itrim_a       aux      trim_a   42.5n
itrim_b       aux      trim_b   42.5n

* high-pass control and fast settle, decoder stand-in with 20 ns edges
vvb           vb       0        {vbias}
vfs           fs       0        dc 0        pwl(0 0 1m 0 1.00002m {supply} 11m {supply} 11.00002m 0)
vfsb          fsb      0        dc {supply} pwl(0 {supply} 1m {supply} 1.00002m 0 11m 0 11.00002m {supply})

xcore elec vref vnp vb fs fsb ip1 ip2 in1 in2 trim_a trim_b out vdd 0 biavel_core

* test current into Vpn, idle but for one ac point
iprobe        0        xcore.vpn dc 0 ac 0

.control
set noaskquit

* ----------------------------------------------------------------------------
* vb for a 1 Hz high-pass corner
* ----------------------------------------------------------------------------

* The response at the corner is 3 dB under the 40 Hz gain, so bisect on it.
* vb spans the whole supply because its 1 Hz level moves with the corner.
set vb_low  = 0
set vb_high = $&run_supply
repeat 20
  let vb_try = ($vb_low + $vb_high) / 2
  set vb_try = "$&vb_try"
  alterparam vbias = $vb_try
  reset
  ac lin 3 1 40
  let gain  = mag(v(out))
  let ratio = gain[0] / gain[2]
  if ratio > 0.70711
    set vb_low = $vb_try
  else
    set vb_high = $vb_try
  end
end
let vb_1hz_v = ($vb_low + $vb_high) / 2
set vb_1hz = "$&vb_1hz_v"
alterparam vbias = $vb_1hz
reset

* ----------------------------------------------------------------------------
* Operating point at the 1 Hz vb
* ----------------------------------------------------------------------------

op
let vb_1hz_v       = $vb_1hz
let replica_pa     = @m.xcore.xreplica_sink.msky130_fd_pr__nfet_01v8[id] * 1e12
let pseudo_vsg_mv  = (v(elec) - v(xcore.vg)) * 1e3
let vpp_vpn_uv     = (v(elec) - v(xcore.vpn)) * 1e6
let out_vref_mv    = (v(out) - v(vref)) * 1e3
let fold_a_v       = v(trim_a)
let fold_b_v       = v(trim_b)
let stage1_v       = v(xcore.stage1)
let idd_ua         = -i(vdd) * 1e6
let gm_a_us        = @m.xcore.xpair_a_vpp.msky130_fd_pr__pfet_01v8_lvt[gm] * 1e6
let gm_b_us        = (@m.xcore.xpair_b_vnn1.msky130_fd_pr__pfet_01v8_lvt[gm] + @m.xcore.xpair_b_vnn2.msky130_fd_pr__pfet_01v8_lvt[gm]) * 1e6
let gm_ratio_db    = 20 * log10(gm_a_us / gm_b_us)
print vb_1hz_v replica_pa pseudo_vsg_mv
print vpp_vpn_uv out_vref_mv fold_a_v fold_b_v stage1_v idd_ua gm_a_us gm_b_us gm_ratio_db

* trim polarity: 20 nA more into trim_a than into trim_b
set out_mid = "$&out_vref_mv"
alter itrim_a dc = 52.5n
alter itrim_b dc = 32.5n
op
let trim_out_mv = (v(out) - v(vref)) * 1e3 - $out_mid
let trim_input_uv_per_na = trim_out_mv * 1e3 / 59.57 / 20
print trim_out_mv trim_input_uv_per_na
alter itrim_a dc = 42.5n
alter itrim_b dc = 42.5n

* ----------------------------------------------------------------------------
* Electrode at 0.35, 0.65 and 0.95 V, follower share of its feed
* ----------------------------------------------------------------------------

* The feed stack's current leaves ls through the follower and the replica
* stack, so the follower's share is |Id(xfollower)| / |Id(xfeed_4)|, the
* stack's device on ls. It is taken with fs low, then with fs high.
set index = 0
foreach tag 0p35 0p65 0p95
  let level = 0.3 * $index - 0.3
  alterparam offset = $&level
  reset
  op
  let out_vref_mv     = (v(out) - v(vref)) * 1e3
  let vpp_vpn_uv      = (v(elec) - v(xcore.vpn)) * 1e6
  let tail_margin_mv  = (v(vdd) - v(xcore.tail_a) - @m.xcore.xtail_a.msky130_fd_pr__pfet_01v8[vdsat]) * 1e3
  let pair_vsd_mv     = (v(xcore.tail_a) - v(trim_b)) * 1e3
  let replica_sink_mv = v(xcore.vg) * 1e3
  let follower_na     = abs(@m.xcore.xfollower.msky130_fd_pr__pfet_01v8_lvt[id]) * 1e9
  let feed_na         = abs(@m.xcore.xfeed_4.msky130_fd_pr__pfet_01v8[id]) * 1e9
  let share           = follower_na / feed_na
  echo "out_vref_mv_$tag = $&out_vref_mv"
  echo "vpp_vpn_uv_$tag = $&vpp_vpn_uv"
  echo "tail_a_margin_mv_$tag = $&tail_margin_mv"
  echo "pair_a_vsd_mv_$tag = $&pair_vsd_mv"
  echo "replica_sink_vds_mv_$tag = $&replica_sink_mv"
  echo "feed_na_$tag = $&feed_na"
  echo "follower_share_$tag = $&share"

  alter vfs dc = $&run_supply
  alter vfsb dc = 0
  op
  let follower_na = abs(@m.xcore.xfollower.msky130_fd_pr__pfet_01v8_lvt[id]) * 1e9
  let feed_na     = abs(@m.xcore.xfeed_4.msky130_fd_pr__pfet_01v8[id]) * 1e9
  let share       = follower_na / feed_na
  let fs_level    = v(fs)
  echo "fs_level_v_$tag = $&fs_level"
  echo "follower_share_fs_$tag = $&share"
  alter vfs dc = 0
  alter vfsb dc = $&run_supply
  let next = $index + 1
  set index = "$&next"
end
alterparam offset = 0
reset

* ----------------------------------------------------------------------------
* Passband and high-pass corner at the 1 Hz vb
* ----------------------------------------------------------------------------

ac dec 20 0.01 1k
meas ac gain40_db find vdb(out) at=40
let corner_level = gain40_db - 3.0103
meas ac hp_corner_hz when vdb(out)=corner_level cross=1
let gain_err_35p5_db = gain40_db - 35.5
let divider_db = db((v(elec) - v(xcore.vpn)) / v(source))
meas ac vpn_divider_db find divider_db at=40
let vpn_divider = 10^(vpn_divider_db / 20)
set vpn_divider = "$&vpn_divider"
print gain_err_35p5_db

* ----------------------------------------------------------------------------
* Electrode step of 300 mV down and up with fast settle
* ----------------------------------------------------------------------------

foreach final_mv 350 950
  let amplitude = $final_mv / 1000 - 0.65
  set amplitude = "$&amplitude"
  alterparam step = $amplitude
  reset
  tran 10u 101m 0 50u
  let vsg_mv  = (v(elec) - v(xcore.vg)) * 1e3
  let drop_uv = (v(elec) - v(xcore.vpn)) * 1e6
  let rise_mv = (v(out) - v(vref)) * 1e3
  meas tran pseudo_vsg_before_mv_to$final_mv find vsg_mv  at=0.99m
  meas tran pseudo_vsg_fs_end_mv_to$final_mv find vsg_mv  at=10.99m
  meas tran pseudo_vsg_100ms_mv_to$final_mv find vsg_mv  at=100.99m
  meas tran vpp_vpn_fs_end_uv_to$final_mv    find drop_uv at=10.99m
  meas tran out_before_mv_to$final_mv        find rise_mv at=0.99m
  meas tran out_100ms_mv_to$final_mv         find rise_mv at=100.99m
  let step_error = out_100ms_mv_to$final_mv - out_before_mv_to$final_mv
  echo "step_err_100ms_mv_to$final_mv = $&step_error"
end
alterparam step = 0
reset

* ----------------------------------------------------------------------------
* Input-referred noise with a 0.1 Hz corner
* ----------------------------------------------------------------------------

set vb_low  = 0
set vb_high = $vb_1hz
repeat 18
  let vb_try = ($vb_low + $vb_high) / 2
  set vb_try = "$&vb_try"
  alterparam vbias = $vb_try
  reset
  ac lin 3 0.1 40
  let gain  = mag(v(out))
  let ratio = gain[0] / gain[2]
  if ratio > 0.70711
    set vb_low = $vb_try
  else
    set vb_high = $vb_try
  end
end
let vb_0p1hz_v = ($vb_low + $vb_high) / 2
set vb_0p1hz = "$&vb_0p1hz_v"
alterparam vbias = $vb_0p1hz
reset
ac dec 20 0.001 1k
meas ac gain40_low_db find vdb(out) at=40
let corner_level = gain40_low_db - 3.0103
meas ac hp_corner_low_hz when vdb(out)=corner_level cross=1
set corner_low = "$&hp_corner_low_hz"
op
let vb_0p1hz_v = $vb_0p1hz
let hp_corner_low_hz = $corner_low
let pseudo_ohm = 1 / @m.xcore.xpseudo_1.msky130_fd_pr__pfet_01v8_lvt[gds] + 1 / @m.xcore.xpseudo_2.msky130_fd_pr__pfet_01v8_lvt[gds]
let kelvin     = @rseries[temp] + 273.15
set pseudo_ohm = "$&pseudo_ohm"
set kelvin     = "$&kelvin"
print vb_0p1hz_v hp_corner_low_hz pseudo_ohm

* whole resistance at Vpn, junctions included, at a hundredth of the corner
let probe_hz = $corner_low / 100
set probe_hz = "$&probe_hz"
alter vsig ac = 0
alter iprobe ac = 1
ac lin 1 $probe_hz $probe_hz
let vpn_ohm = mag(v(xcore.vpn) - v(elec))
print vpn_ohm
set vpn_ohm = "$&vpn_ohm"
alter iprobe ac = 0
alter vsig ac = 1

noise v(out) vsig dec 20 1 1k 1
let vin_uvrms = inoise_total * 1e6
let pseudo_noise_uvrms = sqrt(inoise_total.m.xcore.xpseudo_1.msky130_fd_pr__pfet_01v8_lvt^2 + inoise_total.m.xcore.xpseudo_2.msky130_fd_pr__pfet_01v8_lvt^2) * 1e6

* The kit's channel noise at Vds = 0 falls well short of 4kT/R, so the
* pseudo-resistor share is also computed from the whole resistance at Vpn,
* the corner and the measured divider: 4kTR (fc/d)^2 (1/f1 - 1/f2).
let pseudo_kt_uvrms = sqrt(4 * boltz * $kelvin * $vpn_ohm * ($corner_low / $vpn_divider)^2 * (1 - 1 / 1000)) * 1e6
let vin_corrected_uvrms = sqrt(vin_uvrms^2 - pseudo_noise_uvrms^2 + pseudo_kt_uvrms^2)
print vin_uvrms pseudo_noise_uvrms pseudo_kt_uvrms vin_corrected_uvrms
.endc

.end
