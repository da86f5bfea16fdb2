* ------------------------------------------------------------------------
* ladder.spice   feedback factor of every gain word
* ------------------------------------------------------------------------
* out is driven 0.1 V above vref and the tap is read through its switch,
* which carries no current into the core's gate.

vsupply   vdd      0        {vdd}
vrefbuf   vref     0        {vref}
vout      out      0        {vref + 0.1}
vsel3     sel3     0        0
vsel2     sel2     0        0
vsel1     sel1     0        0
vsel0     sel0     0        0
cvnp      vnp      0        20f
xladder   out vref vnp sel3 sel2 sel1 sel0 0 biavel_ladder

.control
set word = 0
while $word < 4
  let level = @vsupply[dc]
  alter vsel$word dc = $&level
  op
  let beta_$word = (v(vnp) - v(vref)) / (v(out) - v(vref))
  print beta_$word
  alter vsel$word dc = 0
  let next = $word + 1
  set word = "$&next"
end
.endc
