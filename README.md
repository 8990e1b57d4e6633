# geopixelfront

geopixelfront is one readout channel of a hybrid pixel detector chip in IHP
SG13G2. A 3D silicon sensor (150 fF, 1 nA leakage) is bump-bonded to its
input, and the channel turns a charge above 1000 electrons into a hit bit that
the chip periphery latches at every bunch crossing (307.7 ns). A folded-cascode
charge-sensitive amplifier (CSA) with constant-current Krummenacher feedback
integrates the charge on 25 fF, a band-pass differential gain stage shapes it,
a continuous-time comparator decides, and a 5-bit current DAC trims the
threshold. At start-up, SystemVerilog logic runs a successive-approximation
search of the trim code with the on-pixel test-charge injector. Every analog
block is a hand-written SPICE subcircuit on the kit's sg13_lv MOS, cap_cmim and
rppd devices, for 1.08 to 1.32 V and -20 to 70 C.

```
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
```

## 1. Status

The whole channel works at every corner with the core drawn and extracted.
`layout/gpf_core.py` draws the charge amplifier, its feedback, followers and
the injector from the kit's PCells. The core passes the kit's DRC and the LVS
in `signoff/core.toml` (SIGNOFF PASS), and every bench of the channel in
`signoff/geopixelfront.toml` simulates its extracted netlist, so the ENC and
time-walk rows are judged on the extracted core as the specification states.
Every transistor row is met at tt, ss_cold and ff_hot (section 3), including
four fixed-seed mismatch samples of the trimmed threshold and of case 1 at
each corner. The logic passes its own testbench on a channel model and its
reset test in Icarus (section 3.9), and goes through the kit's stock OpenROAD
flow with no negative slack and no routing violation (section 3.10). The
Python model, the model and agreement benches, one of the four planted faults
and the datasheet are not built yet. A 20,000 e hit followed by 1500 e one
crossing later is not counted at ss_cold, and the comparator misses two
budgets of the plan. Each of these stands in `signoff/pending`, which CI
prints.

## 2. Blocks

The blocks below are each one subcircuit in `blocks/`. The ports are in order.

| Block | Ports | Function |
|---|---|---|
| gpf_csa | in fb out ref vref vth ibias ifeedback vdda vssa | CSA, Cf of nine MIM units, Krummenacher feedback and a large-signal return path into fb, main and replica followers |
| gpf_injector | out strobe vhigh vlow vddd vssa | 2.5 fF MIM whose bottom plate moves from vhigh to vlow while strobe is high |
| gpf_core | in out ref vref vth ibias ifeedback strobe vhigh vlow vdda vddd vssa | gpf_csa and gpf_injector, fb joined to in (drawn by layout/gpf_core.py) |
| gpf_gain_stage | inp inn outp outn ibias vdda vssa | PMOS pair, split tails, rppd and MIM degeneration, rppd loads |
| gpf_trim_dac | outp outn trim0 trim1 trim2 trim3 trim4 ibias vdda vddd vssa | 1, 2, 4, 8 and 16 units of 2.5 nA (0.25 um by 5 um sources), a high bit steers into outn |
| gpf_comparator | inp inn out ibias vdda vssa | continuous-time comparator, out high when inp is above inn |
| gpf_channel | in comp strobe trim0..trim4 vref vth ibias_csa ibias_gain ibias_dac ibias_comp ifeedback vhigh vlow vdda vddd vssa | the analog channel, with sg13g2_buf_1 cells at its digital pins |
| gpf_logic (`rtl/`) | clk rst_n comp inject_request hit strobe trim[4:0] trim_done | hit capture and start-up trim search |

The benches bias the channel as follows. Each reference current is drawn from
vdda through the block's own diode, so the supply current counts it.

| Input | Value | Source |
|---|---|---|
| ibias_csa, ibias_gain, ibias_comp | 1 uA each, drawn out of the pin | current source with 100 MOhm |
| ibias_dac | 20 nA, drawn out of the pin | current source with 10 GOhm |
| ifeedback | 8 nA into the pin (about 6.5 nA in the feedback tail) | current source with 10 GOhm |
| vref | 0.60 V | 1 kOhm |
| vth | vref + 28 mV, at every corner | 1 kOhm |
| vhigh, vlow | 0.45 V, and 0.45 V less the calibrated step | 1 kOhm |
| clock | 307.7 ns, 1 ns edges | 100 Ohm |

## 3. Results

The corners are tt (1.2 V, 27 C), ss_cold (1.08 V, -20 C, passives wcs) and
ff_hot (1.32 V, 70 C, passives bcs). Unless a table says otherwise, the
figures come from `signoff run signoff/geopixelfront.toml` as CI runs it
(`make check`). In that run every channel bench simulates the extracted core
(Magic's netlist of `build/gds/gpf_core.gds`, capacitance only) with the gain
stage, trim DAC, comparator and kit buffers as schematics. signoff labels
these rows "schematic" because the other blocks are; each run folder's
`cells.spice` holds the extracted gpf_core. The transistor runs are noiseless,
and thresholds are in true electrons, because the trimming benches first
measure the injected charge per volt against a 1000 e sensor charge.

### 3.1 Specification rows

The table gives every row that has a bench.

| Row | Limit | tt | ss_cold | ff_hot | From |
|---|---|---|---|---|---|
| function_typ, function: case 1 hit bits latched | exactly 2 | 2 | 2 | 2 | extracted core, logic in d_cosim |
| hits: case 1 comparator pulses | exactly 2 | 2 | 2 | 2 | extracted core, logic in d_cosim |
| enc: ENC (e rms) | at most 120 | 99.2 | 92.9 | 104.9 | extracted core, schematic gain stage, .noise |
| enc_stretch: ENC at typical (e rms) | at most 80 (stretch) | 99.2, missed | | | extracted core |
| timewalk: edge after 1500 e (ns) | at most 150 | 41.5 | 39.5 | 41.5 | extracted core, after the trim |
| threshold: after the trim (e) | 940 to 1060 | 1025.8 | 983.6 | 997.7 | extracted core, bisection to 4.7 e |
| injector_cap (fF) | reported | 2.683 | 2.890 | 2.482 | extracted core, against a 1000 e sensor charge |
| phase_margin (deg), cdet 50 / 150 / 300 fF | at least 55 | 82.0 / 82.7 / 83.8 | 81.2 / 81.9 / 83.0 | 82.6 / 83.3 / 84.3 | schematic CSA with the core's extracted wiring, Tian's method |
| power (uW) | at most 50 at tt | 47.8 | | | extracted core, idle transient |
| startup: settling of out to 1 mV of its operating point (us) | at most 50 | 27.5 | 33.8 | 22.8 | extracted core, 1 us ramp |
| logic_bench: failed checks of the logic testbench | at most 0 | 0 | | | Icarus, channel model with placeholder parameters |
| logic_reset: unknown outputs after reset | at most 0 | 0 | | | Icarus |
| flow_slack: worst setup or hold slack, slow and fast (ns) | at least 0 | 0.115 | | | routed logic, OpenSTA (section 3.10) |
| flow_violations: routing and antenna violations | at most 0 | 0 | | | routed logic |
| dispersion and agreement rows | | not built | | | |

The trimmed code was 19, 18 and 18 at tt, ss_cold and ff_hot, the injected
charge per volt 17093, 18558 and 15655 e/V, and the signal at the comparator
input 20.5, 22.6 and 18.7 uV/e with peaking times of 62, 59 and 63 ns.
signoff notes that the first operating point of the calibration and hits
benches needed ngspice's fallback. Both benches start in reset and measure
the injection scale before the search, and their post scripts fail a run
whose trim does not finish or whose injections are off schedule.

### 3.2 Rows of the project

The project adds three rows of its own to `signoff/geopixelfront.toml`. The
two mismatch rows run four fixed-seed mismatch samples at every corner, and
every sample must hold. The clearing row is a stretch row and gates nothing.

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| threshold_mismatch: threshold after the trim (e) | 940 to 1060 | 997.7 to 1021.1 | 993.0 to 1016.4 | 1021.1 to 1039.8 |
| function_mismatch: case 1 hit bits latched | exactly 2 | 2 in all four | 2 in all four | 2 in all four |
| trimmed codes of the four samples | | 21, 26, 19, 16 | 20, 25, 19, 16 | 23, 26, 19, 16 |
| clearing: pulses for 20,000 e then 1500 e one crossing later | exactly 2 (stretch) | 2 | 1, missed | 2 |

The nominal channel trims to code 18 or 19 rather than 16, so the samples
reach code 26 of 31. The core's own row in `signoff/core.toml` (`signoff run
signoff/core.toml`) holds the charge gain at the amplifier output for 1000 e
from the sensor between 5.45 and 7.37 uV/e (the plan's 6.41 uV/e within
15 %). It is 6.07, 5.67 and 6.53 uV/e at tt, ss_cold and ff_hot on the
extracted core.

### 3.3 Noise shares

The noise bench prints the share of each device group. On the extracted core
the devices of gpf_core are renamed, so their shares fall into one group, and
the table below comes from `signoff sim signoff/geopixelfront.toml noise
--schematic` at each corner. The schematic ENC is 96.5, 90.7 and 101.7 e, so
the drawn core adds 2.7, 2.2 and 3.2 e.

| Share (e rms), schematic | tt | ss_cold | ff_hot |
|---|---|---|---|
| input device | 48.3 | 44.2 | 52.0 |
| feedback, mirror and return path | 63.3 | 61.2 | 65.6 |
| followers | 22.3 | 20.8 | 23.2 |
| rest of the amplifier and its bias | 26.1 | 23.4 | 28.1 |
| sensor leakage | 22.0 | 21.7 | 22.1 |
| gain stage | 35.2 | 32.2 | 37.7 |
| trim DAC | 7.7 | 6.0 | 9.9 |
| injector and other | 4.1 | 4.0 | 4.5 |

### 3.4 Drawn core

The core measures 8352.5 um2 (`gpf_core.area_um2` from the LVS of
`signoff/core.toml`) and is shown in `doc/plots/gpf_core_layout.png`, which
`tools/plot_layout.py` made (`make plot-layout`). Cf is nine 2.5 fF MIM
units, which the extraction brings to 25.3 fF. The table gives the extracted
wiring (`signoff extract signoff/core.toml gpf_core`, typical passives).

| Net | Wiring (fF) | Largest parts (fF) |
|---|---|---|
| in | 14.6 | vssa 4.9, vdda 4.5, amp 2.7 (across Cf), fold 0.8, kmir 0.6, vref 0.5 |
| amp | 49.8 | vssa 35.9 (Cf bottom plates), vref 3.3, in 2.7, vcraw 1.7, vdda 1.7 |
| out | 7.6 | vdda 3.6, vssa 2.2, ref 1.0, amp 0.7 |
| kf | 5.5 | vdda 2.0, vssa 1.1, kmir 0.8, kr 0.8 |

### 3.5 Crossings

`make crossings` runs the shortest bench of each block once at the six
crossings that the specification's ranges allow, with the extracted core, and
writes `build/crossings/table.md`. The stability bench runs at cdet = 50 fF.
The comparator's recovery, delay and current come from its block benches,
which use the schematic.

| Crossing | ENC (e) | hits pulses / counted | startup (us) | phase margin (deg) | comparator recovery (ns) | comparator delay (ns) | comparator current (uA) |
|---|---|---|---|---|---|---|---|
| ff, 70 C, 1.08 V, wcs | 108.6 | 2 / 2 | 27.9 | 82.4 | 16.0 | 6.7 | 3.70 |
| ff, 70 C, 1.08 V, bcs | 105.9 | 2 / 2 | 25.1 | 83.2 | 16.3 | 6.7 | 3.71 |
| ff, 70 C, 1.32 V, wcs | 107.7 | 2 / 2 | 25.9 | 81.9 | 17.4 | 6.7 | 3.75 |
| ss, -20 C, 1.08 V, bcs | 89.9 | 2 / 2 | 29.6 | 81.8 | 10.4 | 11.4, over the 10 ns budget | 3.55 |
| ss, 70 C, 1.08 V, wcs | 108.7 | 2 / 2 | 39.2 | 82.4 | 13.5 | 11.0, over the 10 ns budget | 3.58 |
| ff, -20 C, 1.32 V, wcs | 92.2 | 2 / 2 | 24.1 | 81.0 | 13.1 | 7.4 | 3.71 |

Every row holds at every crossing. The worst ENC is 108.7 e, 11.3 e inside
the limit, on the extracted core. With the schematic core (`make
crossings-schematic`) it is 106.0, 102.7, 105.1, 87.4, 105.9 and 90.2 e in
the order of the table, so the schematic keeps 14.0 e of margin before the
layout takes its share.

### 3.6 Large hits

`make clearing` finds at each corner, by bisection to 500 e from 4000 e, the
largest first hit that is still followed by a counted 1500 e hit one crossing
later, with the extracted core. It then runs 16,000 e followed by 1500 e two
to six crossings later.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| largest first hit that clears one crossing later (e) | 20,156 | 12,938 | 31,156 |
| before the return path (first cut, schematic) | 14,100 | 17,000 | 11,500 |
| 16,000 e then 1500 e at gaps of 2 to 6 crossings | counted at every gap | counted at every gap | counted at every gap |
| lowest comparator input before the second hit, gaps 2 to 6 (mV from baseline) | -4.1 | -11.9 | -3.5 |

A minimum-ionising particle gives 16,000 to 20,000 e, so the large-signal
return path clears it at tt and ff_hot but not at ss_cold, where its release
is too steep for the gain stage (doc/failures.rst, section 21). This stands
in `signoff/pending`.

### 3.7 Leakage

`make leakage` trims the channel at 1 nA of sensor current, then adds or
removes 0.5 nA and finds the threshold again, with the extracted core. The
threshold falls as the leakage rises, because the feedback pair runs
unbalanced by the leakage and the CSA baseline rises. A leakage-compensation
path is later work in the specification, so the threshold row holds only at
the leakage of the trim.

| Leakage (nA) | tt (e) | ss_cold (e) | ff_hot (e) |
|---|---|---|---|
| 0.5 | 1236.7 | 1152.3 | 1264.8 |
| 1.0 | 1025.8 | 983.6 | 997.7 |
| 1.5 | 814.8 | 814.8 | 744.5 |
| coefficient (e/nA) | -422 | -338 | -520 |

### 3.8 Comparator and trim DAC

The block checks of `make test-blocks` and `make test-trim` run in CI. The
comparator's ramp check drives it through the gain stage and DAC at code 16,
so its inputs sit at the gain stage's own level, and the ramp falls at
0.3 mV/ns at the comparator. Its delay for a 500 e step and its offset come
from `make comparator` (32 fixed-seed samples), outside CI. All are
schematic. The nominal trim bits at tt step by 41.5, 82.9, 165.9, 331.7 and
663.4 e (`trim_bits` in CI), within 0.01 % of their binary weights.

| Figure | Budget | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| recovery on a 0.3 mV/ns falling input (ns) | at most 25 | 13.2 | 10.8 | 17.7 |
| delay for a 500 e step (ns) | at most 10 (plan) | 9.0 | 11.0, missed | 6.8 |
| random offset (mV rms) | at most 1 (plan) | 1.32, missed | 1.25, missed | 1.48, missed |
| trim step from code 15 to 16 (e) | 30 to 70 | 41.3 | | |

The trim DAC's unit sources are 0.25 um by 5 um, because the induced gate
noise of 1 um by 20 um units gave 35 to 37 e of the ENC. The cost is unit
matching: over eight fixed-seed samples at tt (`trim_bits`) the LSB was 35 to
46 e and the 16-unit bit spread by 13 e rms, about 0.3 LSB. The comparator's
two budget misses are recorded in doc/failures.rst (sections 19 and 20) and
stand in `signoff/pending`. The trim range carries the offset.

`doc/plots/case1_tt.png` is a copy of the plot that `make` writes with
`tools/plot_case1.py` from the hits bench at tt on the extracted core.

### 3.9 Logic

The logic testbench `tests/logic/gpf_logic_channel_tb.sv` runs gpf_logic
against a behavioural channel. Each rising strobe edge injects the
calibration charge plus Gaussian noise of the ENC (seeded `$dist_normal`),
and the comparator gives a 60 ns pulse at the peaking time when that charge
is above the threshold of the present trim code. The release gives no pulse.
The channel parameters are included from `tests/logic/channel_model.svh`,
which `tools/logic_channel_model.py` writes from a JSON file of the Python
model's parameters at tt (`make channel-model MODEL_JSON=FILE`). Until the
model run exists they are the placeholders of
`tests/cases/model_tt_placeholder.json`: 900 e at code 16, the trim steps of
section 3.8, a calibration charge of 1020 e, an ENC of 99 e and a peaking
time of 30 ns. Every case adds a channel offset, and the search must end at
the code of the model's own search on the same noise draws, with trim_done
on schedule. Every comparator pulse must give one hit bit at the next
crossing.

The cases below run at INJECTIONS of 1, 3, 4 and 64 with SETTLE = 4.

| Case | Offsets (e) | Code check |
|---|---|---|
| noiseless | -400, -150, +150, +400, +900 (code 0), -600 (code 31) | exact |
| sensor hits in half of the crossings with strobe low | -150, +400 | exact |
| sensor hits in half of the counted crossings | +400, -400 | exact, such a hit counts as an injection that hit |
| inject_request toggled during the search | +150 | exact |
| reset asserted during the third trial bit | -400, +400 | exact, on the schedule from the new release |
| noise of the ENC | -150, +150, -400, -400 with sensor hits, -150 with a reset | exact, and within one code of the noiseless search at 64 injections |

The reset test `tests/logic/gpf_logic_reset_tb.sv` samples hit, strobe, trim
and trim_done at every clock edge through a whole search after each release
of rst_n, at INJECTIONS 1 with SETTLE 256 and at INJECTIONS 64 with SETTLE 1.
Reset is asserted at power-up, after the search and during the search. While
rst_n is low, comp and inject_request may be unknown, and strobe, which
follows inject_request in reset, is then not sampled. From each release both
inputs are driven. `tools/logic_bench.py` (`make logic-bench`) compiles both
testbenches with `iverilog -g2012 -Wall`, runs them and prints the two figures
of the logic rows. The table gives them from `signoff sim
signoff/geopixelfront.toml logic`.

| Figure | Value |
|---|---|
| checks of the logic testbench | 30,452 |
| failed checks (logic_bench) | 0 |
| output samples of the reset test | 33,130 |
| unknown output samples (logic_reset) | 0 |

The planted fault `tests/faults/logic_majority.patch` keeps a trial bit when
half of the injections hit instead of more than half. The logic testbench
fails on it with 46 failed checks.
The ENC is an estimate from .noise at the gain-stage output, divided by the
peak of a 100 e transient in the same deck.

### 3.10 Logic through the stock flow

`make flow` runs `flow/run.py`, which CI runs as the bench `flow` of
`signoff/geopixelfront.toml`. It takes `rtl/gpf_logic.sv` with its default
parameters (INJECTIONS = 1, SETTLE = 256) through the kit's stock OpenROAD
flow for ihp-sg13g2, from synthesis with the slang front end to the routed
layout, in about one minute. The flow repairs the design at the kit's slow
(1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty with a hold margin of
0.1 ns. The SDC (`flow/gpf_logic.sdc`) puts the 307.7 ns crossing on clk,
makes comp a clock of its own and derates cells and nets by 5 % early and
late. Port delays take 30 % of the crossing on each side, counted from the
clock's mean arrival at the registers. rst_n and the crossings between clk
and comp are bounded to 3 ns with no hold check, because the reset
synchronizer and the hit capture resolve them.

`flow/report.tcl` then times the routed layout in OpenSTA at both corners
with the same SDC. The flow's extraction is scaled by 1.12 at slow and 0.88
at fast for capacitance, and power comes from the typical Liberty (1.2 V,
25 C). The table gives the figures of that run on the routed layout.

| Figure | Value |
|---|---|
| setup slack, slow / fast (ns) | 2.158 / 2.670 |
| hold slack, slow / fast (ns) | 0.272 / 0.115 |
| detailed-routing DRC and antenna violations | 0 |
| cells, fill excluded | 148 (33 registers) |
| cell area (um2) | 2756.1 |
| dynamic power at typical (uW) | 7.33 |
| leakage at typical (uW) | 0.054 |

The worst setup slack lies on the 3 ns crossing bound. The path from
inject_request to strobe keeps 122.7 ns and the register paths about 215 ns.
The power assumes one comparator pulse in 100 crossings and static periphery
inputs after the trim, so nearly all of it is the clock in its tree and at
the registers. The kit's Liberty is made at 125 C and -40 C, outside the
specification's -20 to 70 C, so both corners are pessimistic.

## 4. Setting up and running

The project needs these tools on PATH: `signoff` (the sign-off command; only
its final line `SIGNOFF PASS` counts as signed off), ngspice 45 with the
XSPICE code models and Icarus Verilog's `ivlng` library, Icarus Verilog
(`iverilog`, `vvp`), KLayout (`klayout`, which draws the core with the kit's
PCells), Magic and netgen (used by `signoff`), OpenROAD and Yosys with
OpenROAD-flow-scripts in `$FLOW_HOME`, Python 3 with `venv`, and the IHP SG13G2
PDK under `$PDK_ROOT`. The Python packages (numpy, scipy, matplotlib, pytest) are
installed into `build/venv` from `requirements.txt`.

Two commands set up and exercise a fresh machine:

    make          # builds the logic for d_cosim, simulates case 1 on the channel at tt, writes build/plots/case1_tt.png
    make check    # builds, runs the tests and block checks, runs signoff on signoff/geopixelfront.toml and signoff/core.toml, prints signoff/pending

`make layout` writes the core's GDS to `build/gds/gpf_core.gds`, and
`signoff extract signoff/core.toml gpf_core` writes its extracted netlist to
`build/extracted/gpf_core.spice`. `.ci/run` installs what it needs and runs
`make check`. While working, `signoff sim signoff/geopixelfront.toml BENCH
--corner tt` runs one bench at one corner.

The targets below run outside CI and write their records under `build/`.
Each runs two or three simulations at a time.

| Target | Runs |
|---|---|
| make crossings | noise, hits, startup, stability and the comparator benches at the six crossings, extracted core |
| make crossings-schematic | the noise bench at the six crossings, schematic core |
| make clearing | largest clearing first hit per corner, and 16,000 e at gaps of 2 to 6 crossings |
| make leakage | threshold at 0.5, 1 and 1.5 nA of sensor current per corner |
| make comparator | comparator delay, and offset over 32 samples per corner |
| make spread | static threshold of 32 mismatch samples per corner |

## 5. Repository

| Folder | Contents |
|---|---|
| blocks/ | analog subcircuits |
| layout/ | klayout.db script that draws gpf_core |
| rtl/ | synthesisable logic |
| benches/ | ngspice decks of the specification rows, their shared parts, post scripts and the d_cosim wrapper |
| src/geopixelfront/ | measurement code: pulse counting, threshold from trials, settling, Tian's loop gain, ENC shares, sweeps, clearing and crossing tables, logic bench counts, flow reports |
| tests/ | tests of the measurement code, the logic testbenches, their channel model parameters, block checks outside the rows, the crossing configuration, and planted faults |
| tools/ | plot scripts, the scripts of the clearing search, leakage and crossing tables, the logic bench and its channel model generator |
| flow/ | stock-flow configuration, SDC and hooks of the logic, its run script and timing session |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| doc/ | design review table and design failures |
