* ------------------------------------------------------------------------
* channel_fixture.spice   channel bench: supplies, electrodes, drivers
* ------------------------------------------------------------------------
* Waveform sources idle at zero amplitude, and each bench sets the ones it
* uses from its control section (alter @source[pulse] and the like). The
* blocks themselves come from channel_blocks.spice.

.include electrode.spice
.param vdd=1.8 vref=0.65

* ------------------------------------------------------------------------
* supplies and bench bias
* ------------------------------------------------------------------------
vsupply   vdd      0        dc {vdd} pwl(0 {vdd} 1 {vdd})
vbiassup  biassup  0        dc {vdd} pwl(0 {vdd} 1 {vdd})
ibench    biassup  ibias    dc 1u pwl(0 1u 1 1u)
vrefbuf   vrefout  0        {vref}
rrefbuf   vrefout  vref     10

* ------------------------------------------------------------------------
* electrodes
* ------------------------------------------------------------------------
xrefelec  body     vref     electrode
voffset   offset   body     dc 0 pulse(0 0 1m 10u 10u 1 2)
vsignal   signal   offset   dc 0 ac 1 sin(0 0 40)
xrecelec  signal   elec     electrode

* ------------------------------------------------------------------------
* control pins
* ------------------------------------------------------------------------
* 0.55 V leaves the pseudo-resistors conducting at every corner, so the
* operating point has a defined Vpn before any vb search
vvb       vbdrive  0        dc 0.55
rvb       vbdrive  vb       10k
vfs       fsdrive  0        dc 0 pulse(0 0 1m 100n 100n 10m 1)
rfs       fsdrive  fs       1k
vgain1    g1drive  0        dc 0
rgain1    g1drive  gain1    1k
vgain0    g0drive  0        dc 0
rgain0    g0drive  gain0    1k
vtrim5    t5drive  0        dc {vdd} pwl(0 {vdd} 1 {vdd})
rtrim5    t5drive  trim5    1k
vtrim4    t4drive  0        dc 0 pwl(0 0 1 0)
rtrim4    t4drive  trim4    1k
vtrim3    t3drive  0        dc 0 pwl(0 0 1 0)
rtrim3    t3drive  trim3    1k
vtrim2    t2drive  0        dc 0 pwl(0 0 1 0)
rtrim2    t2drive  trim2    1k
vtrim1    t1drive  0        dc 0 pwl(0 0 1 0)
rtrim1    t1drive  trim1    1k
vtrim0    t0drive  0        dc 0 pwl(0 0 1 0)
rtrim0    t0drive  trim0    1k

* ------------------------------------------------------------------------
* operating point guess
* ------------------------------------------------------------------------
* Bias and core node levels midway between tt and ss_cold. Without them
* every operating point of the channel falls back to gmin stepping, which
* takes five times as long; with typical levels ss_cold still did. They
* are released once Newton iteration starts. Vpn, vnp and out are left
* free: a guess there made some high-resistance operating points fail.
.nodeset v(xdut.ip1)={vdd-1.108}     v(xdut.ip2)={vdd-0.99}
+        v(xdut.in1)=0.784            v(xdut.in2)=0.943
+        v(xdut.idac)={vdd-0.897}     v(xdut.trim_a)=0.317
+        v(xdut.trim_b)=0.315         v(xdut.xbias.ncascode)=0.721
+        v(xdut.xbias.pcascode)={vdd-1.246} v(xdut.xbias.pgate)={vdd-1.16}
+        v(xdut.xbias.reference_drain)=0.186 v(xdut.xcore.stage1)=0.631
+        v(xdut.xcore.mirror)={vdd-0.818} v(xdut.xcore.tail_a)={vref+0.43}
+        v(xdut.xcore.tail_b)={vref+0.37} v(ibias)=0.621

* ------------------------------------------------------------------------
* channel and ADC load
* ------------------------------------------------------------------------
xdut      elec vref vb fs gain1 gain0 trim5 trim4 trim3 trim2 trim1 trim0
+         ibias out vdd 0 biavel_chan
cload     out      0        5p
