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
c333867, pinned to two cores with an empty HOME (`taskset -c 0,1 bash
.ci/run`, 2026-12-25, 14:46 to 15:26 UTC, with a copy of the shared lock
beside the clone so that the lock check ran). It took **2425 s of wall time
and 76.4 minutes of CPU** (4539.7 s user and 46.0 s system, from
`/usr/bin/time` around `.ci/run`), against 3759 s and 116 minutes for the
same CI pinned to two cores on 40b3051 at the review. Its `signoff run`
ended SIGNOFF PASS for `signoff/devmono.toml` (2208 s), then
`signoff/sar_comparator.toml` (134 s) and `signoff/sar_sampler.toml`
(66 s), and `signoff/pending` held no row. The corners are tt (1.2 V, 27 C),
ss_cold (1.08 V, -40 C) and ff_hot (1.32 V, 85 C). The column "From" says
which netlist or view the figure comes from. Extracted means that the
comparator and the sampler were simulated as Magic extracted them from
their layouts (capacitance only), with the arrays and drivers from their
schematics. Model means the real-number SystemVerilog model fitted at the
same corner from block runs on those netlists. Note that signoff's own
table labels the rows of the models configuration "met on the schematic",
although each bench's netlist there is the extraction (its cells.spice
reads "extracted by Magic"). The datasheet is in `doc/datasheet.rst`.
A second CI run, of 812ad05, printed the same figures in every row; its
times are under "Run time of each bench".

| Row | Figure | Limit | tt | ss_cold | ff_hot | From | Status |
|---|---|---|---|---|---|---|---|
| main_tt, main_corners | dc code error from the fitted line (LSB) | at most 1 | 0.41 | 0.496 | 0.451 | extracted | met |
| comp_noise | comparator input-referred noise, worst common mode from 0 to 0.5 V (uV rms) | at most 450 | 164.07 | 118.89 | 205.98 | extracted | met |
| comp_offset_shift | largest offset change over common mode 0 to 0.5 V, 30 mismatch samples (mV) | at most 1 | 0.2148 | - | - | extracted | met (tt only, as locked) |
| comp_resolve | clock edge to valid decision for 0.5 mV, worst common mode and sign (ns) | at most 150 | 15.32 | 30.09 | 10.32 | extracted | met |
| sampler_thd | sampler THD, -1 dBFS near Nyquist (dBc) | at most -66 | -82.11 | -79.37 | -82.12 | extracted | met |
| sampler_stress | largest terminal-pair voltage of any sampler device, whole sampler run (V) | at most 1.32 | 1.0521 | 1.0683 | 1.0463 | extracted | met |
| power_analog | analog core power from vdda and vref (uW) | at most 10 | 0.9083 | - | - | extracted | met (tt only, as locked) |
| power_logic | routed controller power at 1.6 MHz, typical Liberty as the kit gives it (uW) | at most 10 | 4.8205 | - | - | routed layout | met |
| goal power_uw | power_analog plus power_logic (uW) | at most 10 | 5.7288 | - | - | extracted, routed layout | met |
| sndr | SNDR at -1 dBFS near Nyquist, 4096-sample coherent FFT (dB) | at least 57 | 60.74 | 60.80 | 60.47 | model | met |
| sndr_stretch | the same, stretch row (dB) | at least 59 | 60.74 | 60.80 | 60.47 | model | met |
| model_agreement | largest difference between model and transistor codes, sixteen inputs (LSB) | at most 1 | 0 | 1 | 1 | model, extracted | met |
| dnl_stretch | largest DNL from the model's code density, worst of 30 mismatch samples (LSB) | at most 0.5 | 0.1562 | - | - | model, array schematic | met |
| logic_bench | failed checks of the self-checking bench around the model | 0 | 0 | - | - | RTL in Icarus | met |
| logic_reset | outputs unknown after reset in Icarus | 0 | 0 | - | - | RTL in Icarus | met |
| flow_drc | violations after detailed routing of sar_ctrl | 0 | 0 | - | - | routed layout | met |
| flow_setup_slow, flow_hold_slow | worst slacks, slow Liberty (1.08 V, 125 C), 5% derate (ns) | at least 0 | 9.65, 0.3735 | - | - | routed layout | met |
| flow_setup_fast, flow_hold_fast | worst slacks, fast Liberty (1.32 V, -40 C), 5% derate (ns) | at least 0 | 9.854, 0.1283 | - | - | routed layout | met |
| model_gain_diff | model's fitted gain against the transistors', own row (%) | at most 0.2 | 0.0048 | 0.0162 | 0.0510 | model, extracted | met |
| model_offset_diff | model's fitted offset against the transistors', own row (LSB) | at most 0.25 | 0.0744 | 0.0660 | 0.0830 | model, extracted | met |
| core_weight_error | largest unit-group step on sar_core against its binary share, own row (LSB) | at most 0.25 | 0.0565 | 0.0572 | 0.0636 | extracted | met |
| driver_settle | MSB group settled to 0.5 LSB, own row (ns) | at most 150 | 20.55 | 27.38 | 14.17 | schematic | met |
| lu_b_distance, lu_b_violations | farthest N+ point from a substrate tie, both drawn cells (um); areas beyond 20 um | at most 20; 0 | 10.77; 0 | - | - | layout | met |
| wide_metal_* | spaces under the wide-metal rules, Metal1, Metal2 to 5, TopMetal2 | 0 | 0 | - | - | layout | met |
| sar_comparator comp_resolve | the same row on the comparator's own configuration (ns) | at most 150 | 15.31 | 30.09 | 10.32 | extracted | met, DRC and LVS clean |
| sar_sampler sampler_stress | stress over the short sampler bench, on the sampler's own configuration (V) | at most 1.32 | 1.0511 | 1.068 | 1.0497 | extracted | met, DRC and LVS clean |

All four planted faults were caught in the same run. Crossing the outputs
of the p-side drivers of the 128-unit and 64-unit groups in sar_core fails
core_weight_error (64.03 to 64.46 LSB over the three corners). Clearing the
comparator enable one cycle late in sar_ctrl gives 80 failures on the logic
bench (logic_bench). The bootstrap capacitor given a tenth of its side
fails sampler_thd (-20.78 to -6.85 dBc over the three corners), and the
comparator's substrate tie strip left out of its layout script fails DRC.
Other figures that the run printed are listed below.

| Figure | Budget | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| model SFDR (dB) | - | 79.57 | 75.11 | 77.67 |
| model ENOB (bits) | - | 9.797 | 9.808 | 9.753 |
| dc gain error, transistors and the model's line (%) | model within 0.2 | 2.214, 2.219 | 2.118, 2.101 | 2.277, 2.328 |
| dc offset, transistors and the model's line (LSB) | model within 0.25 | -0.084, -0.159 | -0.206, -0.140 | -0.087, -0.170 |
| aperture delay, sampler bench, held sine against its source (ns) | - | 78.15 | 93.08 | 65.02 |
| aperture delay, the model's own sampler run (ns) | - | 76.56 | 91.12 | 63.74 |
| sampler droop over the hold (LSB) | at most 0.25 at ff_hot | 0.020 | -0.002 | 0.099 |
| sampler track edge, sample rising to the switch conducting (ns) | well inside 2.4 us | 2.62 | 3.67 | 2.02 |
| current into vref while vref is held at 0 V (uA) | - | 0.048 | 0.039 | 0.056 |
| dc first conversion after reset, error (LSB) | - | 0.089 | 0.214 | 0.205 |
| dc power, vdda and vref (uW) | - | 0.401, 0.508 | 0.330, 0.547 | 0.519, 0.544 |
| comparator preamplifier gain at common mode 0 V | at least 4 | 8.62 | 11.89 | 8.17 |
| comparator noise with the latch term at common mode 0 V (uV rms) | - | 168.6 | 120.9 | 210.2 |
| controller power without the clock pins' unconditional internal-power groups (uW) | - | 2.98 | - | - |

The flow bench prints two controller powers for the same routed design and
activity. power_uw, the locked row, is OpenROAD's report with the kit's
typical Liberty as it stands. power_conditional_uw leaves the 14
unconditional internal-power groups of the flip-flops' clock pins out of a
copy of that Liberty, because OpenSTA adds them to the conditional groups
and so counts each clock edge twice; on a single flip-flop the kit's
transistor netlist in ngspice draws 32 nW where the report gives 86 to
103 nW (`make dff-power`, design notes 7.2).

### Run time of each bench

Each figure is the wall time of one run of the CI run above, from the
command file that signoff writes when it starts the run to the last file
written in its folder (`python3 scripts/run_times.py build/signoff/*/`).
No more simulations ran at once than cores; signoff runs a drawn cell's
KLayout DRC (68 s for the comparator) beside its bench runs, which is not a
simulation, so for that minute three processes shared the two cores. Each
run's wall time is therefore about its CPU time: the runs add up to about
4650 s with the build and tests, against 4586 s of CPU. Every run finished inside half of its bench's limit
(`minutes` in the configuration, stated there with these figures).

| Bench | tt (s) | ss_cold (s) | ff_hot (s) | Limit (min) |
|---|---|---|---|---|
| dc | 538 | 498 | 589 | 40 |
| sndr | 136 | 140 | 171 | 10 |
| sampler | 74 | 75 | 69 | 10 |
| weights | 64 | 60 | 71 | 5 |
| comp_speed | 57 | 57 | 57 | 5 |
| comp_noise | 15 | 15 | 15 | 5 |
| driver | 6 | 7 | 6 | 5 |
| comp_offset, 30 mismatch samples at tt | 19 to 24 each, 634 in all | - | - | 5 |
| dnl, 30 mismatch samples at tt | 9 to 15 each, 356 in all | - | - | 5 |
| flow | 42 | - | - | 10 |
| logic | 1 | - | - | 5 |
| layout_rules | under 1 | - | - | 5 |
| sar_comparator: comp_speed | 65 | 66 | 62 | 5 |
| sar_comparator: KLayout DRC | 68 | - | - | - |
| sar_sampler: sampler_edge | 31 | 33 | 32 | 5 |

| Fault | Row it fails | Rerun (s) |
|---|---|---|
| bootstrap_cap_decimal | sampler_thd, after rebuilding and extracting the sampler | 295 |
| driver_groups_swapped | core_weight_error | 219 |
| comparator_enable_late | logic_bench | 1 |
| comparator_ptap_missing | DRC of sar_comparator | 6 |

devmono's spec stage took 1913 s and its faults 295 s, the two faults
running side by side.

A second run of the same command, on a clean clone of 812ad05 (the README
and datasheet of this run on top of c333867, with no change to a bench,
cell or configuration) on the same kind of machine after a restart,
2026-12-25 from 16:21 to 17:15 UTC, printed the same figure in every row
of all three configurations and ended SIGNOFF PASS for each. It took
**3254 s of wall time and 103.0 minutes of CPU** (6120.8 s user and 58.2 s
system): devmono 2964 s (spec 2667 s, faults 296 s), sar_comparator 175 s
and sar_sampler 94 s. Most runs took 30 to 50% longer than above (dc 793,
747 and 826 s at tt, ss_cold and ff_hot; sndr 204, 202 and 226 s; sampler
112, 112 and 103 s; comp_speed 78, 76 and 79 s; comp_offset 26 to 33 s a
sample), the weights runs about as long (69, 63 and 67 s) and the driver
fault's rerun shorter (186 s); the cause of the difference was not looked
into. Every run of that CI run too finished inside half of its bench's
limit, the closest being sndr at ff_hot, 226 s of 10 minutes, and dc at
ff_hot, 826 s of 40 minutes.

Commit 6d6a280 changes no figure (one function writes the flow bench's
conditional Liberty copy for both it and `make dff-power`). CI on a clean
clone of it with an empty HOME printed the same figure in every row and
ended SIGNOFF PASS for all three configurations twice on 2026-12-25:
unpinned on 8 cores from 17:22 UTC in 1193 s of wall time (6020.7 s user
and 55.9 s system), and pinned to two cores from 17:42 UTC in 2993 s of
wall time and 94.5 minutes of CPU (5622.4 s user and 49.2 s system), with
dc at most 778 s (ff_hot) and sndr at most 183 s (tt).

### Runs outside CI

Two dc runs were made outside CI on 2026-12-25 from 14:30 UTC, each alone
on one core, on the tree committed as c333867:

- `python3 -m benches.dc --corner tt --cases tests/cases/dc_over_range.txt`:
  sixteen in-range inputs with -1.05 V and +1.05 V among them, each
  followed by a small input. Both over-range inputs gave their rail code
  (0 and 1023), the conversions after them lay at most 0.219 LSB from the
  line, the code error was 0.418 LSB, and the model gave the same codes on
  every input (model_error_lsb 0, gain 0.005% and offset 0.084 LSB from
  the transistors'). It took 13 min 29 s.
- `python3 -m benches.dc --corner ss_cold --reset-cycles 4 --no-model`:
  rst_n low for 4 clock cycles after power-up, the shortest that the
  datasheet allows, in place of the bench's 8. The first conversion lay
  0.214 LSB from the line and the code error was 0.496 LSB, both as with 8
  cycles in the CI run.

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
configuration in `signoff/`, one after another, each with one signoff
worker per core that CI may use (`-j`), and prints `signoff/pending`, the
list of rows and parts not met or not built yet, then its wall and CPU
time. Every command bench starts its simulations one at a time, because
signoff counts it as one run, so no more simulations run at once than
there are cores.

The other targets are listed below.

| Target | What it does |
|---|---|
| `make tt` | sixteen-input test on transistors at 1.2 V and 27 C, each code against its ideal code |
| `make corners` | the same at tt, ss_cold and ff_hot |
| `make mc SEED=7` | the same at tt with the PDK's mismatch models |
| `make over-range` | the sixteen-input test at tt with an input beyond each end of the range, each followed by a small input |
| `make short-reset` | the sixteen-input test at ss_cold with rst_n low for 4 cycles after power-up, without the model |
| `make layout` | draws the comparator and the sampler into `build/layout/` |
| `make pex` | extracts and matches both drawn cells into `build/extracted/` |
| `make pex-sim` | runs both drawn cells' configurations: DRC, LVS, extraction and their rows |
| `make rules` | measures LU.b and the wide-metal spacing on both drawn cells |
| `make pictures` | writes the layout pictures in `doc/` |
| `make crossings` | runs each block's shortest bench at the corner crossings, recorded in devmono crossings |
| `make model CORNER=tt` | fits the model's parameters from the block runs at a corner and prints them |
| `make sndr CORNER=ss_cold` | fits the model at a corner and prints SNDR, SFDR and ENOB of a 4096-sample coherent FFT at -1 dBFS near Nyquist |
| `make weights CORNER=tt` | each unit group's step on sar_core against its binary share (row core_weight_error) |
| `make dnl SEED=7` | DNL from the model's code density with the arrays of one mismatch sample at tt |
| `make logic` | builds and runs the controller's self-checking bench around the model in Icarus |
| `make flow` | takes sar_ctrl through OpenROAD-flow-scripts on ihp-sg13g2 and prints DRC, slacks, both powers and the routed areas |
| `make dff-power` | one sg13g2_dfrbpq_1 clocked at 1.6 MHz: OpenSTA with the kit's Liberty, with its clock pins' unconditional groups left out, and the kit's netlist in ngspice |
| `make plots` | draws the datasheet's curves in `doc/` from the run folders of the last `signoff run` |
