=======================
geopixelfront datasheet
=======================

1. Description
==============

geopixelfront is one readout channel of a hybrid pixel detector chip in IHP
SG13G2. A 3D silicon sensor (150 fF, 1 nA leakage) is bump-bonded to its
input, and the channel turns a charge above 1000 electrons into a hit bit
that the chip periphery latches at every bunch crossing (307.7 ns). A
folded-cascode charge-sensitive amplifier (CSA) with a PMOS input integrates
the charge on 25 fF. Its DC feedback is a Krummenacher pair on a small tail
current, so a hit returns to baseline at a constant current and the same pair
absorbs the sensor leakage. A band-pass differential gain stage with rppd
loads shapes the pulse, a continuous-time comparator decides, and a 5-bit
current DAC in the gain-stage loads trims the threshold. At start-up the
logic runs a successive-approximation search of the trim code with the
on-pixel test-charge injector. Every analog block is a hand-written SPICE
subcircuit on the kit's sg13_lv MOS, cap_cmim and rppd devices.

::

   vhigh vlow                 vref  vth                ibias_*, ifeedback
     |    |                    |     |
   +-------------+  strobe  +--------------------+      +----------------+      +---------------+
   | gpf_injector|<---------| gpf_logic (SV)     | comp | gpf_comparator |<=====| gpf_gain_stage|
   |  2.5 fF MIM |          | hit capture, SAR   |<-----| two stages     |<=====| band-pass     |
   +------+------+          +--------------------+      +----------------+      +--+----+---+---+
          |                   | hit    | trim[4:0]                                 ^    ^   ^
          |                   v        +------------------> +--------------+ currents  |   |
          |                periphery                        | gpf_trim_dac |------+----+   |
          |                                                 +--------------+           out ref
   sensor +== in ==+ gpf_csa: folded cascode, PMOS input, Cf 25 fF, Krummenacher,  ===+===+
   150 fF, 1 nA    + main follower (out) and replica follower of vth (ref)

The blocks are listed below, each one subcircuit in ``blocks/``, with its
ports in order. gpf_core is drawn (section 8).

.. list-table::
   :header-rows: 1

   * - Block
     - Ports
     - Function
   * - gpf_csa
     - in fb out ref vref vth ibias ifeedback vdda vssa
     - CSA, Cf of nine MIM units, Krummenacher feedback and a large-signal
       return path into fb, main and replica followers
   * - gpf_injector
     - out strobe vhigh vlow vddd vssa
     - 2.5 fF MIM whose bottom plate moves from vhigh to vlow while strobe is
       high
   * - gpf_core
     - in out ref vref vth ibias ifeedback strobe vhigh vlow vdda vddd vssa
     - gpf_csa and gpf_injector with fb joined to in, drawn
   * - gpf_gain_stage
     - inp inn outp outn ibias vdda vssa
     - PMOS pair, split tails, rppd and MIM degeneration, rppd loads
   * - gpf_trim_dac
     - outp outn trim0 trim1 trim2 trim3 trim4 ibias vdda vddd vssa
     - 1, 2, 4, 8 and 16 units of 2.5 nA, a high bit steers into outn
   * - gpf_comparator
     - inp inn out ibias vdda vssa
     - continuous-time comparator, out high when inp is above inn
   * - gpf_channel
     - in comp strobe trim0..trim4 vref vth ibias_csa ibias_gain ibias_dac
       ibias_comp ifeedback vhigh vlow vdda vddd vssa
     - the analog channel, with sg13g2_buf_1 cells at its digital pins
   * - gpf_logic
     - clk rst_n comp inject_request hit strobe trim[4:0] trim_done
       trim_failed
     - hit capture and start-up trim search (section 9)

2. Operating conditions
=======================

The channel is specified for 1.08 to 1.32 V on vdda and vddd and for -20 to
70 C. The bench supplies the references below, each through a real source
impedance, and every reference current is drawn from vdda through the
block's own diode, so the supply current counts it.

.. list-table::
   :header-rows: 1

   * - Input
     - Value
     - Source
   * - ibias_csa, ibias_gain, ibias_comp
     - 1 uA each, drawn out of the pin
     - current source with 100 MOhm
   * - ibias_dac
     - 20 nA, drawn out of the pin
     - current source with 10 GOhm
   * - ifeedback
     - 8 nA into the pin (about 6.5 nA in the feedback tail)
     - current source with 10 GOhm
   * - vref
     - 0.60 V
     - 1 kOhm
   * - vth
     - vref + 28 mV at every corner
     - 1 kOhm
   * - vhigh, vlow
     - 0.45 V, and 0.45 V less the calibrated step
     - 1 kOhm
   * - clk
     - 307.7 ns, 1 ns edges
     - 100 Ohm

The corners of sign-off are given below. The slow and fast corners of the
passives are the kit's wcs and bcs.

.. list-table::
   :header-rows: 1

   * - Corner
     - MOS
     - Supply (V)
     - Temperature (C)
     - rppd, cap_cmim
   * - tt
     - typical
     - 1.2
     - 27
     - typical
   * - ss_cold
     - slow
     - 1.08
     - -20
     - wcs
   * - ff_hot
     - fast
     - 1.32
     - 70
     - bcs

3. Performance
==============

Unless a table says otherwise, the figures below come from the CI run of
``.ci/run`` on a clean clone of commit f800704, with an empty HOME (``make
check``, 16 minutes in all). In that run ``signoff run
signoff/geopixelfront.toml`` ended in SIGNOFF OPEN with only the pending
comparator_delay row open, and ``signoff run signoff/core.toml`` in SIGNOFF
PASS. In that run
every channel bench simulates the extracted core (Magic's netlist of
``build/gds/gpf_core.gds``, capacitance only) with the gain stage, trim DAC,
comparator and kit buffers as schematics, and the model takes its parameters
from block runs of the same netlists. signoff labels these rows "schematic"
because the other blocks are, and each run folder's ``cells.spice`` holds
the extracted gpf_core. Transistor runs are noiseless, and thresholds are in
true electrons, because each trimming bench first measures the injected
charge per volt against a 1000 e sensor charge.

3.1 Specification rows
----------------------

The table gives every row of the specification at every corner, with the
netlist or model it comes from.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - From
   * - function_typ, function: case 1 hit bits latched
     - exactly 2
     - 2
     - 2
     - 2
     - transistors, extracted core, logic in d_cosim
   * - hits: case 1 comparator pulses
     - exactly 2
     - 2
     - 2
     - 2
     - transistors, extracted core, logic in d_cosim
   * - enc: ENC (e rms)
     - at most 120
     - 99.2
     - 92.9
     - 104.9
     - extracted core, schematic gain stage, .noise
   * - enc_stretch: ENC at typical (e rms)
     - at most 80 (stretch)
     - 99.2, missed
     -
     -
     - extracted core, .noise
   * - timewalk: comparator edge after 1500 e (ns)
     - at most 150
     - 41.5
     - 39.5
     - 41.5
     - transistors, extracted core, after the trim
   * - threshold: after the start-up trim (e)
     - 940 to 1060
     - 1025.8
     - 978.9
     - 997.7
     - transistors, extracted core, bisection to 4.7 e
   * - injector_cap (fF)
     - reported
     - 2.683
     - 2.890
     - 2.482
     - transistors, extracted core, against a 1000 e sensor charge
   * - dispersion: after the trim (e rms)
     - at most 50
     - 17.1
     -
     -
     - model fed by 32 fixed-seed mismatch samples, 127 injections a step
   * - dispersion_stretch (e rms)
     - at most 30 (stretch)
     - 17.1, met
     -
     -
     - model, the same samples
   * - dispersion_before: before the trim (e rms)
     - reported
     - 205.0
     -
     -
     - model, the same samples at code 16
   * - agreement: model against transistors, worst code (e)
     - at most 40
     - 12.5
     -
     -
     - model and transistor bisection, nominal channel
   * - phase_margin (deg), cdet 50 / 150 / 300 fF
     - at least 55
     - 82.0 / 82.7 / 83.8
     - 81.2 / 81.9 / 83.0
     - 82.6 / 83.3 / 84.3
     - schematic CSA with the core's extracted wiring, Tian's method
   * - power: idle, both supplies (uW)
     - at most 50 at tt
     - 47.8
     -
     -
     - transistors, extracted core, idle transient
   * - startup: out within 1 mV of its operating point (us)
     - at most 50
     - 27.5
     - 33.8
     - 22.8
     - transistors, extracted core, 1 us ramp
   * - logic_bench: failed checks
     - at most 0
     - 0
     -
     -
     - Icarus, channel model at tt
   * - logic_reset: unknown outputs after reset
     - at most 0
     - 0
     -
     -
     - Icarus
   * - flow_slack: worst setup or hold slack (ns)
     - at least 0
     - 0.123
     -
     -
     - routed logic, OpenSTA at the slow and fast Liberty, 5 % derate
   * - flow_violations: routing and antenna violations
     - at most 0
     - 0
     -
     -
     - routed logic

The trimmed code of the nominal channel was 19, 18 and 18, and the injected
charge per volt 17246, 18818 and 15713 e/V at tt, ss_cold and ff_hot. The
ENC is an estimate from .noise at the gain-stage output, divided by the peak
of a 100 e transient in the same deck.

The startup bench first solves the channel's operating point from a known
good state and gives no figure unless that point lies in the windows below.
amp is not labelled in the drawn core, so it is read through the matched
followers as out - ref + vth - vref. The figures are from the CI run.

.. list-table::
   :header-rows: 1

   * - Node
     - Window
     - tt
     - ss_cold
     - ff_hot
   * - out (V)
     - 0.15 to 0.55
     - 0.369
     - 0.306
     - 0.428
   * - amp - vref (mV)
     - -50 to 50
     - 11.1
     - 10.2
     - 10.7
   * - outp (V)
     - 0.25 to 0.50
     - 0.372
     - 0.402
     - 0.339
   * - outn (V)
     - 0.25 to 0.50
     - 0.389
     - 0.421
     - 0.356

3.2 Rows of the project
-----------------------

The project adds rows of its own. The mismatch rows of the transistor
channel run four fixed-seed mismatch samples at every corner, the model rows
run the nominal channel or its 32 samples at tt, and every sample must hold.
The clearing and logic_power rows are stretch rows and gate nothing. The trim
and comparator rows run on the extracted core. The goal power_with_logic adds
the power row and logic_power, and must not exceed 50 uW. The core's own row
is in ``signoff/core.toml``. The row search_injections reports the
injections a step of the model's search, which the model bench reads from
the default of ``rtl/gpf_logic.sv``, the build that the flow routes.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss_cold
     - ff_hot
   * - threshold_mismatch: threshold after the trim, four samples (e)
     - 940 to 1060
     - 997.7 to 1011.7
     - 993.0 to 1011.7
     - 1021.1 to 1035.2
   * - function_mismatch: case 1 hit bits, four samples
     - exactly 2
     - 2 in all four
     - 2 in all four
     - 2 in all four
   * - model_threshold: model's trimmed threshold, nominal (e)
     - 940 to 1060
     - 1028.5 (code 19)
     -
     -
   * - model_threshold_mismatch: the same, 32 samples (e)
     - 940 to 1060
     - 961.6 to 1033.6
     -
     -
   * - search_injections: injections a step of the model's search
     - reported
     - 127
     -
     -
   * - scurve_noise: erf fit of the model's scan (e)
     - at most 120
     - 99.6
     -
     -
   * - clearing: pulses for 20,000 e, then 1500 e one crossing later
     - exactly 2 (stretch)
     - 2
     - 1, missed
     - 2
   * - trim_step: threshold step from code 15 to 16 (e)
     - 30 to 70
     - 45.6
     -
     -
   * - trim_bits: worst bit against its binary weight
     - at most 0.25
     - 0.0001
     -
     -
   * - logic_power: routed logic in operation, typical Liberty (uW)
     - reported (stretch)
     - 1.32
     -
     -
   * - power_with_logic (goal): power plus logic_power (uW)
     - at most 50
     - 49.14
     -
     -
   * - comparator_recovery: on a 0.3 mV/ns falling input (ns)
     - at most 25
     - 13.2
     - 10.8
     - 17.7
   * - comparator_ramp_slope: that input's slope (mV/ns)
     - -0.33 to -0.27
     - -0.300
     - -0.302
     - -0.299
   * - comparator_delay: after a step to 500 e above threshold (ns)
     - at most 10
     - 9.05
     - 11.03, missed
     - 6.81
   * - core_gain (signoff/core.toml): CSA output per electron (uV/e)
     - 5.45 to 7.37
     - 6.07
     - 5.67
     - 6.53

3.3 Threshold dispersion
------------------------

The model bench (``benches/model_bench.py``) runs once for each of 32 fixed-seed
mismatch samples at tt. Each run simulates the whole channel from signoff's
netlists in one ngspice process, fits the model of section 3.4 to it, and
runs the model's start-up search with Gaussian noise of the channel's own
ENC. The search takes the injections a step of the logic that the flow
routes, which the bench reads from the default of ``rtl/gpf_logic.sv``
(127). The threshold before the trim is that of code 16. The 32 samples
spread by 205.0 e rms before the trim and 17.1 e rms after it, and every
trimmed threshold lies between 961.6 and 1033.6 e. The search used codes 11
to 27, so the range of 0 to 31 keeps four codes at either end. The LSB of
the samples was 39.8 to 51.0 e. No run needed ngspice's transient fallback,
and the 32 runs took about 4 minutes of wall time in CI.

The channel's ENC (99 e at tt) is about twice its trim step, so each trim
decision must average several injections. The table gives the model's
dispersion after the trim against the injections a step, for the same 32
samples. Each figure is taken over 3000 draws of the search noise, with the
share of trimmed channels outside the threshold row's 940 to 1060 e, and the
trim time from the release of reset to trim_done with SETTLE = 256. It was
made by ``tools/search_injections.py`` from the model bench's run folders of
the CI run, outside CI.

.. list-table::
   :header-rows: 1

   * - Injections a step
     - Dispersion, mean (e rms)
     - Dispersion, 95 % of draws below (e rms)
     - Channels outside 940 to 1060 e
     - Trim time (us)
   * - 1
     - 77.4
     - 95.5
     - 0.43
     - 87.1
   * - 15
     - 31.6
     - 38.5
     - 0.065
     - 173.2
   * - 63
     - 20.4
     - 24.6
     - 3.9e-3
     - 468.6
   * - 127
     - 17.3
     - 20.3
     - 4.8e-4
     - 862.5
   * - 255
     - 15.6
     - 17.6
     - 7.3e-5
     - 1650.2

The logic uses 127 injections a step. There the vote's own noise, about
1.25 ENC / sqrt(127) or 11 e, is below the trim's quantisation of
LSB / sqrt(12), 13 e, so the dispersion lies within 2 e of the 255-injection
figure at half its trim time. Without noise the same samples give 13.2 e.
The 7-bit injection and hit counters are full at 127, and an odd count
leaves no tied vote. The transistor benches are noiseless and keep one
injection a step through their own build of the logic.

.. image:: plots/dispersion_tt.png
   :width: 80%

3.4 Model of the channel
------------------------

The model (``src/geopixelfront/model.py``) describes one channel at one
corner. A charge q gives a shaped pulse of height G q at the comparator
input, peaking t_p after the charge. At code 16 the comparator input rests
V_off below the level at which the comparator switches, and a high trim bit
i lowers it by a further step V_i. The comparator needs Q_dyn more charge
than the static level implies, because it must stay above that level long
enough to switch. The threshold of code c is therefore::

   Q_th(c) = (V_off + sum_i (b_i(c) - b_i(16)) V_i) / G + Q_dyn.

The injector gives k V_step + Q_0 electrons for a step V_step, and the noise
at the comparator input is the ENC. One injection at code c hits with the
chance Phi((q - Q_th(c)) / ENC). The search tries the bits from the MSB and
keeps a bit when more than half of its injections hit, with 1025 e, the
calibration charge of the transistor benches, and 127 injections a step, as
the routed logic.

Every parameter is taken from a block run of the same netlist, at the same
corner, in one ngspice process (``benches/model_blocks.inc``). A 100 e probe
from the sensor gives G and t_p at the gain-stage output. A 1000 e sensor
charge and injector steps of 64 and 128 mV give k and Q_0. A bisection of
injector steps in nine trials, one every three crossings with the comparator
deciding, gives the threshold at code 16 to 5 e, and with it Q_dyn. A quiet
transient that holds code 16 and each flipped bit for 2 us gives V_i, a ramp
of vth at 0.5 mV/us through the comparator's switching point gives V_off,
and .noise gives the ENC. The project's ngspice runner fails the run when an
operating point, DC, AC or noise analysis needed ngspice's transient fallback,
and records and prints (``transient_fallbacks``) a transient that started
from one. The table
gives the parameters of the nominal channel at tt from the CI run.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Symbol
     - tt, nominal
   * - signal at the comparator input (uV/e)
     - G
     - 20.51
   * - peaking time after the charge (ns)
     - t_p
     - 62.5
   * - static threshold at code 16 (e)
     - V_off / G
     - 851.8
   * - dynamic part of the threshold (e)
     - Q_dyn
     - 40.2
   * - bit steps, bit 0 to bit 4 (e)
     - V_i / G
     - 45.5, 91.0, 182.0, 364.0, 728.3
   * - injector scale (e/mV), intercept (e)
     - k, Q_0
     - 16.74, 28.9
   * - ENC at the comparator input (e)
     - ENC
     - 99.0
   * - threshold at code 16 (e)
     - Q_th(16)
     - 892.0
   * - code found by the search, and its threshold (e)
     -
     - 19, 1028.5

The injector scale of the model and that of the calibration
bench (17.25 e/mV and -3.5 e) agree within 0.2 e at the 64 mV step, near the
threshold, and differ by 1.5 % at 128 mV.

The agreement bench (``benches/agreement.py``) fits the model to the nominal
channel at tt and then finds the transistor threshold of each of the 32 codes
by bisection of injector steps, bracketed within +-80 e of the model's
prediction and stopped after five trials at 5 e. The codes run in four
ngspice processes of eight codes each, and each process loops its codes with
alterparam and reset. Every code lay inside its bracket, and the worst
difference was 12.5 e, at codes 3 to 9 and 29 to 31 (8.5 e rms). The model's
fit took 0.6 minutes and the bisections 3.1 minutes in CI. The model takes
its static steps from resting levels but its threshold at code 16 from the
comparator's own decision. The codes near 16 agree within 2.5 e,
and the difference grows to 12.5 e towards the ends of the range, where the
pulse that just reaches the threshold is smaller or larger.

.. image:: plots/agreement_tt.png
   :width: 80%

3.5 Noise
---------

The ENC row comes from .noise at the gain-stage differential output, from
1 kHz to 1 GHz, divided by the peak of a 100 e transient in the same deck.
The sensor's leakage is a bench diode, so its shot noise is counted. The
noise bench prints the share of each device group. The extracted core's
devices are renamed, so the bench reads the simulated netlist and groups each
device of gpf_core by the nets it connects to: a gate on in is the input
device, a device on the feedback's tail, mirror or return-path nets is
feedback, a device on out or ref is a follower, the injector's nets make the
injector, and the rest of the bias and folded cascode is the amplifier. The
bench fails on a group that matches no device, a device that fits no group,
or shares that do not add to the ENC in quadrature within 1 %. The table
gives the shares of the CI run, extracted core.

.. list-table::
   :header-rows: 1

   * - Share (e rms), extracted core
     - tt
     - ss_cold
     - ff_hot
   * - input device
     - 48.2
     - 44.1
     - 51.7
   * - feedback, mirror, tail and return path
     - 64.4
     - 62.0
     - 66.9
   * - followers and their sinks
     - 24.3
     - 22.5
     - 25.5
   * - rest of the amplifier and its bias
     - 25.8
     - 23.2
     - 27.8
   * - injector
     - 0.7
     - 1.8
     - 0.5
   * - sensor leakage
     - 22.5
     - 22.1
     - 22.7
   * - gain stage
     - 38.9
     - 35.2
     - 42.0
   * - trim DAC
     - 8.5
     - 6.6
     - 11.1
   * - bias sources, references and other
     - 4.5
     - 4.0
     - 4.9
   * - ENC
     - 99.2
     - 92.9
     - 104.9

The feedback gives the largest share, then the input device and the gain
stage. With the same net rules on the schematic core (``signoff sim
signoff/geopixelfront.toml noise --schematic``, tt, one run outside CI) the
groups of the core agree within 2 e, and the ENC is 96.5 e.

The model turns its ENC into threshold scans: the hit fraction of 256
injections at each of 41 charges around the threshold. ``fit_scurve``
(``src/geopixelfront/scurve.py``) fits an erf to a scan, weighting each point
by its binomial variance, and returns the threshold and the noise. In the CI
run the scan of the nominal channel at its trimmed code gave 1026.4 e and
99.6 e (row scurve_noise), against 1028.5 e and 99.0 e in the model. The
plot shows such scans at code 16 and at the trimmed code, made by
``tools/plot_model.py`` from the model of that run with its own seed. The
fit's tests use scans written by ``tools/make_scurve_cases.py`` in
``tests/cases``: known curves at 700, 1000 and 1300 e with 30, 100 and
150 e of noise, both edge polarities, and garbled scans that must fail.

.. image:: plots/scurves_tt.png
   :width: 80%

3.6 Case 1
----------

The plot shows case 1 on the extracted core at tt after the start-up trim:
4000 e, then 1500 e one crossing later, at the CSA follower, at the
comparator input and as comparator pulses and latched hit bits. It is a copy
of ``build/plots/case1_tt.png``, which ``make`` writes with
``tools/plot_case1.py`` from the hits bench at tt.

.. image:: plots/case1_tt.png
   :width: 80%

3.7 Power and area
------------------

The power row is the analog channel's idle power from a transient at tt,
with both supplies and the reference currents counted. The logic's power in
operation comes from the flow bench (section 9.2): the routed logic after
the trim, with its activity from a simulation of the routed netlist, at the
typical Liberty and the 307.7 ns clock. The goal power_with_logic holds
their sum to the specification's 50 uW. The table gives both, and the areas.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - From
   * - analog channel, idle, tt (uW)
     - 47.82
     - transistors, extracted core (power row)
   * - logic in operation, search clock stopped (uW)
     - 1.32
     - routed logic, OpenSTA on the simulated activity (logic_power)
   * - channel with its logic (uW)
     - 49.14
     - goal power_with_logic, at most 50
   * - logic in operation before the clock stop (uW)
     - 7.23
     - the same procedure on the logic without the clock gate, one
       injection a step, outside CI
   * - drawn core gpf_core (um2)
     - 8352.5
     - layout, signoff/core.toml
   * - logic cells, fill excluded (um2)
     - 4735.6 (290 cells, 52 registers and the clock gate's latch)
     - routed logic

The logic's power is nearly all clock. Before the clock stop every register
was clocked at every crossing after the trim. The figure before the stop was
made once, outside CI, by the flow bench's procedure on the logic as it was
before the clock gate and the trim_failed output, with one injection a step
(the output and the gate's timing report taken out of copies of the SDC,
testbench and timing session), with the same clock tree of sg13g2_buf_1.
After the stop only the hit capture, the clock gate and the tree to them
toggle with the clock.

4. Crossings of the corner ranges
=================================

The corners judge process, supply and temperature together. ``make
crossings`` runs the shortest bench of each block once at the six crossings
that the specification's ranges allow, with the extracted core, outside CI.
Its configuration, benches/crossings.toml, includes the channel's own and
adds the six corners, so signoff judges the rows of each bench at each
crossing. The target gathers signoff's own tables of the runs into
build/crossings/table.md. The stability bench runs at cdet = 50 fF. The table
below is the record of the target before the comparator checks became rows,
and the target has not been run in full since.

.. list-table::
   :header-rows: 1

   * - Crossing
     - ENC (e)
     - Case 1 pulses / hits
     - Start-up (us)
     - Phase margin (deg)
     - Comparator recovery (ns)
     - Comparator delay (ns)
     - Comparator current (uA)
   * - ff, 70 C, 1.08 V, wcs
     - 108.6
     - 2 / 2
     - 27.9
     - 82.4
     - 16.0
     - 6.7
     - 3.70
   * - ff, 70 C, 1.08 V, bcs
     - 105.9
     - 2 / 2
     - 25.1
     - 83.2
     - 16.3
     - 6.7
     - 3.71
   * - ff, 70 C, 1.32 V, wcs
     - 107.7
     - 2 / 2
     - 25.9
     - 81.9
     - 17.4
     - 6.7
     - 3.75
   * - ss, -20 C, 1.08 V, bcs
     - 89.9
     - 2 / 2
     - 29.6
     - 81.8
     - 10.4
     - 11.4, over the 10 ns budget
     - 3.55
   * - ss, 70 C, 1.08 V, wcs
     - 108.7
     - 2 / 2
     - 39.2
     - 82.4
     - 13.5
     - 11.0, over the 10 ns budget
     - 3.58
   * - ff, -20 C, 1.32 V, wcs
     - 92.2
     - 2 / 2
     - 24.1
     - 81.0
     - 13.1
     - 7.4
     - 3.71

Every row holds at every crossing. The worst ENC is 108.7 e on the extracted
core, 11.3 e inside the limit. With the schematic core (``make
crossings-schematic``) the worst is 106.0 e.

5. Large hits
=============

The constant-current feedback returns the amplifier on a ramp, and a
large-signal return path, off at rest, takes over well above the baseline.
``make clearing`` finds at each corner, by bisection to 500 e from 4000 e,
the largest first hit that is still followed by a counted 1500 e hit one
crossing later, and then runs 16,000 e followed by 1500 e two to six
crossings later, all with the extracted core and outside CI.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - Largest first hit that clears one crossing later (e)
     - 20,156
     - 12,938
     - 31,156
   * - 16,000 e, then 1500 e 2 to 6 crossings later
     - counted at every gap
     - counted at every gap
     - counted at every gap
   * - Lowest comparator input before the second hit, gaps 2 to 6 (mV)
     - -4.1
     - -11.9
     - -3.5

A minimum-ionising particle in the 3D sensor gives 16,000 to 20,000 e, so a
20,000 e hit is cleared before the next crossing at tt and ff_hot but not at
ss_cold. There the gain stage's output saturates near 430 mV and recovers too
slowly (design failures, section 21). The stretch row ``clearing`` prints the
case at every corner in CI.

6. Sensor leakage
=================

The feedback absorbs the sensor's leakage, but it runs unbalanced by it, so
the CSA baseline and the threshold move with the leakage. ``make leakage``
trims the channel at 1 nA and then finds the threshold at 0.5 and 1.5 nA,
with the extracted core, outside CI.

.. list-table::
   :header-rows: 1

   * - Leakage (nA)
     - tt (e)
     - ss_cold (e)
     - ff_hot (e)
   * - 0.5
     - 1236.7
     - 1152.3
     - 1264.8
   * - 1.0
     - 1025.8
     - 983.6
     - 997.7
   * - 1.5
     - 814.8
     - 814.8
     - 744.5
   * - Coefficient (e/nA)
     - -422
     - -338
     - -520

The threshold row therefore holds only at the leakage of the start-up trim. A
leakage-compensation path is later work.

7. Comparator and trim DAC
==========================

The comparator's recovery and delay are rows of the sign-off configuration
(comparator_recovery, comparator_ramp_slope and comparator_delay), run in CI
at every corner. Their benches drive the comparator through the gain stage
and DAC at code 16, so its inputs sit at the gain stage's own level, with a
0.3 mV/ns falling input for the recovery and a step to 500 e above threshold
for the delay. The recovery bench's own slope is a row, so a wrong stimulus
fails. The offset and supply current come from ``make comparator`` (32
fixed-seed samples), outside CI. The comparator is schematic. The recovery
and delay come from the CI run of section 3, with the extracted core, and the
offset and current from the schematic core.

.. list-table::
   :header-rows: 1

   * - Figure
     - Budget
     - tt
     - ss_cold
     - ff_hot
   * - Recovery on a 0.3 mV/ns falling input (ns)
     - at most 25
     - 13.2
     - 10.8
     - 17.7
   * - Slope of that input (mV/ns)
     - -0.33 to -0.27
     - -0.300
     - -0.302
     - -0.299
   * - Delay for a 500 e step (ns)
     - at most 10 (plan)
     - 9.05
     - 11.03, missed
     - 6.81
   * - Random offset (mV rms)
     - at most 1 (plan)
     - 1.32, missed
     - 1.25, missed
     - 1.48, missed
   * - Supply current (uA)
     -
     - 3.64
     - 3.53
     - 3.76

The trim DAC steers 1, 2, 4, 8 and 16 units of 2.5 nA from 0.25 um by 5 um
sources into the gain-stage loads. Two rows at tt (trim_step and trim_bits,
extracted core) hold one step from code 15 to 16 between 30 and 70 e and each
bit within 25 % of its binary weight times bit 0's step. The CI run gave
45.6 e and a worst bit error of 0.0001. The unit sources are small
because the induced gate noise of 1 um by 20 um units gave 35 to 37 e of the
ENC. The cost is unit matching: the 16-unit bit spreads by about 0.3 LSB
over eight fixed-seed samples at tt. The trim range carries the comparator's
offset.

8. Drawn core
=============

gpf_core holds the CSA with its feedback and return path, both followers and
the injector. ``layout/gpf_core.py`` draws it from the kit's PCells, placed
one at a time and wired by explicit shapes. Cf (nine 2.5 fF units) and Cinj
(one unit) are one MIM array with dummies around it, the Krummenacher pair is
common-centroid and the followers are interdigitated. The input runs on its
own shielded track. ``signoff run signoff/core.toml`` in CI gives zero DRC
errors with the kit's KLayout deck and an LVS match, and the core measures
8352.5 um2. signoff runs the density rules only on cells marked for density,
which gpf_core is not, and runs no antenna rules, so neither was checked on
the core. The extraction brings Cf to 25.3 fF.

.. image:: plots/gpf_core_layout.png
   :width: 90%

The figure was made by ``tools/plot_layout.py`` (``make plot-layout``) from
``build/gds/gpf_core.gds``. The table gives the extracted wiring of the
sensitive nets (``signoff extract signoff/core.toml gpf_core``, typical
passives).

.. list-table::
   :header-rows: 1

   * - Net
     - Wiring (fF)
     - Largest parts (fF)
   * - in
     - 14.6
     - vssa 4.9, vdda 4.5, amp 2.7 (across Cf), fold 0.8
   * - amp
     - 49.8
     - vssa 35.9 (Cf bottom plates), vref 3.3, in 2.7
   * - out
     - 7.6
     - vdda 3.6, vssa 2.2, ref 1.0
   * - kf
     - 5.5
     - vdda 2.0, vssa 1.1, kmir 0.8, kr 0.8

9. Logic
========

gpf_logic (``rtl/gpf_logic.sv``) captures each rising comp edge into a hit
bit at the next crossing and runs the start-up search. After reset it waits
SETTLE crossings, then tries the trim bits from the MSB. Each trial bit is
applied one crossing before its first injection, and one injection takes
four crossings: strobe rises, the hit bit of the next crossing is counted,
strobe falls, and two crossings let the release decay. An injection hits
when it gave a comparator edge or when the comparator is still high at the
edge that lowers strobe, which a two-flop synchronizer samples, so a
comparator that sits high moves the search towards code 31. A bit is kept
when more than half of INJECTIONS injections hit. In reset and while
settling the logic holds code 31, the highest threshold. The comparator can
still fire while the channel settles after power-up, and hit is not gated by
trim_done, so the periphery ignores hit until trim_done is high. The table
lists its ports.

trim_failed rises with trim_done when the search ended at code 0 or 31, or
when the comparator was high before a strobe of the trial that set the final
code, so the channel would fire on its own. The periphery masks a flagged
pixel, which then reports no hits, and reads the flag out with the trim
codes. After trim_done the clock of the search registers, the comparator
synchronizer and the reset synchronizer is gated off by a latch and an AND
gate, and only the hit capture stays clocked. A new reset opens the gate
again.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - clk
     - in
     - bunch-crossing clock, 307.7 ns
   * - rst_n
     - in
     - reset, asserted low, released through a two-flop synchronizer
   * - comp
     - in
     - comparator output, asynchronous
   * - inject_request
     - in
     - strobe request of the periphery, passed to strobe outside the search
   * - hit
     - out
     - one bit for each comparator pulse, at the next crossing
   * - strobe
     - out
     - injector strobe
   * - trim[4:0]
     - out
     - trim code
   * - trim_done
     - out
     - high once the search has ended
   * - trim_failed
     - out
     - with trim_done, high when the channel could not be trimmed

The parameters of the routed logic are given below. With them trim_done
rises 2803 crossings (862.5 us) after rst_n is released: two crossings for
the reset synchronizer, SETTLE, and five trials of one crossing for the trial
bit and four for each injection.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Default
     - Function
   * - INJECTIONS
     - 127
     - injections a trim step, chosen from the model's dispersion (section
       3.3). The transistor benches build the logic with 1, because they
       are noiseless.
   * - SETTLE
     - 256
     - crossings from the release of reset to the first trial bit, after the
       reset synchronizer

9.1 Testbench and reset test
----------------------------

``tests/logic/gpf_logic_channel_tb.sv`` runs the logic against a behavioural
channel whose threshold, trim steps, ENC, calibration charge and peaking
time are those of the model at tt (``tests/logic/channel_model.svh``,
written by ``tools/logic_channel_model.py`` from ``tests/cases/model_tt.json``,
which holds the model bench's nominal run at tt). Each case adds a channel
offset. The search must end at the code that the model's search gives on
the same noise draws, with trim_done on schedule, and every comparator pulse
must give one hit bit at the next crossing. The cases run at INJECTIONS of
1, 3, 4, 64 and 127.

.. list-table::
   :header-rows: 1

   * - Case
     - Offsets (e)
     - Code check
   * - Noiseless
     - -400, -150, +150, +400, +900 (code 0), -600 (code 31)
     - exact
   * - Sensor hits between injections
     - -150, +400
     - exact
   * - Sensor hits in the counted crossings
     - +400, -400
     - exact, such a hit counts as an injection that hit
   * - inject_request toggled during the search
     - +150
     - exact
   * - Reset during the third trial bit
     - -400, +400
     - exact, on the schedule from the new release
   * - Noise of the ENC
     - -150, +150, -400, +400 with sensor hits, -150 with a reset
     - exact, and within one code of the noiseless search at 64 and 127
       injections
   * - Comparator stuck high, with and without inject_request
     - 0
     - code 31, flagged
   * - Comparator stuck low
     - 0
     - code 0, flagged
   * - Comparator rising 100 ns after an injection window and staying high
     - -150 (after the first injection), +400 (after trial 2), -150 and
       +900 (after the last injection)
     - exact, flagged when a later strobe saw it high or at code 0 or 31
   * - Comparator high through the first trial only
     - -150, +400
     - exact, flagged only at +400, where the search ends on that code

Every case also checks trim_failed against the model's search.
``tests/logic/gpf_logic_reset_tb.sv`` samples every output at every clock
through a whole search after each release of rst_n, and checks that code 31
is held in reset and during SETTLE. Reset is asserted at power-up, after the
search and during it. comp and inject_request may be unknown while rst_n is
low, and from each release both are driven. It runs with INJECTIONS and
SETTLE of 1 and 256, 64 and 1, and 127 and 256, the routed build.
``benches/logic_bench.py`` compiles both with ``iverilog -g2012 -Wall``, runs
them, and prints the figures of the rows logic_bench and logic_reset.

9.2 Stock flow
--------------

``flow/run.py`` (``make flow``, and the bench ``flow`` in CI) takes the logic
with its default parameters (INJECTIONS = 127, SETTLE = 256) through the kit's
stock OpenROAD flow for ihp-sg13g2, from synthesis to the routed layout, in
about one minute. The flow repairs the design at the kit's slow (1.08 V,
125 C) and fast (1.32 V, -40 C) Liberty. ``flow/gpf_logic.sdc`` puts the
crossing on clk, makes comp a clock of its own and derates cells and nets by
5 % early and late. Port delays take 30 % of the crossing on each side. rst_n
and the crossings between clk and comp are bounded to 3 ns with no hold
check, because the reset synchronizer and the hit capture resolve them.
OpenSTA then times the routed layout at both corners with the same SDC,
with the clock gate's setup and hold checked as its own path group. The
clock tree is built from sg13g2_buf_1 only (design failures, section 24).
The kit's Liberty is made at 125 C and -40 C, outside the specification's
range, so both corners are pessimistic.

The logic's power in operation comes from a simulation of its activity. The
flow bench simulates the routed netlist in Icarus with the kit's
standard-cell models (``flow/gpf_logic_operation_tb.sv``, zero delays):
reset, the search on a behavioural comparator, which must end at its known
code with trim_done on the schedule of section 9, and then 2000 crossings
after trim_done with the clock running and one comparator pulse in 100
crossings, dumped to a VCD. The routed netlist has no parameters, so the
bench reads INJECTIONS and SETTLE from the defaults of ``rtl/gpf_logic.sv``
and gives them to the simulation, which prints the crossings that the
search took (``trim_crossings``). OpenSTA reads the dump
onto the routed netlist with its typical parasitics and gives the power at
the typical Liberty (1.2 V, 25 C). The bench fails when the simulation
fails, the dump is missing, or an input or output pin is left without
activity from it. The older figures from set toggle rates are still printed
(``total_power_uw``), and with the gated clock counted as running they
describe the search, not operation.

9.3 Figures of the logic
------------------------

The table gives the figures of the CI run named in section 3: the logic
bench and the reset test in Icarus, and the flow with OpenSTA on the routed
layout.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - checks of the testbench at INJECTIONS 1, 3, 4, 64 and 127
     - 1465, 2605, 3181, 37,385 and 73,289
   * - failed checks (logic_bench)
     - 0
   * - output samples of the reset test, and its checks of the code held in
       reset and during SETTLE
     - 113,205 and 3150
   * - unknown output samples (logic_reset)
     - 0
   * - setup slack, slow / fast (ns)
     - 1.651 / 2.463
   * - hold slack, slow / fast (ns)
     - 0.283 / 0.123
   * - clock-gate setup and hold slack, slow (ns)
     - 152.7 and 0.905
   * - clock-gate setup and hold slack, fast (ns)
     - 153.4 and 0.377
   * - detailed-routing DRC and antenna violations
     - 0
   * - cells, fill excluded
     - 290 (52 registers and one latch)
   * - cell area (um2)
     - 4735.6
   * - power in operation, activity from simulation, typical (uW)
     - 1.32
   * - power from set toggle rates with the search clock running, typical
       (uW)
     - 11.10 dynamic, 0.082 leakage
   * - crossings from the release of rst_n to trim_done, routed netlist
     - 2803 (862.5 us)
   * - wall time of the flow bench (s)
     - 100

The worst slack is the hold slack at the fast corner. The planted faults
``tests/faults/logic_majority.patch`` (a trial bit kept when half of the
injections hit instead of more than half) and
``tests/faults/logic_edges_only.patch`` (trials decided on comparator edges
only) make the logic bench fail. The flow's own ``make lvs`` fails as
installed and is not run.

10. Planted faults
==================

Each planted fault is a patch that signoff applies to a copy of the project,
and each was caught in the CI run of section 3.

.. list-table::
   :header-rows: 1

   * - Fault
     - Slip
     - Caught by
   * - dac_reference_cut
     - the trim DAC's reference pin renamed, so the DAC steers almost no
       current
     - row trim_step: one LSB of -0.005 e against 30 to 70 e
   * - dac_bits_swapped
     - trim3 and trim4 swapped where the channel connects the DAC
     - row model_threshold: the model's bit steps trade places and its search
       ends at 843 e
   * - core_cf_open
     - one Cf unit of the drawn core left unconnected
     - LVS of ``signoff/core.toml``
   * - logic_majority
     - the search keeps a bit when half of its injections hit
     - row logic_bench: 83 failed checks
   * - logic_edges_only
     - each trial decided on the comparator's edge only, not its level
     - row logic_bench: 67 failed checks, in the stuck-high cases

11. Not run or not met
======================

The items below are open, and each stands in ``signoff/pending``, which CI
prints.

- A 20,000 e hit followed by 1500 e one crossing later gives one comparator
  pulse at ss_cold (stretch row clearing, section 5). The largest first hit
  that clears is 12,938 e there. The attempts are recorded in the design
  failures (doc/failures.rst), sections 10 to 13 and 21.
- The comparator's delay for a 500 e step is 11.03 ns at ss_cold and
  11.36 ns at ss, -20 C, 1.08 V with bcs passives, against the plan's 10 ns
  budget. It is the project row comparator_delay, run in CI on the extracted
  core, and is listed as geopixelfront:spec:comparator_delay.
- The comparator's random offset is 1.25 to 1.48 mV rms against the plan's
  1 mV. It is a schematic figure of a budget, not a row. The trim range
  carries the offset.
- The ENC stretch goal of 80 e at tt is missed (99.2 e, listed as
  enc_stretch).

The channel works only at the bench's 1 nA of sensor leakage (section 6),
white noise on vth enters the signal band, large hits of 40,000 e and more
lose the following crossings, several devices of the CSA are longer than the
kit model's 10 um, and the nominal channel trims to code 19 instead of 16.
These are open rows of the design review (R21, R23, R24, R25 and R27) and
are not yet rows of the sign-off configuration.

The following were not run. The model, dispersion and agreement run at tt
only, as the specification states them, so the model was not fitted at
ss_cold or ff_hot. The comparator, gain stage and trim DAC have no layout,
so only the core is extracted. ngspice has no periodic noise analysis, so
the ENC of the clocked channel is an estimate from .noise. The leakage
coefficient, the clearing charge and the crossings were recorded outside CI
(sections 4 to 6) and are not rerun on each landing, and ``make crossings``
was not run for the present logic and benches. The logic was run through the
flow with its default parameters only. The choice of 127 injections a step
rests on the model, whose noise is white and independent from one injection
to the next. No transistor run has noise, and the transistor benches search
with one injection a step, so the product's search was run only in Icarus
and in the model. trim_failed is bridged out of the
logic in every transistor bench but is not recorded in any of them, so it
was observed only in the Icarus testbenches. The netlist simulation behind
the logic's power has zero delays. The comparator's offset bench
(``benches/offset.sp``, ``make spread``) still sweeps vth in a DC analysis
that signoff runs, outside the project's runner, so an operating-point
fallback there would not fail it.
