Biavel design failures
======================

Each failure met while the channel was brought up is noted with its cause
and its fix, or with the reason it is still open. Figures are from the
block testbenches in ``benches/blocks`` or from ``signoff sim`` at the named
corner.

1. Circuits
-----------

1.1 Passband gain 1.34 dB low at every word
   Cause: pair A's well follows its common source, so the input device's
   gate capacitance divides Vpp - Vpn by C/(C + Cg/2). The core testbench
   measured -1.34 dB at tt, -1.30 dB at ss and -1.43 dB at ff.
   Fix: the ladder generator places its taps for a gain 1/0.8571 higher.
   ``signoff sim`` then gave gain errors of -0.017 to +0.008 dB at tt.

1.2 High-pass corner cannot be set at ff_hot
   Cause: a diode-connected replica cannot take the pseudo-resistor gates
   above elec, and at ff, 70 C the two lvt pseudo-resistors measure only
   3.8e9 ohm at Vsg = 0, a corner of 3.6 Hz. Standard-threshold devices
   fix ff but need about 0.5 V of Vsg at ss, which elec at 0.35 V cannot
   give.
   Fix: the replica hangs from ls, the source of an lvt follower on elec,
   so the pseudo-resistor Vsg is the difference of two Vsg and takes
   either sign. ``signoff sim`` at ff_hot then set 1 Hz at vb = 0.265 V
   with Vsg = -91 mV, and the lowest corner there is 0.076 Hz.

1.3 Pseudo-resistor noise under-reported by ``.noise``
   Cause: at Vds = 0 the kit's lvt model gives about an eighth of 4kT/R.
   A lone pseudo-resistor of 7e9 ohm gave 3.83 uV/rtHz where 10.8 was
   expected.
   Fix: the noise bench replaces the pseudo-resistor share of the
   integrated noise by 4kTR (fc/d)^2 (1/f1 - 1/f2), with d the measured
   Vpn divider, and prints the uncorrected figure beside it. R is the
   whole resistance at Vpn (1.11).

1.4 Trim step 141 uV instead of 95 uV
   Cause: the input devices give 18.9 uS at 1 uA, not the 28 uS of the
   budget, so the 1.33 nA unit moved 141 uV.
   Fix: the bias block's DAC reference is a stack of nine unit sinks
   (54 nA) in place of six, for a unit of 0.89 nA.

1.5 DAC reference drifting 8 % over the corners
   Cause: a single narrow sink (W = 0.89 um) set the DAC reference.
   Fix: a series stack of the bias block's unit sinks, which moves less
   than 1 %.

1.6 Bias cascode generator with a stable zero-current state
   Cause: feeding the NMOS cascode bias from the PMOS reference gate closed
   a loop through that gate's cascode.
   Fix: the NMOS cascode bias is fed from its own copy of the PMOS cascode
   stack.

1.7 Folded-cascode mirror without headroom at ss, 1.71 V
   Cause: pfet_01v8 has a threshold of about -1.06 V at ss, 0 C, which leaves the
   mirror node no room.
   Fix: the mirror and its cascodes are pfet_01v8_lvt.

1.8 Replica sink failing at ss
   Cause: nfet_01v8 at w = 0.42, l = 20 returns NaN at Vds = 0 in the ss
   corner, and the operating point fails.
   Fix: the sink is w = 0.5.

1.9 Fast-settle reset of the replica node
   Cause: a 21 nA reset sink pulled vg so far below its level that its
   recovery after release moved Vpn, and the error 100 ms after a 300 mV
   step rose from about 4 mV to 31 mV at tt.
   Fix: the reset sink raises the replica current only about sixfold
   (0.8 nA), since vg already follows an electrode step through its gate
   capacitance to elec.

1.10 Decode leakage at ff_hot
   Cause: gates at L = 0.15 um drew 300 nA of static current at ff, 70 C.
   Fix: every decode device is L = 0.35 um, which draws 0.36 nA there.

1.11 Noise correction with the pseudo-resistors' resistance alone
   Cause: at ff_hot the zero-bias junctions on Vpn conduct about 4e-12 S,
   as much as the pseudo-resistors at 0.1 Hz. The correction took R from
   the pseudo-resistors' gds, 4.3e11 ohm, and gave 12.3 uVrms at ff_hot.
   Fix: the bench measures the whole resistance at Vpn with a test current
   at a hundredth of the corner, 1.5e11 ohm there, which gave 7.55 uVrms.

1.12 Tail bias flicker in the noise
   Cause: the tail current's flicker moves pair A's source, and the Vpn
   gate follows through its gate capacitance while the Vpp gate is held.
   The bias block's 32 um2 ip1 sink gave 3.5 uV and the two reference
   units 1.8 uV each at ff_hot, of 5.8 uVrms before the pseudo-resistor
   correction.
   Fix: the reference units are pairs of 16/16 devices in series and the
   ip1 sink four 32/16 devices, same W/L, 16 and 64 times the area, and
   the tail reference in the core is two 50/10 devices in series.

1.13 Noise 7.55 uVrms at ff_hot against a 7.4 uVrms aim
   Cause: after 1.12 the pairs' thermal noise and the folding sinks'
   noise remained, 4.0 uVrms beside 6.4 uVrms from the pseudo-resistors.
   Fix: tails of 2.5 uA and folding sinks of 3.6 uA, for 23.2 uW at tt,
   which gave 7.32 uVrms.

1.14 Follower feed five times its design value
   Cause: a single w = 1.5, l = 10 pfet on ip1 carried 67 nA where its
   W/L gave 30 nA, because narrow devices carry more current than their
   W/L. With 67 nA the follower's Vsg at ss_cold left the feed 0.05 V at
   elec 0.95 V.
   Fix: four w = 1, l = 10 devices in series, 15 nA at every corner.

1.15 Replica drawing most of the feed at ss_cold
   Cause: a stack of four and then of eight w = 0.42, l = 20 replicas
   needed 7 nA and 3.3 nA at ss_cold for 1 Hz, against a 10 nA feed.
   Fix: a stack of sixteen from a 15 nA feed. The follower keeps 0.86 of
   its feed at ss_cold and 0.96 at tt.

1.16 Gain 0.5 dB per volt of electrode offset
   Cause: pair A's tail current fell 5.4% per volt as its drain followed
   elec, so gm A moved against gm B (design review R15).
   Fix: each tail is a self-cascode with an lvt top device on the same
   gate. The function bench at tt spanned 0.07 dB over the two offsets
   on the schematic where it spanned 0.31 dB.

1.17 Pre-trim offset sigma of 0.79 mV
   Cause: the mirror devices of 160 um2 and pair B of 1600 um2 a device.
   A regression of the offset on each device's threshold over 40 seeds
   gave 437 uV from pair A, 388 uV from pair B and 178 uV from the mirror.
   Fix: mirror devices of two 16/20 in series and pair B of 4800 um2 a
   side, which gave 530 uV over the same 40 seeds. A single w = 1200
   device has no model bin (the lvt bins stop at w = 1000), so each side
   is two halves.

1.18 Gain 0.70 dB low at tt after pair B grew
   Cause: pair B at three times pair A's width runs deeper in weak
   inversion, and its larger gm lowers the closed-loop gain.
   Fix: the taps are scaled by 0.7896, for the middle of the errors
   measured at tt, ss_cold and ff_hot.

1.19 Operating point failing at ss_cold
   Cause: with vb at the fixture's 0.4 V, and at the low trials of the vb
   bisection, Vpn is held through 1e14 ohm or more. The operating point
   fell back to a transient that ended 1.7 mV off at Vpn, or failed, and
   a gain run at ss_cold took seven minutes.
   Fix: the fixture and the loop bench start at vb = 0.55 V, and the
   search steps vb down from the supply in 0.1 V steps before it bisects,
   so no trial lies far below the corner.

1.20 Lowest corner read as 27.6 Hz at tt
   Cause: at vb = 0 the operating point fell back to a transient, which
   left Vpn unsettled and the output off its level.
   Fix: the hpcorner bench allows 2000 Newton steps for that operating
   point. It then read 6.0e-4 Hz at tt.

1.21 Output 14.7 mV low 100 ms after a step at ff_hot
   Cause: the fixed 1 nA settle sink on vg pulled the pseudo-resistors
   into inversion while fs was high, and at release their channel charge
   moved Vpn by 0.38 mV (design review R16).
   Fix: no settle current. vg follows the step through the gate
   capacitance to elec and ls, and ``signoff sim`` at ff_hot then gave
   +0.55 mV and -0.58 mV for the two steps.

1.22 Trim DAC bit nodes at different levels
   Cause: one steering switch a side for each bit, 2^k times 0.42 um wide,
   left bit 5's common node 115 mV above bit 0's at ss_cold, so the units
   of different bits saw different drain voltages.
   Fix: one 0.42/0.5 switch finger a unit on each side. Every bit node then
   lies within 0.02 mV of the others.

1.23 Bias outputs 9.6% low at tt and 13.4% at ss_cold
   Cause: the ip2, pgate and idac sinks were 4/8 units against a reference
   built from 16/16 units, and the narrow-width effect at W = 4 um made
   them carry less. A 4/16 stack still fell 6 to 12% short, and single
   16/16 references read 5 to 10% high on deeper output stacks.
   Fix: every sink is a stack of the reference's own 16/16 unit, at least
   two deep. ``signoff sim`` of bias_currents at every corner then read
   within 1.1% of the design values into the real core and DAC. The
   folding branches returned to their designed 1.19 uA and the channel
   to 24.8 uW at tt.

1.24 Ground rejection 41.5 dB against 70 dB
   Cause: Vpn is held only by capacitance above the high-pass corner, and
   it follows every node that stays on vss when vss moves against the
   body: 19.6 fF of vss wiring, 35 fF of gate track over pair A's trim_a
   drain strips, and pair A's source, which lags the input common mode
   because the drains stay on vss (design review G1).
   Fix: open. The vss guards brought vpn to vss to 3.1 fF and the figure
   to 43.4 dB at tt; the schematic core alone reads 51.1 dB.

2. Testbenches
--------------

2.1 Start-up transient stopped at the supply ramp
   Cause: the bench current flowed at its full 1 uA while the supply was
   still at 0 V, and the bias block's series stacks stalled the time step.
   Fix: the bench current ramps with the supply, as a tester's would.

2.2 Phase margin read across a phase wrap
   Cause: a lag past 180 degrees at crossover reads as a positive angle,
   and the continuous phase did not follow it, so an uncompensated loop
   read 330 degrees.
   Fix: the loop bench takes a positive phase at crossover back by a turn.

2.3 Transient ringing on the trim nodes
   Cause: trapezoidal integration left several hundred nA of spurious
   current on the trim nodes after logic edges.
   Fix: every simulation uses Gear integration.

2.4 Junction areas written with a unit suffix
   Cause: the kit sets ``scale=1u``, so ``ad=2.9u`` becomes zero area.
   Fix: areas and perimeters are plain numbers in um2 and um.

2.5 High-pass search pinned at the supply
   Cause: the bisection on vb raised vb when the response at the corner
   frequency was already more than 3 dB under the passband.
   Fix: vb rises only while that response is within 3 dB of the passband.

2.6 False operating point from gmin stepping
   Cause: with ``gminsteps=3`` the operating point search stopped in a
   false bias state, which a transient then relaxed out of within 5 ms,
   so figures read at the operating point did not match the settled
   circuit.
   Fix: every deck keeps ngspice's default stepping options, which find
   the settled bias point directly.

2.7 Failed block benches counted as passed
   Cause: the block bench runner matched errors with ``\b``, which in a
   Tcl regular expression is a backspace, so no error line ever matched.
   Fix: the pattern uses ``\y``, and a failed measure fails the run.

2.8 Core loop bench with the pseudo-resistors off
   Cause: its fixed vb of 0.38 V left the new gate drive's pseudo-resistors
   off, so Vpn had no operating point.
   Fix: the bench holds fs high, and the transmission gate sets Vpn.

2.9 Model bench six minutes long at ss_cold
   Cause: the bench took the transistors' offset at each of the 64 trim
   codes from an operating point of its own. At ss_cold with vb at the
   1 Hz setting most of them fell back to gmin stepping, about 2 s each,
   and under CI's load the bench ran 6 minutes, the last to finish.
   Fix: one transient steps the code every 100 us with fs high, so the
   switch pins Vpn. Its offsets lie within 0.1 mV at out (1.7 uV at the
   input) of the operating points, and the bench takes 1.5 minutes at
   ss_cold.

2.10 Noise bench stalled in the vb search
   Cause: with every leaf extracted, the trial 0.1 V under the 0.1 Hz
   setting at tt held Vpn through about 3e13 ohm. Its operating point
   failed and fell back to a transient that ran for more than ten minutes.
   Fix: the search steps vb down from 0.7 V in 25 mV steps, so no trial
   lies more than a factor of 8 in resistance below the corner. The noise
   bench then took 48 s at all three corners.

2.11 Trim span gain read as zero
   Cause: the span bench first took the 35.5 dB gain from a small DC step
   on elec with fs high, but the switch then ties Vpn to elec, so the step
   reaches both inputs and out does not move.
   Fix: the gain is the 40 Hz passband gain with vb set for a 1 Hz
   corner, as the production trim takes it.

2.12 Ladder ratios blind to the wiring
   Cause: the default extraction holds capacitance only, so the first
   ratio run read 3e-8 dB whatever the drawn wiring did.
   Fix: the ladder's own configuration extracts resistance. The first
   layout then read 0.0126 dB at tt, mostly from two-cut via stubs on the
   vref and s3 links, and stacked via arrays there brought it to 0.0093 dB.

2.13 Leaf rows that could not fail
   Cause: bias_currents and ladder_ratios compared each extraction with a
   renamed copy of its own schematic, so a slip made in both views read
   as clean (a doubled sink 0.83%, a tap moved 0.013 dB), and decode_pins
   drove words in which trim bit k equalled bits k+2 and k+4.
   Fix: both rows hold design values, and decode_pins drives seven words
   in which every input has a pattern of its own. Each leaf now carries a
   planted slip that its own row catches.

2.14 A tap moved in the ladder's layout alone failed LVS
   Cause: netgen merges each section's series units and compares their
   length, so tap0 drawn one unit low read L = 51 against 68 um.
   Fix: the planted slip moves tap0 in the layout and in the committed
   netlist together, where LVS matches and only ladder_ratios sees it
   (1.16 dB).

2.15 Centroid figures refused by signoff
   Cause: a command bench must read ``$SIGNOFF_NETLIST``, and the first
   centroid script read only the GDS.
   Fix: the script counts every model's devices in the GDS it reads
   against that netlist and stops if they differ, so its figures are
   those of the layout signed off.

2.16 Trim DAC reference units found floating by the centroid count
   Cause: when the units became single fingers, each gate rail started at
   its first gate, east of that unit's drain strip, and nine reference
   drains were left unconnected. The centroid script found 31 reference
   units instead of 40.
   Fix: each rail starts over its first unit's drain strip; the count is
   40 and DRC and LVS pass.

2.17 Lowest-corner operating point lost at ss_cold
   Cause: with vb at 0 the replica sink is off and vg rises to within a
   few mV of ls, far from the fixture's typical levels. Once the trim DAC
   was redrawn, the hpcorner bench's operating point at ss_cold failed
   outright, gmin and source stepping included, and the run spent nine
   minutes before it gave no figure.
   Fix: the bench guesses vg at vref + 0.5 V. ``signoff sim`` then read
   0.00038 Hz at ss_cold in 30 s, and tt and ff_hot converge directly.

2.18 A comment edit broke a fault patch's context
   Cause: the trim DAC generator's comment was reworded after the 61-unit
   fault patch was written against it, so the patch no longer applied and
   the fault run of the CI failed before any row ran.
   Fix: the patch carries the new comment as its context, and every patch
   in ``tests/faults`` was then checked with ``patch --dry-run`` on the
   tree.

3. Model and control logic
--------------------------

3.1 Model output NaN from reset onward
   Cause: the control logic's registers are unknown until reset acts,
   and the model took an unknown gain or trim word into its real-number
   state, which then stayed NaN. The control testbench met it when reset
   was asserted at time 0.
   Fix: the model steps only while fs, gain and trim are all known, and
   holds its state otherwise.

3.2 Model never stepping in Icarus
   Cause: the first form of that guard tested the concatenation
   {fs, gain, trim} with ``$isunknown``, which Icarus 13 reports as unknown
   even when every bit is 0 or 1. The control testbench read out at 0 V.
   Fix: each pin is tested on its own. The model bench and the control
   testbench then gave the same figures as before the guard.

3.3 Model bench loops lost after each analysis
   Cause: ngspice keeps vectors in the plot of the analysis that made
   them, so a loop counter held in a vector vanished at the next ``op``
   and the 64-code sweep stopped after one code.
   Fix: the model decks count in control variables (``set``), as the
   channel benches do.

3.4 Model's upper corner 21% low at 35.5 dB
   Cause: the model's single upper pole sat at the loop crossover, 19.9 kHz
   at tt, where the transistors' closed-loop corner is 25.2 kHz. With a
   79 deg phase margin the loop's second pole lifts the closed-loop -3 dB
   point about 1.25 times above the crossover. At 53.6 dB, with 88.8 deg,
   the gap was 2.3%.
   Fix: the model's pole is the -3 dB point of a two-pole loop with the
   measured crossover and phase margin of each word. At tt the model's
   corners then read 24.8, 11.1, 5.22 and 2.55 kHz against the
   transistors' 25.2, 11.1, 5.22 and 2.55 kHz.

3.5 Committed tt model parameters 57.8 uV from the transistors
   Cause: ``tests/cases/model_tt.params`` was written before the bias
   block and the trim DAC were redrawn, and its bit-0 DAC step of
   2.480 nA stood 1.5% under the extraction's 2.517 nA. The model bench
   made fresh parameters at every run and never read the committed set,
   so the model departed from the transistors by +57.8 uV at code 0 and
   -54.6 uV at code 63 unseen.
   Fix: the model bench runs the committed set at tt under the project
   row model_params_tt, and ``make model-params`` wrote the set again:
   2.38 uV at tt.

4. Layout
---------

4.1 Rings on vss wiped the wells inside them
   Cause: the kit's ring procedure paints its well or substrate type over
   the whole area inside. A p+ ring drawn around an n-well replaced the
   well, so DRC found untapped wells and latch-up distances, LVS saw vdd
   shorted to vss in the bias block and elec to the substrate in the core,
   and in the trim DAC every n+ tap inside a ring became a p+ tap. Around
   the deep n-well the same paint broke its n-well ring (dnwell.5).
   Fix: rings on vss are four tap lines with no fill (``tap_ring`` in
   ``layout/draw.tcl``). Only a row's own ring still paints its well.

4.2 Shorted dummies kept by LVS
   Cause: end dummies with source and drain on one net but the gate on vdd
   were counted as devices, one more of each kind than the schematic.
   Fix: a dummy's gate joins its strips on metal 1, so gate, source and
   drain share a net and LVS drops it.

4.3 Mirror row 250 um wide
   Cause: the mirror drawn as ten fingers of l = 20 um in one diffusion
   widened the core from 298 um to 418 um.
   Fix: two rows, dummy a2 a1 b1 b2 dummy over dummy b2 b1 a1 a2 dummy,
   joined by metal 3 jumpers, and the tails likewise in two rows of ten
   fingers. The core is 325 um wide.

4.4 Fast-settle wires coupling to vg and vpn
   Cause: with fsb run out past the pseudo-resistors' gate stubs, the
   extraction held 4.2 fF from fsb to vg. With the pfet of the switch moved
   to the row's far end instead, the elec row's vpn track ran above the fs
   track for 45 um, 0.42 fF from fs to vpn.
   Fix: the pfet sits at the right end of the elec row and fs drops below
   its own ring before it turns to the edge. The extraction then holds
   0.08 fF from fs to vpn and less than 0.05 fF from fsb to vpn or vg.

4.5 Metal 2 slivers at stacked ladder stubs
   Cause: where a track ran right over the resistor heads, a stub drew its
   metal 2 from the head's centre to the track's, 2.5 nm apart.
   Fix: the stub's metal 2 spans both of its via arrays.

4.6 Trim DAC tap rails drawn 105 um off
   Cause: ``sky130::draw_contact`` centres its contact on the lower left
   corner of the box, not on its centre.
   Fix: the box is set on the rail's midpoint before the call.

4.7 Trim DAC gate bars 5 nm low
   Cause: a placement offset of 0.1775 um rounded down on the 5 nm grid and
   left metal 1 notches of 50 nm.
   Fix: the generator's own offset of 0.18 um.

4.8 Contacts too close at ring corners
   Cause: contacts on every side of a tap ring met at its corners and at
   the tees with tap rails, 166 mcon.2 errors in the trim DAC.
   Fix: contacts and metal 1 stop 0.6 um short of each tap line's ends.

4.9 trim_a and trim_b unequal in the trim DAC
   Cause: trim_a ran beside bit 5's node track, 42 fF against 39 fF.
   Fix: vdd shield tracks outside the pair and equal stub heights.

4.10 Antenna ratios of 1308 and 728 on switch gates
   Cause: the fsb gate of the transmission gate hung on one 114 um metal 2
   track to its pin, and two DAC steering gates on about 212 um of metal
   2 each. signoff runs no antenna rules.
   Fix: a short metal 2 stub with a metal 3 hop beside each gate, so the
   long run reaches the gate only through metal 3. ``make antenna`` reads
   zero violations on every leaf.

4.11 Vpn to vss held at 19.6 fF under plain shields
   Cause: Magic gives the fringe of any edge with no neighbour on its own
   layer within about 8 um to the substrate, even over an unbroken
   shield: a 40 um metal 4 wire over a full metal 3 plate read 1.22 fF to
   the substrate, and 0.03 fF with lines beside it on its own layer.
   Fix: a vref metal 2 plate under the channel, vref and tail_a lines
   beside every vpn reach and strap, and the vss spine out of the
   channel: 3.1 fF. About 2.1 fF of the old figure, at pair A's gates and
   the MIM straps, is screened in silicon by the wells and the bottom
   plate.

4.12 Core rings joined to vss only through the substrate
   Cause: the vss bus stopped 0.6 um short of the ring's metal 1, and the
   extraction merges every p+ tap onto the substrate node, so LVS passed.
   Fix: a via onto the follower's vss track and the bus run into the
   ring's metal 1 (design review G2).

4.13 Trim DAC bit 0 half a column off the centre
   Cause: eight columns leave no place on the array's centre, so bit 0's
   one unit sat 10.1 um from the reference's centroid.
   Fix: fifteen rows of seven single-finger units, bit 0 on the centre;
   every bit's centroid then coincides with the reference's.
