# geopixelfront

geopixelfront is one readout channel of a hybrid pixel detector chip in IHP
SG13G2: a charge-sensitive amplifier with constant-current (Krummenacher)
feedback, a band-pass gain stage, a comparator, a 5-bit trim DAC, a
test-charge injector, and the logic that trims the threshold at start-up.
The datasheet, [doc/datasheet.rst](doc/datasheet.rst), describes the channel
with its diagram, ports and operating conditions, and gives every figure with
the run that made it.

## 1. Status

Every binding row of the specification is met at tt, ss_cold and ff_hot,
with the charge amplifier, its feedback, followers and injector (gpf_core)
drawn, checked and simulated after extraction. `signoff/core.toml` ends in
SIGNOFF PASS, and `signoff/geopixelfront.toml` in SIGNOFF OPEN, whose only
open item is the project's comparator-delay row. The channel with its logic
draws 49.1 uW at tt, inside the 50 uW limit, because the search's clock stops
after the trim. `signoff/pending`, which CI prints, lists every figure not
yet met with its best value: the stretch row on ENC (at most 80 e at tt,
99.2 e), the project's stretch row on clearing a 20,000 e hit (missed at
ss_cold), and the plan's comparator delay and offset budgets.

The channel still works only at the bench's 1 nA of sensor leakage, and
large hits of 40,000 e and more lose the following crossings. The
datasheet's section on what was not run or not met says what remains.

## 2. Setting up and running

The project needs these tools on PATH: `signoff` (the project's sign-off
command; only its final line `SIGNOFF PASS` is signed off), ngspice 45 with
the XSPICE code models and Icarus Verilog's `ivlng` library, Icarus Verilog
(`iverilog`, `vvp`), KLayout (`klayout`), Magic and netgen (used by
`signoff`), OpenROAD and Yosys with OpenROAD-flow-scripts in `$FLOW_HOME`,
Python 3.11 with `venv`, and the IHP SG13G2 PDK under `$PDK_ROOT`. The
Python package `geopixelfront` and its dependencies (numpy, scipy,
matplotlib, and pytest for the tests) are installed from `pyproject.toml`
into `build/venv`.

Two commands set up and exercise a fresh machine:

    make          # builds the logic for d_cosim, the venv and the core's GDS, simulates case 1 at tt, writes build/plots/case1_tt.png
    make check    # builds, runs the tests, runs signoff on signoff/geopixelfront.toml and signoff/core.toml, prints signoff/pending

`.ci/run` installs what it needs and runs `make check`. While working,
`signoff sim signoff/geopixelfront.toml BENCH --corner tt` runs one bench at
one corner. `make layout` writes the core's GDS to `build/gds/gpf_core.gds`,
and `signoff extract signoff/core.toml gpf_core` writes its extracted netlist
to `build/extracted/gpf_core.spice`.

The targets below run outside CI and write their records under `build/`.
Each runs two or three simulations at a time.

| Target | Runs |
|---|---|
| make crossings | noise, hits, startup, stability and the comparator benches at the six crossings of `benches/crossings.toml`, extracted core, judged by signoff |
| make crossings-schematic | the noise bench at the six crossings, schematic core |
| make clearing | largest clearing first hit per corner, and 16,000 e at gaps of 2 to 6 crossings |
| make leakage | threshold at 0.5, 1 and 1.5 nA of sensor current per corner |
| make comparator | comparator delay, and offset over 32 samples per corner, schematic |
| make spread | static threshold of 32 mismatch samples per corner, schematic |
| make model | the model bench at tt, nominal and 32 mismatch samples |
| make agreement | the agreement bench at tt |
| make flow | the logic through the stock flow, with its power in operation |
| make logic-bench | the logic testbenches and the reset test |
| make plots SPEC_RUN=DIR | the datasheet's model plots from the spec folder of a signoff run |

## 3. Repository

| Folder | Contents |
|---|---|
| blocks/ | analog subcircuits |
| layout/ | klayout.db script that draws gpf_core |
| rtl/ | synthesisable logic |
| benches/ | ngspice decks and their shared parts, post scripts, the command benches (model, agreement, logic, clearing search), the d_cosim wrapper, and the block and crossing configurations |
| src/geopixelfront/ | the channel model and its fit, the S-curve fit, and measurement code |
| tests/ | tests of the measurement code and the model, the logic testbenches, test cases and planted faults |
| tools/ | plot scripts, generators of test cases and of the logic's channel model, and the model's table of injections a trim step |
| flow/ | stock-flow configuration, SDC and hooks of the logic, its run script, timing and power session |
| signoff/ | sign-off configurations, the locked limits and the pending list |
| doc/ | datasheet, design review table, design failures and the datasheet's plots |
