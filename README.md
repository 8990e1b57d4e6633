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

This is the first cut of the whole channel on schematics. Every transistor row
of the specification has its bench and is met at every corner on the schematic
(section 3). The core is drawn by `layout/gpf_core.py` and passes the kit's
DRC and LVS in `signoff/core.toml`, but the channel's configuration does not
use its extraction yet, so the rows that the specification states on the
extracted core (ENC and time walk) are judged on the schematic core for now.
The Python model, the model and agreement benches, the logic's own benches,
the OpenROAD flow, three of the four planted faults and the datasheet are not
built yet. Each stands in `signoff/pending`, which CI prints.

The drawn core is shown in `doc/plots/gpf_core_layout.png`, which
`tools/plot_layout.py` made (`make plot-layout`). Its extraction adds 2.9 fF
of top-plate overlap and wiring across Cf, so the charge gain at the amplifier
output is 5.12 uV/e at ss_cold, below the core's own bound of 5.45 uV/e, and
that row stands in `signoff/pending`.

## 2. Blocks

The blocks below are each one subcircuit in `blocks/`. The ports are in order.

| Block | Ports | Function |
|---|---|---|
| gpf_csa | in fb out ref vref vth ibias ifeedback vdda vssa | CSA, Krummenacher feedback into fb, main and replica followers |
| gpf_injector | out strobe vhigh vlow vddd vssa | 2.5 fF MIM whose bottom plate moves from vhigh to vlow while strobe is high |
| gpf_core | in out ref vref vth ibias ifeedback strobe vhigh vlow vdda vddd vssa | gpf_csa and gpf_injector, fb joined to in (drawn by layout/gpf_core.py) |
| gpf_gain_stage | inp inn outp outn ibias vdda vssa | PMOS pair, split tails, rppd and MIM degeneration, rppd loads |
| gpf_trim_dac | outp outn trim0 trim1 trim2 trim3 trim4 ibias vdda vddd vssa | 1, 2, 4, 8 and 16 units of 2.5 nA, a high bit steers into outn |
| gpf_comparator | inp inn out ibias vdda vssa | continuous-time comparator, out high when inp is above inn |
| gpf_channel | in comp strobe trim0..trim4 vref vth ibias_csa ibias_gain ibias_dac ibias_comp ifeedback vhigh vlow vdda vddd vssa | the analog channel, with sg13g2_buf_1 cells at its digital pins |
| gpf_logic (`rtl/`) | clk rst_n comp inject_request hit strobe trim[4:0] trim_done | hit capture and start-up trim search |

The benches bias the channel as follows. Each reference current is drawn from
vdda through the block's own diode, so the supply current counts it.

| Input | Value | Source |
|---|---|---|
| ibias_csa, ibias_gain, ibias_comp | 1 uA each, drawn out of the pin | current source with 100 MOhm |
| ibias_dac | 20 nA, drawn out of the pin | current source with 10 GOhm |
| ifeedback | 8 nA into the pin | current source with 10 GOhm |
| vref | 0.60 V | 1 kOhm |
| vth | vref + 28 mV, at every corner | 1 kOhm |
| vhigh, vlow | 0.45 V, and 0.45 V less the calibrated step | 1 kOhm |
| clock | 307.7 ns, 1 ns edges | 100 Ohm |

## 3. Results

The figures below come from `signoff run signoff/geopixelfront.toml` as CI runs
it (`make check`), on the schematic netlists, because no layout is extracted
yet. The corners are tt
(1.2 V, 27 C), ss_cold (1.08 V, -20 C, passives wcs) and ff_hot (1.32 V, 70 C,
passives bcs).

| Row | Limit | tt | ss_cold | ff_hot | From |
|---|---|---|---|---|---|
| function_typ, function: case 1 hit bits latched | exactly 2 | 2 | 2 | 2 | schematic, with the logic in d_cosim |
| hits: case 1 comparator pulses | exactly 2 | 2 | 2 | 2 | schematic, with the logic in d_cosim |
| enc: ENC (e rms) | at most 120 | 106.9 | 99.6 | 113.4 | schematic core and gain stage, .noise |
| enc_stretch: ENC at typical (e rms) | at most 80 (stretch) | 106.9, missed | | | schematic |
| timewalk: edge after 1500 e (ns) | at most 150 | 42.2 | 41.3 | 42.4 | schematic core, after the trim |
| threshold: after the trim (e) | 940 to 1060 | 985 | 975 | 995 | schematic, staircase in true electrons |
| injector_cap (fF) | reported | 2.504 | 2.734 | 2.274 | schematic |
| phase_margin (deg), cdet 50 / 150 / 300 fF | at least 55 | 78.8 / 79.6 / 80.9 | 78.4 / 79.2 / 80.4 | 78.8 / 79.6 / 80.9 | schematic, Tian's method |
| power (uW) | at most 50 at tt | 45.5 | | | schematic, idle transient |
| startup: settling to 1 mV (us) | at most 50 | 18.5 | 25.1 | 14.7 | schematic, 1 us ramp |
| dispersion, agreement, logic and flow rows | | not built | | | |

The benches also print the figures below, which are not rows. The trim code
is the one the start-up search chose in the calibration bench, and the ENC
shares are the rms contributions of each device group to the ENC.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| trimmed code | 16 | 16 | 16 |
| injected charge per volt (e/V), measured in the trimming benches | 15599 | 17125 | 14134 |
| signal at the comparator input (uV/e) and peaking time (ns) | 20.0, 58.9 | 22.0, 56.5 | 18.6, 59.5 |
| ENC shares (e): input device, rest of amplifier, feedback, leakage, followers, gain stage, other | 50, 29, 69, 22, 25, 39, 27 | 46, 28, 66, 22, 23, 36, 20 | 53, 30, 71, 22, 25, 42, 36 |

The feedback current was moved from the planned 15 nA to 8 nA to bring the
ENC under its limit at ff_hot (doc/failures.rst, section 5). The comparator
misses two of its own budgets from the plan, which are not rows: its delay for
a 500 e step is 13 to 16 ns against 10 ns, and its random offset is 2.4 mV rms
against 1 mV, which the trim range carries (doc/design_review.rst, section 2).
Its recovery on a 0.3 mV/ns falling input at ff_hot is 24.9 ns against 25 ns,
so that block check passes with almost no margin. A 16,000 e hit followed by a
1500 e hit one crossing later gives one pulse, not two (doc/failures.rst,
section 8).

`doc/plots/case1_tt.png` is a copy of the plot that `make` writes with
`tools/plot_case1.py`.

The trimming benches first measure the injected charge per volt against a
1000 e sensor charge at two step sizes, so thresholds are in true electrons.
The transistor runs are noiseless. The ENC is an estimate from .noise at the
gain-stage output, divided by the peak of a 100 e transient in the same deck.

## 4. Setting up and running

The project needs these tools on PATH: `signoff` (the sign-off command; only
its final line `SIGNOFF PASS` counts as signed off), ngspice 45 with the
XSPICE code models and Icarus Verilog's `ivlng` library, Icarus Verilog
(`iverilog`, `vvp`), KLayout (`klayout`, which draws the core with the kit's
PCells), Magic and netgen (used by `signoff`), Python 3 with `venv`, and the IHP SG13G2 PDK under
`$PDK_ROOT`. The Python packages (numpy, scipy, matplotlib, pytest) are
installed into `build/venv` from `requirements.txt`.

Two commands set up and exercise a fresh machine:

    make          # builds the logic for d_cosim, simulates case 1 on the channel at tt, writes build/plots/case1_tt.png
    make check    # builds, runs the tests and block checks, runs signoff on signoff/geopixelfront.toml and signoff/core.toml, prints signoff/pending

`make layout` writes the core's GDS to `build/gds/gpf_core.gds`, and
`signoff extract signoff/core.toml gpf_core` writes its extracted netlist to
`build/extracted/gpf_core.spice`. `.ci/run` installs what it needs and runs `make check`. While working,
`signoff sim signoff/geopixelfront.toml BENCH --corner tt` runs one bench at
one corner.

## 5. Repository

| Folder | Contents |
|---|---|
| blocks/ | analog subcircuits |
| layout/ | klayout.db script that draws gpf_core |
| rtl/ | synthesisable logic |
| benches/ | ngspice decks of the specification rows, their shared parts, post scripts and the d_cosim wrapper |
| src/geopixelfront/ | measurement code: pulse counting, staircase threshold, injection scale, Tian's loop gain, ENC shares |
| tests/ | tests of the measurement code, the logic testbench, block checks outside the rows, and planted faults |
| tools/ | plot scripts |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| doc/ | design review table and design failures |
