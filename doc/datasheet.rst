Biavel datasheet
================

Trimmed, DC-coupled biopotential front end, one channel, SKY130 at 1.8 V.

1. Description
--------------

Biavel is one channel of an ECG and EMG front end for a wearable patch,
delivered as a hard macro. The electrode drives a differential difference
amplifier (DDA) directly at Vpp. A pseudo-resistor copies the electrode's
DC level onto Vpn, where it meets a 10 pF MIM capacitor, so an electrode
offset of up to ±300 mV cancels between Vpp and Vpn without coupling
capacitors and the band above the high-pass corner passes. A switched
res_high_po ladder sets four gains, and a 6-bit current DAC trims the
input offset at production test to within ±120 uV. A small control block
on the SoC's 32.768 kHz clock holds the gain and trim words and sequences
the fast settle.

The closed-loop gain G is set by the ladder tap, and the high-pass corner
by vb through the pseudo-resistance R(vb) against the whole capacitance C
at Vpn, of which a share k couples to elec. The signal path follows the
relations below::

    out - vref = G (Vpp - Vpn + vos),   Vpp - Vpn = (1 - k) elec sRC / (1 + sRC)

The block diagram is shown below::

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
           │       gain[1:0], fs, trim[5:0] ─► decode ──► trim DAC (6 bit)
           │                  ▲
           │          biavel_ctrl (clk, rst_n, register writes, fuse word)
    ibias ─► cascode bias mirror ─► tails, folded cascode, second stage, DAC

The core (DDA, pseudo-resistors, their gate drive, transmission gate and
MIM) is drawn in Magic and every channel figure below is simulated with
the core from its extracted layout. The bias, ladder, trim DAC and decode
are simulated from their schematics with estimated wire loads. The drawn
core is shown below.

.. image:: biavel_core_layout.png

2. Pins
-------

The analog channel ``biavel_chan`` has the pins below, in netlist order.
Levels are those at which the channel is specified.

.. list-table::
   :header-rows: 1
   :widths: 14 8 12 12 54

   * - Pin
     - Dir
     - Vmin
     - Vmax
     - Function
   * - elec
     - in
     - 0.35 V
     - 0.95 V
     - recording electrode, DC-coupled to the DDA's gate
   * - vref
     - in
     - 0.65 V
     - 0.65 V
     - reference: Vnn, ladder foot and MIM bottom plate; the reference
       electrode ties the body to it
   * - vb
     - in
     - 0 V
     - vdd
     - gate only; sets R(vb) and so the high-pass corner (section 4.3)
   * - fs
     - in
     - 0 V
     - vdd
     - fast settle, CMOS; the transmission gate across the
       pseudo-resistors conducts while it is high
   * - gain1, gain0
     - in
     - 0 V
     - vdd
     - CMOS; 00, 01, 10, 11 select 35.5, 41.5, 47.6 and 53.6 dB
   * - trim5 .. trim0
     - in
     - 0 V
     - vdd
     - CMOS; offset trim in offset binary, 100000 is mid-scale
   * - ibias
     - in
     - 1 uA
     - 1 uA
     - bias current into the pin, excluded from the power figure
   * - out
     - out
     - 3.8 mV
     - 1.788 V
     - single-ended output around vref, for 5 pF of ADC sampling load;
       the levels are the saturated swing at tt (section 4.2)
   * - vdd, vss
     - supply
     - 1.71 V
     - 1.89 V
     - supply and ground

The control block ``biavel_ctrl`` (``rtl/biavel_ctrl.sv``) drives fs, gain
and trim from registers. Its pins are CMOS at the digital supply and are
listed below.

.. list-table::
   :header-rows: 1
   :widths: 18 8 74

   * - Pin
     - Dir
     - Function
   * - clk
     - in
     - the SoC's 32.768 kHz clock
   * - rst_n
     - in
     - reset, active low; asserts at once and must be released
       synchronously to clk
   * - gain_write, gain_data[1:0]
     - in
     - gain register write, taken on a rising edge of clk
   * - trim_write, trim_data[5:0]
     - in
     - trim register write, taken on a rising edge of clk
   * - fuse_trim[5:0]
     - in
     - the fuse word, loaded on the first rising edge after reset
   * - settle_request
     - in
     - starts a fast-settle hold on each rising edge that samples it high
   * - fs, gain[1:0], trim[5:0]
     - out
     - straight from registers to the channel's fs, gain1, gain0 and
       trim5 .. trim0 pins

3. Operating conditions
-----------------------

The channel is specified over the conditions below. The sign-off corners
are tt (typical, 1.8 V, 27 C), ss_cold (slow, 1.71 V, 0 C, resistors and
capacitors high) and ff_hot (fast, 1.89 V, 70 C, resistors and capacitors
low).

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Condition
     - Min
     - Typ
     - Max
     - Unit
   * - supply, vdd
     - 1.71
     - 1.8
     - 1.89
     - V
   * - temperature
     - 0
     - 27
     - 70
     - C
   * - reference, vref
     -
     - 0.65
     -
     - V
   * - bias current into ibias
     -
     - 1
     -
     - uA
   * - electrode DC offset against the body
     - -300
     -
     - 300
     - mV
   * - output load
     -
     - 5
     -
     - pF
   * - control clock
     -
     - 32.768
     -
     - kHz

The electrodes are modelled in every testbench as 1 kOhm in series with
51 kOhm parallel to 47 nF, with the DC offset and the signal behind the
model and the body tied to vref through the reference electrode.

4. Electrical characteristics
-----------------------------

4.1 Sign-off figures
~~~~~~~~~~~~~~~~~~~~

Every locked row of the sign-off is listed below with its limit, its worst
figure and the corner or sample where that figure falls. The Source column
says whether a figure comes from the transistors with the core extracted
("extracted"), from the real-number model against those transistors
("model"), or from the control logic's RTL and its routed netlist ("RTL"
and "routed"). The runs are named in section 4.4.

.. list-table::
   :header-rows: 1
   :widths: 30 10 14 22 10 14

   * - Parameter
     - Limit
     - Worst
     - Where
     - Source
     - Run
   * - Gain error at 40 Hz, 35.5 dB
     - ±0.5 dB
     - +0.166 dB
     - ss_cold (tt +0.038, ff_hot −0.082)
     - extracted
     - biavel, gain
   * - Gain error at 40 Hz, 41.5 dB
     - ±0.5 dB
     - +0.146 dB
     - ss_cold (tt +0.021, ff_hot −0.103)
     - extracted
     - biavel, gain
   * - Gain error at 40 Hz, 47.6 dB
     - ±0.5 dB
     - +0.141 dB
     - ss_cold (tt +0.015, ff_hot −0.111)
     - extracted
     - biavel, gain
   * - Gain error at 40 Hz, 53.6 dB
     - ±0.5 dB
     - +0.154 dB
     - ss_cold (tt +0.028, ff_hot −0.098)
     - extracted
     - biavel, gain
   * - Upper −3 dB corner, 47.6 dB
     - ≥ 1000 Hz
     - 4965 Hz
     - ss_cold (tt 5222, ff_hot 5347)
     - extracted
     - biavel, gain
   * - Offset after trim, 27 C, 30 seeds
     - ±120 uV
     - −39.6 uV
     - tt, seed 5
     - extracted
     - biavel, trim
   * - Offset at 0 C and 70 C, code from 27 C, 30 seeds
     - ±500 uV
     - −99.4 uV
     - 70 C, seed 5 (0 C: +75.8 uV)
     - extracted
     - biavel, trim
   * - Offset before trim, sigma of 30 seeds
     - reported
     - 352 uV
     - tt
     - extracted
     - biavel, trim
   * - Output shift 100 ms after a +300 mV step, 10 seeds
     - ±60 mV
     - +2.76 mV
     - ff_hot, seed 2 (tt +2.31, ss_cold +2.21)
     - extracted
     - biavel, step
   * - Output shift 100 ms after a −300 mV step, 10 seeds
     - ±60 mV
     - +2.75 mV
     - tt, seed 5 (ss_cold +2.59, ff_hot +2.36)
     - extracted
     - biavel, step
   * - Input-referred noise, 1 Hz to 1 kHz, 0.1 Hz corner
     - ≤ 8 uVrms
     - 7.13 uVrms
     - ff_hot (tt 6.29, ss_cold 5.68)
     - extracted
     - biavel, noise
   * - Noise, stretch goal
     - ≤ 6 uVrms
     - 7.13 uVrms, missed
     - ff_hot; tt 6.29 also over
     - extracted
     - biavel, noise
   * - Lowest high-pass corner, stretch goal
     - ≤ 0.01 Hz
     - 0.00058 Hz
     - tt
     - extracted
     - biavel, hpcorner
   * - Lowest high-pass corner, every corner (project row)
     - ≤ 0.1 Hz
     - 0.066 Hz
     - ff_hot (tt 0.00058, ss_cold 0.000049)
     - extracted
     - biavel, hpcorner
   * - Loop phase margin, 35.5 dB, 5 pF
     - ≥ 55 deg
     - 78.3 deg
     - ss_cold (tt 79.1, ff_hot 79.9)
     - extracted
     - biavel, loop
   * - Supply power, bias current excluded
     - ≤ 27 uW
     - 23.23 uW
     - tt
     - extracted
     - biavel, power
   * - Output against vref after a supply ramp
     - ±60 mV
     - −3.18 mV
     - ff_hot (tt −0.71, ss_cold +0.52)
     - extracted
     - biavel, startup
   * - Transient gain error on ±300 mV, every word, typical
     - ±0.5 dB
     - +0.051 dB
     - tt
     - extracted
     - biavel, function
   * - Transient gain error on ±300 mV, every word, corners
     - ±0.5 dB
     - +0.181 dB
     - ss_cold (ff_hot −0.138)
     - extracted
     - biavel, function
   * - Model against transistors, offset at 64 codes
     - ≤ 50 uV
     - 2.37 uV
     - ff_hot (tt 2.01, ss_cold 1.74)
     - model
     - biavel, model
   * - Failed checks of the control testbench
     - 0
     - 0
     - one run
     - RTL and model
     - biavel, logic
   * - Unknown outputs after reset
     - 0
     - 0
     - one run
     - RTL
     - biavel, logic
   * - Verilator warnings, logic and model (project row)
     - 0
     - 0
     - one run
     - RTL and model
     - biavel, logic
   * - Setup slack of the routed control block
     - ≥ 0 ns
     - 24411 ns
     - slow library
     - routed
     - biavel, flow
   * - Hold slack of the routed control block
     - ≥ 0 ns
     - 0.161 ns
     - fast library
     - routed
     - biavel, flow
   * - Routing and DRC violations of the control block
     - 0
     - 0
     - one run
     - routed
     - biavel, flow
   * - Phase margin, core as drawn
     - ≥ 55 deg
     - 78.3 deg
     - ss_cold
     - extracted
     - biavel_core, loop
   * - Gain error, four words, core as drawn
     - ±0.5 dB
     - +0.166 dB
     - ss_cold, 35.5 dB
     - extracted
     - biavel_core, gain
   * - Noise, core as drawn
     - ≤ 8 uVrms
     - 7.13 uVrms
     - ff_hot
     - extracted
     - biavel_core, noise
   * - DRC errors and LVS of the drawn core
     - 0, match
     - 0, match (75 devices, 15 ports)
     - layout
     - layout
     - biavel_core, drc and lvs

4.2 Further figures
~~~~~~~~~~~~~~~~~~~

The figures below carry no limit. They come from the same runs.

.. list-table::
   :header-rows: 1
   :widths: 44 28 28

   * - Figure
     - Value
     - Where
   * - Model gain against transistors, 40 Hz, every word
     - within 0.022 dB
     - 53.6 dB, ff_hot (53.524 against 53.502 dB)
   * - Model upper corner against transistors, every word
     - −2.0% to +0.7%
     - 35.5 dB at ss_cold (23.97 against 24.47 kHz)
   * - Model high-pass corner against transistors, vb for 1 Hz
     - within 0.03%
     - tt (1.0016 against 1.0014 Hz)
   * - Offset in Icarus against Verilator, 64 codes
     - 0 uV
     - every corner
   * - Trim step and span, no mismatch
     - 81.1 uV; −2647 to +2463 uV
     - tt
   * - Open-loop gain A0
     - 104.9, 105.4, 105.6 dB
     - tt, ss_cold, ff_hot
   * - Loop crossover, 35.5 dB
     - 19.9, 18.9, 20.5 kHz
     - tt, ss_cold, ff_hot
   * - Upper −3 dB corner at 35.5, 41.5, 47.6, 53.6 dB
     - 25.2, 11.1, 5.22, 2.55 kHz
     - tt
   * - Whole resistance at Vpn, 0.1 Hz corner
     - 1.31e11, 1.19e11, 1.43e11 ohm
     - tt, ss_cold, ff_hot
   * - Noise parts at tt: .noise and the pseudo-resistors' 4kTR
     - 3.16 and 5.43 uVrms
     - tt
   * - Passband loss at Vpn (elec - Vpn over the source, 40 Hz)
     - −1.34, −1.18, −1.56 dB
     - tt, ss_cold, ff_hot
   * - Output swing at 53.6 dB, trim at either end
     - 3.8 mV to 1.788 V
     - tt
   * - Routed control block
     - 89 cells after synthesis (930 um2), a 70 um square die
     - one run

4.3 High-pass corner against vb
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

R(vb) falls about e-fold for every 12 to 36 mV of rise in vb near the 1 Hz
setting, because the replica sink on vb runs in weak inversion. The vb
that sets each corner is found by search at every corner and is listed
below, from the gain and noise benches and the model bench.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - High-pass corner
     - tt
     - ss_cold
     - ff_hot
   * - 1 Hz
     - 0.437 V
     - 0.536 V
     - 0.267 V
   * - 0.1 Hz
     - 0.396 V
     - 0.511 V
     - 0.159 V
   * - e-fold of R near 1 Hz
     - 18.3 mV
     - 11.8 mV
     - 36.4 mV

4.4 Runs
~~~~~~~~

Every figure in this section comes from one CI run of commit c680121 on
2026-12-25, on a clean clone with an empty HOME (``.ci/run``, 14 min 20 s
on 8 cores, "78 passed, 0 failed"). Run "biavel" is
``signoff run signoff/biavel.toml``, which ended SIGNOFF OPEN with only the
missed Miller-capacitor fault open (section 9). Run "biavel_core" is
``signoff run signoff/biavel_core.toml``, which ended SIGNOFF PASS. In
both runs the core is simulated from its Magic extraction, with
capacitance only. The sampled rows give the worst of their seeds. Of the
planted faults, the exchanged gain words are caught by the 41.5 dB gain
row, the trim bit 3 decoded from the trim4 pin by the model row (650 uV
at tt), the settle hold one cycle short by the control testbench, and the
exchanged pair A drains by LVS.

5. Typical curves
-----------------

The curves below are drawn by ``scripts/datasheet_curves.tcl`` (``make
curves``) at tt with the core extracted, from a model bench run of its own
at tt. They were made at commit c680121.

The gain against frequency at the four words, with vb set for a 1 Hz
corner, and at 35.5 dB with vb set for a 0.1 Hz corner, is shown below.

.. image:: curves/gain_frequency.png

The input-referred noise density at 35.5 dB with a 0.1 Hz corner is shown
below. ngspice's ``.noise`` under-reports the pseudo-resistors, so their
4kTR share is drawn beside it from the resistance at Vpn and the divider
measured in the same run, and the total is their sum.

.. image:: curves/noise_density.png

The output after a +300 mV and a -300 mV electrode step at 5 ms, with fs
held high for 10 ms from the step, is shown below. The band marks ±60 mV
around the level before the step.

.. image:: curves/dc_step.png

The input-referred offset against trim code from the transistors and
from the model, without mismatch, is shown below.

.. image:: curves/trim_offset.png

6. Trim procedure
-----------------

The offset is trimmed once at production test, at 27 C and 1.8 V, with vb
set for a 1 Hz corner. The inputs are shorted at the body node and the
53.6 dB word is selected. The code is searched bit by bit from the sign of
out - vref, most significant bit first, and the two codes around the
crossing are then compared and the one with the smaller magnitude of out - vref is
kept. On the tester each trial code is written through trim_write. The
chosen code is blown into the fuses, and the control block loads it on the
first rising edge after every reset. Offsets are divided by the 53.6 dB
gain measured in the same run at the chosen code.

``trim/biavel_trim.py`` carries out this procedure on ngspice operating
points for each mismatch sample, as the ``trim`` bench of the sign-off,
and drives the channel's trim pins directly. One trim step is about 81 uV
at the electrode, and the trim spans -2.65 mV to +2.46 mV at tt without
mismatch (section 4.2).

7. Control registers and timing
-------------------------------

The control block holds the registers below. Each is cleared by rst_n at
once, without a clock.

.. list-table::
   :header-rows: 1
   :widths: 14 8 16 34 28

   * - Register
     - Bits
     - Reset value
     - Loaded by
     - Drives
   * - GAIN
     - 2
     - 00 (35.5 dB)
     - gain_data on an edge with gain_write high
     - gain1, gain0
   * - TRIM
     - 6
     - 100000 (mid-scale)
     - fuse_trim on the first edge after reset; trim_data on an edge with
       trim_write high, which wins on that first edge
     - trim5 .. trim0
   * - HOLD
     - 9
     - 328
     - reloaded on every edge that samples settle_request high; counts down
       to zero on the other edges
     - fs, high until the count ends

All edges are rising edges of clk (30.52 us apart). The sequence is as
follows:

- While rst_n is low, fs is high, gain is 00 and trim is 100000.
- rst_n rises between two edges. Call the last edge before the release
  edge 0. The first edge after it loads the fuse word into TRIM, so
  fuse_trim must be stable before rst_n rises.
- fs stays high until edge 328 and falls on it, so 328 rising edges see fs
  high and the hold lasts 328 cycles (10.0 ms) counted from edge 0.
- An edge that samples settle_request high is a new edge 0. fs rises on it
  (or stays high) and falls on the 328th edge after it. A request during a
  hold restarts the count, and a request held over several edges ends its
  hold 328 edges after the last of them.
- A gain or trim write takes effect on its edge and does not start a hold.
  The channel's output moves with the new gain at once; a new trim code
  moves it by the code's step within the upper corner's time constant.

The SoC asserts settle_request together with an electrode event (lead-on
or a large offset step). With fs held 10 ms from a ±300 mV step, the
output returns within 60 mV of its prior level 100 ms after the step at
every corner and seed (section 4.1).

The routed control block is timed by OpenROAD at the kit's slow
(ss, 1.60 V, -40 C) and fast (ff, 1.95 V, -40 C) libraries, which bracket
the channel's range, with a 5% derate on every delay. Recovery and removal
of rst_n are timed with the other paths.

8. Real-number model
--------------------

``model/biavel_model.sv`` is a real-number model of the channel for an
SoC's digital testbench. It runs in Icarus Verilog 13 (``iverilog
-g2012``) and Verilator 5 (``--binary --timing --no-sched-zero-delay``).
Its ports mirror the channel's pins, as listed below.

.. list-table::
   :header-rows: 1
   :widths: 14 14 72

   * - Port
     - Type
     - Function
   * - elec
     - input real
     - electrode pin voltage, V
   * - vref
     - input real
     - reference, V
   * - vb
     - input real
     - high-pass tuning pin, V
   * - fs
     - input logic
     - fast settle
   * - gain
     - input logic [1:0]
     - gain word
   * - trim
     - input logic [5:0]
     - trim word, offset binary
   * - out
     - output real
     - output, V, held in the output swing

The model steps every 1 us by default (``+biavel_step_ns=N``). Each step is
exact for inputs held over it, so long records may take long steps. It
holds its state while fs, gain or trim is unknown. Its equations, in the
order they are stepped, are the following:

- Vpn takes a share k of each change of elec at once, then relaxes to elec
  with a time constant R C, where R = R0 exp(-(vb - vb0) / Ve) with fs low
  and R = Rs with fs high.
- vos = vos_mid + (I(code) - I(32)) / gm_a, where I(code) is the DAC's
  trim_a less trim_b current, the code-0 current plus the step of each bit
  that is set.
- out relaxes to vref + (r / beta) (elec - Vpn + vos) through one pole at
  the selected word's upper corner, and is held between the output's
  saturated levels. The corner is the -3 dB point of a two-pole loop with
  the word's measured crossover and phase margin.

The parameters are read at time 0 from a file named by
``+biavel_parameters=FILE``, one ``name value`` line each, and a missing,
unknown or out-of-range parameter stops the simulation. Each comes from a
block simulation at the same corner, as listed below.

.. list-table::
   :header-rows: 1
   :widths: 22 30 48

   * - Parameter
     - Meaning
     - Block run (``benches/model``)
   * - beta_0 .. beta_3
     - ladder feedback factor of each word
     - ladder alone, out driven 0.1 V above vref
   * - gain_ratio
     - r, gm of pair A over gm of pair B
     - channel with the folding nodes and vnp held, 40 Hz currents
   * - upper_hz_0 .. 3
     - upper corner of each word, from its loop crossover and phase margin
     - channel with vnp opened for a Tian probe
   * - r_vpn_ohm, vb_ref_v, vb_efold_v
     - R0 at vb0 (the 1 Hz setting) and Ve
     - channel, test current at Vpn at vb0 and 50 mV below
   * - r_settle_ohm
     - Rs, Vpn to elec with fs high
     - channel, test current at Vpn
   * - c_vpn_f, coupling
     - whole capacitance at Vpn, and k
     - channel, test current at Vpn at 40 Hz, and Vpn against elec at
       400 Hz
   * - gm_a_s
     - pair A's current into the folding nodes per volt
     - channel with the folding nodes and vnp held
   * - offset_mid_v
     - vos at code 32, at pair A's input
     - channel, output offset at code 32 over r / beta_0
   * - dac_zero_a, dac_bit_a
     - DAC current at code 0 and the step of each bit
     - bias block and DAC, outputs held at the channel's folding-node
       levels
   * - out_low_v, out_high_v
     - saturated output levels
     - channel at 53.6 dB with the trim at either end

The ``model`` bench of the sign-off (``model/run_model.tcl``) makes these
runs through the corner's header and netlist, writes ``model.params`` in
its run folder, runs the model testbench ``model/biavel_model_tb.sv`` in
both simulators and compares the model's offset at every code with the
transistors'. ``signoff sim signoff/biavel.toml model --corner CORNER``
leaves a parameter set for that corner, and ``make model-params`` copies
the tt set to ``tests/cases/model_tt.params``, which the control logic's
testbench uses.

The model's agreement with the transistors is given in sections 4.1 and
4.2. It does not model noise, mismatch, slew limits, the finite open-loop
gain, the electrode's impedance or the input range: an elec outside 0.35
to 0.95 V is not flagged. The offset of one die differs from the model's
by its own mismatch, about 352 uV sigma before trim. One pole stands
for the closed loop, so the model's phase above a few kHz and any peaking
are not those of the transistors.

9. Open items
-------------

The items below stand in ``signoff/pending`` at this release. None of them
is a specification row.

- The planted Miller-capacitor fault patches the core's schematic, which
  no bench simulates since the core is drawn, so phase margin stays met
  and the fault is listed as missed. The drawn Miller capacitor is wired
  by the layout script, whose planted fault LVS catches.
- The core's open-loop unity-gain frequency in its block testbench reads
  0.54 to 0.58 MHz at two fast crossings, under the plan's 0.6 MHz budget.
  The channel's phase margin and upper corner are met there.
- With elec at 0.35 V the replica sink keeps about 79 mV of drain voltage
  at ss_cold, under the plan's 0.1 V budget. In weak inversion it keeps
  about 96% of its current there.

The corner crossings are recorded in ``doc/crossings.rst``, the design
review in ``doc/design_review.rst`` and the design failures met on the
way in ``doc/failures.rst``.
