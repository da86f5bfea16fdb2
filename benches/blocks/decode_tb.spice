biavel_decode block bench
* ------------------------------------------------------------------------
* decode_tb.spice   decode truth table, overlap and static current
* ------------------------------------------------------------------------

* kit models, .temp and the supply param from the runner's corner.spice
.include corner.spice
.include ../../spice/biavel_decode.spice
.option gmin=1e-15 noinit

.param vdd  = {supply}
.param vref = 0.65

* ---------------------------------------------------------------- supplies

vsupply  vdd  0  {vdd}
vground  vss  0  0
vbias    vref  0  {vref}

* ---------------------------------------------------------------- inputs

* Stand-ins for the control logic's register outputs: 2 ns edges through
* 200 Ohm. Eight phases of 200 ns cover every gain word at both fs levels.
vgain1  gain1_s  0  pwl(0 0 400n 0 402n {vdd} 800n {vdd} 802n 0 1200n 0 1202n {vdd})
vgain0  gain0_s  0  pwl(0 0 200n 0 202n {vdd} 400n {vdd} 402n 0 600n 0 602n {vdd} 800n {vdd} 802n 0
+                       1000n 0 1002n {vdd} 1200n {vdd} 1202n 0 1400n 0 1402n {vdd})
vfs     fs_s     0  pwl(0 0 200n 0 202n {vdd} 400n {vdd} 402n 0 600n 0 602n {vdd} 1000n {vdd} 1002n 0
+                       1200n 0 1202n {vdd} 1400n {vdd} 1402n 0)
vtrim5  trim5_s  0  pwl(0 0 200n 0 202n {vdd} 600n {vdd} 602n 0 800n 0 802n {vdd} 1000n {vdd} 1002n 0
+                       1200n 0 1202n {vdd} 1400n {vdd} 1402n 0)
vtrim4  trim4_s  0  pwl(0 0 200n 0 202n {vdd} 400n {vdd} 402n 0 600n 0 602n {vdd} 1000n {vdd} 1002n 0
+                       1400n 0 1402n {vdd})
vtrim3  trim3_s  0  pwl(0 0 200n 0 202n {vdd} 600n {vdd} 602n 0 1000n 0 1002n {vdd} 1200n {vdd} 1202n 0
+                       1400n 0 1402n {vdd})
vtrim2  trim2_s  0  pwl(0 0 200n 0 202n {vdd} 400n {vdd} 402n 0 600n 0 602n {vdd} 800n {vdd} 802n 0
+                       1000n 0 1002n {vdd} 1400n {vdd} 1402n 0)
vtrim1  trim1_s  0  pwl(0 0 200n 0 202n {vdd} 800n {vdd} 802n 0 1400n 0 1402n {vdd})
vtrim0  trim0_s  0  pwl(0 0 200n 0 202n {vdd} 400n {vdd} 402n 0 800n 0 802n {vdd} 1400n {vdd} 1402n 0)

rgain1  gain1_s  gain1  200
rgain0  gain0_s  gain0  200
rfs     fs_s     fs     200
rtrim5  trim5_s  trim5  200
rtrim4  trim4_s  trim4  200
rtrim3  trim3_s  trim3  200
rtrim2  trim2_s  trim2  200
rtrim1  trim1_s  trim1  200
rtrim0  trim0_s  trim0  200

* ---------------------------------------------------------------- decode

xdecode gain1 gain0 fs trim5 trim4 trim3 trim2 trim1 trim0
+       sel3 sel2 sel1 sel0 sel3b sel2b sel1b sel0b fsp fsn
+       t5 t4 t3 t2 t1 t0 t5b t4b t3b t2b t1b t0b vdd vss biavel_decode

* ---------------------------------------------------------------- loads

* ladder tap switches
xl3  vref  sel3  vref  vss  sky130_fd_pr__nfet_01v8  l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xl2  vref  sel2  vref  vss  sky130_fd_pr__nfet_01v8  l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xl1  vref  sel1  vref  vss  sky130_fd_pr__nfet_01v8  l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xl0  vref  sel0  vref  vss  sky130_fd_pr__nfet_01v8  l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* fast-settle transmission gate
xlfsp  vref  fsp  vref  vss  sky130_fd_pr__nfet_01v8  l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlfsn  vref  fsn  vref  vdd  sky130_fd_pr__pfet_01v8  l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* gate load estimates: complements and DAC steering switches
cload_s3b  sel3b  0  2f
cload_s2b  sel2b  0  2f
cload_s1b  sel1b  0  2f
cload_s0b  sel0b  0  2f
cload_t5   t5     0  5f
cload_t4   t4     0  5f
cload_t3   t3     0  5f
cload_t2   t2     0  5f
cload_t1   t1     0  5f
cload_t0   t0     0  5f
cload_t5b  t5b    0  5f
cload_t4b  t4b    0  5f
cload_t3b  t3b    0  5f
cload_t2b  t2b    0  5f
cload_t1b  t1b    0  5f
cload_t0b  t0b    0  5f

* ---------------------------------------------------------------- measures

.control
save v(vdd) v(sel3) v(sel2) v(sel1) v(sel0) v(sel3b) v(sel2b) v(sel1b) v(sel0b)
+    v(fsp) v(fsn) v(t5) v(t4) v(t3) v(t2) v(t1) v(t0)
+    v(t5b) v(t4b) v(t3b) v(t2b) v(t1b) v(t0b) i(vsupply)
tran 0.1n 1600n

* select overlap: old select falling minus new one rising, at half supply
let half = v(vdd)[0] / 2
meas tran fall_01  when v(sel0)=$&half fall=1
meas tran rise_01  when v(sel1)=$&half rise=1
meas tran fall_12  when v(sel1)=$&half fall=1
meas tran rise_12  when v(sel2)=$&half rise=1
meas tran fall_30  when v(sel3)=$&half fall=1
meas tran rise_30  when v(sel0)=$&half rise=1
meas tran fsp_rise when v(fsp)=$&half  rise=1
meas tran fsn_fall when v(fsn)=$&half  fall=1
meas tran idd_a    avg i(vsupply) from=1500n to=1590n

let overlap = fall_01 - rise_01
if fall_12 - rise_12 > overlap
  let overlap = fall_12 - rise_12
end
if fall_30 - rise_30 > overlap
  let overlap = fall_30 - rise_30
end
let overlap_ns = 1e9 * overlap
let skew_ns    = 1e9 * abs(fsn_fall - fsp_rise)
let idd_na     = -1e9 * idd_a
echo "sel_overlap_ns = $&overlap_ns"
echo "fs_skew_ns = $&skew_ns"
echo "idd_static_na = $&idd_na"

linearize v(vdd) v(sel3) v(sel2) v(sel1) v(sel0) v(sel3b) v(sel2b) v(sel1b) v(sel0b)
+         v(fsp) v(fsn) v(t5) v(t4) v(t3) v(t2) v(t1) v(t0)
+         v(t5b) v(t4b) v(t3b) v(t2b) v(t1b) v(t0b)

* expected levels, one entry a phase
compose gain1v values 0 0 1 1 0 0 1 1
compose gain0v values 0 1 0 1 0 1 0 1
compose fsv    values 0 1 0 1 1 0 1 0
compose trim5v values 0 1 1 0 1 0 1 0
compose trim4v values 0 1 0 1 1 0 0 1
compose trim3v values 0 1 1 0 0 1 0 1
compose trim2v values 0 1 0 1 0 1 1 0
compose trim1v values 0 1 1 1 0 0 0 1
compose trim0v values 0 1 0 0 1 1 1 0

* a level counts as wrong unless within 10 % of the expected rail
define wrong(level, expect, rail) expect * (level lt 0.9 * rail) + (1 - expect) * (level gt 0.1 * rail)

let errors = 0
let phase  = 0
repeat 8
  let idx  = floor((phase * 200n + 190n) / 0.1n + 0.5)
  let s    = v(vdd)[idx]
  let word = 2 * gain1v[phase] + gain0v[phase]
  let hot0 = word eq 0
  let hot1 = word eq 1
  let hot2 = word eq 2
  let hot3 = word eq 3
  let errors = errors + wrong(v(sel0)[idx], hot0, s) + wrong(v(sel0b)[idx], 1 - hot0, s)
  let errors = errors + wrong(v(sel1)[idx], hot1, s) + wrong(v(sel1b)[idx], 1 - hot1, s)
  let errors = errors + wrong(v(sel2)[idx], hot2, s) + wrong(v(sel2b)[idx], 1 - hot2, s)
  let errors = errors + wrong(v(sel3)[idx], hot3, s) + wrong(v(sel3b)[idx], 1 - hot3, s)
  let errors = errors + wrong(v(fsp)[idx], fsv[phase], s) + wrong(v(fsn)[idx], 1 - fsv[phase], s)
  let errors = errors + wrong(v(t5)[idx], trim5v[phase], s) + wrong(v(t5b)[idx], 1 - trim5v[phase], s)
  let errors = errors + wrong(v(t4)[idx], trim4v[phase], s) + wrong(v(t4b)[idx], 1 - trim4v[phase], s)
  let errors = errors + wrong(v(t3)[idx], trim3v[phase], s) + wrong(v(t3b)[idx], 1 - trim3v[phase], s)
  let errors = errors + wrong(v(t2)[idx], trim2v[phase], s) + wrong(v(t2b)[idx], 1 - trim2v[phase], s)
  let errors = errors + wrong(v(t1)[idx], trim1v[phase], s) + wrong(v(t1b)[idx], 1 - trim1v[phase], s)
  let errors = errors + wrong(v(t0)[idx], trim0v[phase], s) + wrong(v(t0b)[idx], 1 - trim0v[phase], s)
  let phase = phase + 1
end
let checks = phase * 30

echo "decode_checks = $&checks"
echo "decode_errors = $&errors"
.endc

.end
