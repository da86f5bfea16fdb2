* ------------------------------------------------------------------------
* biavel_core.spice   DDA core with pseudo-resistor DC cancellation
* ------------------------------------------------------------------------

.subckt biavel_core elec vref vnp vb fs fsb ip1 ip2 in1 in2 trim_a trim_b out vdd vss

* ----------------------------------------------------------------------------
* Input pairs and tails
* ----------------------------------------------------------------------------

* pair A, own well on tail_a
xpair_a_vpp   trim_b   elec     tail_a   tail_a   sky130_fd_pr__pfet_01v8_lvt w=400  l=4    ad=116    as=116    pd=800.58 ps=800.58  $ 1600 um2, 0.3 mV sigma: more area would add to the Vpn divider and noise
xpair_a_vpn   trim_a   vpn      tail_a   tail_a   sky130_fd_pr__pfet_01v8_lvt w=400  l=4    ad=116    as=116    pd=800.58 ps=800.58  $ same as vpp side

* pair B, own well on tail_b
xpair_b_vnp1  trim_a   vnp      tail_b   tail_b   sky130_fd_pr__pfet_01v8_lvt w=600  l=4    ad=174    as=174    pd=1200.58 ps=1200.58 $ two halves, three times pair A: no divider at these gates, so area buys offset and flicker
xpair_b_vnp2  trim_a   vnp      tail_b   tail_b   sky130_fd_pr__pfet_01v8_lvt w=600  l=4    ad=174    as=174    pd=1200.58 ps=1200.58 $ the lvt bins stop at w = 1000
xpair_b_vnn1  trim_b   vref     tail_b   tail_b   sky130_fd_pr__pfet_01v8_lvt w=600  l=4    ad=174    as=174    pd=1200.58 ps=1200.58 $ same as vnp side
xpair_b_vnn2  trim_b   vref     tail_b   tail_b   sky130_fd_pr__pfet_01v8_lvt w=600  l=4    ad=174    as=174    pd=1200.58 ps=1200.58

* tails, 2.5 uA each
* Pair A's source follows elec, so a plain tail's output conductance moved
* the gain 0.5 dB per volt of electrode offset. The lvt top device keeps the
* bottom near triode and the tail current flat, within 0.17 V of headroom.
xtail_a       tail_a_s ip1      vdd      vdd      sky130_fd_pr__pfet_01v8     w=130  l=10   ad=37.7   as=37.7   pd=260.58 ps=260.58  $ W/L 13: 2.5 uA, near triode under its lvt top
xtail_a_top   tail_a   ip1      tail_a_s vdd      sky130_fd_pr__pfet_01v8_lvt w=52   l=2    ad=15.08  as=15.08  pd=104.58 ps=104.58  $ self-cascode: current flat within 0.8% over elec 0.35 to 0.95 V
xtail_b       tail_b_s ip1      vdd      vdd      sky130_fd_pr__pfet_01v8     w=130  l=10   ad=37.7   as=37.7   pd=260.58 ps=260.58  $ same as tail A
xtail_b_top   tail_b   ip1      tail_b_s vdd      sky130_fd_pr__pfet_01v8_lvt w=52   l=2    ad=15.08  as=15.08  pd=104.58 ps=104.58  $ same as tail A
xtail_ref_1   tail_ref ip1      vdd      vdd      sky130_fd_pr__pfet_01v8     w=50   l=10   ad=14.5   as=14.5   pd=100.58 ps=100.58  $ two in series: W/L 2.5 at 0.5 uA, 1000 um2 for flicker
xtail_ref_2   ip1      ip1      tail_ref vdd      sky130_fd_pr__pfet_01v8     w=50   l=10   ad=14.5   as=14.5   pd=100.58 ps=100.58

* ----------------------------------------------------------------------------
* Folded cascode
* ----------------------------------------------------------------------------

* folding sink A, 3.5 uA
xsink_a1      trim_a   in1      sink_a1  vss      sky130_fd_pr__nfet_01v8     w=54   l=19   ad=15.66  as=15.66  pd=108.58 ps=108.58  $ stack of six, W/L 0.47: 3.5 uA at low gm
xsink_a2      sink_a1  in1      sink_a2  vss      sky130_fd_pr__nfet_01v8     w=54   l=19   ad=15.66  as=15.66  pd=108.58 ps=108.58  $ 5800 um2 for flicker
xsink_a3      sink_a2  in1      sink_a3  vss      sky130_fd_pr__nfet_01v8     w=54   l=19   ad=15.66  as=15.66  pd=108.58 ps=108.58
xsink_a4      sink_a3  in1      sink_a4  vss      sky130_fd_pr__nfet_01v8     w=54   l=19   ad=15.66  as=15.66  pd=108.58 ps=108.58
xsink_a5      sink_a4  in1      sink_a5  vss      sky130_fd_pr__nfet_01v8     w=54   l=19   ad=15.66  as=15.66  pd=108.58 ps=108.58
xsink_a6      sink_a5  in1      vss      vss      sky130_fd_pr__nfet_01v8     w=54   l=19   ad=15.66  as=15.66  pd=108.58 ps=108.58

* folding sink B, 3.5 uA
xsink_b1      trim_b   in1      sink_b1  vss      sky130_fd_pr__nfet_01v8     w=54   l=19   ad=15.66  as=15.66  pd=108.58 ps=108.58
xsink_b2      sink_b1  in1      sink_b2  vss      sky130_fd_pr__nfet_01v8     w=54   l=19   ad=15.66  as=15.66  pd=108.58 ps=108.58
xsink_b3      sink_b2  in1      sink_b3  vss      sky130_fd_pr__nfet_01v8     w=54   l=19   ad=15.66  as=15.66  pd=108.58 ps=108.58
xsink_b4      sink_b3  in1      sink_b4  vss      sky130_fd_pr__nfet_01v8     w=54   l=19   ad=15.66  as=15.66  pd=108.58 ps=108.58
xsink_b5      sink_b4  in1      sink_b5  vss      sky130_fd_pr__nfet_01v8     w=54   l=19   ad=15.66  as=15.66  pd=108.58 ps=108.58
xsink_b6      sink_b5  in1      vss      vss      sky130_fd_pr__nfet_01v8     w=54   l=19   ad=15.66  as=15.66  pd=108.58 ps=108.58

* sink reference, 0.5 uA
xsink_ref1    in1      in1      sink_r1  vss      sky130_fd_pr__nfet_01v8     w=7.5  l=19   ad=2.175  as=2.175  pd=15.58  ps=15.58   $ each sink device is 7.2 times as wide
xsink_ref2    sink_r1  in1      sink_r2  vss      sky130_fd_pr__nfet_01v8     w=7.5  l=19   ad=2.175  as=2.175  pd=15.58  ps=15.58
xsink_ref3    sink_r2  in1      sink_r3  vss      sky130_fd_pr__nfet_01v8     w=7.5  l=19   ad=2.175  as=2.175  pd=15.58  ps=15.58
xsink_ref4    sink_r3  in1      sink_r4  vss      sky130_fd_pr__nfet_01v8     w=7.5  l=19   ad=2.175  as=2.175  pd=15.58  ps=15.58
xsink_ref5    sink_r4  in1      sink_r5  vss      sky130_fd_pr__nfet_01v8     w=7.5  l=19   ad=2.175  as=2.175  pd=15.58  ps=15.58
xsink_ref6    sink_r5  in1      vss      vss      sky130_fd_pr__nfet_01v8     w=7.5  l=19   ad=2.175  as=2.175  pd=15.58  ps=15.58

* NMOS cascodes, 1.1 uA each
xcascode_a    mirror   in2      trim_a   vss      sky130_fd_pr__nfet_01v8     w=10   l=2    ad=2.9    as=2.9    pd=20.58  ps=20.58   $ weak inversion, low Vgs
xcascode_b    stage1   in2      trim_b   vss      sky130_fd_pr__nfet_01v8     w=10   l=2    ad=2.9    as=2.9    pd=20.58  ps=20.58   $ same as cascode A
xcascode_ref  in2      in2      vss      vss      sky130_fd_pr__nfet_01v8     w=0.6  l=20   ad=0.174  as=0.174  pd=1.78   ps=1.78    $ narrow diode sets trim_a/b near 0.32 V

* PMOS cascode mirror
xmirror_a1    mirror_a mirror   vdd      vdd      sky130_fd_pr__pfet_01v8_lvt w=16   l=20   ad=4.64   as=4.64   pd=32.58  ps=32.58   $ two in series: W/L 0.4 as before, 640 um2 for offset
xmirror_a2    load_a   mirror   mirror_a vdd      sky130_fd_pr__pfet_01v8_lvt w=16   l=20   ad=4.64   as=4.64   pd=32.58  ps=32.58
xmirror_b1    mirror_b mirror   vdd      vdd      sky130_fd_pr__pfet_01v8_lvt w=16   l=20   ad=4.64   as=4.64   pd=32.58  ps=32.58   $ same as mirror A
xmirror_b2    load_b   mirror   mirror_b vdd      sky130_fd_pr__pfet_01v8_lvt w=16   l=20   ad=4.64   as=4.64   pd=32.58  ps=32.58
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
xpseudo_1      prmid    vg       elec     elec     sky130_fd_pr__pfet_01v8_lvt w=1.26 l=20   ad=0.3654 as=0.3654 pd=3.1    ps=3.1     $ 1 Hz needs Vsg +0.26 V at ss_cold; 0.1 Hz needs -0.14 V at ff_hot
xpseudo_2      vpn      vg       prmid    elec     sky130_fd_pr__pfet_01v8_lvt w=1.26 l=20   ad=0.3654 as=0.3654 pd=3.1    ps=3.1     $ same as pseudo 1

* Level shift. ls sits one follower Vsg above elec and vg one replica Vsg
* below ls, so the pseudo-resistor Vsg is their difference and takes either
* sign. The replica current leaves ls, so it must stay a small part of the
* feed.
xfollower      vss      elec     ls       ls       sky130_fd_pr__pfet_01v8_lvt w=1    l=8    ad=0.29   as=0.29   pd=2.58   ps=2.58    $ Vsg 0.29 V ff_hot to 0.60 V ss_cold at 15 nA
xfeed_1        feed1    ip1      vdd      vdd      sky130_fd_pr__pfet_01v8     w=1    l=10   ad=0.29   as=0.29   pd=2.58   ps=2.58    $ four in series: 15 nA, saturated with 0.15 V at ss_cold, elec 0.95 V
xfeed_2        feed2    ip1      feed1    vdd      sky130_fd_pr__pfet_01v8     w=1    l=10   ad=0.29   as=0.29   pd=2.58   ps=2.58
xfeed_3        feed3    ip1      feed2    vdd      sky130_fd_pr__pfet_01v8     w=1    l=10   ad=0.29   as=0.29   pd=2.58   ps=2.58
xfeed_4        ls       ip1      feed3    vdd      sky130_fd_pr__pfet_01v8     w=1    l=10   ad=0.29   as=0.29   pd=2.58   ps=2.58
xreplica_1     rep1     vg       ls       ls       sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20   ad=0.1218 as=0.1218 pd=1.42   ps=1.42    $ weak stack of sixteen: 2 nA at ss_cold 1 Hz, 33 pA at ff_hot 0.1 Hz
xreplica_2     rep2     vg       rep1     ls       sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20   ad=0.1218 as=0.1218 pd=1.42   ps=1.42    $ wells on ls, as the top device
xreplica_3     rep3     vg       rep2     ls       sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20   ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xreplica_4     rep4     vg       rep3     ls       sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20   ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xreplica_5     rep5     vg       rep4     ls       sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20   ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xreplica_6     rep6     vg       rep5     ls       sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20   ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xreplica_7     rep7     vg       rep6     ls       sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20   ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xreplica_8     rep8     vg       rep7     ls       sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20   ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xreplica_9     rep9     vg       rep8     ls       sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20   ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xreplica_10    rep10    vg       rep9     ls       sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20   ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xreplica_11    rep11    vg       rep10    ls       sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20   ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xreplica_12    rep12    vg       rep11    ls       sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20   ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xreplica_13    rep13    vg       rep12    ls       sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20   ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xreplica_14    rep14    vg       rep13    ls       sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20   ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xreplica_15    rep15    vg       rep14    ls       sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20   ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xreplica_16    vg       vg       rep15    ls       sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20   ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xreplica_sink  vg       vb       vss      vss      sky130_fd_pr__nfet_01v8     w=0.5  l=20   ad=0.145  as=0.145  pd=1.58   ps=1.58    $ long: pA to nA over the vb range

* The replica sink avoids w = 0.42 at l = 20 because that nfet_01v8 bin
* returns NaN at Vds = 0 in the ss corner.

* vg needs no settle current. It follows an electrode step within the step,
* through the pseudo-resistors' gates to their elec wells and the replica's
* gates to ls. A current that pulled vg down while fs is high drove the
* pseudo-resistors into inversion, and their channel charge reached Vpn at
* release: -14 mV at out 100 ms after a step at ff_hot.

* fast-settle transmission gate, bodies on elec
xgate_n       vpn      fs       elec     elec     sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42    $ minimum, in a deep n-well p-well on elec
xgate_p       vpn      fsb      elec     elec     sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42    $ minimum

* high-pass capacitor, bottom plates on vref
xcap_1        vpn      vref                       sky130_fd_pr__cap_mim_m3_1  w=35   l=35                                            $ four equal units, 9.9 pF
xcap_2        vpn      vref                       sky130_fd_pr__cap_mim_m3_1  w=35   l=35
xcap_3        vpn      vref                       sky130_fd_pr__cap_mim_m3_1  w=35   l=35
xcap_4        vpn      vref                       sky130_fd_pr__cap_mim_m3_1  w=35   l=35

.ends biavel_core
