===========================
geopixelfront design review
===========================

1. Review table
===============

The plan of the channel was reviewed before design work by reviewers who had
no part in it, and every fault they could show with a worked case is listed
below with the project's fix. A later case on the trim range is entered as
R12. The last column names the run that covers each row, and says plainly
where no run covers it yet. The figures quoted here come from the schematic
runs named in README.md, section 3.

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
     - Calibration bench at every corner; the block check ``trim_sign``
       (threshold at code 16 above code 15, ``make test-blocks``); the logic
       testbench ``tests/logic`` converges on targets of both signs.
   * - R2
     - A slow comparator could not leave saturation between the two hits of
       case 1, and the pulses merged.
     - Breaks hits
     - Band-pass gain stage, and a comparator budget of 10 ns for a 500 e
       step and 25 ns out of saturation on a 0.3 mV/ns falling input.
     - Hits bench at every corner; the block check ``comparator_ramp`` at
       ff_hot. The hot, low-supply crossing run is not made yet.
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
     - Not covered yet: the model bench (dispersion rows) is not built.
       ``tests/blocks/offset.sp`` gives the static spread of samples.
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
     - Not covered yet: the agreement bench is not built.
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
     - Not covered yet: the model is not built.
   * - R11
     - The follower and gain-stage noise were held in one budget line.
     - Narrows the enc margin
     - Each device group has its own line, and the noise bench prints the
       share of each.
     - Noise bench (``share_*_e``).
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
