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
| core | `spice/biavel_core.spice` | DDA with its pseudo-resistors, their gate drive (an lvt follower on elec and a sixteen-device replica stack), transmission gate and MIM; drawn by `layout/biavel_core.tcl` |
| bias | `spice/biavel_bias.spice` | wide-swing cascode mirrors from the bench current |
| ladder | `spice/biavel_ladder.spice` | res_high_po string with NMOS tap switches (written by `scripts/gen_ladder.tcl`) |
| trimdac | `spice/biavel_trimdac.spice` | 6-bit binary-weighted current steering (written by `scripts/gen_trimdac.tcl`) |
| decode | `spice/biavel_decode.spice` | static CMOS gain decoder, fs and trim buffers |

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

Every figure below comes from one CI run of commit f5fd259 on 2026-12-25,
on a clean clone with an empty HOME. Run "biavel" is
`signoff run signoff/biavel.toml` and run "biavel_core" is
`signoff run signoff/biavel_core.toml`, and the Run column names the run
and its bench. In both runs the core is simulated from its drawn layout,
extracted by Magic with capacitance only, and the bias, ladder, trim DAC
and decode from their schematics. The core has zero DRC errors in the
kit's KLayout deck and Magic's full rules, and its LVS matches (75 devices,
15 ports), in run biavel_core. The sampled rows give the worst of their
seeds.

| Row | Limit | tt | ss_cold | ff_hot | Run | Status |
|---|---|---|---|---|---|---|
| gain error at 40 Hz, 35.5 dB | ±0.5 dB | +0.038 dB | +0.166 dB | −0.082 dB | biavel, gain | met |
| gain error at 40 Hz, 41.5 dB | ±0.5 dB | +0.021 dB | +0.146 dB | −0.103 dB | biavel, gain | met |
| gain error at 40 Hz, 47.6 dB | ±0.5 dB | +0.015 dB | +0.141 dB | −0.111 dB | biavel, gain | met |
| gain error at 40 Hz, 53.6 dB | ±0.5 dB | +0.028 dB | +0.154 dB | −0.098 dB | biavel, gain | met |
| upper −3 dB corner, 47.6 dB | ≥ 1000 Hz | 5222 Hz | 4965 Hz | 5347 Hz | biavel, gain | met |
| offset after trim, 27 C, 30 seeds | ±120 uV | −39.6 uV worst | – | – | biavel, trim | met |
| offset at 0 C and 70 C, code from 27 C | ±500 uV | −99.4 uV worst | – | – | biavel, trim | met |
| offset before trim, sigma of 30 seeds | no limit | 352 uV | – | – | biavel, trim | measured |
| output shift after +300 mV step, 10 seeds | ±60 mV | +2.31 mV worst | +2.21 mV worst | +2.76 mV worst | biavel, step | met |
| output shift after −300 mV step, 10 seeds | ±60 mV | +2.75 mV worst | +2.59 mV worst | +2.36 mV worst | biavel, step | met |
| input-referred noise, 1 Hz to 1 kHz | ≤ 8 uVrms | 6.29 uVrms | 5.68 uVrms | 7.13 uVrms | biavel, noise | met |
| noise stretch goal | ≤ 6 uVrms | 6.29 uVrms | 5.68 uVrms | 7.13 uVrms | biavel, noise | missed at tt and ff_hot (stretch) |
| lowest high-pass corner, stretch goal | ≤ 0.01 Hz | 0.00058 Hz | – | – | biavel, hpcorner | met (stretch) |
| lowest high-pass corner, project row | ≤ 0.1 Hz | 0.00058 Hz | 0.000049 Hz | 0.066 Hz | biavel, hpcorner | met |
| loop phase margin, 35.5 dB, 5 pF | ≥ 55 deg | 79.1 deg | 78.3 deg | 79.9 deg | biavel, loop | met |
| supply power, bench current excluded | ≤ 27 uW | 23.23 uW | – | – | biavel, power | met |
| output against vref after supply ramp | ±60 mV | −0.71 mV | +0.52 mV | −3.18 mV | biavel, startup | met |
| transient gain error on ±300 mV, every word, typical | ±0.5 dB | +0.051 dB worst | – | – | biavel, function | met |
| transient gain error on ±300 mV, every word, corners | ±0.5 dB | +0.051 dB worst | +0.181 dB worst | −0.138 dB worst | biavel, function | met |
| phase margin, core as drawn | ≥ 55 deg | 79.1 deg | 78.3 deg | 79.9 deg | biavel_core, loop | met |
| gain error, four words, core as drawn | ±0.5 dB | +0.038 dB worst | +0.166 dB worst | −0.111 dB worst | biavel_core, gain | met |
| noise, core as drawn | ≤ 8 uVrms | 6.29 uVrms | 5.68 uVrms | 7.13 uVrms | biavel_core, noise | met |
| model against transistors, 64 codes | ≤ 50 uV | – | – | – | – | open, model not written |
| control logic bench, reset, timing, routing | 0 failures, slack ≥ 0 | – | – | – | – | open, logic not written |

The open-loop gain A0 is 104.9 dB at tt (105.4 dB ss_cold, 105.6 dB ff_hot)
and its unity-gain frequency, read from pair B's input in the loop bench,
246 kHz at tt (230 kHz ss_cold, 257 kHz ff_hot), from the same loop run.
The noise bench took 1.31e11, 1.19e11 and 1.43e11 ohm as the whole
resistance at Vpn at tt, ss_cold and ff_hot. Of the planted faults, the
exchanged gain words are caught by the 41.5 dB gain row and the exchanged
pair A drains by LVS; the Miller-capacitor fault no longer reaches a bench
and is listed as missed in `signoff/pending`. The block benches at the
corner crossings are recorded in `doc/crossings.rst`.

## 4. Use

Two commands cover normal work. `make sim` runs every channel testbench at
the typical corner through `signoff sim`, without mismatch samples, and
prints its figures in about a minute (52 s on 8 cores). `make test`
rebuilds the generated netlists and the drawn core's GDS, and runs the
unit tests of the production trim, of the noise bench's ranking script
and of the model's parameter extraction.

    make sim
    make test

`make signoff` runs the whole sign-off on both configurations. `make blocks`
runs the block testbenches in `benches/blocks` at tt with plain ngspice, and
`make crossings` runs them at the corner crossings and rewrites
`doc/crossings.rst`. `make layout` writes `build/layout/biavel_core.gds`,
and `make layout-png` redraws `doc/biavel_core_layout.png` from it.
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
| `layout/` | the Magic script that draws the core |
| `model/` | the real-number model, its testbench, the parameter extraction and the `model` bench |
| `rtl/` | the control logic |
| `flow/` | the control logic's OpenROAD flow settings, constraints and run script |
| `benches/` | channel testbenches (plain ngspice decks), the noise ranking script, `benches/blocks` for the blocks, `benches/model` for the model's block runs, `benches/logic` for the control logic and `benches/curves` for the datasheet curves |
| `trim/` | the production trim, run by signoff as the `trim` bench |
| `tests/` | unit tests of the trim, the noise ranking and the model extraction, with their inputs in `tests/cases` and planted faults in `tests/faults` |
| `signoff/` | sign-off configurations, the locked limits and the open items |
| `scripts/` | netlist generators, the block bench runners, the layout picture and the datasheet curves |
| `doc/` | datasheet, design review, design failures, crossing records, the layout picture and the curves |
