# Biavel

Biavel is one channel of a trimmed, DC-coupled biopotential front end for a
wearable ECG and EMG patch, delivered as a hard macro on SKY130 at 1.8 V.
The electrode drives a differential difference amplifier (DDA) directly. A
pseudo-resistor copies the electrode's DC level onto the DDA's second input,
where it meets a 10 pF MIM capacitor, so an electrode offset of up to
±300 mV cancels between the two inputs without coupling capacitors. A
switched res_high_po ladder sets four gains, and a 6-bit current DAC trims
the input offset at production test.

## 1. Block diagram

The channel `biavel_chan` (`spice/biavel_chan.spice`) wires five leaf
blocks, one file each, as shown below.

    elec ──┬───────────────────────────────► Vpp ┐
           │   ┌── pseudo-R (2 series lvt PMOS) ┐│        ┌──────────┐
           ├───┤ gates on a follower + replica  ├┼► Vpn   │   DDA    ├──┬──► out (5 pF)
           │   └── TG across, driven by fs ─────┘│  10 pF │  folded  │  │
           │                        MIM to vref ─┘        │ cascode  │  │
    vref ──┼───────────────────────────────────► Vnn      │ + Miller │  │
           │                 ladder tap ───────► Vnp      └────▲─────┘  │
           │   ┌─────────────────────────────────────┐  trim_a/b        │
           │   │ ladder: res_high_po, 4 NMOS tap switches ◄──────────────┘
           │   └──────────────▲──────────────────────┘     │
    gain[1:0], fs, trim[5:0] ─► decode ─────────────► trim DAC (6 bit)
    ibias ─► cascode bias mirror ─► tails, folded cascode, second stage, DAC

| Block | File | Contents |
|---|---|---|
| core | `spice/biavel_core.spice` | DDA with its pseudo-resistors, their gate drive (an lvt follower on elec and a sixteen-device replica stack), transmission gate and MIM; drawn by `layout/biavel_core.tcl` under a metal 5 vref shield |
| bias | `spice/biavel_bias.spice` | wide-swing cascode mirrors from the bench current; drawn by `layout/biavel_bias.tcl` |
| ladder | `spice/biavel_ladder.spice` | res_high_po string with NMOS tap switches (written by `scripts/gen_ladder.tcl`); drawn by `layout/biavel_ladder.tcl` |
| trimdac | `spice/biavel_trimdac.spice` | 6-bit binary-weighted current steering from a 40-unit reference in one common-centroid array (written by `scripts/gen_trimdac.tcl`); drawn by `layout/biavel_trimdac.tcl` |
| decode | `spice/biavel_decode.spice` | static CMOS gain decoder, fs and trim buffers; drawn by `layout/biavel_decode.tcl` |

The control logic `rtl/biavel_ctrl.sv` registers the gain and fuse trim
words and holds fs for 328 cycles of the 32.768 kHz clock after reset and
each settle request; `flow/run_flow.tcl` takes it through the OpenROAD
flow on sky130hd. `model/biavel_model.sv` is a real-number model of the
channel for SoC testbenches, in Icarus Verilog and Verilator, whose
parameters the `model` bench measures at each corner. The datasheet,
`doc/datasheet.rst`, describes both.

## 2. Ports

The ports of `biavel_chan` are listed below in their netlist order.

| Port | Direction | Level | Function |
|---|---|---|---|
| elec | in | 0.35 to 0.95 V | recording electrode |
| vref | in | 0.65 V | reference, ladder foot, MIM bottom plate |
| vb | in | 0 to vdd | sets the pseudo-resistance and so the high-pass corner |
| fs | in | CMOS | fast settle, high while the transmission gate conducts |
| gain1, gain0 | in | CMOS | 00, 01, 10, 11 select 35.5, 41.5, 47.6, 53.6 dB |
| trim5 .. trim0 | in | CMOS | offset trim, offset binary, 100000 is mid-scale |
| ibias | in | 1 uA into the pin | bench bias current, excluded from power |
| out | out | around vref | drives 5 pF of ADC sampling load |
| vdd, vss | supply | 1.71 to 1.89 V | |

## 3. Results

The datasheet, `doc/datasheet.rst`, lists every sign-off row with its
limit, its worst figure and corner, whether it comes from the extracted
leaves, the real-number model or the routed control logic, and the run
that made it. Its figures come from one CI run of commit e1f1614 on a
clean clone with an empty HOME, which ended "82 passed, 0 failed" in
27 min 0 s on 8 cores. In that run every specification row is met with
all five leaves simulated from their extracted layouts, every planted
fault is caught, and `signoff run` ended SIGNOFF PASS on the channel's
configuration and on each leaf's. The stretch goal of 6 uVrms of noise is
missed at tt (6.37 uVrms) and ff_hot (7.24 uVrms). The leaves are not yet
assembled into one macro; that and the later parts of the plan stand in
`signoff/pending`.

## 4. Use

Two commands cover normal work. `make sim` runs every channel testbench at
the typical corner through `signoff sim`, without mismatch samples, and
prints its figures. `make test` rebuilds the generated netlists, every
leaf's GDS and the renamed schematic copies that the leaf benches hold
beside each extraction, and runs the unit tests of the production trim,
of the noise bench's ranking script and of the model's parameter
extraction.

    make sim
    make test

`make signoff` runs the whole sign-off on every configuration in
`signoff/`: the channel, and each drawn leaf on its own. `make blocks`
runs the block testbenches in `benches/blocks` at tt with plain ngspice, and
`make crossings` runs them at the corner crossings and rewrites
`doc/crossings.rst`. `make layout` writes the GDS of every leaf under
`build/layout`, and `make layout-png` redraws the layout pictures in `doc`
from them.
`make curves` redraws the datasheet curves in `doc/curves` from a model
bench run at tt, and `make model-params` rewrites
`tests/cases/model_tt.params`, the typical parameter set that the control
logic's testbench runs the model with. CI runs `.ci/run`, which calls
`make test`, then `signoff run` on each configuration in `signoff/`, and
prints the open items of `signoff/pending`.

## 5. Tools

The project needs `signoff`, the sign-off command installed on the design
machines. Only a run whose last line reads SIGNOFF PASS is signed off; a
run that ends SIGNOFF OPEN has items still listed in `signoff/pending`.
It also needs ngspice 45, Magic with the SKY130 kit under `$PDK_ROOT`, Tcl
8.6 and Python 3, Icarus Verilog 13 and Verilator 5 for the model and the
control logic, and Yosys, OpenROAD and KLayout with the OpenROAD flow
scripts under `$FLOW_HOME` for the control logic's flow. KLayout's Python
module (`$PYTHON_EXE`) draws the layout picture, and gnuplot the datasheet
curves (`make curves` installs Debian's gnuplot-nox where it is missing).
Scripts are Tcl, except the production trim and its tests, which are
Python, and the layout picture's script, which KLayout runs in Python.

## 6. Layout of the repository

| Folder | Contents |
|---|---|
| `spice/` | the channel and its leaf blocks |
| `layout/` | the Magic scripts that draw the five leaves, with their shared drawing and row procedures |
| `model/` | the real-number model, its testbench, the parameter extraction and the `model` bench |
| `rtl/` | the control logic |
| `flow/` | the control logic's OpenROAD flow settings, constraints and run script |
| `benches/` | channel testbenches (plain ngspice decks), the noise ranking script, `benches/blocks` for the blocks, `benches/leaves` for each drawn leaf's own row, `benches/model` for the model's block runs, `benches/logic` for the control logic and `benches/curves` for the datasheet curves |
| `trim/` | the production trim, run by signoff as the `trim` bench |
| `tests/` | unit tests of the trim, the noise ranking and the model extraction, with their inputs in `tests/cases` and planted faults in `tests/faults` |
| `signoff/` | sign-off configurations, the locked limits and the open items |
| `scripts/` | netlist generators, the renamed schematic copies, the block bench runners, the layout picture and the datasheet curves |
| `doc/` | datasheet, design review, design failures, crossing records, the layout picture and the curves |
