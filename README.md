# Biavel

Biavel is one channel of a trimmed, DC-coupled biopotential front end for a
wearable ECG and EMG patch, delivered as a hard macro on SKY130 at 1.8 V.
The electrode drives a differential difference amplifier (DDA) directly. A
pseudo-resistor copies the electrode's DC level onto the DDA's second input,
where it meets a 10 pF MIM capacitor, so an electrode offset of up to
±300 mV cancels between the two inputs without coupling capacitors. A
switched res_high_po ladder sets four gains, and a 6-bit current DAC trims
the input offset at production test to at most 120 uV.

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
| core | `spice/biavel_core.spice` | DDA with its pseudo-resistors, their gate drive (an lvt follower on elec and a sixteen-device replica stack), transmission gate and MIM; drawn by `layout/biavel_core.tcl` under a metal 5 vref shield, with vref guards beside every vpn wire |
| bias | `spice/biavel_bias.spice` | wide-swing cascode mirrors from the bench current, every sink a stack of the reference's own unit; drawn by `layout/biavel_bias.tcl` |
| ladder | `spice/biavel_ladder.spice` | res_high_po string with NMOS tap switches (written by `scripts/gen_ladder.tcl`); drawn by `layout/biavel_ladder.tcl` |
| trimdac | `spice/biavel_trimdac.spice` | 6-bit binary-weighted current steering from a 40-unit reference in one common-centroid array of fifteen rows by seven, bit 0 on its centre (written by `scripts/gen_trimdac.tcl`); drawn by `layout/biavel_trimdac.tcl` |
| decode | `spice/biavel_decode.spice` | static CMOS gain decoder, fs and trim buffers; drawn by `layout/biavel_decode.tcl` |

The control logic `rtl/biavel_ctrl.sv` registers the gain and fuse trim
words and holds fs for 328 cycles of the 32.768 kHz clock after reset and
each settle request; `flow/run_flow.tcl` takes it through the OpenROAD
flow on sky130hd. `model/biavel_model.sv` is a real-number model of the
channel for SoC testbenches, in Icarus Verilog and Verilator, whose
parameters the `model` bench measures at each corner. The datasheet,
`doc/datasheet.rst`, describes both.

## 2. Results

The table below gives every specification row and the project's own rows
that are not met, with the limit, the worst figure and where it falls,
whether it comes from the transistors with every leaf extracted, from the
real-number model or from the routed control logic, and the sign-off run
of `.ci/run` that made it. Every figure is from one CI run of commit
ff42d9d on a clean clone with an empty HOME, which ended "87 passed,
0 failed" in 28 min 28 s on 8 cores. The datasheet, `doc/datasheet.rst`,
keeps the full table with every project row.

| Row | Limit | Worst | Where | Source | Run |
|---|---|---|---|---|---|
| Gain error at 40 Hz, four words | ±0.5 dB | −0.168 dB | 47.6 dB, ff_hot | extracted | biavel, gain |
| Upper −3 dB corner, 47.6 dB | ≥ 1 kHz | 5329 Hz | ss_cold | extracted | biavel, gain |
| Offset after trim, 27 C, 30 seeds | ±120 uV | −59.2 uV | tt, seed 28 | extracted | biavel, trim |
| Offset at 0 C and 70 C, code from 27 C, vb set for a 1 Hz corner at that temperature | ±500 uV | +122.5 uV | 70 C, seed 13 | extracted | biavel, trim |
| Offset before trim, sigma | reported | 492 uV | tt, 30 seeds | extracted | biavel, trim |
| Output shift 100 ms after a ±300 mV step | ±60 mV | −1.39 mV | −300 mV, ff_hot, seed 7 | extracted | biavel, step |
| Input-referred noise, 1 Hz to 1 kHz | ≤ 8 uVrms | 7.26 uVrms | ff_hot | extracted | biavel, noise |
| Noise, stretch goal | ≤ 6 uVrms | 7.26 uVrms, missed | ff_hot (tt 6.40) | extracted | biavel, noise |
| Lowest high-pass corner, stretch goal | ≤ 0.01 Hz | 0.00059 Hz | tt | extracted | biavel, hpcorner |
| Loop phase margin, 35.5 dB | ≥ 55 deg | 76.5 deg | ss_cold | extracted | biavel, loop |
| Supply power | ≤ 27 uW | 24.78 uW | tt | extracted | biavel, power |
| Output 100 ms after a supply ramp | ±60 mV | −5.17 mV | ff_hot | extracted | biavel, startup |
| Transient gain error on ±300 mV, every word | ±0.5 dB | −0.199 dB | ff_hot | extracted | biavel, function |
| Model against transistors, 64 trim codes | ≤ 50 uV | 2.78 uV | ff_hot | model | biavel, model |
| Control testbench failures, unknowns after reset | 0 | 0 | one run | RTL | biavel, logic |
| Routed control block: setup, hold slack, violations | ≥ 0 ns, ≥ 0 ns, 0 | 24411 ns, 0.161 ns, 0 | slow and fast libraries | routed | biavel, flow |
| Gain error and noise, core as drawn | ±0.5 dB, ≤ 8 uVrms | −0.168 dB, 7.26 uVrms | ff_hot | extracted | biavel_core |
| Ground rejection, 50 Hz and 1 kHz (project row) | ≥ 70 dB | 42.1 dB, missed | ff_hot | extracted | biavel, ground |

Every other project row is met: the gain over ten mismatch seeds, the
lowest corner at every corner, the committed tt model parameters (2.38 uV
in the CI run of 93e55e2), each leaf's own row, the centroid rows of
the drawn matching, and Magic's antenna check on every leaf. Every planted
fault is caught. The ground-rejection row is open in `signoff/pending`,
with the assembled macro and the later parts of the plan.

## 3. Ports

The ports of `biavel_chan` are listed below in their netlist order.

| Port | Direction | Level | Function |
|---|---|---|---|
| elec | in | 0.35 to 0.95 V | recording electrode |
| vref | in | 0.65 V | reference, ladder foot, MIM bottom plate |
| vb | in | 0 to vdd | sets the pseudo-resistance and so the high-pass corner; set for the corner at the die's temperature (datasheet section 4.3) |
| fs | in | CMOS | fast settle, high while the transmission gate conducts |
| gain1, gain0 | in | CMOS | 00, 01, 10, 11 select 35.5, 41.5, 47.6, 53.6 dB |
| trim5 .. trim0 | in | CMOS | offset trim, offset binary, 100000 is mid-scale |
| ibias | in | 1 uA into the pin | bench bias current, excluded from power |
| out | out | around vref | drives 5 pF of ADC sampling load |
| vdd, vss | supply | 1.71 to 1.89 V | |

## 4. Use

Two commands cover normal work. `make sim` runs every channel testbench at
the typical corner through `signoff sim`, without mismatch samples, and
prints its figures. `make test` rebuilds the generated netlists and every
leaf's GDS, runs the unit tests of the production trim, of the noise
bench's ranking script, of the model's parameter extraction and of the
layout measurements, and runs Magic's antenna check on every leaf
(`make antenna`), which signoff does not check.

    make sim
    make test

`make signoff` runs the whole sign-off on every configuration in
`signoff/`: the channel, and each drawn leaf on its own. `make blocks`
runs the block testbenches in `benches/blocks` at tt with plain ngspice, and
`make crossings` runs them at the corner crossings and rewrites
`doc/crossings.rst`. `make layout` writes the GDS of every leaf under
`build/layout`, and `make layout-png` redraws the layout pictures in `doc`
from them. `make probes` extracts altered copies of the drawn core (its
vref sheet removed, its MIM top plates cut off, probe wires added) and
prints the vpn couplings that the datasheet quotes.
`make curves` redraws the datasheet curves in `doc/curves` from a model
bench run at tt, and `make model-params` rewrites
`tests/cases/model_tt.params`, the typical parameter set that the control
logic's testbench runs the model with. CI runs `.ci/run`, which calls
`make test`, then `signoff run` on each configuration in `signoff/`, the
leaves' beside the channel's, and prints the open items of
`signoff/pending`.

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
| `tests/` | unit tests of the trim, the noise ranking, the model extraction and the layout measurements (centroids, antenna logs, probe netlists), with their inputs in `tests/cases` and planted faults in `tests/faults` |
| `signoff/` | sign-off configurations, the locked limits and the open items |
| `scripts/` | netlist generators, the block bench runners, the antenna check, the centroid and probe measurements of the drawn leaves, the layout picture and the datasheet curves |
| `doc/` | datasheet, design review, design failures, crossing records, the layout picture and the curves |
