biavel trim DAC block bench
* ------------------------------------------------------------------------
* trimdac_tb.spice   trim DAC transfer, steps and linearity
* ------------------------------------------------------------------------

* kit models, .temp and the supply param from the runner's corner.spice
.include corner.spice
.include ../../spice/biavel_bias.spice
.include ../../spice/biavel_trimdac.spice
.option gmin=1e-15

* Trapezoidal integration leaves a slow spurious current on the trim nodes
* after each logic edge, so the transient uses gear.
.option method=gear

* ---------------------------------------------------------------- supply
vdd           vdd       0          {supply}

* ---------------------------------------------------------------- bias block
* Ideal source, stands in for the bench bias current.
ibench        vdd       ibias      1u
xbias  ibias  ip1  ip2  in1  in2  idac  vdd  0  biavel_bias

* core reference stand-ins on the other outputs
xload_ip1  ip1  ip1  vdd  vdd  sky130_fd_pr__pfet_01v8  l=8  w=8  ad=2.32  as=2.32  pd=16.58  ps=16.58
xload_ip2  ip2  ip2  vdd  vdd  sky130_fd_pr__pfet_01v8  l=8  w=8  ad=2.32  as=2.32  pd=16.58  ps=16.58
xload_in1  in1  in1  0    0    sky130_fd_pr__nfet_01v8  l=8  w=4  ad=1.16  as=1.16  pd=8.58   ps=8.58
xload_in2  in2  in2  0    0    sky130_fd_pr__nfet_01v8  l=8  w=4  ad=1.16  as=1.16  pd=8.58   ps=8.58

* ---------------------------------------------------------------- code drive
* Ideal sources stand in for the fuse word. Each bit reaches the DAC through
* two kit inverters, the output stage of the static decode. The edges at
* 10 us step the code from 011111 to 100000.

vcode5  code5  0  dc 0  pwl(0  0         10u  0         10.002u  {supply})
vcode4  code4  0  dc 0  pwl(0  {supply}  10u  {supply}  10.002u  0)
vcode3  code3  0  dc 0  pwl(0  {supply}  10u  {supply}  10.002u  0)
vcode2  code2  0  dc 0  pwl(0  {supply}  10u  {supply}  10.002u  0)
vcode1  code1  0  dc 0  pwl(0  {supply}  10u  {supply}  10.002u  0)
vcode0  code0  0  dc 0  pwl(0  {supply}  10u  {supply}  10.002u  0)

.subckt decode_stage input true complement vdd vss
xinvert_p   complement  input       vdd  vdd  sky130_fd_pr__pfet_01v8  l=0.15  w=0.84  ad=0.2436  as=0.2436  pd=2.26  ps=2.26
xinvert_n   complement  input       vss  vss  sky130_fd_pr__nfet_01v8  l=0.15  w=0.42  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
xbuffer_p   true        complement  vdd  vdd  sky130_fd_pr__pfet_01v8  l=0.15  w=0.84  ad=0.2436  as=0.2436  pd=2.26  ps=2.26
xbuffer_n   true        complement  vss  vss  sky130_fd_pr__nfet_01v8  l=0.15  w=0.42  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
.ends decode_stage

xstage5  code5  t5  t5b  vdd  0  decode_stage
xstage4  code4  t4  t4b  vdd  0  decode_stage
xstage3  code3  t3  t3b  vdd  0  decode_stage
xstage2  code2  t2  t2b  vdd  0  decode_stage
xstage1  code1  t1  t1b  vdd  0  decode_stage
xstage0  code0  t0  t0b  vdd  0  decode_stage

* ---------------------------------------------------------------- block
xdac  idac  t5 t4 t3 t2 t1 t0  t5b t4b t3b t2b t1b t0b  trim_a  trim_b  vdd  0  biavel_trimdac

* Ideal sources stand in for the core's folding nodes.
vtrim_a       trim_a    0          0.3
vtrim_b       trim_b    0          0.3

.control
let difference = vector(64)
let total      = vector(64)
let code = 0

* logic high at the supply
op
let supply_level = v(vdd)
set high = "$&supply_level"

* every code
while code < 64
  let level5 = $high*(floor(code/32) - 2*floor(code/64))
  let level4 = $high*(floor(code/16) - 2*floor(code/32))
  let level3 = $high*(floor(code/8)  - 2*floor(code/16))
  let level2 = $high*(floor(code/4)  - 2*floor(code/8))
  let level1 = $high*(floor(code/2)  - 2*floor(code/4))
  let level0 = $high*(code           - 2*floor(code/2))
  alter vcode5 dc = $&level5
  alter vcode4 dc = $&level4
  alter vcode3 dc = $&level3
  alter vcode2 dc = $&level2
  alter vcode1 dc = $&level1
  alter vcode0 dc = $&level0
  op
  let difference[code] = (i(vtrim_a) - i(vtrim_b))*1e9
  let total[code]      = (i(vtrim_a) + i(vtrim_b))*1e9
  let code = code + 1
end

* transfer table
let code = 0
while code < 64
  let value = difference[code]
  echo "difference_na_code$&code = $&value"
  let code = code + 1
end

* chosen codes
let code_00 = difference[0]
let code_31 = difference[31]
let code_32 = difference[32]
let code_33 = difference[33]
let code_63 = difference[63]
echo "difference_0_na = $&code_00"
echo "difference_31_na = $&code_31"
echo "difference_32_na = $&code_32"
echo "difference_33_na = $&code_33"
echo "difference_63_na = $&code_63"

* step size and linearity
let lsb = (difference[63] - difference[0])/63
* pair A's 23.4 uS at tt through the 0.857 divider at Vpn
let input_gm = 20u
let lsb_input_uv = 1e-3*lsb/input_gm
let unit_na = total[32]/64
let reference_na = @m.xbias.xidac_1.msky130_fd_pr__nfet_01v8[id]*1e9
let steps = difference[1,63] - difference[0,62]
let dnl = steps/lsb - 1
let worst_dnl = vecmax(abs(dnl))
let ideal = difference[0] + lsb*vector(64)
let worst_inl = vecmax(abs(difference - ideal))/lsb
let mid_step = (difference[32] - difference[31])/lsb
let mid_balance = difference[32]/lsb
let monotonic = vecmin(steps) gt 0
echo "lsb_na = $&lsb"
echo "lsb_input_uv = $&lsb_input_uv"
echo "unit_na = $&unit_na"
echo "reference_na = $&reference_na"
echo "worst_dnl_lsb = $&worst_dnl"
echo "worst_inl_lsb = $&worst_inl"
echo "mid_step_lsb = $&mid_step"
echo "mid_balance_lsb = $&mid_balance"
echo "monotonic = $&monotonic"

* mid-scale carry through the decode edges
set lsb_value = $&lsb
alter vcode5 dc = 0
alter vcode4 dc = $high
alter vcode3 dc = $high
alter vcode2 dc = $high
alter vcode1 dc = $high
alter vcode0 dc = $high
tran 0.01u 30u
let final = (i(vtrim_a) - i(vtrim_b))[length(time) - 1]*1e9
let error_lsb = abs((i(vtrim_a) - i(vtrim_b))*1e9 - final)/$lsb_value
let carry_settle_us = (vecmax(time*(error_lsb gt 0.1)) - 10u)*1e6
echo "carry_final_na = $&final"
echo "carry_settle_us = $&carry_settle_us"
.endc

.end
