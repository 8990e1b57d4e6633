===========================
geopixelfront design review
===========================

1. Review table
===============

The plan of the channel was reviewed before design work by reviewers who had
no part in it, and every fault they could show with a worked case is listed
below with the project's fix. A later case on the trim range is entered as
R12. A review of the first cut added R13 to R20 (section 3), a review of
the channel as built added R21 to R31 (section 4), a review of the
logic's search added R44, and a later case of hits after power-up is
entered as R50 (section 5). The last column names the run that covers each
row, and says plainly where no run covers it yet. The figures quoted here
come from the runs named in the datasheet (doc/datasheet.rst).

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A high trim bit steered into outp lowered the threshold while the
       search kept a bit on a hit, so the search ran to an end code and case
       1 failed.
     - Breaks threshold and hits
     - One sign chain: a high bit steers into outn, the search keeps a bit on
       a hit, the trim charge is 1025 e, and the trial bit is applied one
       crossing before its injection.
     - Calibration bench at every corner; the row ``trim_step``
       (threshold at code 16 above code 15, in CI); the logic
       testbench ``tests/logic`` converges on targets of both signs.
   * - R2
     - A slow comparator could not leave saturation between the two hits of
       case 1, and the pulses merged.
     - Breaks hits
     - Band-pass gain stage, and a comparator budget of 10 ns for a 500 e
       step and 25 ns out of saturation on a 0.3 mV/ns falling input.
     - Hits bench at every corner; the block check ``comparator_ramp`` at
       tt, ss_cold and ff_hot, driven through the gain stage; ``make
       crossings`` at the six crossings (R18).
   * - R3
     - Cinj and Cf move together over the MIM corners, so a trim in nominal
       injection units hid a threshold error of about 9 %.
     - Hides a miss of the threshold row
     - Every trimming bench measures the injected charge per volt against a
       known sensor charge at two step sizes in the same run, and works in
       true electrons.
     - Hits, calibration and timewalk benches (``scale_control.inc``);
       injector bench.
   * - R4
     - With a = 1.3 for the feedback noise a DC-coupled chain gave 120 to
       130 e at ff_hot.
     - Breaks enc
     - Band-pass gain stage with its zero on the return time constant. The
       feedback current was lowered from 15 nA to 8 nA because the mirror's
       own noise, with its induced gate noise, sets the largest share.
     - Noise bench at every corner, run first at ff_hot.
   * - R5
     - Offsets were referred at the CSA gain, not at the shaped peak, so the
       spread and the trim step were both misjudged.
     - Dispersion at risk
     - Offsets are referred at the gain-stage output. The trim unit is
       2.5 nA into 190 kOhm, about 46 e a code at typical.
     - Model bench, 32 fixed-seed samples at tt (dispersion,
       dispersion_before): 205.0 e rms before the trim and 15.7 e after, with
       the LSB at 45.5 e and codes 11 to 28 used. The planted fault
       ``dac_bits_swapped`` (trim3 and trim4 swapped at the DAC) moves the
       model's bit steps and is caught by the row ``model_threshold``.
   * - R6
     - The matched gates on the CSA output add a 15 to 19 ns rise that the
       shaping budget left out.
     - A lost session
     - The rise is one of the shaping poles, and the peaking time is printed.
     - Noise bench (``peaking_ns``) and timewalk bench.
   * - R7
     - The agreement bench, run code by code in full, took about 43 minutes,
       past the time-out.
     - Agreement cannot run
     - Bracketing, one session with alterparam, codes split over processes.
     - Agreement bench at tt: each code bracketed within +-80 e of the
       model and bisected in five trials to 5 e, the codes split over four
       ngspice processes of eight codes each, about 3 minutes in all
       (``model_minutes`` and ``bisection_minutes`` in its log).
   * - R8
     - A plain current source makes no shot noise in .noise, and a 50 kOhm
       vth source added unbudgeted noise.
     - Misjudges enc
     - The leakage is a bench diode with a 1 nA saturation current and no
       temperature coefficient; vth and vref have 1 kOhm sources.
     - Noise bench (``share_leakage_e``).
   * - R9
     - A timewalk deck at a fixed code could sit above 1500 e and give no
       edge.
     - Breaks timewalk
     - Hits, calibration and timewalk benches each run the start-up trim at
       their own corner.
     - Timewalk bench at every corner.
   * - R10
     - A model taken from DC block results missed the transistor threshold by
       about 100 e at the end codes.
     - Agreement at risk
     - The model takes its gain and offset from transient runs that include
       the comparator.
     - Model bench: the gain, peaking and the threshold at code 16 come
       from one transient with the comparator in place (bisection of injector
       steps), the bit steps from resting levels of a quiet transient and
       the static offset from a slow ramp of vth. The agreement row holds every code within 12.5 e of the
       transistors at tt, including the end codes.
   * - R11
     - The follower and gain-stage noise were held in one budget line.
     - Narrows the enc margin
     - Each device group has its own line, and the noise bench prints the
       share of each. The core's devices are grouped by the nets they
       connect to, so the shares hold on the extracted core (R29).
     - Noise bench in CI (``share_*_e``).
   * - R12
     - At the corner with 33 % more gain per electron the trim step shrinks
       and the range no longer covers the corner shift plus a 3 sigma
       mismatch spread, and the split tails of the gain stage pass their
       mismatch almost in full. Corner runs have no mismatch and mismatch
       runs are at typical.
     - Threshold at risk
     - The trim unit is sized at the highest-gain corner, and the split-tail
       mismatch is counted in the offset budget. Mismatch samples run at the
       corners.
     - See section 2.

2. Trim range against corners and mismatch (R12)
================================================

The case held for the plan: with 1.9 nA units the step was about 37 e at
typical and fell to about 28 e at the high-gain corner, so the range no longer
held a 3 sigma channel. The first cut uses 2.5 nA units (20 nA reference over
eight unit devices), and the mismatch samples were run at every corner.

The trim step in electrons hardly moves over the corners, because the signal
gain and the DAC step both scale with the rppd loads, while the pair's
transconductance in weak inversion and the DAC current from the bench
reference change little. The table gives the step, the code that the start-up
trim chose in the calibration bench, and the static threshold at code 16 of 32
fixed-seed mismatch samples (``make spread``, schematic).

.. list-table::
   :header-rows: 1

   * - Corner
     - Signal (uV/e)
     - Step (e)
     - Trimmed code
     - Mean (e)
     - Sigma (e)
     - Range of samples (e)
   * - tt
     - 19.7
     - 48
     - 16
     - 955
     - 174
     - 603 to 1320
   * - ss_cold
     - 21.6
     - 48
     - 16
     - 955
     - 167
     - 592 to 1319
   * - ff_hot
     - 18.3
     - 47
     - 16
     - 918
     - 177
     - 577 to 1288

The start-up trim chose code 16 at every corner. A 3 sigma channel needs 531 e,
or 11 codes, at ff_hot, so the codes stay within 5 to 28 and the range of
plus or minus 15.5 codes (about 730 e) keeps some 190 e in hand at each end.
The static threshold leaves out the comparator's delay, which raises every
channel by about the same amount, so it is used here for the spread only.

The offset budget below is estimated by hand from the kit's mismatch figures
and the operating points, referred at 19.7 uV/e at the gain-stage output. It
adds to 185 e against the 174 e measured at typical. The split tails now have
their own line.

.. list-table::
   :header-rows: 1

   * - Source
     - Area per device
     - Spread (e rms)
   * - Comparator pair and mirror (2.4 mV at its input)
     - 3 and 4 um2
     - 120
   * - Krummenacher mirror, weak inversion
     - 1.8 um2
     - 100
   * - Gain-stage split tails (0.37 % of 2 uA, 87 % passed)
     - 72 um2 per tail
     - 62
   * - Followers
     - 40 um2
     - 40
   * - Gain-stage loads (rppd)
     - 180 um2
     - 39
   * - Follower sinks
     - 10 um2
     - 35
   * - Krummenacher pair
     - 50 um2
     - 35
   * - Gain-stage pair
     - 40 um2
     - 22
   * - Total
     -
     - 185

The two largest lines come from devices kept small for speed (the comparator)
and for noise (the mirror's induced gate noise), so the trim range carries
them. The dispersion rows themselves wait for the model.

The comparator line above was a hand estimate. Thirty-two fixed-seed samples
of the comparator alone (``make comparator``, schematic) give 1.32, 1.25 and
1.48 mV rms at tt, ss_cold and ff_hot, about 66 e. The static spread of the
table above was measured on the first cut and was not run again for the
present circuit. In the present circuit the trim DAC's units are 1.25 um2
(section 3, R15) and the nominal channel trims to code 18 or 19, and the four
fixed-seed samples of each corner in CI trimmed to codes 16 to 26.

3. Review of the first cut
==========================

A review of the landed first cut read its netlists, benches and measurement
code and ran short block simulations at the corners and crossings. Its
findings continue the table. Each row names the run or test that now covers
it. The runs are those of the datasheet, on the extracted core unless
the row says schematic.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R13
     - The nominal channel needed no trim, so a DAC with its reference cut
       passed the calibration bench (975 e) and the trim-sign check.
     - Hides a miss of the threshold row
     - Project rows ``threshold_mismatch`` and ``function_mismatch`` in
       signoff/geopixelfront.toml run four fixed-seed mismatch samples at
       every corner, and each run prints its trim code (16 to 26 in CI). The
       calibration bench finds the threshold by a seven-step bisection to
       4.7 e instead of a 21-step staircase. The row ``trim_step`` asks for
       30 to 70 e from code 15 to 16, and ``trim_bits`` holds each bit within
       25 % of its weight times bit 0's step.
     - CI rows above; the planted fault ``dac_reference_cut``, aimed at
       ``trim_step`` (one run with the patch gave a step of -0.005 e).
   * - R14
     - Start-up was judged against its own final value, so a loop latched at
       the rail passed.
     - Startup row could not fail
     - The startup bench solves the operating point from a known good state
       (out near 0.3 V) and requires out to end within 1 mV of it and stay
       there for 5 us. amp lies inside the extracted core, out is its
       follower.
     - Startup bench at every corner, which also holds its reference point
       in windows on out, amp (through the matched followers) and the
       gain-stage outputs; ``tests/test_settling.py`` (a record latched at
       the rail fails, a value outside its window fails).
   * - R15
     - ENC reached 119.1 e at ff, 70 C, 1.08 V with wcs passives on the
       schematic, 35 to 37 e of it from the trim DAC's unit sources, and the
       crossings were not run.
     - Breaks enc once extracted
     - DAC unit sources of 0.25 um by 5 um (share 10 e at ff_hot), a quieter
       feedback tail, and nine Cf units so the extracted Cf is 25 fF. The
       unit current now matches to about 9 % (LSB of 35 to 46 e and MSB
       within 13 e rms over eight samples at tt, ``trim_bits``).
     - Noise bench at every corner (ENC 99.2, 92.9, 104.9 e extracted);
       ``make crossings`` (worst 108.7 e extracted, ss, 70 C, 1.08 V, wcs)
       and ``make crossings-schematic`` (worst 106.0 e).
   * - R16
     - A 1500 e hit one crossing after 16,000 e merged with it, and the slow
       mirror's overshoot held the comparator input up to 571 e low for five
       crossings.
     - Contradicts the technique
     - A return path that conducts only about 40 mV above baseline
       (doc/failures.rst, sections 10 to 13) and a 250 fF mirror capacitor.
       On the extracted core 20,000 e then 1500 e clears at tt and ff_hot but
       not at ss_cold, where the return is too steep as the path releases
       (section 21). Still open at ss_cold.
     - ``clearing`` stretch row in CI; ``make clearing``; listed in
       signoff/pending.
   * - R17
     - Sensor leakage moves the threshold by about 340 to 400 e/nA.
     - Rows hold only at 1 nA
     - No fix here; a leakage-compensation path is later work in the
       specification. The coefficient is measured and reported.
     - ``make leakage``: -422, -338 and -520 e/nA at tt, ss_cold and ff_hot
       (extracted). Still open.
   * - R18
     - The comparator ramp check ran at 0.4 V, while the gain stage rests
       at 0.33 to 0.36 V at ff_hot, where recovery took 25.31 ns.
     - Case 1 margin at ff_hot
     - The check drives the comparator through the gain stage and DAC at
       each corner. Cascode wells on the tail, a minimum high clamp, no
       second-stage cascode (doc/failures.rst, section 18).
     - Row ``comparator_recovery`` at every corner: 13.2, 10.8 and 17.7 ns
       at tt, ss_cold and ff_hot (extracted core); 17.4 ns worst at the
       crossings.
   * - R19
     - MOS filter capacitors leaked at ff_hot, and the fold sink had 38 mV to
       triode at ss, -20 C with bcs resistors.
     - Power and headroom margin
     - MIM filter capacitors of 0.7 pF, and a cascode gate from a diode of its
       own branch instead of an rppd shift (doc/failures.rst, section 14).
     - Operating points of the schematic at the corners and crossings: the
       fold sink keeps 70 mV at ss_cold with either rppd corner.
   * - R20
     - Bench gaps: ideal injector load and sources, pulses counted only two
       periods after case 1, stability without the channel's loads, DAC
       noise under other.
     - Figures off the real circuit
     - The injector bench drives the channel's CSA through 1 kOhm sources
       and measures against a 1000 e sensor charge. Pulses and hit bits are
       counted to the end of the record. The stability bench carries the
       channel's buffers and wire loads and the core's extracted wiring. The
       DAC has its own ENC share.
     - The benches themselves, in CI.

4. Review of the channel as built
=================================

The channel as built, with every binding row met on the extracted core, was
rerun from a clean clone and run outside the conditions of its rows: sensor
leakage from 0 to 10 nA, a pseudo-random hit stream, first hits of 40,000 to
100,000 e, another mismatch draw and four more crossings. Its benches,
measurement code and documents were read against the specification. The
findings continue the table. R22, R23 (the code held in reset), R26 and R28
to R31 are repaired, and the others are open, each with the work that will
cover it.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R21
     - Trimmed at its own leakage, the channel picks code 9 at 0 nA and 28
       at 2 nA (tt), and counts nothing from 3 nA (tt, ff_hot) or 6 nA
       (ss_cold). After the trim the threshold moves about 420 e/nA, because
       the Krummenacher pair's transresistance sets the CSA baseline and the
       gain stage passes it at a DC gain of 0.88.
     - The channel stops at three times the nominal leakage
     - Open. The CSA baseline must leave the comparator's DC path, and a
       leakage-compensation mode must keep the pair balanced to 20 nA.
     - Not covered yet. ``make leakage`` records the coefficient (-422,
       -338 and -520 e/nA at tt, ss_cold and ff_hot).
   * - R22
     - The logic captured only comp edges, so a comparator that sat high
       gave no hit, every trial bit was dropped, the search ended at code 0
       and trim_done still rose.
     - A noisy or leaky pixel trimmed to its worst code
     - Each trial also counts the comparator's level at the edge that ends
       its injection window, through a two-flop synchronizer, so a
       comparator that sits high moves the search to code 31. A new output,
       trim_failed, flags a search that ends at code 0 or 31 or on a code at
       which the comparator was high before a strobe.
     - Logic bench in CI: cases with a comparator stuck high, stuck low,
       high only after a strobe and high through the first trial only. The
       planted fault ``logic_edges_only`` (edges only) is caught by the
       stuck-high cases.
   * - R23
     - Reset and SETTLE held code 0, about 150 e above switching at 1 nA and
       tt, so pixels fired on noise after every reset. The nominal channel
       trims to code 19, not 16.
     - A noisy matrix after reset
     - Code 31, the quietest, is held in reset and while settling. Centring
       the nominal code on 16 is open.
     - Reset test in CI (the code in reset and during SETTLE is checked at
       every sample). Centring: not covered yet.
   * - R24
     - From vth to the comparator input the gain is 0.88 at DC but 4.4 at
       3.25 MHz, so 100 nV/rtHz on vth adds about 62 e.
     - Breaks enc with a real reference
     - Open. vth must reach the comparator through a path with no in-band
       gain.
     - Not covered yet.
   * - R25
     - After 40,000 e the next crossing is lost at tt, and after 100,000 e
       crossings +1 to +4 at tt.
     - Efficiency loss in the Landau tail
     - Open, with R21's DC-free path.
     - Not covered yet. ``make clearing`` records the clearing charge.
   * - R26
     - The logic drew 7.38 uW at the typical Liberty, nearly all clock, so
       the channel drew 55.2 uW with it.
     - Over 50 uW in operation
     - The search registers' clock is gated off after trim_done, and the
       logic's power is taken from a simulation of the routed netlist in
       operation. The goal power_with_logic holds the analog power row and
       the logic's power in operation to 50 uW.
     - Flow bench and goal in CI (datasheet, power and logic sections).
   * - R27
     - Nine devices of the CSA are longer than the kit model's 10 um, and
       the slow mirror pair is drawn 36 um apart.
     - Figures that silicon need not reproduce
     - Open. Series stacks of 10 um at most, a netlist test, and a
       common-centroid mirror.
     - Not covered yet.
   * - R28
     - The project judged figures itself: the block checks against limits in
       the Makefile, and the crossings against a parse of the locked limits.
     - Against the sign-off rule
     - The trim and comparator checks are rows of
       ``signoff/geopixelfront.toml`` (trim_step, trim_bits,
       comparator_recovery, comparator_ramp_slope, comparator_delay), the
       dead-DAC fault is aimed at trim_step, the project's judge is gone, and
       the crossing table gathers signoff's own tables.
     - signoff run in CI; ``make crossings``.
   * - R29
     - The noise shares of the extracted core read 0.00 for four groups
       because its devices are renamed.
     - The noise budget was not checked
     - The core's devices are grouped by the nets they connect to, read from
       the simulated netlist. A group that matches nothing, a device that
       fits no group or shares that do not add up to the ENC fail the
       bench.
     - Noise bench in CI at every corner.
   * - R30
     - Operating points that fell back to ngspice's transient solution passed
       unseen in the model bench.
     - A node in a wrong state unseen
     - The project's runner fails on a fallback in an operating point, DC,
       AC or noise analysis and records one that starts a transient. The
       model takes V_off from a slow ramp of vth and its resting levels from
       a quiet transient.
     - Model and agreement benches in CI (``transient_fallbacks``);
       ``tests/test_ngspice.py``.
   * - R31
     - The documents did not match the run: enc_stretch missed but not
       pending, the README claiming every row met, the comparator delay at
       the crossing, the DRC claim, PDK_ROOT not exported, and no check of
       the start-up bench's reference point.
     - Figures and claims not as run
     - Each corrected. signoff/pending lists every missed figure, stretch rows
       included, and the start-up bench checks its reference operating point
       against windows.
     - CI print of signoff/pending; startup bench in CI.

5. Review of the logic's search
===============================

The table gives the findings on the number of injections a trim step
and on hits while the channel settles after power-up.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R44
     - The routed logic decided each trim bit on one injection while the
       model used 256, so the dispersion row read 15.7 e, not 58.8 e.
     - Binding row misjudged
     - Model reads the routed default, now 127.
     - dispersion in CI.
   * - R50
     - After power-up the comparator fires during SETTLE at code 31 (extracted
       core; tt, ss_cold, ss at 70 C), and hit is not gated by trim_done.
     - Hits before the trim
     - Datasheet section 9: ignore hit until trim_done.
     - No CI run.
