* ------------------------------------------------------------------------
* dac.spice   trim DAC bit currents from its own bias
* ------------------------------------------------------------------------
* The outputs are held at the folding-node levels of the channel at the
* same corner (trim_a_v, trim_b_v), and each hold reads the current that
* the DAC delivers into that node.

vsupply   vdd      0        {vdd}
vbiassup  biassup  0        {vdd}
ibench    biassup  ibias    dc 1u
vhold_a   trim_a   0        {trim_a_v}
vhold_b   trim_b   0        {trim_b_v}
xbias     ibias ip1 ip2 in1 in2 idac vdd 0 biavel_bias
xtrimdac  idac t5 t4 t3 t2 t1 t0 t5b t4b t3b t2b t1b t0b trim_a trim_b vdd 0
+         biavel_trimdac

* bits as the decode drives them, every bit low
vbit5         t5       0        0
vbit4         t4       0        0
vbit3         t3       0        0
vbit2         t2       0        0
vbit1         t1       0        0
vbit0         t0       0        0
vcomplement5  t5b      0        {vdd}
vcomplement4  t4b      0        {vdd}
vcomplement3  t3b      0        {vdd}
vcomplement2  t2b      0        {vdd}
vcomplement1  t1b      0        {vdd}
vcomplement0  t0b      0        {vdd}

.control
let supply_level = @vsupply[dc]
op
let dac_zero_a = i(vhold_a) - i(vhold_b)
print dac_zero_a
set code_zero = "$&dac_zero_a"

* each bit alone, as a step from code 0
set bit = 0
while $bit < 6
  alter vbit$bit dc = $&supply_level
  alter vcomplement$bit dc = 0
  op
  let dac_bit_$bit = i(vhold_a) - i(vhold_b) - $code_zero
  print dac_bit_$bit
  alter vbit$bit dc = 0
  alter vcomplement$bit dc = $&supply_level
  let next = $bit + 1
  set bit = "$&next"
end
.endc
