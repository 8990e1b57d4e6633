=================================
geopixelfront design failures met
=================================

Each entry gives a failure seen in simulation while the first cut was built,
its cause and its fix. All runs were made on the schematic, at the corner
named.

1. Bias-line noise in the charge amplifier
==========================================

The first ENC run of the amplifier and gain stage gave about 190 e at tt. The
noise of the 1 uA bias branches reached the input through the fold sink, whose
gate voltage was taken straight from its diode, and through the cascode gate,
which couples into the input through the fold node and the input device's
gate-drain capacitance. The pbias, nbias and cascode-gate lines now pass
through long MOS resistors into MOS capacitors, which brought the amplifier to
about 137 e before the other changes.

2. Induced gate noise of the feedback mirror
============================================

With the slow Krummenacher mirror drawn at 1 um by 20 um for matching, its
output device alone gave 117 e at tt. The PSP model's induced gate noise of
such a long channel injects through the gate capacitance straight into the
input. The mirror devices are now 0.15 um by 12 um, which trades matching for
noise. The same effect sets a floor on the pair devices.

3. Fold node in triode at ss_cold
=================================

At ss_cold the fold node sat at 0.1 V with a 31 kOhm cascode-bias resistor, so
the fold sink left saturation and the cascode noise doubled (154 e). The
resistor is now 150 kOhm, which holds the fold node near 0.26 V.

4. pbias filter switched off at ss_cold
=======================================

A PMOS used as the pbias filter resistor, with its gate on vssa, had only its
own threshold of gate drive at ss_cold and shifted the load bias. An NMOS
with its gate on vdda failed in the same way at ff_hot, where the node sits
near 0.97 V. The filter is now a complementary pair.

5. Feedback noise at ff_hot
===========================

With 15 nA of feedback current the channel gave 125 e at ff_hot, above the
120 e limit. Every shot-noise source of the Krummenacher feedback scales with
its current, and the mirror's output device carries half of it with no
degeneration possible at megahertz frequencies. The feedback current was
lowered to 8 nA and the gain stage's degeneration capacitor raised to keep
its zero on the slower return, which gave 113 e. See section 8 for the cost.

6. Start-up stuck at the rail
=============================

After a 1 us supply ramp the amplifier output sat at vdda for about 40 us at
ss_cold. The input node and the mirror capacitor were charged only by the
feedback current, and a 0.6 pF filter on the ifeedback node delayed the tail
current by some 20 us. The ifeedback filter was removed, the mirror capacitor
reduced to 150 fF, and a start-up clamp added from vdda to the input, gated
by the amplifier output. Settling is now 25 us at ss_cold.

7. Start-up aid that latched the loop
=====================================

A first start-up aid drained the mirror node into the input while the
amplifier output was high. It gave a valid operating point with the output at
vdda, which the operating-point solver found in the noise bench. Its drain
was moved to vdda.

8. Large hit not cleared in the next crossing (open)
====================================================

A 16,000 e hit followed by 1500 e one crossing later gives one comparator
pulse at tt, not two. At 8 nA the linear return of the amplifier is 0.13 mV/ns,
so 300 ns after the hit about 60 mV of the return is still passed at the gain
stage's DC gain of 0.88, and the differentiated slope no longer pulls the
comparator input below zero. This is not a row of the specification, but it
contradicts its statement that a large hit clears before the next crossing.
It is listed in signoff/pending and needs a shaping or feedback change that
keeps the ENC within its limit.

9. Fold-sink mirror ratio
=========================

The fold sink drawn as four 6.5 um fingers against a 1 um diode carried 31 uA
instead of 26 uA, because narrow and wide devices differ in threshold. This
raised the idle power to 50.3 uW. The sink is now built from fingers of the
diode's own width.
