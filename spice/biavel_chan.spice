* ------------------------------------------------------------------------
* biavel_chan.spice   one biopotential channel, blocks wired
* ------------------------------------------------------------------------
* The leaf blocks are defined in their own files, which the decks include.

.subckt biavel_chan elec vref vb fs gain1 gain0 trim5 trim4 trim3 trim2 trim1 trim0
+ ibias out vdd vss

* ------------------------------------------------------------------------
* blocks
* ------------------------------------------------------------------------
xcore    elec vref vnp vb fsp fsn ip1 ip2 in1 in2 trim_a trim_b out vdd vss
+        biavel_core
xbias    ibias ip1 ip2 in1 in2 idac vdd vss
+        biavel_bias
xladder  out vref vnp sel3 sel2 sel1 sel0 vss
+        biavel_ladder
xtrimdac idac t5 t4 t3 t2 t1 t0 t5b t4b t3b t2b t1b t0b trim_a trim_b vdd vss
+        biavel_trimdac
xdecode  gain1 gain0 fs trim5 trim4 trim3 trim2 trim1 trim0
+        sel3 sel2 sel1 sel0 sel3b sel2b sel1b sel0b fsp fsn
+        t5 t4 t3 t2 t1 t0 t5b t4b t3b t2b t1b t0b vdd vss
+        biavel_decode

* ------------------------------------------------------------------------
* wire load estimates between blocks
* ------------------------------------------------------------------------
* Routes of 100 to 300 um on metal 2 and 3 at about 0.1 fF/um.
cw_vnp    vnp    vss 20f
cw_trim_a trim_a vss 30f
cw_trim_b trim_b vss 30f
cw_ip1    ip1    vss 30f
cw_ip2    ip2    vss 30f
cw_in1    in1    vss 30f
cw_in2    in2    vss 30f
cw_idac   idac   vss 30f
cw_out    out    vss 30f
cw_fsp    fsp    vss 20f
cw_fsn    fsn    vss 20f

.ends biavel_chan
