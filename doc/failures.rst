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

1.2 High-pass corner cannot be set at ff_hot (open)
   Cause: a diode-connected replica cannot take the pseudo-resistor gates
   above elec, and at ff, 70 C the two lvt pseudo-resistors measure only
   3.8e9 ohm at Vsg = 0, a corner of 3.6 Hz. Standard-threshold devices
   fix ff but need about 0.5 V of Vsg at ss, which elec at 0.35 V cannot
   give.
   Open: the gate drive needs a level shift above elec. The rows that need
   a 1 Hz or 0.1 Hz corner at ff_hot stand in ``signoff/pending``.

1.3 Pseudo-resistor noise under-reported by ``.noise``
   Cause: at Vds = 0 the kit's lvt model gives about an eighth of 4kT/R.
   A lone pseudo-resistor of 7e9 ohm gave 3.83 uV/rtHz where 10.8 was
   expected.
   Fix: the noise bench replaces the pseudo-resistor share of the
   integrated noise by 4kTR (fc/d)^2 (1/f1 - 1/f2), with R from the
   devices' gds at the operating point and d the measured Vpn divider, and
   prints the uncorrected figure beside it.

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
   Cause: pfet_01v8 has |Vth| near 1.06 V at ss, 0 C, which leaves the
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
