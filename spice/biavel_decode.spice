* ------------------------------------------------------------------------
* biavel_decode.spice   gain, fast-settle and trim decode
* ------------------------------------------------------------------------

* ---------------------------------------------------------------- gates

* L = 0.35 um cuts fast-hot leakage a thousandfold against minimum length.
* Every load is a few fF and nothing here is timing critical.

.subckt biavel_decode_inv a y vdd vss
* pfet twice the nfet
xp  y  a  vdd  vdd  sky130_fd_pr__pfet_01v8  l=0.35 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn  y  a  vss  vss  sky130_fd_pr__nfet_01v8  l=0.35 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends biavel_decode_inv

.subckt biavel_decode_nand2 a b y vdd vss
* stacked nfets left minimum, falls need no speed
xpa  y  a  vdd  vdd  sky130_fd_pr__pfet_01v8  l=0.35 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpb  y  b  vdd  vdd  sky130_fd_pr__pfet_01v8  l=0.35 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xna  y  a  mid  vss  sky130_fd_pr__nfet_01v8  l=0.35 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnb  mid b  vss  vss  sky130_fd_pr__nfet_01v8  l=0.35 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends biavel_decode_nand2

* ---------------------------------------------------------------- decode

.subckt biavel_decode gain1 gain0 fs trim5 trim4 trim3 trim2 trim1 trim0
+ sel3 sel2 sel1 sel0 sel3b sel2b sel1b sel0b fsp fsn
+ t5 t4 t3 t2 t1 t0 t5b t4b t3b t2b t1b t0b vdd vss

* gain word
xig1b  gain1  gain1b  vdd vss  biavel_decode_inv
xig1   gain1b gain1t  vdd vss  biavel_decode_inv
xig0b  gain0  gain0b  vdd vss  biavel_decode_inv
xig0   gain0b gain0t  vdd vss  biavel_decode_inv

* one-hot select
xns0  gain1b gain0b  sel0b  vdd vss  biavel_decode_nand2
xns1  gain1b gain0t  sel1b  vdd vss  biavel_decode_nand2
xns2  gain1t gain0b  sel2b  vdd vss  biavel_decode_nand2
xns3  gain1t gain0t  sel3b  vdd vss  biavel_decode_nand2
xis0  sel0b  sel0    vdd vss  biavel_decode_inv
xis1  sel1b  sel1    vdd vss  biavel_decode_inv
xis2  sel2b  sel2    vdd vss  biavel_decode_inv
xis3  sel3b  sel3    vdd vss  biavel_decode_inv

* fast settle
xifs   fs     fsb    vdd vss  biavel_decode_inv
xifsp  fsb    fsp    vdd vss  biavel_decode_inv
xifsn  fsp    fsn    vdd vss  biavel_decode_inv

* trim bits
xit5   trim5  trim5b  vdd vss  biavel_decode_inv
xit5p  trim5b t5      vdd vss  biavel_decode_inv
xit5n  t5     t5b     vdd vss  biavel_decode_inv
xit4   trim4  trim4b  vdd vss  biavel_decode_inv
xit4p  trim4b t4      vdd vss  biavel_decode_inv
xit4n  t4     t4b     vdd vss  biavel_decode_inv
xit3   trim3  trim3b  vdd vss  biavel_decode_inv
xit3p  trim3b t3      vdd vss  biavel_decode_inv
xit3n  t3     t3b     vdd vss  biavel_decode_inv
xit2   trim2  trim2b  vdd vss  biavel_decode_inv
xit2p  trim2b t2      vdd vss  biavel_decode_inv
xit2n  t2     t2b     vdd vss  biavel_decode_inv
xit1   trim1  trim1b  vdd vss  biavel_decode_inv
xit1p  trim1b t1      vdd vss  biavel_decode_inv
xit1n  t1     t1b     vdd vss  biavel_decode_inv
xit0   trim0  trim0b  vdd vss  biavel_decode_inv
xit0p  trim0b t0      vdd vss  biavel_decode_inv
xit0n  t0     t0b     vdd vss  biavel_decode_inv

.ends biavel_decode
