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

All five leaves of the channel are drawn in Magic, and every channel figure
below is simulated from their extracted layouts, with capacitance only.
The wires between the leaves keep estimates of 20 to 30 fF each until the
channel is assembled as one macro (section 9). The drawn core is shown
below. A metal 5 sheet on vref covers the MIM array, the vpn spine and its
branches, the transmission gate, the pseudo-resistors and pair A, and vref
guard lines run beside every vpn wire outside the wells. fs and fsb climb
to metal 3 beside their gates and leave at the right edge. Past the
transmission gate's own row they run 30 um or more from any Vpn
conductor.

.. image:: biavel_core_layout.png

The bias block, the ladder, the trim DAC and the decode are shown below in
that order. Each is signed off on its own as well (section 4.1).

.. image:: biavel_bias_layout.png

.. image:: biavel_ladder_layout.png

.. image:: biavel_trimdac_layout.png

.. image:: biavel_decode_layout.png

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
     - gate only; sets R(vb) and so the high-pass corner, set for the
       corner at the die's temperature (section 4.3)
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
     - 3.7 mV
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

Every row of the sign-off is listed below with its limit, its worst
figure and the corner or sample where that figure falls. The Source column
says whether a figure comes from the transistors with every leaf extracted
("extracted"), from the real-number model against those transistors
("model"), from the control logic's RTL and its routed netlist ("RTL" and
"routed"), or from the drawing itself ("layout"). Rows marked as project
rows are the project's own. The runs are named in section 4.4.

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
     - −0.141 dB
     - ff_hot (tt −0.006, ss_cold +0.131)
     - extracted
     - biavel, gain
   * - Gain error at 40 Hz, 41.5 dB
     - ±0.5 dB
     - −0.161 dB
     - ff_hot (tt −0.024, ss_cold +0.112)
     - extracted
     - biavel, gain
   * - Gain error at 40 Hz, 47.6 dB
     - ±0.5 dB
     - −0.168 dB
     - ff_hot (tt −0.030, ss_cold +0.107)
     - extracted
     - biavel, gain
   * - Gain error at 40 Hz, 53.6 dB
     - ±0.5 dB
     - −0.162 dB
     - ff_hot (tt −0.017, ss_cold +0.122)
     - extracted
     - biavel, gain
   * - Gain error at 40 Hz, every word, 10 seeds (project rows)
     - ±0.5 dB
     - −0.073 dB
     - 41.5 dB, tt, seed 10
     - extracted
     - biavel, gain
   * - Upper −3 dB corner, 47.6 dB
     - ≥ 1000 Hz
     - 5329 Hz
     - ss_cold (tt 5638, ff_hot 5812)
     - extracted
     - biavel, gain
   * - Offset after trim, 27 C, 30 seeds
     - ±120 uV
     - −59.2 uV
     - tt, seed 28
     - extracted
     - biavel, trim
   * - Offset at 0 C and 70 C, code from 27 C, vb set for a 1 Hz corner
       at that temperature, 30 seeds
     - ±500 uV
     - +122.5 uV
     - 70 C, seed 13 (0 C: +90.8 uV)
     - extracted
     - biavel, trim
   * - Offset before trim, sigma of 30 seeds
     - reported
     - 492 uV
     - tt
     - extracted
     - biavel, trim
   * - Output shift 100 ms after a +300 mV step, 10 seeds
     - ±60 mV
     - +0.83 mV
     - ff_hot, seed 2 (tt +0.68, ss_cold +0.78)
     - extracted
     - biavel, step
   * - Output shift 100 ms after a −300 mV step, 10 seeds
     - ±60 mV
     - −1.39 mV
     - ff_hot, seed 7 (tt +0.98, ss_cold +1.01)
     - extracted
     - biavel, step
   * - Input-referred noise, 1 Hz to 1 kHz, 0.1 Hz corner
     - ≤ 8 uVrms
     - 7.26 uVrms
     - ff_hot (tt 6.40, ss_cold 5.79)
     - extracted
     - biavel, noise
   * - Noise, stretch goal
     - ≤ 6 uVrms
     - 7.26 uVrms, missed
     - ff_hot; tt 6.40 also over
     - extracted
     - biavel, noise
   * - Lowest high-pass corner, stretch goal
     - ≤ 0.01 Hz
     - 0.00059 Hz
     - tt
     - extracted
     - biavel, hpcorner
   * - Lowest high-pass corner, every corner (project row)
     - ≤ 0.1 Hz
     - 0.068 Hz
     - ff_hot (tt 0.00059, ss_cold 0.00038)
     - extracted
     - biavel, hpcorner
   * - Loop phase margin, 35.5 dB, 5 pF
     - ≥ 55 deg
     - 76.5 deg
     - ss_cold (tt 77.1, ff_hot 77.7)
     - extracted
     - biavel, loop
   * - Supply power, bias current excluded
     - ≤ 27 uW
     - 24.78 uW
     - tt
     - extracted
     - biavel, power
   * - Output against vref after a supply ramp, fast settle held 10 ms
       after the ramp
     - ±60 mV
     - −5.17 mV
     - ff_hot (tt −2.44, ss_cold −0.71)
     - extracted
     - biavel, startup
   * - Transient gain error on ±300 mV, every word, typical
     - ±0.5 dB
     - +0.099 dB
     - tt
     - extracted
     - biavel, function
   * - Transient gain error on ±300 mV, every word, corners
     - ±0.5 dB
     - −0.199 dB
     - ff_hot (ss_cold +0.148)
     - extracted
     - biavel, function
   * - Ground rejection, 50 Hz and 1 kHz, 35.5 dB (project row)
     - ≥ 70 dB
     - 42.1 dB, missed
     - ff_hot (tt 43.4, ss_cold 44.4)
     - extracted
     - biavel, ground
   * - Model against transistors, offset at 64 codes
     - ≤ 50 uV
     - 2.78 uV
     - ff_hot (tt 2.38, ss_cold 2.10)
     - model
     - biavel, model
   * - Model on the committed tt parameters, offset at 64 codes (project
       row)
     - ≤ 50 uV
     - 2.38 uV
     - tt
     - model
     - biavel, model of 93e55e2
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
     - 78.2 deg
     - ss_cold (tt 78.8, ff_hot 79.3)
     - extracted
     - biavel_core, loop
   * - Gain error, four words, core as drawn
     - ±0.5 dB
     - −0.168 dB
     - ff_hot, 47.6 dB (ss_cold +0.132)
     - extracted
     - biavel_core, gain
   * - Noise, core as drawn
     - ≤ 8 uVrms
     - 7.26 uVrms
     - ff_hot
     - extracted
     - biavel_core, noise
   * - Centroid offset of the core's matched groups (project row)
     - ≤ 0.5 um
     - 0 um
     - pairs, tails, mirror and cascodes
     - layout
     - biavel_core, centroids
   * - Bias output currents against their design values (project row)
     - ≤ 5%
     - 1.11%
     - ss_cold, idac (tt 0.60, ff_hot 0.70)
     - extracted
     - biavel_bias, bias_currents
   * - Ladder tap ratios against the gain words' needs (project row)
     - ≤ 0.05 dB
     - 0.0163 dB
     - ff_hot (tt 0.0153, ss_cold 0.0143)
     - extracted with resistance
     - biavel_ladder, ladder_ratios
   * - Centroid offset of the ladder's sections (project row)
     - ≤ 0.5 um
     - 0 um
     - every section
     - layout
     - biavel_ladder, centroids
   * - Trim span from mid-scale to code 63 (project row)
     - ≥ +3 mV
     - +3.67 mV
     - ss_cold (tt +3.94, ff_hot +4.35)
     - extracted DAC
     - biavel_trimdac, span
   * - Trim span from mid-scale to code 0 (project row)
     - ≤ −3 mV
     - −3.79 mV
     - ss_cold (tt −4.06, ff_hot −4.49)
     - extracted DAC
     - biavel_trimdac, span
   * - Trim step, average over 63 codes (project row)
     - ≥ 100 uV
     - 118.5 uV
     - ss_cold (tt 127.0, ff_hot 140.4)
     - extracted DAC
     - biavel_trimdac, span
   * - Centroid offset of each trim DAC bit from the reference (project row)
     - ≤ 0.5 um
     - 0 um
     - every bit
     - layout
     - biavel_trimdac, centroids
   * - Decode outputs off their level, seven words (project row)
     - 0
     - 0
     - every corner
     - extracted
     - biavel_decode, decode_pins
   * - DRC errors and LVS of every drawn leaf
     - 0, match
     - 0, match
     - core 75 devices, bias 57, ladder 645, trim DAC 232, decode 74
     - layout
     - each leaf, drc and lvs
   * - Antenna violations of every drawn leaf (project check)
     - 0
     - 0
     - Magic's antennacheck, every leaf
     - layout
     - make antenna

The bias, ladder, trim DAC and decode rows run on that leaf alone, with the
rest of the channel, where a bench needs it, from its schematic. The bias
row loads each output with the diode that it feeds in the core or the DAC,
and holds it to ibias/2 (ibias/20 for the DAC). The trim span divides the
output shift at the 35.5 dB word by the 40 Hz gain measured in the same
run. The centroid rows take every gate or resistor body from the drawn
GDS and group the devices by their nets (``scripts/centroids.tcl``),
because the kit's mismatch draw has no position and the sampled gain rows
cannot see placement. signoff runs no antenna rules, so ``make antenna``
runs Magic's antenna check on every leaf in CI.

The ground-rejection row is missed by 28 dB and stands in
``signoff/pending``. Vpn is held only by its capacitance above the
high-pass corner, so it follows every node that stays on vss when vss
moves against the body: 3.1 fF of vss wiring, about 35 fF of gate track
over pair A's drain strips, and pair A's source, which lags the input
common mode by the pair's finite intrinsic gain. 10 mV of vss ripple reads
about 78 uV at the input at ff_hot. The fix, a cascode on pair A's drains
bootstrapped to its source, changes the DDA and awaits its own review
(design review G1).

4.2 Further figures
~~~~~~~~~~~~~~~~~~~

The figures below carry no limit. They come from the same runs, but for
the probe figures, which ``make probes`` printed from the same drawn core.

.. list-table::
   :header-rows: 1
   :widths: 44 28 28

   * - Figure
     - Value
     - Where
   * - Model gain against transistors, 40 Hz, every word
     - within 0.019 dB
     - 53.6 dB, ff_hot (53.460 against 53.441 dB)
   * - Model upper corner against transistors, every word
     - −4.2% to +0.6%
     - 35.5 dB at ss_cold (26.46 against 27.61 kHz)
   * - Model high-pass corner against transistors, vb for 1 Hz
     - within 0.03%
     - tt (0.9997 against 0.9994 Hz)
   * - Offset in Icarus against Verilator, 64 codes
     - 0 uV
     - every corner
   * - Open-loop gain A0
     - 105.3, 105.9, 105.9 dB
     - tt, ss_cold, ff_hot
   * - Loop crossover, 35.5 dB
     - 21.3, 20.0, 22.0 kHz
     - tt, ss_cold, ff_hot
   * - Upper −3 dB corner at 35.5, 41.5, 47.6, 53.6 dB
     - 28.7, 12.2, 5.64, 2.74 kHz
     - tt
   * - Whole resistance at Vpn, 0.1 Hz corner
     - 1.34e11, 1.22e11, 1.47e11 ohm
     - tt, ss_cold, ff_hot
   * - Whole capacitance at Vpn
     - 11.85, 12.99, 10.80 pF
     - tt, ss_cold, ff_hot
   * - Noise parts at tt: .noise and the pseudo-resistors' 4kTR
     - 3.22 and 5.53 uVrms
     - tt
   * - Passband loss at Vpn (elec - Vpn over the source, 40 Hz)
     - −1.39, −1.22, −1.61 dB
     - tt, ss_cold, ff_hot
   * - Output swing at 53.6 dB, trim at either end
     - 3.8 mV to 1.788 V
     - tt
   * - Bias outputs ip1, ip2, in1, in2 (design 500 nA) and idac (design 50 nA)
     - 497.9, 500.1, 500.0, 500.0 and 50.30 nA
     - tt, extracted block into the core and DAC (ss_cold 499.4 to 500.0 and 50.56 nA)
   * - Extracted wire capacitance, vpn to vref
     - 150.6 fF, of which 62.1 fF is the vref sheet's real coupling and 31.5 fF the false count that Magic adds for the metal 4 straps over the MIM top plates (area and edge terms)
     - core as drawn, ``make probes``
   * - Extracted wire capacitance, vpn to vss
     - 3.1 fF
     - core as drawn, ``make probes``
   * - Extracted wire capacitance, fs and fsb to vpn
     - 0.061 and 0.048 fF
     - core as drawn, ``make probes``
   * - Extracted wire capacitance, vdd to vpn
     - none
     - core as drawn
   * - Minimum metal 4 and metal 5 wire beside pair A's vpn gate tracks, to vpn
     - 1.08 and 1.19 fF over 66 um, 1.17 and 1.22 fF over 75 um
     - core as drawn, ``make probes`` (metal 5 with the sheet removed)
   * - Minimum metal 4 and metal 5 wire along the transmission gate's row, to vpn
     - 0.35 and 0.34 fF over 46 um
     - core as drawn, ``make probes``
   * - Leaf areas, core, bias, ladder, trim DAC, decode
     - 108834, 36971, 60046, 32776, 1314 um2
     - layout
   * - Routed control block
     - 89 cells after synthesis (930 um2), a 70 um square die
     - one run

4.3 High-pass corner against vb
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

R(vb) falls about e-fold for every 12 to 36 mV of rise in vb near the 1 Hz
setting, because the replica sink on vb runs in weak inversion. The vb
that sets each corner is found by search at every corner and is listed
below, from the gain and noise benches and the model bench.

At a fixed vb the corner moves steeply with temperature, and with vb held
at its 27 C setting the 40 Hz gain row fails at the hot end of the
temperature range. vb must therefore be set for the corner at the die's
own temperature, for example from a source that tracks it. Every figure
in this datasheet taken at a 1 Hz or 0.1 Hz corner has vb set that way,
found by search at its run's own corner and temperature.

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
     - 0.266 V
   * - 0.1 Hz
     - 0.395 V
     - 0.511 V
     - 0.156 V
   * - e-fold of R near 1 Hz
     - 18.3 mV
     - 11.8 mV
     - 36.6 mV

4.4 Runs
~~~~~~~~

Every figure in this section comes from one CI run of commit ff42d9d on
2026-12-25, on a clean clone with an empty HOME (``.ci/run``, 28 min 28 s
on 8 cores, "87 passed, 0 failed"). Each run below is
``signoff run signoff/NAME.toml`` of that CI run: "biavel" (the channel,
every leaf from its Magic extraction) ended SIGNOFF OPEN, with only the
ground-rejection row open and listed in ``signoff/pending``, and
"biavel_core", "biavel_bias", "biavel_ladder", "biavel_trimdac" and
"biavel_decode", each leaf on its own, ended SIGNOFF PASS. The extractions
hold capacitance only, except the ladder's own run, which extracts wire
resistance too. The sampled rows give the worst of their seeds. The
pre-trim sigma of 492 uV is drawn from other random numbers than the
486 uV of the run of e1f1614, because the redrawn bias block and trim DAC
change the count and order of the devices that each seed's draws fall on.

The row of the committed tt model parameters was added after that run,
and its figure comes from the CI run of commit 93e55e2 on 2026-12-26, also
a clean clone with an empty HOME (35 min 46 s on 8 cores, "149 passed,
0 failed"), in which the model row read the same 2.38, 2.10 and 2.78 uV
and the channel's run again ended SIGNOFF OPEN on the ground-rejection
row alone.

Every planted fault was caught. In the channel's run, the Miller
capacitor wired to vss in the core's layout script and schematic took the
phase margin to −71.5 deg at ss_cold, the exchanged gain words read
+6.21 dB on the 41.5 dB row at ss_cold, trim bit 3 decoded from the trim4
pin parted the model from the channel by 1086 uV at ff_hot, and the settle
hold one cycle short failed 26 checks of the control testbench. In the
leaves' own runs, the exchanged pair A drains failed the core's LVS, the
mirror row drawn in the wrong order read 127.6 um on the core's centroid
row, the doubled ip2 sink read 99.5% on bias_currents, tap0 drawn one unit
low read 1.16 dB on ladder_ratios, the 61-unit DAC reference left a span
of +2.41 mV at ss_cold, and trim bit 3 taken from trim5 put 8 decode
outputs off their level.

5. Typical curves
-----------------

The curves below are drawn by ``scripts/datasheet_curves.tcl`` (``make
curves``) at tt with every leaf extracted, from a model bench run of its
own at tt. They were made at commit 714e010, whose circuits and layouts
are those of ff42d9d.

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
out - vref, most significant bit first. out - vref rises with the code,
so a trial bit is kept while out - vref is at or below zero. The two
codes around the crossing are then compared and the one with the smaller
magnitude of out - vref is kept. On the tester each trial code is
written through trim_write. The chosen code is blown into the fuses, and
the control block loads it on the first rising edge after every reset.
Offsets are divided by the 53.6 dB gain measured in the same run at the
chosen code.

``trim/biavel_trim.py`` carries out this procedure on ngspice operating
points for each mismatch sample, as the ``trim`` bench of the sign-off,
and drives the channel's trim pins directly. One trim step is about 127 uV
at the electrode at tt and 118.5 uV at ss_cold, where it is smallest, and
the trim spans -4.06 mV to +3.94 mV at tt without mismatch (section 4.1).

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

fs must be held high for the 328-cycle hold after vdd has settled, at
power-up and after every interruption of vdd. rst_n is therefore released
only once vdd has settled. Where the SoC's reset does not follow the
channel's supply, settle_request is asserted once vdd has settled
instead. Without the hold Vpn returns only through the high-pass pole,
and the output fails the start-up row's 60 mV 100 ms after the supply
returns.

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
testbench uses. At tt the bench also runs that committed set in Icarus
against the same transistor offsets, and the project row
model_params_tt holds it to the same 50 uV, so a change to a block that
moves the set fails that row until ``make model-params`` writes it again.

The model's agreement with the transistors is given in sections 4.1 and
4.2. It does not model noise, mismatch, slew limits, the finite open-loop
gain, the electrode's impedance or the input range: an elec outside 0.35
to 0.95 V is not flagged. The offset of one die differs from the model's
by its own mismatch, about 492 uV sigma before trim. One pole stands
for the closed loop, so the model's phase above a few kHz and any peaking
are not those of the transistors.

9. Open items
-------------

The items below stand in ``signoff/pending`` at commit ff42d9d, and no
release is cut while they do. None of them is a binding row of the
specification.

- The ground-rejection project row reads 42.1 dB at ff_hot against 70 dB
  (section 4.1). Its fix changes the DDA's input stage and awaits its own
  review.
- The five leaves are drawn and signed off one by one, but not yet
  assembled into one macro with its shield, rings, pins and LEF, so the
  wires between the leaves are estimates and no LEF yet keeps an SoC
  route off the channel.
- The integration figures (input current and capacitance, supply and vref
  rejection, linear range, switched sampling load, the trim span on the
  whole channel), the model's fidelity rows, the control block's reset
  synchroniser, the fast restore and lead-off modes, the reference driver
  and the eight-channel tile are not built yet. With the bias block at its
  design currents the channel draws 24.8 uW at tt, so the tile's bias
  splitter must stay under about 2.2 uW a channel.
- The core's open-loop unity-gain frequency in its block testbench reads
  0.54 to 0.58 MHz at two fast crossings, under the plan's 0.6 MHz budget.
  The channel's phase margin and upper corner are met there.
- With elec at 0.35 V the replica sink keeps about 79 mV of drain voltage
  at ss_cold, under the plan's 0.1 V budget. In weak inversion it keeps
  about 96% of its current there.
- Three departures from the plan's matching stay, each with its reason in
  the design review: the bias block's sinks sit in diffusions of their own
  beside the reference, the ladder's tap switches sit at the ends of the
  tap tracks, and its short sections lie in one row.
- signoff runs no antenna rules, so ``make antenna`` stands in (section
  4.1).

The corner crossings are recorded in ``doc/crossings.rst``, the design
review in ``doc/design_review.rst`` and the design failures met on the
way in ``doc/failures.rst``.
