# devmono

devmono is a 10-bit, 100 kS/s differential successive-approximation ADC hard
macro on IHP SG13G2 for a wireless sensor node. Each input is sampled onto
the top plate of a 9-bit binary-weighted cap_cmim array by a constant-Vgs
bootstrapped NMOS switch, whose bootstrap charge and phase logic run from
Vref. The first decision compares the sampled inputs directly, and each
later decision moves one bottom plate of the higher side from Vref to ground
(monotonic switching). The comparator's input common mode therefore falls
from 0.5 V to about 0 V in every conversion, and the PMOS-input double-tail
comparator is sized for that excursion. A synchronous SystemVerilog
controller runs the sixteen cycles of each conversion from the 1.6 MHz
clock.

```
 vinp --[board 1 kohm]--[sar_sampler]--+-- top_p --------------+
                              ^        |                       +--> sar_comparator --> outp/outn
                   sample on vref      |                       |    (double tail,
                 sar_array (p) 256 128 .. 1 + dummy            |     NAND SR latch)
                 bottom plates: 9 x sar_driver from vref       |         ^ comp_clk
 vinn ......................... mirror: top_n ..........-------+         |
                                                                         |
 clk, rst_n --> sar_ctrl --> sample, comp_clk, dp[8:0], dn[8:0], data[9:0], done
```

## 1 Results

All figures below come from one run: `.ci/run` on a clean clone of commit
352e84e (2026-12-25, 07:40 to 08:02 UTC, **1350 s of wall time** on 8
cores, with a copy of the shared lock beside the clone so that the lock
check ran). Its `signoff run` ended SIGNOFF PASS for
`signoff/devmono.toml`, `signoff/sar_comparator.toml` and
`signoff/sar_sampler.toml`, and `signoff/pending` held no row. The corners
are tt (1.2 V, 27 C), ss_cold (1.08 V, -40 C) and ff_hot (1.32 V, 85 C).
The column "From" says which netlist or view the figure comes from.
Extracted means that the comparator and the sampler were simulated as Magic
extracted them from their layouts (capacitance only), with the arrays and
drivers from their schematics. Model means the real-number SystemVerilog
model fitted at the same corner from block runs on those netlists. Note that
signoff's own table labels the rows of the models configuration "met on the
schematic", although each bench's netlist there is the extraction (its
cells.spice reads "extracted by Magic"). A second run of `.ci/run` on a
clean clone of 8b67040 (08:24 to 08:47 UTC, **1362 s**, lock copy beside
it) also ended SIGNOFF PASS for all three configurations, and its
values.csv files were identical to the first run's, as were those of a
third run, on a clean clone of d30894a (08:51 to 09:14 UTC, 1362 s), after
the model's runs were made to share code with the rest of the project. The datasheet is in
`doc/datasheet.rst`.

| Row | Figure | Limit | tt | ss_cold | ff_hot | From | Status |
|---|---|---|---|---|---|---|---|
| main_tt, main_corners | dc code error from the fitted line (LSB) | at most 1 | 0.41 | 0.496 | 0.451 | extracted | met |
| comp_noise | comparator input-referred noise, worst common mode from 0 to 0.5 V (uV rms) | at most 450 | 164.07 | 118.89 | 205.98 | extracted | met |
| comp_offset_shift | largest offset change over common mode 0 to 0.5 V, 30 mismatch samples (mV) | at most 1 | 0.215 | - | - | extracted | met (tt only, as locked) |
| comp_resolve | clock edge to valid decision for 0.5 mV, worst common mode and sign (ns) | at most 150 | 15.32 | 30.09 | 10.32 | extracted | met |
| sampler_thd | sampler THD, -1 dBFS near Nyquist (dBc) | at most -66 | -81.96 | -79.36 | -82.01 | extracted | met |
| sampler_stress | largest terminal-pair voltage of any sampler device, whole sampler run (V) | at most 1.32 | 1.0518 | 1.0682 | 1.0458 | extracted | met |
| power_analog | analog core power from vdda and vref (uW) | at most 10 | 0.9083 | - | - | extracted | met (tt only, as locked) |
| power_logic | routed controller power at 1.6 MHz, typical Liberty (uW) | at most 10 | 4.8205 | - | - | routed layout | met |
| goal power_uw | power_analog plus power_logic (uW) | at most 10 | 5.7288 | - | - | extracted, routed layout | met |
| sndr | SNDR at -1 dBFS near Nyquist, 4096-sample coherent FFT (dB) | at least 57 | 60.67 | 60.79 | 60.49 | model | met |
| sndr_stretch | the same, stretch row (dB) | at least 59 | 60.67 | 60.79 | 60.49 | model | met |
| model_agreement | largest difference between model and transistor codes, sixteen inputs (LSB) | at most 1 | 0 | 1 | 1 | model, extracted | met |
| dnl_stretch | largest DNL from the model's code density, worst of 30 mismatch samples (LSB) | at most 0.5 | 0.125 | - | - | model, array schematic | met |
| logic_bench | failed checks of the self-checking bench around the model | 0 | 0 | - | - | RTL in Icarus | met |
| logic_reset | outputs unknown after reset in Icarus | 0 | 0 | - | - | RTL in Icarus | met |
| flow_drc | violations after detailed routing of sar_ctrl | 0 | 0 | - | - | routed layout | met |
| flow_setup_slow, flow_hold_slow | worst slacks, slow Liberty (1.08 V, 125 C), 5% derate (ns) | at least 0 | 9.65, 0.3735 | - | - | routed layout | met |
| flow_setup_fast, flow_hold_fast | worst slacks, fast Liberty (1.32 V, -40 C), 5% derate (ns) | at least 0 | 9.854, 0.1283 | - | - | routed layout | met |
| driver_settle | MSB group settled to 0.5 LSB, own row (ns) | at most 150 | 20.55 | 27.38 | 14.17 | schematic | met |
| lu_b_distance, lu_b_violations | farthest N+ point from a substrate tie, both drawn cells (um); areas beyond 20 um | at most 20; 0 | 10.77; 0 | - | - | layout | met |
| wide_metal_* | spaces under the wide-metal rules, Metal1, Metal2 to 5, TopMetal2 | 0 | 0 | - | - | layout | met |
| sar_comparator comp_resolve | the same row on the comparator's own configuration (ns) | at most 150 | 15.31 | 30.09 | 10.32 | extracted | met, DRC and LVS clean |
| sar_sampler sampler_stress | stress over the short sampler bench, on the sampler's own configuration (V) | at most 1.32 | 1.0511 | 1.068 | 1.0497 | extracted | met, DRC and LVS clean |

All four planted faults were caught in the same run. Crossing the outputs
of the p-side drivers of the 128-unit and 64-unit groups in sar_core drops
the model's SNDR to 19.88 dB (sndr). Clearing the comparator enable one
cycle late in sar_ctrl gives 80 failures on the logic bench (logic_bench).
The bootstrap capacitor given a tenth of its side fails sampler_thd
(-6.11 dBc at ss_cold), and the comparator's substrate tie strip left out
of its layout script fails DRC. Other figures that the run printed are
listed below.

| Figure | Budget | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| model SFDR (dB) | - | 80.28 | 76.20 | 77.91 |
| model ENOB (bits) | - | 9.786 | 9.805 | 9.755 |
| dc gain error, transistors against the fitted model (%) | model within 0.2 | 2.214, 2.230 | 2.118, 2.123 | 2.277, 2.341 |
| sampler droop over the hold (LSB) | at most 0.25 at ff_hot | 0.020 | -0.002 | 0.099 |
| sampler track edge, sample rising to the switch conducting (ns) | well inside 2.4 us | 2.62 | 3.67 | 2.02 |
| current into vref while vref is held at 0 V (uA) | - | 0.048 | 0.039 | 0.056 |
| dc first conversion after reset, error (LSB) | - | 0.089 | 0.214 | 0.205 |
| dc offset (LSB) | - | -0.084 | -0.206 | -0.087 |
| dc power, vdda and vref (uW) | - | 0.401, 0.508 | 0.330, 0.547 | 0.519, 0.544 |
| comparator preamplifier gain at common mode 0 V | at least 4 | 8.62 | 11.89 | 8.17 |
| comparator noise with the latch term at common mode 0 V (uV rms) | - | 168.6 | 120.9 | 210.2 |
| dc transient, ngspice analysis time (s) | - | 790 | 678 | 738 |

The sixteen-input test under mismatch (`make mc SEED=7`, run on the cells of
beb09e5 on 2026-12-25, extracted comparator and sampler) gave a code error
of 0.472 LSB, a gain error of 2.181% and an offset of -0.208 LSB, with an
ngspice analysis time of 763 s. Each block's shortest bench met its row at
every corner crossing, and the sixteen-input test at ss_cold met its row
with 40% and 60% clock duty. Those runs, and the run with one unit missing
from the MSB group, are recorded in devmono crossings, with the
ss, 1.32 V, -40 C crossing of the sampler (1.0640 V).

## 2 Drawn cells

The comparator and the sampler are drawn by short Magic scripts in
`layout/` and judged extracted (capacitance only) in every row that uses
them, the sixteen-input test included. Each has a configuration of its own
(`signoff/sar_comparator.toml`, `signoff/sar_sampler.toml`) that checks it
with the PDK's KLayout DRC deck and LVS and holds one row on that cell
alone. The comparator's input pair is common-centroid with dummies and its
latch is mirrored about the cell's centre line. The sampler is drawn once
and placed twice in the core.

The areas below are the figures of the same run.

| Cell | Size (um) | Area (um2) |
|---|---|---|
| sar_comparator | 54.2 x 75.6 | 4093.7 |
| sar_sampler | 155.5 x 57.9 | 8997 |

![sar_comparator](doc/sar_comparator.png)
![sar_sampler](doc/sar_sampler.png)

## 3 Set-up

The project needs the IHP SG13G2 PDK under `$PDK_ROOT` (`/opt/pdk`),
ngspice 45 with XSPICE and its Icarus co-simulation (`ivlng`), Icarus
Verilog 13, xschem, Magic, KLayout with its Python module (`$PYTHON_EXE`),
Yosys, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`
(`/opt/orfs/flow`) and Python 3. `make plots` also needs matplotlib
(`python3 -m pip install matplotlib`). It also needs the `signoff` command, which is the project's
sign-off tool: it runs every bench at every corner, checks the drawn cells
(DRC, LVS, extraction) and judges each figure against the limits in
`signoff/devmono.limits.toml`. Only a run whose last line reads SIGNOFF
PASS is signed off. The two set-up commands are:

```
python3 -m pip install pytest numpy
make test
```

`make test` netlists the cells from their schematics, draws the layouts,
builds the controller for co-simulation, and runs its Icarus testbench and
the measurement tests. CI (`.ci/run`) then runs `signoff run` on each
configuration in `signoff/` and prints `signoff/pending`, the list of rows
and parts not met or not built yet.

The other targets are listed below.

| Target | What it does |
|---|---|
| `make tt` | sixteen-input test on transistors at 1.2 V and 27 C, each code against its ideal code |
| `make corners` | the same at tt, ss_cold and ff_hot |
| `make mc SEED=7` | the same at tt with the PDK's mismatch models |
| `make layout` | draws the comparator and the sampler into `build/layout/` |
| `make pex` | extracts and matches both drawn cells into `build/extracted/` |
| `make pex-sim` | runs both drawn cells' configurations: DRC, LVS, extraction and their rows |
| `make rules` | measures LU.b and the wide-metal spacing on both drawn cells |
| `make pictures` | writes the layout pictures in `doc/` |
| `make crossings` | runs each block's shortest bench at the corner crossings, recorded in devmono crossings |
| `make model CORNER=tt` | fits the model's parameters from the block runs at a corner and prints them |
| `make sndr CORNER=ss_cold` | fits the model at a corner and prints SNDR, SFDR and ENOB of a 4096-sample coherent FFT at -1 dBFS near Nyquist |
| `make dnl SEED=7` | DNL from the model's code density with the arrays of one mismatch sample at tt |
| `make logic` | builds and runs the controller's self-checking bench around the model in Icarus |
| `make flow` | takes sar_ctrl through OpenROAD-flow-scripts on ihp-sg13g2 and prints DRC, slacks and power |
| `make plots` | draws the datasheet's curves in `doc/` from the run folders of the last `signoff run` |
