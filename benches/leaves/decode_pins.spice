biavel decode pins: every gain word and trim bit at its output pin
* ------------------------------------------------------------------------
* decode_pins.spice   decode outputs of the drawn block
* ------------------------------------------------------------------------
* Seven words drive the inputs. Every input column below differs from
* every other column and from its complement, so an output taken from a
* wrong pin, or from the wrong side of an inverter, miscounts in some word.
* The first six trim words come in complementary pairs; the seventh parts
* trim5 from trim2 and trim4 from trim3, whose columns the pairs leave
* complementary.
*
*   word   gain1 gain0  fs   trim5..0
*   0        0     0     0   101010
*   1        0     1     1   010101
*   2        1     0     0   001100
*   3        1     1     1   110011
*   4        0     1     0   110000
*   5        1     1     0   001111
*   6        0     0     0   000000

* ---------------------------------------------------------------- supply
vsupply  vdd  0  {vdd}
.csparam rail = {vdd}

* ---------------------------------------------------------------- inputs
* The control block's output drivers, about 1 kOhm each
vgain1  gain1_s  0  0
vgain0  gain0_s  0  0
vfs     fs_s     0  0
vtrim5  trim5_s  0  0
vtrim4  trim4_s  0  0
vtrim3  trim3_s  0  0
vtrim2  trim2_s  0  0
vtrim1  trim1_s  0  0
vtrim0  trim0_s  0  0
rgain1  gain1_s  gain1  1k
rgain0  gain0_s  gain0  1k
rfs     fs_s     fs     1k
rtrim5  trim5_s  trim5  1k
rtrim4  trim4_s  trim4  1k
rtrim3  trim3_s  trim3  1k
rtrim2  trim2_s  trim2  1k
rtrim1  trim1_s  trim1  1k
rtrim0  trim0_s  trim0  1k

* ---------------------------------------------------------------- block
xdecode  gain1 gain0 fs trim5 trim4 trim3 trim2 trim1 trim0
+        sel3 sel2 sel1 sel0 sel3b sel2b sel1b sel0b fsp fsn
+        t5 t4 t3 t2 t1 t0 t5b t4b t3b t2b t1b t0b vdd 0 biavel_decode

* ---------------------------------------------------------------- next stages
* ladder tap switch gates, DAC steering gates, transmission gate
csel3  sel3  0  10f
csel2  sel2  0  10f
csel1  sel1  0  10f
csel0  sel0  0  10f
cfsp   fsp   0  2f
cfsn   fsn   0  2f
ct5    t5    0  30f
ct4    t4    0  16f
ct3    t3    0  8f
ct2    t2    0  4f
ct1    t1    0  2f
ct0    t0    0  2f
ct5b   t5b   0  30f
ct4b   t4b   0  16f
ct3b   t3b   0  8f
ct2b   t2b   0  4f
ct1b   t1b   0  2f
ct0b   t0b   0  2f

.control
set wrong = 0
foreach word 0 1 2 3 4 5 6
  * input levels of this word, gain1 gain0 fs trim5 .. trim0
  if $word = 0
    set inputs = ( 0 0 0 1 0 1 0 1 0 )
  end
  if $word = 1
    set inputs = ( 0 1 1 0 1 0 1 0 1 )
  end
  if $word = 2
    set inputs = ( 1 0 0 0 0 1 1 0 0 )
  end
  if $word = 3
    set inputs = ( 1 1 1 1 1 0 0 1 1 )
  end
  if $word = 4
    set inputs = ( 0 1 0 1 1 0 0 0 0 )
  end
  if $word = 5
    set inputs = ( 1 1 0 0 0 1 1 1 1 )
  end
  if $word = 6
    set inputs = ( 0 0 0 0 0 0 0 0 0 )
  end
  set index = 1
  foreach source vgain1 vgain0 vfs vtrim5 vtrim4 vtrim3 vtrim2 vtrim1 vtrim0
    let level = $inputs[$index] * rail
    alter $source dc = $&level
    let next = $index + 1
    set index = "$&next"
  end
  op

  * each output against its expected level, within a tenth of the supply
  let high = 0.9 * v(vdd)
  let low  = 0.1 * v(vdd)
  let code = 2 * $inputs[1] + $inputs[2]
  let misses = 0
  let misses = misses + ((code eq 0) ? (v(sel0) lt high) : (v(sel0) gt low))
  let misses = misses + ((code eq 1) ? (v(sel1) lt high) : (v(sel1) gt low))
  let misses = misses + ((code eq 2) ? (v(sel2) lt high) : (v(sel2) gt low))
  let misses = misses + ((code eq 3) ? (v(sel3) lt high) : (v(sel3) gt low))
  let misses = misses + ((code eq 0) ? (v(sel0b) gt low) : (v(sel0b) lt high))
  let misses = misses + ((code eq 1) ? (v(sel1b) gt low) : (v(sel1b) lt high))
  let misses = misses + ((code eq 2) ? (v(sel2b) gt low) : (v(sel2b) lt high))
  let misses = misses + ((code eq 3) ? (v(sel3b) gt low) : (v(sel3b) lt high))
  let misses = misses + (($inputs[3] eq 1) ? (v(fsp) lt high) + (v(fsn) gt low) : (v(fsp) gt low) + (v(fsn) lt high))
  let misses = misses + (($inputs[4] eq 1) ? (v(t5) lt high) + (v(t5b) gt low) : (v(t5) gt low) + (v(t5b) lt high))
  let misses = misses + (($inputs[5] eq 1) ? (v(t4) lt high) + (v(t4b) gt low) : (v(t4) gt low) + (v(t4b) lt high))
  let misses = misses + (($inputs[6] eq 1) ? (v(t3) lt high) + (v(t3b) gt low) : (v(t3) gt low) + (v(t3b) lt high))
  let misses = misses + (($inputs[7] eq 1) ? (v(t2) lt high) + (v(t2b) gt low) : (v(t2) gt low) + (v(t2b) lt high))
  let misses = misses + (($inputs[8] eq 1) ? (v(t1) lt high) + (v(t1b) gt low) : (v(t1) gt low) + (v(t1b) lt high))
  let misses = misses + (($inputs[9] eq 1) ? (v(t0) lt high) + (v(t0b) gt low) : (v(t0) gt low) + (v(t0b) lt high))
  echo word $word misses $&misses
  let total = $wrong + misses
  set wrong = "$&total"
end
let wrong_outputs = $wrong
print wrong_outputs
.endc

.end
