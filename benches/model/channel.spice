* ------------------------------------------------------------------------
* channel.spice   channel records for the model's parameters
* ------------------------------------------------------------------------
* Included after the channel and its fixture. Every figure is printed as
* "name = value" for model/run_model.tcl.

* test current into Vpn, idle but for its own ac points
iprobe    0        xdut.xcore.vpn dc 0 ac 0

* Holds on the folding nodes and vnp, open (1e15 ohm) until the
* transconductance records close them at the operating point.
vhold_a   hold_a   0        dc 0
rhold_a   hold_a   xdut.trim_a 1e15
vhold_b   hold_b   0        dc 0
rhold_b   hold_b   xdut.trim_b 1e15
vhold_np  hold_np  0        dc 0 ac 0
rhold_np  hold_np  xdut.vnp 1e15

.control
op
let supply_level = v(vdd)
set supply = "$&supply_level"

* vb for the 1 Hz corner; corner_hz is the transistors' own
set corner_target = 1
set vb_name = vb_1hz
.endc
.include ../highpass_search.spice
.control
set corner_value = "$&corner_hz"
let vb_ref = @vvb[dc]
set vb_ref = "$&vb_ref"

* folding-node levels, at which the DAC block holds its outputs
op
let trim_a_v = v(xdut.trim_a)
let trim_b_v = v(xdut.trim_b)
print trim_a_v trim_b_v

* ------------------------------------------------------------------------
* Vpn: resistance, capacitance and coupling
* ------------------------------------------------------------------------
* Y = 1/R + jwC at Vpn, taken from a test current: R well below the
* corner, C above it
alter vsignal ac = 0
alter iprobe ac = 1
let probe_hz = $corner_value / 100
set probe_hz = "$&probe_hz"
ac lin 1 $probe_hz $probe_hz
let admittance = 1 / (v(xdut.xcore.vpn) - v(elec))
let r_vpn_ohm = 1 / real(admittance)
print r_vpn_ohm
ac lin 1 40 40
let admittance = 1 / (v(xdut.xcore.vpn) - v(elec))
let c_vpn_f = imag(admittance) / (2 * pi * 40)
print c_vpn_f

* 50 mV lower vb, for the e-fold of R(vb)
let vb_low = $vb_ref - 0.05
alter vvb dc = $&vb_low
let probe_low_hz = $probe_hz / 10
set probe_low_hz = "$&probe_low_hz"
ac lin 1 $probe_low_hz $probe_low_hz
let admittance = 1 / (v(xdut.xcore.vpn) - v(elec))
let r_vpn_low_ohm = 1 / real(admittance)
print r_vpn_low_ohm
alter vvb dc = $vb_ref

* the switch and pseudo-resistors together while fs is high
alter vfs dc = $supply
ac lin 1 1 1
let admittance = 1 / (v(xdut.xcore.vpn) - v(elec))
let r_settle_ohm = 1 / real(admittance)
print r_settle_ohm
alter vfs dc = 0
alter iprobe ac = 0
alter vsignal ac = 1

* share of elec that reaches Vpn through capacitance, far above the corner
ac lin 1 400 400
let coupling = real(v(xdut.xcore.vpn) / v(elec))
print coupling

* ------------------------------------------------------------------------
* gain at 40 Hz and upper corner at every word
* ------------------------------------------------------------------------
set word = 0
while $word < 4
  let level1 = floor($word / 2) * $supply
  let level0 = ($word - 2 * floor($word / 2)) * $supply
  alter vgain1 dc = $&level1
  alter vgain0 dc = $&level0
  ac lin 1 40 40
  let gain_$word = mag(v(out)) / mag(v(signal) - v(offset))
  print gain_$word
  ac dec 50 40 10meg
  let corner_db = vdb(out)[0] - 3.0103
  meas ac fhigh_$word when vdb(out)=$&corner_db fall=1
  let next = $word + 1
  set word = "$&next"
end
alter vgain1 dc = 0
alter vgain0 dc = 0

* ------------------------------------------------------------------------
* output offset at every trim code, 35.5 dB
* ------------------------------------------------------------------------
* A shorted input leaves out - vref = G vos, and at 35.5 dB the whole
* +-3 mV trim span stays inside the swing. One transient steps the code
* every 100 us from 0 to 63, about 15 time constants of the upper corner:
* an operating point for each code fell back to gmin stepping at ss_cold
* and took ten times as long. fs is held high, so the switch pins Vpn to
* elec. At DC no current flows there and the offset is the same.
alter vfs dc = $supply
alter @vfs[pulse] = [ $supply $supply 0 1u 1u 1 2 ]
set bit = 0
while $bit < 6
  alter vtrim$bit dc = 0
  set points = ( 0 0 )
  set code = 1
  while $code < 64
    let level = (floor($code / 2^$bit) - 2 * floor($code / 2^($bit + 1))) * $supply
    let before = (floor(($code - 1) / 2^$bit) - 2 * floor(($code - 1) / 2^($bit + 1))) * $supply
    if level ne before
      let edge_start = $code * 100u
      let edge_end = edge_start + 1u
      set points = ( $points $&edge_start $&before $&edge_end $&level )
    end
    let next = $code + 1
    set code = "$&next"
  end
  alter vtrim$bit pwl = [ $points ]
  let next = $bit + 1
  set bit = "$&next"
end
tran 5u 6.4m 0 5u
let offset_wave = v(out) - v(vref)
set code = 0
while $code < 64
  let sample_time = ($code + 1) * 100u - 2u
  meas tran offset_out_$code find offset_wave at=$&sample_time
  let next = $code + 1
  set code = "$&next"
end
alter vfs dc = 0
alter @vfs[pulse] = [ 0 0 1m 100n 100n 10m 1 ]

* ------------------------------------------------------------------------
* output swing, 53.6 dB with the trim at either end
* ------------------------------------------------------------------------
alter vgain1 dc = $supply
alter vgain0 dc = $supply
set bit = 0
while $bit < 6
  alter vtrim$bit dc = $supply
  let next = $bit + 1
  set bit = "$&next"
end
op
let out_high_v = v(out)
print out_high_v
set bit = 0
while $bit < 6
  alter vtrim$bit dc = 0
  let next = $bit + 1
  set bit = "$&next"
end
op
let out_low_v = v(out)
print out_low_v

* ------------------------------------------------------------------------
* pair transconductances, folding nodes and vnp held at mid-scale
* ------------------------------------------------------------------------
alter vgain1 dc = 0
alter vgain0 dc = 0
alter vtrim5 dc = $supply
op
let hold_a_level = v(xdut.trim_a)
let hold_b_level = v(xdut.trim_b)
let hold_np_level = v(xdut.vnp)
alter vhold_a dc = $&hold_a_level
alter vhold_b dc = $&hold_b_level
alter vhold_np dc = $&hold_np_level
alter rhold_a = 1e-3
alter rhold_b = 1e-3
alter rhold_np = 1e-3

* currents delivered into the holds, per volt at each pair's input
ac lin 1 40 40
let gm_a_s = real((i(vhold_a) - i(vhold_b)) / (v(elec) - v(xdut.xcore.vpn)))
print gm_a_s
alter vsignal ac = 0
alter vhold_np ac = 1
ac lin 1 40 40
let gm_b_s = real((i(vhold_a) - i(vhold_b)) / v(xdut.vnp))
print gm_b_s
.endc
