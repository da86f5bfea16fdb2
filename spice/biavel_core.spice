* ------------------------------------------------------------------------
* biavel_core.spice   DDA core with pseudo-resistor DC cancellation
* ------------------------------------------------------------------------

.subckt biavel_core elec vref vnp vb fs fsb ip1 ip2 in1 in2 trim_a trim_b out vdd vss

* ----------------------------------------------------------------------------
* Input pairs and tails
* ----------------------------------------------------------------------------

* pair A, own well on tail_a
xpair_a_vpp   trim_b   elec     tail_a   tail_a   sky130_fd_pr__pfet_01v8_lvt w=400  l=4    ad=116    as=116    pd=800.58 ps=800.58  $ 1600 um2: 0.27 mV sigma, weak inversion at 1 uA
xpair_a_vpn   trim_a   vpn      tail_a   tail_a   sky130_fd_pr__pfet_01v8_lvt w=400  l=4    ad=116    as=116    pd=800.58 ps=800.58  $ same as vpp side

* pair B, own well on tail_b
xpair_b_vnp   trim_a   vnp      tail_b   tail_b   sky130_fd_pr__pfet_01v8_lvt w=400  l=4    ad=116    as=116    pd=800.58 ps=800.58  $ same as pair A, so gm A = gm B
xpair_b_vnn   trim_b   vref     tail_b   tail_b   sky130_fd_pr__pfet_01v8_lvt w=400  l=4    ad=116    as=116    pd=800.58 ps=800.58  $ same as pair A

* tails, 2 uA each
xtail_a       tail_a   ip1      vdd      vdd      sky130_fd_pr__pfet_01v8     w=100  l=10   ad=29     as=29     pd=200.58 ps=200.58  $ W/L 10: vdsat 0.08 V
xtail_b       tail_b   ip1      vdd      vdd      sky130_fd_pr__pfet_01v8     w=100  l=10   ad=29     as=29     pd=200.58 ps=200.58  $ same unit as tail A
xtail_ref     ip1      ip1      vdd      vdd      sky130_fd_pr__pfet_01v8     w=25   l=10   ad=7.25   as=7.25   pd=50.58  ps=50.58   $ quarter unit at 0.5 uA

* ----------------------------------------------------------------------------
* Folded cascode
* ----------------------------------------------------------------------------

* folding sink A, 3 uA
xsink_a1      trim_a   in1      sink_a1  vss      sky130_fd_pr__nfet_01v8     w=45   l=19   ad=13.05  as=13.05  pd=90.58  ps=90.58   $ stack of six, W/L 0.4: low gm
xsink_a2      sink_a1  in1      sink_a2  vss      sky130_fd_pr__nfet_01v8     w=45   l=19   ad=13.05  as=13.05  pd=90.58  ps=90.58   $ 5130 um2 for flicker
xsink_a3      sink_a2  in1      sink_a3  vss      sky130_fd_pr__nfet_01v8     w=45   l=19   ad=13.05  as=13.05  pd=90.58  ps=90.58
xsink_a4      sink_a3  in1      sink_a4  vss      sky130_fd_pr__nfet_01v8     w=45   l=19   ad=13.05  as=13.05  pd=90.58  ps=90.58
xsink_a5      sink_a4  in1      sink_a5  vss      sky130_fd_pr__nfet_01v8     w=45   l=19   ad=13.05  as=13.05  pd=90.58  ps=90.58
xsink_a6      sink_a5  in1      vss      vss      sky130_fd_pr__nfet_01v8     w=45   l=19   ad=13.05  as=13.05  pd=90.58  ps=90.58

* folding sink B, 3 uA
xsink_b1      trim_b   in1      sink_b1  vss      sky130_fd_pr__nfet_01v8     w=45   l=19   ad=13.05  as=13.05  pd=90.58  ps=90.58   $ same as sink A
xsink_b2      sink_b1  in1      sink_b2  vss      sky130_fd_pr__nfet_01v8     w=45   l=19   ad=13.05  as=13.05  pd=90.58  ps=90.58
xsink_b3      sink_b2  in1      sink_b3  vss      sky130_fd_pr__nfet_01v8     w=45   l=19   ad=13.05  as=13.05  pd=90.58  ps=90.58
xsink_b4      sink_b3  in1      sink_b4  vss      sky130_fd_pr__nfet_01v8     w=45   l=19   ad=13.05  as=13.05  pd=90.58  ps=90.58
xsink_b5      sink_b4  in1      sink_b5  vss      sky130_fd_pr__nfet_01v8     w=45   l=19   ad=13.05  as=13.05  pd=90.58  ps=90.58
xsink_b6      sink_b5  in1      vss      vss      sky130_fd_pr__nfet_01v8     w=45   l=19   ad=13.05  as=13.05  pd=90.58  ps=90.58

* sink reference, 0.5 uA
xsink_ref1    in1      in1      sink_r1  vss      sky130_fd_pr__nfet_01v8     w=7.5  l=19   ad=2.175  as=2.175  pd=15.58  ps=15.58   $ one sixth of a sink
xsink_ref2    sink_r1  in1      sink_r2  vss      sky130_fd_pr__nfet_01v8     w=7.5  l=19   ad=2.175  as=2.175  pd=15.58  ps=15.58
xsink_ref3    sink_r2  in1      sink_r3  vss      sky130_fd_pr__nfet_01v8     w=7.5  l=19   ad=2.175  as=2.175  pd=15.58  ps=15.58
xsink_ref4    sink_r3  in1      sink_r4  vss      sky130_fd_pr__nfet_01v8     w=7.5  l=19   ad=2.175  as=2.175  pd=15.58  ps=15.58
xsink_ref5    sink_r4  in1      sink_r5  vss      sky130_fd_pr__nfet_01v8     w=7.5  l=19   ad=2.175  as=2.175  pd=15.58  ps=15.58
xsink_ref6    sink_r5  in1      vss      vss      sky130_fd_pr__nfet_01v8     w=7.5  l=19   ad=2.175  as=2.175  pd=15.58  ps=15.58

* NMOS cascodes, 1 uA each
xcascode_a    mirror   in2      trim_a   vss      sky130_fd_pr__nfet_01v8     w=10   l=2    ad=2.9    as=2.9    pd=20.58  ps=20.58   $ weak inversion, low Vgs
xcascode_b    stage1   in2      trim_b   vss      sky130_fd_pr__nfet_01v8     w=10   l=2    ad=2.9    as=2.9    pd=20.58  ps=20.58   $ same as cascode A
xcascode_ref  in2      in2      vss      vss      sky130_fd_pr__nfet_01v8     w=0.6  l=20   ad=0.174  as=0.174  pd=1.78   ps=1.78    $ narrow diode sets trim_a/b near 0.32 V

* PMOS cascode mirror
xmirror_a     load_a   mirror   vdd      vdd      sky130_fd_pr__pfet_01v8_lvt w=8    l=20   ad=2.32   as=2.32   pd=16.58  ps=16.58   $ W/L 0.4: low gm; lvt keeps mirror above 0.7 V at 1.71 V
xmirror_b     load_b   mirror   vdd      vdd      sky130_fd_pr__pfet_01v8_lvt w=8    l=20   ad=2.32   as=2.32   pd=16.58  ps=16.58   $ same as mirror A
xmirror_ca    mirror   ip2      load_a   vdd      sky130_fd_pr__pfet_01v8_lvt w=20   l=2    ad=5.8    as=5.8    pd=40.58  ps=40.58   $ weak inversion cascode
xmirror_cb    stage1   ip2      load_b   vdd      sky130_fd_pr__pfet_01v8_lvt w=20   l=2    ad=5.8    as=5.8    pd=40.58  ps=40.58   $ same as cascode A
xmirror_ref   ip2      ip2      vdd      vdd      sky130_fd_pr__pfet_01v8_lvt w=1.6  l=20   ad=0.464  as=0.464  pd=3.78   ps=3.78    $ narrow diode leaves load_a/b 0.4 V under vdd

* ----------------------------------------------------------------------------
* Second stage
* ----------------------------------------------------------------------------

xdriver       out      stage1   vss      vss      sky130_fd_pr__nfet_01v8     w=10   l=2    ad=2.9    as=2.9    pd=20.58  ps=20.58   $ gm 74 uS at 4 uA, Vgs 0.6 V
xload_1       out      ip1      vdd      vdd      sky130_fd_pr__pfet_01v8     w=100  l=10   ad=29     as=29     pd=200.58 ps=200.58  $ two tail units, 4 uA
xload_2       out      ip1      vdd      vdd      sky130_fd_pr__pfet_01v8     w=100  l=10   ad=29     as=29     pd=200.58 ps=200.58

* Miller compensation, bottom plate on out
xcomp         comp     out                        sky130_fd_pr__cap_mim_m3_1  w=35   l=35                                            $ 2.5 pF: GBW 0.7 MHz at ff 70 C
xnull         stage1   comp     vss               sky130_fd_pr__res_high_po   w=0.69 l=63                                            $ 30 kOhm, twice 1/gm of the driver

* ----------------------------------------------------------------------------
* DC cancellation
* ----------------------------------------------------------------------------

* pseudo-resistors, wells on elec
xpseudo_1     prmid    vg       elec     elec     sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20   ad=0.1218 as=0.1218 pd=1.42   ps=1.42    $ narrowest and longest lvt bin
xpseudo_2     vpn      vg       prmid    elec     sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20   ad=0.1218 as=0.1218 pd=1.42   ps=1.42    $ same as pseudo 1

* replica follower
xreplica      vg       vg       elec     elec     sky130_fd_pr__pfet_01v8_lvt w=4.2  l=4    ad=1.218  as=1.218  pd=8.98   ps=8.98    $ W/L 50 times a pseudo-resistor, 17 um2 of gate
xreplica_sink vg       vb       vss      vss      sky130_fd_pr__nfet_01v8     w=0.5  l=20   ad=0.145  as=0.145  pd=1.58   ps=1.58    $ long: 140 pA at vb 0.38 V

* The replica sink avoids w = 0.42 at l = 20 because that nfet_01v8 bin
* returns NaN at Vds = 0 in the ss corner.

* Fast settle raises the replica current only about sixfold. vg already
* follows an electrode step through its gate capacitance to elec, and a
* reset of tens of nA pulls vg so far under its level that its recovery
* after release moves vpn by about half a millivolt.
xsettle_on    vg       fs       settle   vss      sky130_fd_pr__nfet_01v8     w=0.42 l=4    ad=0.1218 as=0.1218 pd=1.42   ps=1.42    $ long switch, low leakage into vg
xsettle_sink  settle   vb       vss      vss      sky130_fd_pr__nfet_01v8     w=0.5  l=2    ad=0.145  as=0.145  pd=1.58   ps=1.58    $ short copy of the replica sink, 0.8 nA at vb 0.38 V

* fast-settle transmission gate, bodies on elec
xgate_n       vpn      fs       elec     elec     sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42    $ minimum, in a deep n-well p-well on elec
xgate_p       vpn      fsb      elec     elec     sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42    $ minimum

* high-pass capacitor, bottom plates on vref
xcap_1        vpn      vref                       sky130_fd_pr__cap_mim_m3_1  w=35   l=35                                            $ four equal units, 9.9 pF
xcap_2        vpn      vref                       sky130_fd_pr__cap_mim_m3_1  w=35   l=35
xcap_3        vpn      vref                       sky130_fd_pr__cap_mim_m3_1  w=35   l=35
xcap_4        vpn      vref                       sky130_fd_pr__cap_mim_m3_1  w=35   l=35

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------

cw_vpn        vpn      vss      30f                                                                                          $ wire load estimate
cw_trim_a     trim_a   vss      40f                                                                                          $ wire load estimate
cw_trim_b     trim_b   vss      40f                                                                                          $ wire load estimate
cw_stage1     stage1   vss      20f                                                                                          $ wire load estimate
cw_out        out      vss      30f                                                                                          $ wire load estimate

.ends biavel_core
