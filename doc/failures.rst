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

10. Comparator recovery at the gain stage's output level
========================================================

The comparator's ramp check ran at a 0.4 V input level, but the gain-stage
outputs rest at 0.347 V at ff_hot and 0.337 V at ss, -20 C with bcs passives.
At 0.33 V and ff_hot the check gave 25.31 ns against its 25 ns limit. Two
causes were found. The input-pair cascodes had their well on vdda, which held
their sources near 0.5 V and left the pair 12 mV below its saturation voltage
(0.120 V against 0.131 V). Current probes on o1 then showed that, in the 20 ns
after the crossing, the high clamp returned 40 to 60 nA into o1 through its
gate-source capacitance as its gate swung, about half of what the pair
delivered, and that the second-stage cascode stayed in triode over the whole
o2 swing and only added capacitance. The cascode wells now sit on the tail,
the high clamp is a minimum device with its gate on o2, the second-stage
cascode is gone, the second stage has two units at 1 uA (drawn only while out
is high), the tail carries 2.5 uA and the low-clamp reference 60 nA. The check
now drives the comparator through the channel's own gain stage and trim DAC at
each corner, and gives 17.7 ns at ff_hot instead of 20.7 ns, with the pair
40 mV above its saturation voltage at 0.33 V (schematic).

11. Comparator delay for a 500 e step (open)
============================================

The delay from the input crossing to the comparator output, for an input that
steps from its resting level to 9.5 mV above threshold through the gain
stage's own output pole, was 13.6, 16.0 and 11.5 ns at tt, ss_cold and ff_hot
against the 10 ns budget. After the change of section 10 it is 9.0, 11.0 and
6.8 ns, and 11.3 ns at ss, -20 C with bcs passives (schematic, ``make
comparator`` and ``make crossings``). The slow corners miss because the short
second-stage device switches about 100 mV above the balance level of the
long mirror at ss_cold and near it at ff_hot, so o1 must rise further there. A
second-stage device as long as the mirror would track it, but one of 0.4 um by
4 um puts about 12 fF on o1. A low-clamp reference of 90 nA gave 10.0 ns at
ss, -20 C with bcs passives, but raised the recovery at ff_hot to 20.2 ns and
the systematic offset there to -1.16 mV, so the reference stays at 60 nA.

12. Comparator random offset (open)
===================================

The random input offset over 32 fixed-seed mismatch samples (``make
comparator``) is 1.32, 1.25 and 1.48 mV rms at tt, ss_cold and ff_hot against
the 1 mV budget. Before the change of section 10 it was 1.14, 1.12 and 1.21
mV. The input pair of 3 um2 per device sets most of it. On an intermediate
version with 1.28 mV at tt, doubling the mirror area gave 1.25 mV and halving
it 1.68 mV, while a pair large enough for 1 mV (about 5 um2 per device) would
add about two thirds to the input capacitance that loads the gain stage's
output pole. The rise since the change comes from the 60 nA low-clamp
reference, which loads o1 near the threshold at ff_hot. A 30 nA reference gave
1.21 and 1.27 mV at tt and ff_hot, but 11.3 and 12.9 ns of delay at tt and
ss_cold. The trim range carries the spread (schematic).
