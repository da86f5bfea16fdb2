Biavel design review
====================

1. Scope
--------

The channel plan was reviewed twice before transistor work, each time by
reading the specification and the plan and working concrete cases through
them by hand. Neither review simulated anything. The findings were then run
on the first-cut transistors, and each entry below gives the failing case,
its severity, the fix taken or the reason there is none, and the row or run
that covers it. Rows are those of ``signoff/biavel.toml`` and
``signoff/biavel_core.toml``.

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
