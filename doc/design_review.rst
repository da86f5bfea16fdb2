Biavel design review
====================

1. Scope
--------

The channel plan was reviewed twice before transistor work, each time by
reading the specification and the plan and working concrete cases through
them by hand. Neither review simulated anything. The findings were then run
on the first-cut transistors, and each entry below gives the failing case,
its severity, the fix taken or the reason there is none, and the row or run
that covers it. Rows are those of the configurations in ``signoff/``.

2. First review
---------------

The first review covered ordinary operation, limits and mode changes, and
the budgets. Its eight findings are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 26 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A plain two-stage DDA at L = 2 um reaches 68 to 78 dB of open-loop
       gain, so the 53.6 dB word reads 0.5 to 1.5 dB low at 40 Hz.
     - blocks the gain and function rows
     - Folded cascode into a PMOS cascode mirror.
     - gain_35p5 to gain_53p6 at every corner; the loop bench prints
       ``a0_db`` and ``gbw_hz``.
   * - R2
     - With 400 um2 input devices and the lvt mismatch coefficient of
       10.89 mV um, the worst of 30 seeds lies near 2.6 mV and its trimmed
       correction drifts 370 uV at 70 C.
     - blocks offset_0c_70c
     - Input devices of 1600 um2, large folding sinks.
     - offset_pretrim_sigma, offset_27c and offset_0c_70c over 30 seeds.
   * - R3
     - Six sign decisions leave a seed at +190 uV on +94.8 uV while the
       next code gives -0.4 uV.
     - risks offset_27c
     - The trim keeps the better of the two codes around the crossing and
       divides by the word's measured gain.
     - The trim unit tests (a curve whose best code lies past the
       crossing); offset_27c.
   * - R4
     - A minimum n+ drain on Vpn leaks about 71 fA at 70 C, which through
       1.45e10 ohm is up to 0.9 mV of offset that the 27 C trim cannot see.
     - blocks offset_0c_70c
     - Every junction on Vpn at zero bias; gmin of 1e-15 S in the
       simulator options.
     - offset_0c_70c and the DC-step rows; every bench prints
       ``vpp_vpn_uv`` at its operating point.
   * - R5
     - A plain source follower tracks elec with a gain near 0.74, so a
       +300 mV offset moves the 1 Hz corner to about 10 Hz at ss_cold.
     - blocks the 1 Hz rows at some corner
     - Diode-connected lvt replica on elec, fed by a sink on vb. See also
       R9, which shows the replica cannot reach every corner.
     - function_corners, the gain rows at every corner, the DC-step rows.
   * - R6
     - At ss_cold, 1.71 V and elec 0.95 V a cascoded tail goes into triode;
       at ff_hot and elec 0.35 V a strong-inversion folding mirror pushes
       pair A into triode.
     - costs margin
     - A single long tail with Vdsat of 0.08 V; folding nodes near 0.33 V.
     - function_corners with both offsets; the crossing runs.
   * - R7
     - A sampled row without a corners list ran the DC step at tt only.
     - left a binding row unjudged
     - The locked DC-step rows name all three corners.
     - dc_step_up and dc_step_down.
   * - R8
     - The noise budget was closed at tt but is judged at the worst corner,
       where it reached 7.7 uVrms.
     - costs margin
     - Budget closed at ff_hot, folding sinks of large area and low gm.
     - The noise row at every corner.

3. Second review
----------------

The second review read the plan and the specification again. Every case
below held for the plan, and each was run on the first-cut transistors.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 26 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - Pair A's well follows (Vpp + Vpn)/2, so the input gate capacitance
       divides Vpp - Vpn by C/(C + Cg/2). In the CI run of 2c229e0 the
       first-cut core measures -1.34 dB at tt and -1.17 dB at ss_cold, at
       every word, and the same factor raises the input-referred
       pseudo-resistor noise.
     - blocks the gain rows and costs noise margin
     - The ladder taps were scaled by 0.8571, the tt value of the factor,
       which left at most +0.18 dB of gain error at ss_cold in the same
       run; R13 moved them to the middle of the three corners. The noise
       bench divides the pseudo-resistor share by the measured factor.
     - gain_35p5 to gain_53p6; noise, whose bench prints ``divider``.
   * - S2
     - Gain and noise were judged only in the channel configuration, on the
       schematic core. Capacitance that the drawn core adds at Vpn lowers
       the gain and raises the noise, and phase margin cannot see it.
     - would ship a core outside its gain limit
     - The drawn core's configuration holds the four gain rows and the
       noise row too, with the specification's limits.
     - core_gain_35p5 to core_gain_53p6 and core_noise in
       ``signoff/biavel_core.toml``, on the schematic until the core is
       drawn.
   * - S3
     - A +300 mV step followed by a -300 mV step in one transient never
       takes elec to 0.35 V, and the second step starts from the first
       step's decaying error.
     - left half the offset range untested
     - The step bench runs two transients per seed, each from a settled
       zero offset (0.65 V to 0.95 V, and 0.65 V to 0.35 V), and compares
       each output with its own prior level.
     - dc_step_up and dc_step_down.

4. Findings of the first transistor runs
----------------------------------------

The first-cut core showed one further fault in the plan.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 26 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R9
     - R5 assumed the pseudo-resistor gates could sit 0.16 V above elec at
       ff_hot. A diode-connected replica only gives Vsg of zero or more,
       and at ff_hot the two lvt pseudo-resistors measure only 3.8e9 ohm at
       Vsg = 0, so the lowest corner is 3.6 Hz there. Between ss_cold at
       1 Hz and ff_hot at 0.1 Hz the resistance must span about 5.6
       decades, where the headroom at elec 0.35 V allows about 0.27 V of
       Vsg.
     - blocks noise, gain and DC-step rows at ff_hot
     - The replica hangs from ls, the source of an lvt follower on elec,
       so the pseudo-resistor Vsg is the replica's Vsg less the
       follower's and takes either sign. Section 5 has the review of this
       change.
     - The noise, gain and DC-step rows at ff_hot; the hpcorner bench
       prints the lowest corner at every corner.

5. Review of the gate drive and of the first cut
------------------------------------------------

The gate-drive change for R9 was reviewed by hand against an EKV fit to
measured device tables, and the first cut's CI run was read with its DC-step
waveforms. The findings and what the schematic now does about them are
listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 26 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R10
     - The replica's current leaves ls, so the follower carries the feed
       less the replica current. A w = 4, l = 4 replica needs 0.34 V at
       10 nA, which leaves the follower about 50 pA, and a +300 mV step
       cuts it off.
     - blocks the function rows at +300 mV
     - The replica is a stack of sixteen w = 0.42, l = 20 lvt devices fed
       from a four-device 15 nA feed. In simulation a stack of four
       needed about 7 nA at ss_cold for 1 Hz, most of a 10 nA feed.
     - function_corners at both offsets; core_tb prints
       ``follower_share`` at elec 0.35, 0.65 and 0.95 V with fs low and
       high, at tt and at the crossings, and the gain bench prints the
       follower's Vsg on the drawn core.
   * - R11
     - A settle sink gated by vb drains ls through the replica while fs
       is high, the follower turns off and vg then needs 10 to 20 ms to
       climb back after release.
     - risks the DC-step rows
     - No current drains ls while fs is high: the plan's fixed settle
       current was built and then removed (R16).
     - dc_step_up and dc_step_down at every corner and seed.
   * - R12
     - At ss_cold, 1.71 V and elec 0.35 V the 1 Hz corner puts vg near
       0.06 V and the replica sink out of saturation.
     - costs margin
     - Pseudo-resistors of w = 1.26 need +0.27 V of Vsg at ss_cold, which
       puts vg at 0.08 V, where the sink keeps about 96% of its current in
       weak inversion. The budget's 0.1 V is still missed by about 20 mV
       and is listed in ``signoff/pending``.
     - function_corners and dc_step_down at ss_cold; core_tb's
       ``replica_sink_vds_mv_0p35`` at the crossings.
   * - R13
     - The taps were scaled for the tt divider, so the corner spread of
       the divider and the loop error summed to 0.63 dB at ff_hot.
     - the budget did not close
     - The taps are scaled for the middle of the gain errors measured at
       the three corners, pair B's larger gm included.
     - gain_35p5 to gain_53p6 and core_gain_35p5 to core_gain_53p6.
   * - R14
     - Junctions at zero bias on Vpn conduct about 4e-12 S at 70 C, as
       much as the pseudo-resistors at 0.1 Hz, and make 4kTG of noise that
       .noise does not show, while the old correction took R from the
       pseudo-resistors alone.
     - a wrong noise figure at ff_hot
     - The noise bench measures the whole resistance at Vpn with a test
       current at a hundredth of the corner and uses it in the
       correction. At ff_hot it read 1.4e11 ohm on the drawn core in the
       CI run of f5fd259, where the pseudo-resistors alone gave 4.3e11
       ohm on the schematic.
     - noise and core_noise; the bench prints ``vpn_ohm``.
   * - R15
     - The passband gain moved about 0.5 dB per volt of electrode offset.
       Simulation put the cause in pair A's tail, whose current fell
       5.4% per volt as its drain followed elec, so gm A moved against
       gm B.
     - left 0.07 dB of margin at ff_hot
     - Each tail is a self-cascode: the long pfet_01v8 under an lvt
       w = 52, l = 2 device on the same gate. Its current moved 0.2% from
       elec 0.35 V to 0.95 V at tt in a tail bench, and the function bench
       at tt spans 0.08 dB over both offsets in the CI run of f5fd259,
       where it spanned 0.31 dB in the run of 2c229e0.
     - function_corners at both offsets and every corner.

6. Change to the plan: no settle current on vg
----------------------------------------------

The plan's fix for R11 added a fixed settle current that pulls vg down while
fs is high, with the same current added to the feed. Built and run, it
failed the case below, so the schematic departs from the plan there.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 26 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R16
     - ff_hot, 1 Hz, 35.5 dB, +300 mV and -300 mV steps. A 1 nA settle
       sink pulled vg 0.34 V down while fs was high, which took the
       pseudo-resistors from Vsg = -0.09 V into inversion. At release
       their channel charge reached Vpn, 0.38 mV there, and out stood
       14.7 mV and 14.3 mV low 100 ms after the steps, where the run
       without the sink gave +0.55 mV and -0.58 mV.
     - costs most of the DC-step margin at ff_hot
     - No settle current. vg follows an electrode step within the step,
       through the pseudo-resistors' gates to their elec wells and the
       replica's gates to ls, as the waveforms of elec - vg at ff_hot
       show for both steps. The transmission gate alone resets Vpn.
     - dc_step_up and dc_step_down at every corner and seed.


7. Review of the control logic and the model
--------------------------------------------

The control logic and the real-number model were read against the plan's
sequences (reset, fuse load, gain and trim writes, settle requests during
a hold) before their benches were run. The cases that needed a rule or a
change are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 26 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - The trim register takes the fuse word on the first rising edge
       after reset. A fuse word still being sensed at that edge is kept
       until the next reset.
     - wrong trim code, offset up to 2.6 mV
     - The fuse word must be stable from before rst_n rises to the first
       rising edge after it (datasheet section 7). A write on that edge
       wins, so a production trim can override the fuses.
     - logic_bench: fuse load, changed fuse word after the first edge,
       write on the first edge.
   * - L2
     - rst_n acts at once, but a release close to a rising edge of clk can
       leave the counter and the fuse flag in different states.
     - a hold one cycle short
     - rst_n must be released synchronously to clk, as the SoC's reset
       controller does. The flow times rst_n as an input, with recovery
       and removal at both corners.
     - logic_setup_slack, logic_hold_slack.
   * - L3
     - Before reset acts the registers are unknown, and the model took an
       unknown word into its real-number state, which then stayed NaN.
     - the channel model stops
     - The model holds its state while fs, gain or trim is unknown
       (design failure 3.1).
     - logic_bench with reset from time 0, logic_reset.
   * - L4
     - A settle request held over several edges, or made during a hold,
       must restart the count and not add to it.
     - hold too short or too long
     - The counter reloads 328 on every edge that samples the request.
     - logic_bench: requests on two edges, held for 40 edges, during and
       near the end of a hold, and reset during a hold.

8. Review of the drawn core, the model, the control logic and the datasheet
---------------------------------------------------------------------------

The CI run of 419a557 was repeated on a clean clone, the gate drive was
drawn at ff_hot and ss_cold with elec stepped to both ends of its range,
and the layout with its extraction, the model, the control block, the flow
and the datasheet were read. A set of tests modelled on the ECG equipment
standards was run on the channel. The findings are listed in the table
below. Those marked open are listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 26 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R17
     - Nothing covers Vpn or the MIM array from above. A minimum metal 5
       line of the SoC across the array couples about 20 fF onto Vpn's
       11.5 pF, so an edge of 1.8 V moves Vpn by 3 mV at the input.
     - silicon
     - A metal 5 sheet on vref over the array, the vpn spine and its
       branches, the transmission gate, the pseudo-resistors and pair A.
       The macro's LEF is to obstruct every metal layer.
     - core_gain and core_noise on the extraction with the sheet; the LEF
       is open with the macro.
   * - R18
     - Magic counts metal 4 over each MIM top plate as wire capacitance to
       the bottom plate, 0.457 pF from vpn to vref that silicon lacks, and
       0.107 pF on the Miller capacitor.
     - every figure set by C at Vpn is optimistic
     - Each top-plate contact is a strip of 3% of the plate's width on the
       edge beside the array's middle gap, joined by one metal 4 bar in
       the gap.
     - core_gain and core_noise; the datasheet gives the extracted vpn
       to vref capacitance.
   * - R19
     - Right of the channel the only p+ tap was the elec ring inside the
       deep n-well, 75 to 170 um from the transmission gate, the
       pseudo-resistors and pair A.
     - silicon (latch-up, substrate noise)
     - A p+ ring on vss around every right-hand well, one around the deep
       n-well and the elec well, whose top side runs between the gate and
       pair A, one around the capacitors, and a tap pair under the vpn
       spine, all joined under the core.
     - DRC (latch-up rules) and LVS of the core; the layout picture. The
       extraction merges every p+ tap onto the substrate, so DRC and LVS
       cannot see a ring joined to vss only through the substrate, as the
       right column's rings were until G2.
   * - R20
     - The mirror was drawn a1 b1 b2 with a2 alone, and the tails
       ABBAABBAAB with their top devices apart, while the gain rows run
       without mismatch.
     - systematic offset and gain spread
     - Mirror halves of two fingers each in two rows, dummy a2 a1 b1 b2
       dummy over dummy b2 b1 a1 a2 dummy. The plan's single diffusion
       a1 b1 b2 a2 cannot be drawn, because b2 and a2 share no node for
       their common strip. Tails in two rows of ten fingers, ABBAABBAAB
       over BAABBAABBA, with their top devices split cross-wise at the row
       ends and a dummy at each end.
     - core_centroids, from the drawing (R43). The gain_mismatch rows
       over 10 seeds at tt sample each device's own threshold draw, which
       has no position, so they cannot see the placement.
   * - R21
     - The model's one row judges only the DAC steps: exchanged gain words
       or a wrong vb law in the model leave model_trim and the control
       testbench unchanged.
     - a broken model passes
     - Rows on the model's gain, upper corner and high-pass corner beside
       model_trim.
     - open, with the macro's model rows.
   * - R22
     - R(vb) in the model is one exponential fitted at the 1 Hz vb, so the
       0.1 Hz vb gives 0.051 to 0.120 Hz in the model.
     - an SoC bench gets the wrong corner
     - Measure R at both vb settings and interpolate log R.
     - open, with the macro's model rows.
   * - R23
     - The model settles Vpn in 52 ns with no release step, so the control
       testbench cannot tell a 10 ms hold from one of 2 cycles.
     - a short hold passes
     - The model takes the release step and the settling time from the
       step bench and flags a shorter hold.
     - open, with the macro's model rows.
   * - R24
     - rst_n released near a clock edge can leave the fuse word unloaded
       until the next reset.
     - an untrimmed channel
     - A two-flop reset synchroniser and a fuse load that repeats until
       its flag is set.
     - open, with the macro.
   * - R25
     - The datasheet gives no input current or capacitance, no supply or
       vref rejection, no linear range and no settling of a switched
       sampling load.
     - the macro cannot be designed in
     - The integration benches of the macro.
     - open, with the macro.
   * - R26
     - Mains current returns through the reference electrode into vref, 36.9
       mV peak on the body, which the channel amplifies as signal.
     - the output clips in the standards' common-mode test
     - A reference driver on a third electrode.
     - open, with the reference driver.

9. Review of the hard-macro plan
--------------------------------

The plan for drawing the periphery and assembling the macro was read with
the netlists, the core's layout script and its extraction. The findings are
listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 26 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R27
     - The DAC step was 81.1 uV at the input at tt and about 74 uV at
       ss_cold, a span of -2.65 to +2.46 mV against the specification's
       +-3 mV.
     - a requirement unmet
     - A shorter reference diode inside the DAC's common-centroid array,
       for a step of at least 100 uV at ss_cold.
     - trimdac_span_high and trimdac_span_low at every corner;
       offset_27c, offset_0c_70c and model_trim.
   * - R28
     - An 80 dB supply rejection cannot be reached with pair A's tail: its
       output conductance moves pair A's source, which Vpn follows through
       the gate capacitance, about 72 dB.
     - a new row would fail
     - A row of at least 70 dB over the electrode range.
     - open, with the macro's integration benches.
   * - R29
     - Once the decode is drawn, a patch to its schematic reaches no bench,
       as the Miller fault already showed on the core.
     - no circuit fault would reach a bench
     - Each slip in a drawn leaf is planted in its layout script and its
       schematic together.
     - phase_margin, gain_41p5 and model_trim catch their faults on the
       extracted leaves.
   * - R30
     - The fs pin sat on a metal 3 spine 1.45 to 2.2 um from two Vpn
       reaches; the extraction held 0.80 fF fs to vpn and 0.49 fF fsb to
       vpn, and each fF of unbalanced coupling steps Vpn 156 uV at release.
     - silicon (DC-step error)
     - fs and fsb run from their gates straight to pins at the core's
       right edge, 78 um or more from any Vpn conductor. The MIM array's
       keep-out and guard come with the macro.
     - dc_step_up and dc_step_down; the datasheet gives the extracted fs
       and fsb to vpn capacitance.
   * - R31
     - At 53.6 dB the closed-loop time constant is 62 to 66 us, so a
       switched sampling capacitor holding the previous sample leaves about
       3 LSB of 12 bits after 250 us.
     - the row would mislead an integrator
     - The sampling-load bench reports the acquisition time and the slew
       rate with no limit.
     - open, with the macro's integration benches.

10. Review of the modes plan
----------------------------

The plan for the two channel modes and the reference driver was read with
the netlists and the control block. The findings are listed in the table
below, and every one of them is open until its part is built.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 26 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R32
     - Overload trip points near the rails sit at -9.2 mV and +17.6 mV at
       the input, so after a -12 mV artefact the +12 mV step at its end
       trips nothing and the restore leaves 0.57 s of recovery.
     - restore worse than none
     - A window symmetric about vref, at vref - 0.55 V and vref + 0.55 V.
     - open: the restore rows.
   * - R33
     - The driver's protection resistor of at least 189 kOhm carries the
       mains current too, so 40 dB of loop gain leaves 3.98 mVpp.
     - the mains row fails
     - At least 52 dB at 50 Hz with the resistor at its high corner.
     - open: the driver loop-gain and mains rows.
   * - R34
     - A plain integrator keeps 13 deg of margin with 1 MOhm and 500 pF on
       the body, less with eight elec pins.
     - the stability row fails
     - An integrator with a zero below the lowest body pole and a
       designed roll-off.
     - open: the driver stability row.
   * - R35
     - The driver's input noise reaches every channel one for one, and a
       driver as quiet as the DDA takes the total to 8.08 uVrms.
     - the system misses the noise limit
     - A driver share of at most 3 uVrms at ff_hot.
     - open: the driver noise row.

11. Reading of the drawn periphery
----------------------------------

Each drawn leaf's picture was read as a layout reviewer would, against the
matching that the plan asks of it. The departures found are listed in
the table below. None of them moved a row of the CI run of e1f1614, and
P4 has since been repaired.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 26 22

   * - Case
     - Finding
     - Severity
     - Fix or reason for none
     - Covered by
   * - P1
     - In the bias block the ip2 and pgate sinks and the DAC's reference
       stack are not interdigitated with the reference in one diffusion.
     - systematic bias error, small
     - None: each two-finger sink ends on a drain strip of its own, so in
       the reference's diffusion ip2 and pgate could sit only at its two
       ends, and the reference and ip1 would lose their common centre.
       The reference's halves flank ip1, ip2 and pgate share a second
       diffusion with a dummy at each end, and the twenty-unit idac stack
       lies in two rows of ten. Every sink is built from the reference's
       own 16/16 unit (R41).
     - bias_currents against the design values; the gain and offset rows
       over their seeds.
   * - P2
     - The ladder's tap switches sit at the ends of the tap tracks, 60 to
       140 um from the tap heads, not beside them.
     - capacitance on the taps, 43 to 88 fF
     - None: no current flows in those wires, so they add no ratio error.
     - ladder_ratios; the upper corner row.
   * - P3
     - The ladder's short sections lie in one row, so a second-order
       gradient across the rows is not cancelled.
     - ratio error under a curved gradient
     - None yet; the sections are mirrored about the array's centre in
       both directions, which cancels linear gradients.
     - ladder_ratios without mismatch; gain_mismatch_35p5 to
       gain_mismatch_53p6 over 10 seeds.
   * - P4
     - In the trim DAC, bit 0 and the balance unit each sat half a column
       off the array's centre, 10.1 um for bit 0.
     - a step error of bit 0, small
     - Repaired: the units stand in fifteen rows of seven, each a finger
       of its own, with bit 0 on the centre and every other group
       mirrored about both centre lines.
     - trimdac_centroids (R43).

12. Review of the drawn periphery, its benches and faults
--------------------------------------------------------

Two reviews read the drawn periphery and the repaired core. One read the
five layout scripts and pictures, ran Magic's antenna check on every leaf
and extracted altered copies of the core; the other read the leaf
netlists, benches, fault patches and configurations and planted slips in
copies of the leaves. Their findings and the repairs made are listed in
the table below.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 26 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R36
     - The fsb gate of the transmission gate hung on one metal 2 track to
       its pin, antenna ratio 1308 against the kit's 400, and two steering
       gates of the trim DAC on about 212 um of metal 2, 728 and 726.
       signoff runs no antenna rules.
     - silicon (a damaged gate beside Vpn)
     - fsb climbs to metal 3 beside its gate, and every switch-gate track
       of the DAC hops onto metal 3 past its last finger. Magic's antenna
       check runs on every leaf.
     - ``make antenna`` in ``make test`` and CI, zero violations a leaf;
       the ``antenna-rules`` row of ``signoff/pending``.
   * - R37
     - Magic extracts no coupling onto a MIM top plate, so a probe over
       the array reads zero whatever lies above.
     - a verification gap
     - Probe wires are drawn where the extraction sees them, along pair
       A's two vpn gate tracks and the transmission gate's row on metal 4
       and metal 5. Cover over the plates is judged from the geometry.
     - ``make probes``; the macro's LEF (open).
   * - R38
     - The datasheet gave 12 fF as the false top-plate count, the area
       term alone.
     - a wrong published figure
     - The datasheet gives the sheet's real part and the straps' false
       part, area and edge terms, as ``make probes`` measures them.
     - ``make probes``; the datasheet's extraction figures.
   * - R39
     - 19.6 fF from vpn to vss, mostly the tap pair beside the vpn spine,
       about 56 dB of ground rejection.
     - silicon
     - A vref metal 2 plate under the channel, vref and tail_a guard lines
       beside every vpn reach and strap, and the vss spine taken out of
       the channel: 3.1 fF. The ground-rejection row then showed that
       other paths dominate (G1).
     - ``make probes`` (``vpn_vss_ff``); ground_rejection, open (G1).
   * - R40
     - decode_pins drove four words in which trim bit k equals bits k+2
       and k+4, so trim bit 3 taken from trim5 read 0 wrong outputs.
     - a row blind to its slip
     - Seven words in which every input column differs from every other
       and from its complement. The six words of the fix come in
       complementary pairs, which leave trim5 against trim2 and trim4
       against trim3 complementary, so a seventh word with every input
       low parts them.
     - decode_pins with ``decode_trim3_from_trim5`` planted: 8 wrong
       outputs, where the old words read 0.
   * - R41
     - bias_currents and ladder_ratios compared each extraction with a
       renamed copy of its own schematic, so a slip made in both views
       passed, and the bias outputs read 433 to 452 nA against their
       0.5 uA.
     - rows blind to their slips
     - bias_currents holds every output to its design value (ibias/2, and
       ibias/20 for the DAC) into the real core and DAC. The sinks were
       9.6% low at tt and 13.4% at ss_cold from their 4 um width, and are
       rebuilt from the reference's own unit. ladder_ratios holds each tap
       to the ratio its gain word needs.
     - bias_currents with ``bias_sink_doubled`` (about 99% high);
       ladder_ratios with ``ladder_tap0_one_unit_low`` (1.16 dB).
   * - R42
     - No drawn leaf carried a slip that its own rows must catch.
     - a verification gap
     - One slip a leaf: the DAC's reference back at 61 units, tap0 drawn
       one unit low, the ip2 sink doubled, trim bit 3 from trim5, and in
       the core a mirror row in the wrong order. LVS compares each ladder
       section's merged series length, so tap0 moved in the layout alone
       fails LVS; the slip is made in both views, where only the ratio
       row sees it.
     - the faults check of each leaf's configuration.
   * - R43
     - The gain-mismatch rows sample each device's own threshold draw,
       which has no position, so they cannot show how devices are placed.
     - a coverage claim that did not hold
     - ``scripts/centroids.tcl`` takes every gate or resistor body from
       the flattened GDS, groups the devices by their nets and prints each
       group's centroid offset. The rows' reason says what they sample.
     - core_centroids, trimdac_centroids and ladder_centroids, at most
       0.5 um; slips in copies read 8.58 um (pair A's rows unflipped) and
       40.6 um (the mirror row).

13. Findings of the repairs
---------------------------

The repairs above were run on the channel and read in the layout. Four
more faults were found, listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 26 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G1
     - The ground-rejection bench, vss moved against vref, elec and the
       body at the 35.5 dB word, read 41.5 dB at tt with 19.6 fF from vpn
       to vss, and 43.4 dB once the guards of R39 held it to 3.1 fF. Vpn,
       held only by capacitance above the high-pass corner, also follows
       two nodes that stay on vss: pair A's drains, through 35 fF of gate
       track over the trim_a strips and the devices' overlap, and pair A's
       source, which lags the input common mode by 6.7e-3 because the
       drains stay put and the pair's intrinsic gain is finite. The
       schematic core alone reads 51.1 dB.
     - a project row missed by 27 dB; 10 mV of vss ripple reads about
       68 uV at the input
     - None yet. A cascode on pair A's drains with its gate bootstrapped
       to pair A's source would hold the pair's drain-source voltage and
       its drain tracks at the common mode. It changes the DDA's headroom
       at both ends of the input range and needs its own review.
     - ground_rejection, open in ``signoff/pending``.
   * - G2
     - In the repaired core the right column's rings, the tap strip under
       the channel and the transmission gate's ring reached vss only
       through the substrate, because the vss bus stopped 0.6 um short of
       the ring's metal 1. DRC and LVS passed, since the extraction
       merges every p+ tap onto the substrate.
     - silicon (ties at the end of a resistive path)
     - A via onto the follower's vss track and the bus run into the
       ring's metal 1.
     - the layout picture; no check sees it.
   * - G3
     - The committed tt model parameters predated the redrawn bias block
       and DAC, 57.8 uV from the transistors.
     - a stale model view
     - Written again by ``make model-params``.
     - model_params_tt at tt.
   * - G4
     - The datasheet omitted that vb must follow temperature, that the
       settle hold must follow vdd, and which sign keeps a trim bit.
     - a failing user set-up
     - Sections 2, 4.1, 4.3, 6 and 7 state them.
     - none; words only.
