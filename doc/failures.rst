=================================
geopixelfront design failures met
=================================

Each entry gives a failure seen in simulation or in the checks of the drawn
core, its cause and its fix. Runs were made on the schematic at the corner
named, unless the entry names the extracted core.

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

8. Large hit not cleared in the next crossing (open at ss_cold)
===============================================================

A 16,000 e hit followed by 1500 e one crossing later gave one comparator pulse
at tt, not two. At 8 nA the linear return of the amplifier was 0.13 mV/ns, so
300 ns after the hit about 60 mV of the return was still passed at the gain
stage's DC gain of 0.88, and the differentiated slope no longer pulled the
comparator input below zero. The slow feedback mirror then overshot by about 17
%, which held the comparator input 274 to 571 e below its baseline for
crossings +2 to +6. The amplifier now has a return path for large signals that
is off at rest (sections 10 to 13), a feedback tail of about 6.5 nA and a 250
fF mirror capacitor. On the schematic with ten Cf units the clearing bench gave
two pulses for 20,000 e followed by 1500 e at tt, ss_cold and ff_hot. On the
extracted core it still gives one at ss_cold (section 21).

9. Fold-sink mirror ratio
=========================

The fold sink drawn as four 6.5 um fingers against a 1 um diode carried 31 uA
instead of 26 uA, because narrow and wide devices differ in threshold. This
raised the idle power to 50.3 uW. The sink is now built from fingers of the
diode's own width.

10. Return path with a mirrored reference side
==============================================

A first return path steered a 40 nA tail between a device on amp and one on
vref, and compared the amp side with four times the vref-side current,
mirrored through a diode. With 20,000 e and then 1500 e at tt it gave one
comparator pulse of 306 ns, and the CSA output was still 66 mV above baseline
at the next crossing. When the hit turned the vref side off, its diode node
released on a 1/t tail, so the mirrored threshold current lingered and the
excess node kf fell by only 0.3 V in 300 ns. The threshold current is now
taken from a fixed reference. This and the runs of sections 11 and 12 are
two-hit transients of the schematic channel held at code 16 without the
start-up trim.

11. Return path too slow at tens of nanoamperes
===============================================

Against a fixed threshold current, a 40 nA tail gave one pulse ending 251 ns
after 20,000 e at tt, with the CSA output 51 mV high at the next crossing, and
a 100 nA tail one pulse ending at 169 ns (29 mV). The node kf, some 20 fF,
slewed with the few tens of nanoamperes by which the amp side exceeds the
threshold current, and near the threshold the path turned off softly. The
output then fell faster than the gain stage's zero expects and held its
input 22 to 30 mV below baseline at the second hit. The tail was raised to
about 200 nA and the devices on kf were made smaller.

12. Fast return into the gain stage at ss_cold
==============================================

Tail and threshold units of 0.15 um by 1.6 um and by 6.4 um, copied from
ifeedback, carried 73 nA and 34 nA at tt instead of a ratio of four, so the
threshold current exceeded the tail and the path never conducted. With equal
unit fingers (a tail of about 200 nA and a threshold current of 0.81 of it)
20,000 e and 1500 e gave two pulses at tt and ff_hot but one at ss_cold. The
return of 1.2 to 1.5 mV/ns drew more current through the gain stage's
degeneration capacitor than its tails carry, so its input fell 100 mV below
baseline and was still 51 mV low at the second hit. A lower threshold made
the dip deeper (97 mV at tt), and a threshold current of 0.875 of the tail
made the path too slow (one pulse at tt). The fix is in section 13.

13. Return path as built
========================

The tail (XMkt2) and the threshold reference (XMkt3) are now copies from nbias,
whose strong-inversion reference holds their ratio at every corner. The pair is
two 1 um by 2 um devices, the threshold current is four fifths of the tail, and
the output device carries half of the diode current, so kf slews at twice the
current that reaches fb. The Krummenacher tail was cut from 8 nA to about 6.5
nA, because with the path added and 8 nA the ENC at ff, 70 C, 1.08 V with wcs
passives was 114.3 e. On the static channel the second edge after 20,000 e then
came 350, 362 and 345 ns after the first hit at tt, ss_cold and ff_hot, and the
clearing bench on the trimmed channel gives two pulses and two hit bits at all
three corners. The ENC is 105.4 e at ff_hot and 109.6 e at the crossing above.
The `make clearing` search puts the largest first hit that is still followed by
a counted 1500 e hit one crossing later at 30,000 e (tt), 21,500 e (ss_cold)
and 38,000 e (ff_hot), against 14,100, 17,000 and 11,500 e before. After 16,000
e a 1500 e hit is counted at gaps of 2 to 6 crossings at every corner, and the
comparator input sits at most 219 e (tt), 268 e (ss_cold) and 201 e (ff_hot)
below its baseline before the second hit, against 274 to 571 e before. The CSA
output after 16,000 e is 38 to 41, 18 to 21 and 6 to 8 mV above baseline at
crossings +1 to +3, and the slow mirror still pulls it 3.5 mV below baseline at
crossing +6.

14. Cascode-gate diode sizing
=============================

The rppd level shift of the cascode gate left the fold sink 37 mV from triode
at ss, -20 C, 1.08 V with bcs resistors. It was replaced by a diode of its
own 1 uA branch. Drawn at 1 um by 40 um the diode left the cascode XM3 52 mV
from triode at ff_hot, and at 1 um by 24 um the fold sink only 10 mV at
ss_cold, because the diode's overdrive grows with temperature while the
cascode's gate-source voltage falls. At 1 um by 37 um the fold sink keeps
70 mV at ss_cold with either rppd corner and XM3 keeps 70 mV at ff_hot
(operating point of the schematic channel at code 16).

15. Noise of the return path at the worst crossing
==================================================

With tail units of 1 um by 50 um on nbias and a 0.3 um by 1 um output device,
the ENC at ff, 70 C, 1.08 V with wcs passives was 110.9 e, above the 110 e
that leaves room for the layout. The induced gate noise of the long units
reached the fold sink through nbias, about 10 e each, and the output device
leaked 0.13 nA into fb at 70 C, about 12 e. Units of 0.2 um by 10 um and an
output device of 0.15 um by 1 um brought it to 109.8 e.

16. Mirror capacitor and start-up
=================================

A 400 fF mirror capacitor cut the undershoot of the comparator input 5 to
7 crossings after 16,000 e at tt from 5.0 mV (150 fF) to 2.9 mV, but settling
after the supply ramp took 48.2 us at ss_cold against the specification's
50 us. 330 fF took 39.8 us. The capacitor is 250 fF, which settles in
31.8 us at ss_cold.

17. Merged Via2 cuts on the kf track
====================================

The kit's DRC of the core redrawn for the return path (`signoff run
signoff/core.toml`, drawn layout, no corner) reported V2.a at the kf track.
The drain of XMk3 rises to that track from below and a drain of XMkp6 drops
to it from above, and their cuts landed 60 nm apart and merged into one
0.25 um shape. The drawing script checks spacing only between shapes of
different nets, so it passed the layout. XMkp6 was moved by 60 nm, and both
drains now share one cut.

18. Comparator recovery at the gain stage's output level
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

19. Comparator delay for a 500 e step (open)
============================================

The delay from the input crossing to the comparator output, for an input that
steps from its resting level to 9.5 mV above threshold through the gain
stage's own output pole, was 13.6, 16.0 and 11.5 ns at tt, ss_cold and ff_hot
against the 10 ns budget. After the change of section 18 it is 9.0, 11.0 and
6.8 ns, and 11.3 ns at ss, -20 C with bcs passives (schematic, ``make
comparator`` and ``make crossings``). The slow corners miss because the short
second-stage device switches about 100 mV above the balance level of the
long mirror at ss_cold and near it at ff_hot, so o1 must rise further there. A
second-stage device as long as the mirror would track it, but one of 0.4 um by
4 um puts about 12 fF on o1. A low-clamp reference of 90 nA gave 10.0 ns at
ss, -20 C with bcs passives, but raised the recovery at ff_hot to 20.2 ns and
the systematic offset there to -1.16 mV, so the reference stays at 60 nA.
The delay is now the row comparator_delay, which gives 9.05, 11.03 and 6.81 ns
at tt, ss_cold and ff_hot on the extracted core, and 11.36 ns at ss, -20 C
with bcs passives.

20. Comparator random offset (open)
===================================

The random input offset over 32 fixed-seed mismatch samples (``make
comparator``) is 1.32, 1.25 and 1.48 mV rms at tt, ss_cold and ff_hot against
the 1 mV budget. Before the change of section 18 it was 1.14, 1.12 and 1.21
mV. The input pair of 3 um2 per device sets most of it. On an intermediate
version with 1.28 mV at tt, doubling the mirror area gave 1.25 mV and halving
it 1.68 mV, while a pair large enough for 1 mV (about 5 um2 per device) would
add about two thirds to the input capacitance that loads the gain stage's
output pole. The rise since the change comes from the 60 nA low-clamp
reference, which loads o1 near the threshold at ff_hot. A 30 nA reference gave
1.21 and 1.27 mV at tt and ff_hot, but 11.3 and 12.9 ns of delay at tt and
ss_cold. The trim range carries the spread (schematic).

21. Large hits on the extracted core at ss_cold (open)
======================================================

With the drawn core in the channel, the largest first hit that is still
followed by a counted 1500 e hit one crossing later is 20,156 e at tt,
12,938 e at ss_cold and 31,156 e at ff_hot (``make clearing``, extracted
core, bisection to 500 e from 4000 e). At ss_cold 16,000 e then 1500 e gives
one pulse, with the comparator input 37 mV below its baseline 5 ns before the
second hit. The return is too steep when the return path releases, and the
gain stage differentiates it. Two things moved the schematic result of
section 13: nine Cf units put 142 mV at amp for 20,000 e on the schematic
(one pulse at ss_cold, -34.5 mV), and the extraction adds 5.5 fF of wiring on
kf, which delays the release of the path. With the wiring of kf, amp and in
added to the schematic, four changes were tried at 20,000 e (ss_cold and tt).
A threshold current of 0.87 of the tail instead of 0.8 gave two pulses at
both, but at ss_cold the first pulse lasted 330 ns and ended just at the
second hit, which leaves no margin. An output mirror of one third instead of
one half gave one pulse at both (-55 and -38 mV), a 1.5 um output device one
pulse (-66 and -41 mV), and a 30 % smaller tail one pulse (-73 and -54 mV).
Between a first pulse that is too long and a dip that is too deep the window
is narrow at ss_cold, because the gain stage's output difference saturates
near 430 mV for such hits and recovers slowly. The design of section 13 is
kept. The clearing charge stands in signoff/pending with these figures, and a
return that follows the gain stage's recovery, or a gain stage that does not
saturate, is the next step.

22. First runs of the model bench
=================================

The first run of the model bench at tt (nominal, extracted core) printed a
signal of 204 uV/e with a peaking time of 362 ns, and the model's search
ended at code 31. The window that looked for the peak of the 100 e probe ran
into the 1000 e reference charge 300 ns later. The window is now 200 ns, and
the signal is 20.5 uV/e with a peaking time of 62.5 ns, as the noise bench
gives. In the same run the noise analysis failed to find its operating point
after the vth sweep, which had left the comparator switched, and each
operating point after the transient raised errors from the transient's
pending stop conditions. The deck now deletes the stop conditions after the
transient and runs the noise analysis before the operating points and the
sweep.

23. Model operating points from the transient fallback
======================================================

Once the project's ngspice runner failed on an operating point that ngspice
solved only by its transient fallback, the model bench stopped on mismatch
sample 1 at tt. The operating point at code 0 had failed gmin and source
stepping with the comparator near its switching level, and the fallback's
value differed from a settled transient by 29 uV (1.4 e). The DC sweep of vth
through the comparator's switching point had the same exposure. The resting
levels at code 16, code 0 and each flipped bit now come from one transient
that holds each code for 2 us with the strobe and the sensor charge silent,
and V_off from a ramp of vth at 0.5 mV/us. At the nominal channel the
resting levels agree with the old operating points within 1.8 uV, and both
samples ran with no fallback (``signoff sim signoff/geopixelfront.toml model
--corner tt --samples 2``, schematic gain stage, extracted core).

24. Clock tree of the gated logic
=================================

With the search registers' clock gated after the trim, the stock flow's clock
tree balanced the free clock of the hit capture against the gated branch with
three sg13g2_buf_4 delay cells. The logic then drew 1.91 uW in operation
(activity from the routed netlist's simulation, typical Liberty), which left
0.29 uW of the 50 uW limit beside the analog channel's 47.8 uW. The tree is
now built from sg13g2_buf_1 only (CTS_BUF_LIST in ``flow/config.mk``), which
brought the operation power to 1.27 uW in the same run, with the setup and
hold slack still positive at the slow and fast corners (``make flow``). With
the final logic the CI run gives 1.23 uW.

25. The logic's power row at three corners
==========================================

The first .ci/run with the row logic_power failed. The row had no corners
key, so signoff ran the flow bench, which times its own corners, once at each
of tt, ss_cold and ff_hot at the same time. All three runs worked in the one
folder build/flow, the run at ss_cold failed, and the goal power_with_logic
found no figure. The row now names tt alone, as the locked flow rows do, and
the next .ci/run passed with the flow bench run once.

26. Trim dispersion with one injection a step
=============================================

The logic that the flow routed decided each trim bit on one injection, its
default, while the dispersion row's model searched with 256 injections a
step of its own. Once the model bench took the routed default from
``rtl/gpf_logic.sv``, the row failed: 58.8 e rms against 50 e at tt, with 11
of the 32 samples trimmed outside 940 to 1060 e (``make model``, model fitted
to the extracted core with the schematic gain stage, DAC and comparator).
The channel's ENC of 99 e is about twice the 45 e trim step, so the last
single-injection decisions were close to coin tosses. The noiseless
transistor benches could not show it. The default is now 127 injections a
step, chosen from the model (datasheet, section 3.3), and ``make model``
then gave 17.1 e rms with every sample between 961.6 and 1033.6 e. The transistor
benches keep one injection a step through their own build of the logic.
