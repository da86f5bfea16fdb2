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

Every figure below comes from one CI run of commit 2c229e0 on 2026-12-24.
Run "biavel" is `signoff run signoff/biavel.toml` and run "biavel_core" is
`signoff run signoff/biavel_core.toml`, both on the schematic netlists, and
the Run column names the run and its bench. The core is not drawn yet, so
no figure comes from an extracted layout. At ff_hot the vb search cannot
set the 1 Hz or 0.1 Hz high-pass corner (design review R9), so those runs
are void and their rows stay open in `signoff/pending`.

| Row | Limit | tt | ss_cold | ff_hot | Run | Status |
|---|---|---|---|---|---|---|
| gain error at 40 Hz, 35.5 dB | ±0.5 dB | +0.008 dB | +0.177 dB | void | biavel, gain | open |
| gain error at 40 Hz, 41.5 dB | ±0.5 dB | −0.011 dB | +0.157 dB | void | biavel, gain | open |
| gain error at 40 Hz, 47.6 dB | ±0.5 dB | −0.017 dB | +0.151 dB | void | biavel, gain | open |
| gain error at 40 Hz, 53.6 dB | ±0.5 dB | −0.005 dB | +0.164 dB | void | biavel, gain | open |
| upper −3 dB corner, 47.6 dB | ≥ 1000 Hz | 4335 Hz | 3988 Hz | void | biavel, gain | open |
| offset after trim, 27 C, 30 seeds | ±120 uV | +54.2 uV worst | – | – | biavel, trim | met |
| offset at 0 C and 70 C, code from 27 C | ±500 uV | −138.7 uV worst | – | – | biavel, trim | met |
| offset before trim, sigma of 30 seeds | no limit | 788 uV | – | – | biavel, trim | measured |
| output shift after +300 mV step, 10 seeds | ±60 mV | +3.63 mV worst | +5.42 mV worst | void | biavel, step | open |
| output shift after −300 mV step, 10 seeds | ±60 mV | +3.90 mV worst | +2.34 mV worst | void | biavel, step | open |
| input-referred noise, 1 Hz to 1 kHz | ≤ 8 uVrms | 7.54 uVrms | 6.80 uVrms | void | biavel, noise | open |
| noise stretch goal | ≤ 6 uVrms | 7.54 uVrms | 6.80 uVrms | void | biavel, noise | missed (stretch) |
| lowest high-pass corner, stretch goal | ≤ 0.01 Hz | 0.0196 Hz | – | – | biavel, hpcorner | missed (stretch) |
| loop phase margin, 35.5 dB, 5 pF | ≥ 55 deg | 84.5 deg | 84.0 deg | 84.9 deg | biavel, loop | met |
| supply power, bench current excluded | ≤ 27 uW | 22.79 uW | – | – | biavel, power | met |
| output against vref after supply ramp | ±60 mV | −0.45 mV | +2.92 mV | void | biavel, startup | open |
| transient gain error on ±300 mV, every word, typical | ±0.5 dB | −0.173 dB worst | – | – | biavel, function | met |
| transient gain error on ±300 mV, every word, corners | ±0.5 dB | −0.173 dB worst | +0.324 dB worst | void | biavel, function | open |
| phase margin, core as drawn | ≥ 55 deg | 84.5 deg | 84.0 deg | 84.9 deg | biavel_core, loop | open, core not drawn (schematic figures) |
| gain error, four words, core as drawn | ±0.5 dB | −0.017 dB worst | +0.177 dB worst | void | biavel_core, gain | open, core not drawn (schematic figures) |
| noise, core as drawn | ≤ 8 uVrms | 7.54 uVrms | 6.80 uVrms | void | biavel_core, noise | open, core not drawn (schematic figures) |
| model against transistors, 64 codes | ≤ 50 uV | – | – | – | – | open, model not written |
| control logic bench, reset, timing, routing | 0 failures, slack ≥ 0 | – | – | – | – | open, logic not written |

The open-loop gain A0 is 105.1 dB at tt (106.0 dB ss_cold, 105.3 dB
ff_hot) and the gain-bandwidth 372 kHz at tt (338 kHz ss_cold, 400 kHz
ff_hot), from the same loop run.

## 4. Use

Two commands cover normal work. `make sim` runs every channel testbench at
the typical corner through `signoff sim`, without mismatch samples, and
prints its figures. `make test` rebuilds the generated netlists and the
drawn core's GDS, and runs the unit tests of the production trim and of
the noise bench's ranking script.

    make sim
    make test

`make signoff` runs the whole sign-off on both configurations. `make blocks`
runs the block testbenches in `benches/blocks` at tt with plain ngspice, and
`make crossings` runs them at the corner crossings and rewrites
`doc/crossings.rst`. `make layout` writes `build/layout/biavel_core.gds`,
and `make layout-png` redraws `doc/biavel_core_layout.png` from it. CI runs
`.ci/run`, which calls `make test`, then `signoff run` on each configuration
in `signoff/`, and prints the open items of `signoff/pending`.

## 5. Tools

The project needs `signoff`, the sign-off command installed on the design
machines. Only a run whose last line reads SIGNOFF PASS is signed off; a
run that ends SIGNOFF OPEN has items still listed in `signoff/pending`.
It also needs ngspice 45, Magic with the SKY130 kit under `$PDK_ROOT`, Tcl
8.6 and Python 3, and KLayout's Python module (`$PYTHON_EXE`) for the
layout picture. Scripts are Tcl, except the production trim and its tests,
which are Python, and the layout picture's script, which KLayout runs in
Python.

## 6. Layout of the repository

| Folder | Contents |
|---|---|
| `spice/` | the channel and its leaf blocks |
| `layout/` | the Magic script that draws the core |
| `benches/` | channel testbenches (plain ngspice decks), the noise ranking script, and `benches/blocks` for the blocks |
| `trim/` | the production trim, run by signoff as the `trim` bench |
| `tests/` | unit tests of the trim and of the noise ranking, with their inputs in `tests/cases` and planted faults in `tests/faults` |
| `signoff/` | sign-off configurations, the locked limits and the open items |
| `scripts/` | netlist generators, the block bench runners and the layout picture |
| `doc/` | design review, design failures, crossing records and the layout picture |
