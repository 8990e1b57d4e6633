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
(section 3). The core is not drawn yet, so the rows that the specification
states on the extracted core (ENC and time walk) are judged on the schematic
core for now. The Python model, the model and agreement benches, the logic's
own benches, the OpenROAD flow, the drawn core, the planted faults and the
datasheet are not built yet. Each stands in `signoff/pending`, which CI prints.

## 2. Blocks

The blocks below are each one subcircuit in `blocks/`. The ports are in order.

| Block | Ports | Function |
|---|---|---|
| gpf_csa | in fb out ref vref vth ibias ifeedback vdda vssa | CSA, Krummenacher feedback into fb, main and replica followers |
| gpf_injector | out strobe vhigh vlow vddd vssa | 2.5 fF MIM whose bottom plate moves from vhigh to vlow while strobe is high |
| gpf_core | in out ref vref vth ibias ifeedback strobe vhigh vlow vdda vddd vssa | gpf_csa and gpf_injector, fb joined to in (the block to be drawn) |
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
it, on the schematic netlists (no layout is extracted yet). The corners are tt
(1.2 V, 27 C), ss_cold (1.08 V, -20 C, passives wcs) and ff_hot (1.32 V, 70 C,
passives bcs).

RESULTS_TABLE

The trimming benches first measure the injected charge per volt against a
1000 e sensor charge at two step sizes, so thresholds are in true electrons.
The transistor runs are noiseless. The ENC is an estimate from .noise at the
gain-stage output, divided by the peak of a 100 e transient in the same deck.

## 4. Setting up and running

The project needs these tools on PATH: `signoff` (the sign-off command; only
its final line `SIGNOFF PASS` counts as signed off), ngspice 45 with the
XSPICE code models and Icarus Verilog's `ivlng` library, Icarus Verilog
(`iverilog`, `vvp`), Python 3 with `venv`, and the IHP SG13G2 PDK under
`$PDK_ROOT`. The Python packages (numpy, scipy, matplotlib, pytest) are
installed into `build/venv` from `requirements.txt`.

Two commands set up and exercise a fresh machine:

    make          # builds the logic for d_cosim, simulates case 1 on the channel at tt, writes build/plots/case1_tt.png
    make check    # builds, runs the tests and block checks, runs signoff on signoff/geopixelfront.toml, prints signoff/pending

`.ci/run` installs what it needs and runs `make check`. While working,
`signoff sim signoff/geopixelfront.toml BENCH --corner tt` runs one bench at
one corner.

## 5. Repository

| Folder | Contents |
|---|---|
| blocks/ | analog subcircuits |
| rtl/ | synthesisable logic |
| benches/ | ngspice decks of the specification rows, their shared parts, post scripts and the d_cosim wrapper |
| src/geopixelfront/ | measurement code: pulse counting, staircase threshold, injection scale, Tian's loop gain, ENC shares |
| tests/ | tests of the measurement code, the logic testbench, and block checks outside the rows |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| doc/ | design review table and design failures |
