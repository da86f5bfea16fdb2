biavel bias currents: extracted block against its schematic
* ------------------------------------------------------------------------
* bias_currents.spice   output currents of the drawn bias block
* ------------------------------------------------------------------------
.include ../../build/gen/biavel_bias_schematic.spice

* ---------------------------------------------------------------- supply
vsupply       vdd       0          {vdd}

* ---------------------------------------------------------------- blocks
ibench        vdd       ibias      1u
xbias         ibias  ip1  ip2  in1  in2  idac  vdd  0  biavel_bias

ibench_schematic  vdd   ibias_schematic  1u
xschematic    ibias_schematic  ip1_schematic  ip2_schematic  in1_schematic  in2_schematic
+             idac_schematic  vdd  0  biavel_bias_schematic

* ---------------------------------------------------------------- core and DAC stand-ins
* ip pins sink from pmos diodes, in pins source into nmos diodes. The
* trim DAC's reference diode may shrink to about 40 units of w = 3, l = 20,
* which holds idac lowest and leaves its cascode the least headroom, so
* the idac load is that 40-unit diode as one device.
.subckt loads ip1 ip2 in1 in2 idac vdd
vsense_ip1    ip1_load  ip1        0
vsense_ip2    ip2_load  ip2        0
vsense_in1    in1       in1_load   0
vsense_in2    in2       in2_load   0
vsense_idac   idac_load idac       0
xload_ip1     ip1_load  ip1_load   vdd  vdd  sky130_fd_pr__pfet_01v8  l=8   w=8    ad=2.32   as=2.32   pd=16.58   ps=16.58
xload_ip2     ip2_load  ip2_load   vdd  vdd  sky130_fd_pr__pfet_01v8  l=8   w=8    ad=2.32   as=2.32   pd=16.58   ps=16.58
xload_in1     in1_load  in1_load   0    0    sky130_fd_pr__nfet_01v8  l=8   w=4    ad=1.16   as=1.16   pd=8.58    ps=8.58
xload_in2     in2_load  in2_load   0    0    sky130_fd_pr__nfet_01v8  l=8   w=4    ad=1.16   as=1.16   pd=8.58    ps=8.58
xload_idac    idac_load idac_load  vdd  vdd  sky130_fd_pr__pfet_01v8  l=20  w=120  ad=34.8   as=34.8   pd=240.58  ps=240.58
.ends loads

xloads            ip1  ip2  in1  in2  idac  vdd  loads
xloads_schematic  ip1_schematic  ip2_schematic  in1_schematic  in2_schematic  idac_schematic  vdd  loads

.control
op

* currents in nA
let ip1_na   = i(v.xloads.vsense_ip1)*1e9
let ip2_na   = i(v.xloads.vsense_ip2)*1e9
let in1_na   = i(v.xloads.vsense_in1)*1e9
let in2_na   = i(v.xloads.vsense_in2)*1e9
let idac_na  = i(v.xloads.vsense_idac)*1e9
print ip1_na ip2_na in1_na in2_na idac_na

* relative errors against the schematic
let ip1_error_pct  = 100*(ip1_na/(i(v.xloads_schematic.vsense_ip1)*1e9) - 1)
let ip2_error_pct  = 100*(ip2_na/(i(v.xloads_schematic.vsense_ip2)*1e9) - 1)
let in1_error_pct  = 100*(in1_na/(i(v.xloads_schematic.vsense_in1)*1e9) - 1)
let in2_error_pct  = 100*(in2_na/(i(v.xloads_schematic.vsense_in2)*1e9) - 1)
let idac_error_pct = 100*(idac_na/(i(v.xloads_schematic.vsense_idac)*1e9) - 1)
print ip1_error_pct ip2_error_pct in1_error_pct in2_error_pct idac_error_pct

let errors = vector(5)
let errors[0] = ip1_error_pct
let errors[1] = ip2_error_pct
let errors[2] = in1_error_pct
let errors[3] = in2_error_pct
let errors[4] = idac_error_pct
let worst_error_pct = vecmax(abs(errors))
print worst_error_pct
.endc

.end
