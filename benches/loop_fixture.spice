* ------------------------------------------------------------------------
* loop_fixture.spice   channel with its vnp net opened for a Tian probe
* ------------------------------------------------------------------------
* The blocks are wired as in biavel_chan, with the vnp net opened for the
* probe between the ladder tap (ladder side) and the core's input. The
* including deck supplies the blocks.
.include electrode.spice
.param vdd=1.8 vref=0.65

* ------------------------------------------------------------------------
* supplies, bench bias, electrodes
* ------------------------------------------------------------------------
vsupply   vdd      0        {vdd}
vbiassup  biassup  0        {vdd}
ibench    biassup  ibias    dc 1u
vrefbuf   vrefout  0        {vref}
rrefbuf   vrefout  vref     10
xrefelec  body     vref     electrode
xrecelec  body     elec     electrode

* ------------------------------------------------------------------------
* control pins, 35.5 dB, trim at mid-scale
* ------------------------------------------------------------------------
* 0.55 V leaves the pseudo-resistors conducting at every corner, so Vpn
* has a defined operating point
vvb       vbdrive  0        dc 0.55
rvb       vbdrive  vb       10k
vfs       fsdrive  0        dc 0
rfs       fsdrive  fs       1k
vgain1    g1drive  0        dc 0
rgain1    g1drive  gain1    1k
vgain0    g0drive  0        dc 0
rgain0    g0drive  gain0    1k
vtrim5    t5drive  0        dc {vdd}
rtrim5    t5drive  trim5    1k
rtrim4    trim4    0        1k
rtrim3    trim3    0        1k
rtrim2    trim2    0        1k
rtrim1    trim1    0        1k
rtrim0    trim0    0        1k

* ------------------------------------------------------------------------
* blocks
* ------------------------------------------------------------------------
xcore     elec vref vnp_core vb fsp fsn ip1 ip2 in1 in2 trim_a trim_b out vdd 0
+         biavel_core
xbias     ibias ip1 ip2 in1 in2 idac vdd 0
+         biavel_bias
xladder   out vref vnp_ladder sel3 sel2 sel1 sel0 0
+         biavel_ladder
xtrimdac  idac t5 t4 t3 t2 t1 t0 t5b t4b t3b t2b t1b t0b trim_a trim_b vdd 0
+         biavel_trimdac
xdecode   gain1 gain0 fs trim5 trim4 trim3 trim2 trim1 trim0
+         sel3 sel2 sel1 sel0 sel3b sel2b sel1b sel0b fsp fsn
+         t5 t4 t3 t2 t1 t0 t5b t4b t3b t2b t1b t0b vdd 0
+         biavel_decode
cw_vnp    vnp_core 0        20f
cload     out      0        5p

* ------------------------------------------------------------------------
* Tian probe
* ------------------------------------------------------------------------
vinject   vnp_ladder probe  dc 0 ac 0
iinject   0          probe  dc 0 ac 0
vmeter    probe      vnp_core dc 0
