* ------------------------------------------------------------------------
* biavel_bias.spice   wide-swing cascode mirrors from the bench current
* ------------------------------------------------------------------------

.subckt biavel_bias ibias ip1 ip2 in1 in2 idac vdd vss

* Junction areas follow the drawn strips, which neighbouring fingers share.

* ---------------------------------------------------------------- nmos reference
* The ibias pin is the bottom gate. Its cascode holds the bottom drains one
* cascode level below ncascode, as in every nmos output.
* The tail current's flicker reaches Vpn through pair A's gate capacitance,
* so the reference and the ip1 sink are quiet units of large area.

xreference_a1       reference_a      ibias     vss              vss  sky130_fd_pr__nfet_01v8  l=16 w=16   ad=2.32   as=2.32   pd=16.29   ps=16.29   $ quiet unit: two 16/16 in series, half of ibias a stack
xreference_a2       reference_drain  ibias     reference_a      vss  sky130_fd_pr__nfet_01v8  l=16 w=16   ad=2.32   as=2.32   pd=16.29   ps=16.29
xreference_b1       reference_b      ibias     vss              vss  sky130_fd_pr__nfet_01v8  l=16 w=16   ad=2.32   as=2.32   pd=16.29   ps=16.29   $ same as reference A
xreference_b2       reference_drain  ibias     reference_b      vss  sky130_fd_pr__nfet_01v8  l=16 w=16   ad=2.32   as=2.32   pd=16.29   ps=16.29
xreference_cascode  ibias            ncascode  reference_drain  vss  sky130_fd_pr__nfet_01v8  l=2  w=64   ad=9.28   as=13.92  pd=65.16   ps=97.74   $ weak inversion, low vgs

* ---------------------------------------------------------------- nmos cascode bias
* Five series devices act as one L = 40 um diode, so ncascode sits about
* 0.2 V above the cascode gate-source voltage. Its current comes from a copy
* of the pcascode stack, never from pgate: a pgate feed would close a loop
* through the pgate cascode with a stable zero-current state.

xncascode_1         ncascode         ncascode  ncascode_1       vss  sky130_fd_pr__nfet_01v8  l=8  w=1    ad=0.145  as=0.145  pd=1.29    ps=1.29    $ long composite diode
xncascode_2         ncascode_1       ncascode  ncascode_2       vss  sky130_fd_pr__nfet_01v8  l=8  w=1    ad=0.145  as=0.145  pd=1.29    ps=1.29
xncascode_3         ncascode_2       ncascode  ncascode_3       vss  sky130_fd_pr__nfet_01v8  l=8  w=1    ad=0.145  as=0.145  pd=1.29    ps=1.29
xncascode_4         ncascode_3       ncascode  ncascode_4       vss  sky130_fd_pr__nfet_01v8  l=8  w=1    ad=0.145  as=0.145  pd=1.29    ps=1.29
xncascode_5         ncascode_4       ncascode  vss              vss  sky130_fd_pr__nfet_01v8  l=8  w=1    ad=0.145  as=0.145  pd=1.29    ps=1.29

xfeed_1             ncascode         pcascode  feed_1           vdd  sky130_fd_pr__pfet_01v8  l=8  w=1    ad=0.145  as=0.145  pd=1.29    ps=1.29    $ copy of the pcascode stack
xfeed_2             feed_1           pcascode  feed_2           vdd  sky130_fd_pr__pfet_01v8  l=8  w=1    ad=0.145  as=0.145  pd=1.29    ps=1.29
xfeed_3             feed_2           pcascode  feed_3           vdd  sky130_fd_pr__pfet_01v8  l=8  w=1    ad=0.145  as=0.145  pd=1.29    ps=1.29
xfeed_4             feed_3           pcascode  vdd              vdd  sky130_fd_pr__pfet_01v8  l=8  w=1    ad=0.145  as=0.145  pd=1.29    ps=1.29

* ---------------------------------------------------------------- nmos sinks
xip1_1              ip1_1            ibias     vss              vss  sky130_fd_pr__nfet_01v8  l=16 w=32   ad=4.64   as=4.64   pd=32.58   ps=32.58   $ quietest unit: four 32/16 in series, W/L 0.5, 0.5 uA
xip1_2              ip1_2            ibias     ip1_1            vss  sky130_fd_pr__nfet_01v8  l=16 w=32   ad=4.64   as=4.64   pd=32.58   ps=32.58
xip1_3              ip1_3            ibias     ip1_2            vss  sky130_fd_pr__nfet_01v8  l=16 w=32   ad=4.64   as=4.64   pd=32.58   ps=32.58
xip1_4              ip1_drain        ibias     ip1_3            vss  sky130_fd_pr__nfet_01v8  l=16 w=32   ad=4.64   as=4.64   pd=32.58   ps=32.58
xip1_cascode        ip1              ncascode  ip1_drain        vss  sky130_fd_pr__nfet_01v8  l=2  w=32   ad=4.64   as=9.28   pd=32.58   ps=65.16   $ half the reference cascode
xip2_1              ip2_1            ibias     vss              vss  sky130_fd_pr__nfet_01v8  l=16 w=16   ad=2.32   as=2.32   pd=16.29   ps=16.29   $ two quiet units in series, as one reference stack: ibias/2, 0.5 uA
xip2_2              ip2_drain        ibias     ip2_1            vss  sky130_fd_pr__nfet_01v8  l=16 w=16   ad=2.32   as=2.32   pd=16.29   ps=16.29
xip2_cascode        ip2              ncascode  ip2_drain        vss  sky130_fd_pr__nfet_01v8  l=2  w=32   ad=4.64   as=9.28   pd=32.58   ps=65.16   $ half the reference cascode

* ---------------------------------------------------------------- dac reference sink
* Twenty quiet units in series give ibias/20, 50 nA. Only units of the
* reference's own finger hold the ratio at every corner: 4 um wide fingers
* carry 5 to 13 % less. The DAC divides the current among its 40 reference
* units for a step of about 118 uV at the input at ss_cold, its smallest.

xidac_1             idac_1           ibias     vss              vss  sky130_fd_pr__nfet_01v8  l=16 w=16   ad=2.32   as=2.32   pd=16.29   ps=16.29   $ quiet unit, series stack
xidac_2             idac_2           ibias     idac_1           vss  sky130_fd_pr__nfet_01v8  l=16 w=16   ad=2.32   as=2.32   pd=16.29   ps=16.29
xidac_3             idac_3           ibias     idac_2           vss  sky130_fd_pr__nfet_01v8  l=16 w=16   ad=2.32   as=2.32   pd=16.29   ps=16.29
xidac_4             idac_4           ibias     idac_3           vss  sky130_fd_pr__nfet_01v8  l=16 w=16   ad=2.32   as=2.32   pd=16.29   ps=16.29
xidac_5             idac_5           ibias     idac_4           vss  sky130_fd_pr__nfet_01v8  l=16 w=16   ad=2.32   as=2.32   pd=16.29   ps=16.29
xidac_6             idac_6           ibias     idac_5           vss  sky130_fd_pr__nfet_01v8  l=16 w=16   ad=2.32   as=2.32   pd=16.29   ps=16.29
xidac_7             idac_7           ibias     idac_6           vss  sky130_fd_pr__nfet_01v8  l=16 w=16   ad=2.32   as=2.32   pd=16.29   ps=16.29
xidac_8             idac_8           ibias     idac_7           vss  sky130_fd_pr__nfet_01v8  l=16 w=16   ad=2.32   as=2.32   pd=16.29   ps=16.29
xidac_9             idac_9           ibias     idac_8           vss  sky130_fd_pr__nfet_01v8  l=16 w=16   ad=2.32   as=2.32   pd=16.29   ps=16.29
xidac_10            idac_10          ibias     idac_9           vss  sky130_fd_pr__nfet_01v8  l=16 w=16   ad=2.32   as=2.32   pd=16.29   ps=16.29
xidac_11            idac_11          ibias     idac_10          vss  sky130_fd_pr__nfet_01v8  l=16 w=16   ad=2.32   as=2.32   pd=16.29   ps=16.29
xidac_12            idac_12          ibias     idac_11          vss  sky130_fd_pr__nfet_01v8  l=16 w=16   ad=2.32   as=2.32   pd=16.29   ps=16.29
xidac_13            idac_13          ibias     idac_12          vss  sky130_fd_pr__nfet_01v8  l=16 w=16   ad=2.32   as=2.32   pd=16.29   ps=16.29
xidac_14            idac_14          ibias     idac_13          vss  sky130_fd_pr__nfet_01v8  l=16 w=16   ad=2.32   as=2.32   pd=16.29   ps=16.29
xidac_15            idac_15          ibias     idac_14          vss  sky130_fd_pr__nfet_01v8  l=16 w=16   ad=2.32   as=2.32   pd=16.29   ps=16.29
xidac_16            idac_16          ibias     idac_15          vss  sky130_fd_pr__nfet_01v8  l=16 w=16   ad=2.32   as=2.32   pd=16.29   ps=16.29
xidac_17            idac_17          ibias     idac_16          vss  sky130_fd_pr__nfet_01v8  l=16 w=16   ad=2.32   as=2.32   pd=16.29   ps=16.29
xidac_18            idac_18          ibias     idac_17          vss  sky130_fd_pr__nfet_01v8  l=16 w=16   ad=2.32   as=2.32   pd=16.29   ps=16.29
xidac_19            idac_19          ibias     idac_18          vss  sky130_fd_pr__nfet_01v8  l=16 w=16   ad=2.32   as=2.32   pd=16.29   ps=16.29
xidac_20            idac_drain       ibias     idac_19          vss  sky130_fd_pr__nfet_01v8  l=16 w=16   ad=2.32   as=2.32   pd=16.29   ps=16.29
xidac_cascode       idac             ncascode  idac_drain       vss  sky130_fd_pr__nfet_01v8  l=2  w=3.6  ad=1.044  as=1.044  pd=7.78    ps=7.78    $ output cascode density

* ---------------------------------------------------------------- pmos reference
xpgate_1            pgate_1          ibias     vss              vss  sky130_fd_pr__nfet_01v8  l=16 w=16   ad=2.32   as=2.32   pd=16.29   ps=16.29   $ as the ip2 sink, 0.5 uA
xpgate_2            pgate_drain      ibias     pgate_1          vss  sky130_fd_pr__nfet_01v8  l=16 w=16   ad=2.32   as=2.32   pd=16.29   ps=16.29
xpgate_cascode      pgate            ncascode  pgate_drain      vss  sky130_fd_pr__nfet_01v8  l=2  w=32   ad=4.64   as=9.28   pd=32.58   ps=65.16   $ half the reference cascode
xpreference         pmos_drain       pgate     vdd              vdd  sky130_fd_pr__pfet_01v8  l=8  w=8    ad=1.16   as=1.16   pd=8.58    ps=8.58    $ unit source, 0.5 uA
xpreference_cascode pgate            pcascode  pmos_drain       vdd  sky130_fd_pr__pfet_01v8  l=2  w=32   ad=4.64   as=6.96   pd=33.16   ps=49.74   $ weak inversion, low vsg

* ---------------------------------------------------------------- pmos cascode bias
* Four series devices act as one L = 32 um diode fed straight from ibias,
* so this stack and the feed above it depend on nothing else.

xpcascode_1         pcascode         pcascode  pcascode_1       vdd  sky130_fd_pr__pfet_01v8  l=8  w=1    ad=0.145  as=0.145  pd=1.29    ps=1.29    $ long composite diode
xpcascode_2         pcascode_1       pcascode  pcascode_2       vdd  sky130_fd_pr__pfet_01v8  l=8  w=1    ad=0.145  as=0.145  pd=1.29    ps=1.29
xpcascode_3         pcascode_2       pcascode  pcascode_3       vdd  sky130_fd_pr__pfet_01v8  l=8  w=1    ad=0.145  as=0.145  pd=1.29    ps=1.29
xpcascode_4         pcascode_3       pcascode  vdd              vdd  sky130_fd_pr__pfet_01v8  l=8  w=1    ad=0.145  as=0.145  pd=1.29    ps=1.29
xpcascode_sink      pcascode         ibias     vss              vss  sky130_fd_pr__nfet_01v8  l=8  w=0.8  ad=0.116  as=0.116  pd=1.09    ps=1.09    $ about 0.1 uA

* ---------------------------------------------------------------- pmos sources
xin1                in1_drain        pgate     vdd              vdd  sky130_fd_pr__pfet_01v8  l=8  w=8    ad=1.16   as=1.16   pd=8.58    ps=8.58    $ unit source, 0.5 uA
xin1_cascode        in1              pcascode  in1_drain        vdd  sky130_fd_pr__pfet_01v8  l=2  w=32   ad=4.64   as=6.96   pd=33.16   ps=49.74   $ matches the reference cascode
xin2                in2_drain        pgate     vdd              vdd  sky130_fd_pr__pfet_01v8  l=8  w=8    ad=1.16   as=1.16   pd=8.58    ps=8.58    $ unit source, 0.5 uA
xin2_cascode        in2              pcascode  in2_drain        vdd  sky130_fd_pr__pfet_01v8  l=2  w=32   ad=4.64   as=6.96   pd=33.16   ps=49.74   $ matches the reference cascode

.ends biavel_bias
