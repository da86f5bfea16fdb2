biavel bias currents: extracted block into the core and trim DAC, against design
* ------------------------------------------------------------------------
* bias_currents.spice   output currents of the drawn bias block
* ------------------------------------------------------------------------
.include ../../spice/biavel_core.spice
.include ../../spice/biavel_trimdac.spice

* ---------------------------------------------------------------- design
* ibias/2 at every unit output, ibias/20 into the trim DAC's reference
.param bench_current = 1u
.param design_unit = {bench_current / 2}
.param design_dac  = {bench_current / 20}
.csparam design_unit_na = {1e9 * design_unit}
.csparam design_dac_na  = {1e9 * design_dac}

* ---------------------------------------------------------------- supplies
vsupply       vdd       0          {vdd}
vreference    vref      0          {vref}
ibench        vdd       ibias      {bench_current}

* ---------------------------------------------------------------- bias block
xbias         ibias  ip1  ip2  in1  in2  idac  vdd  0  biavel_bias

* ---------------------------------------------------------------- current sense
vsense_ip1    ip1_core   ip1        0
vsense_ip2    ip2_core   ip2        0
vsense_in1    in1        in1_core   0
vsense_in2    in2        in2_core   0
vsense_idac   idac_dac   idac       0

* ---------------------------------------------------------------- loads
* The core and the trim DAC themselves, so every output sees its own
* diode. The core runs as a follower (vnp on out) with fast settle high,
* which pins Vpn to elec and gives a plain operating point. The DAC sits
* at mid-scale on the core's folding nodes, as in the channel.
velec         elec      0          {vref}
vvb           vb        0          0.55
vfs           fs        0          {vdd}
vfsb          fsb       0          0
xcore         elec  vref  out  vb  fs  fsb  ip1_core  ip2_core  in1_core  in2_core
+             trim_a  trim_b  out  vdd  0  biavel_core

vt5           t5        0          {vdd}
vt5b          t5b       0          0
vt4           t4        0          0
vt4b          t4b       0          {vdd}
vt3           t3        0          0
vt3b          t3b       0          {vdd}
vt2           t2        0          0
vt2b          t2b       0          {vdd}
vt1           t1        0          0
vt1b          t1b       0          {vdd}
vt0           t0        0          0
vt0b          t0b       0          {vdd}
xtrimdac      idac_dac  t5  t4  t3  t2  t1  t0  t5b  t4b  t3b  t2b  t1b  t0b
+             trim_a  trim_b  vdd  0  biavel_trimdac

.control
op

* ---------------------------------------------------------------- currents, nA
let ip1_na  = 1e9 * i(vsense_ip1)
let ip2_na  = 1e9 * i(vsense_ip2)
let in1_na  = 1e9 * i(vsense_in1)
let in2_na  = 1e9 * i(vsense_in2)
let idac_na = 1e9 * i(vsense_idac)
print ip1_na ip2_na in1_na in2_na idac_na

* ---------------------------------------------------------------- errors against design
let ip1_error_pct  = 100 * (ip1_na  / design_unit_na - 1)
let ip2_error_pct  = 100 * (ip2_na  / design_unit_na - 1)
let in1_error_pct  = 100 * (in1_na  / design_unit_na - 1)
let in2_error_pct  = 100 * (in2_na  / design_unit_na - 1)
let idac_error_pct = 100 * (idac_na / design_dac_na  - 1)
print ip1_error_pct ip2_error_pct in1_error_pct in2_error_pct idac_error_pct

let errors = vector(5)
let errors[0] = ip1_error_pct
let errors[1] = ip2_error_pct
let errors[2] = in1_error_pct
let errors[3] = in2_error_pct
let errors[4] = idac_error_pct
let worst_error_pct = vecmax(abs(errors))
print worst_error_pct

* ---------------------------------------------------------------- output levels
let ip1_v       = v(ip1)
let ip2_v       = v(ip2)
let in1_v       = v(in1)
let in2_v       = v(in2)
let idac_v      = v(idac)
let trim_a_v    = v(trim_a)
let trim_b_v    = v(trim_b)
print ip1_v ip2_v in1_v in2_v idac_v trim_a_v trim_b_v
.endc

.end
