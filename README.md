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
900588f, pinned to two cores with an empty HOME (`env -u HOME taskset -c
0,1 bash .ci/run`, 2026-12-25, 22:19 to 23:09 UTC, with a copy of the
shared lock beside the clone so that the lock check ran). It took
**2986 s of wall time and 94.4 minutes of CPU** (5612.9 s user and 49.4 s
system, from `/usr/bin/time` around `.ci/run`), against 2425 s and 76.4
minutes for the same CI on c333867 before the comparator and the sampler
were redrawn. Its `signoff run` ended SIGNOFF PASS for
`signoff/devmono.toml` (2705 s), then `signoff/sar_comparator.toml`
(172 s) and `signoff/sar_sampler.toml` (92 s), and `signoff/pending`
held no row. The corners are tt (1.2 V, 27 C), ss_cold (1.08 V, -40 C) and
ff_hot (1.32 V, 85 C). The column "From" says which netlist or view the
figure comes from. Extracted means that the comparator and the sampler were
simulated as Magic extracted them from their layouts (capacitance only),
with the arrays and drivers from their schematics. Model means the
real-number SystemVerilog model fitted at the same corner from block runs
on those netlists. Note that signoff's own table labels the rows of the
models configuration "met on the schematic", although each bench's netlist
there is the extraction (its cells.spice reads "extracted by Magic"). The
datasheet is in `doc/datasheet.rst`.

| Row | Figure | Limit | tt | ss_cold | ff_hot | From | Status |
|---|---|---|---|---|---|---|---|
| main_tt, main_corners | dc code error from the fitted line (LSB) | at most 1 | 0.44 | 0.41 | 0.497 | extracted | met |
| comp_noise | comparator input-referred noise, worst common mode from 0 to 0.5 V (uV rms) | at most 450 | 172.96 | 123.97 | 216.45 | extracted | met |
| comp_offset_shift | largest offset change over common mode 0 to 0.5 V, first decision after power-up, 30 mismatch samples (mV) | at most 1 | 0.1563 | - | - | extracted | met (tt only, as locked) |
| comp_resolve | clock edge to valid decision for 0.5 mV, worst common mode and sign (ns) | at most 150 | 14.95 | 30.00 | 10.07 | extracted | met |
| sampler_thd | sampler THD, -1 dBFS near Nyquist (dBc) | at most -66 | -78.38 | -77.75 | -76.75 | extracted | met |
| sampler_stress | largest terminal-pair voltage of any sampler device, whole sampler run (V) | at most 1.32 | 1.1119 | 1.1658 | 1.08 | extracted | met |
| boost_ratio | bootstrap capacitor over its load on the boosted nodes, boost n-well included, from the fall of Vgs between DC inputs at 0 and 1.0 V, own row | at least 13 | 38.94 | 44.58 | 20.79 | extracted | met |
| power_analog | analog core power from vdda and vref (uW) | at most 10 | 0.8549 | - | - | extracted | met (tt only, as locked) |
| power_logic | routed controller power at 1.6 MHz, typical Liberty as the kit gives it (uW) | at most 10 | 4.8205 | - | - | routed layout | met |
| goal power_uw | power_analog plus power_logic (uW) | at most 10 | 5.6754 | - | - | extracted, routed layout | met |
| sndr | SNDR at -1 dBFS near Nyquist, 4096-sample coherent FFT (dB) | at least 57 | 60.67 | 60.73 | 60.36 | model | met |
| sndr_stretch | the same, stretch row (dB) | at least 59 | 60.67 | 60.73 | 60.36 | model | met |
| model_agreement | largest difference between model and transistor codes, sixteen inputs (LSB) | at most 1 | 1 | 0 | 1 | model, extracted | met |
| dnl_stretch | largest DNL from the model's code density, worst of 30 mismatch samples (LSB) | at most 0.5 | 0.1562 | - | - | model, array schematic | met |
| logic_bench | failed checks of the self-checking bench around the model | 0 | 0 | - | - | RTL in Icarus | met |
| logic_reset | outputs unknown after reset in Icarus | 0 | 0 | - | - | RTL in Icarus | met |
| flow_drc | violations after detailed routing of sar_ctrl | 0 | 0 | - | - | routed layout | met |
| flow_setup_slow, flow_hold_slow | worst slacks, slow Liberty (1.08 V, 125 C), 5% derate (ns) | at least 0 | 9.65, 0.3735 | - | - | routed layout | met |
| flow_setup_fast, flow_hold_fast | worst slacks, fast Liberty (1.32 V, -40 C), 5% derate (ns) | at least 0 | 9.854, 0.1283 | - | - | routed layout | met |
| model_gain_diff | model's fitted gain against the transistors', own row (%) | at most 0.2 | 0.0613 | 0.0353 | 0.0321 | model, extracted | met |
| model_offset_diff | model's fitted offset against the transistors', own row (LSB) | at most 0.25 | 0.0043 | 0.0717 | 0.0159 | model, extracted | met |
| core_weight_error | largest unit-group step on sar_core against its binary share, own row (LSB) | at most 0.25 | 0.0336 | 0.0351 | 0.0364 | extracted | met |
| driver_settle | MSB group settled to 0.5 LSB, own row (ns) | at most 150 | 20.55 | 27.38 | 14.17 | schematic | met |
| lu_b_distance, lu_b_violations | farthest N+ point from a substrate tie, both drawn cells (um); areas beyond 20 um | at most 20; 0 | 10.77; 0 | - | - | layout | met |
| wide_metal_* | spaces under the wide-metal rules, Metal1, Metal2 to 5, TopMetal2 | 0 | 0 | - | - | layout | met |
| sar_comparator comp_resolve | the same row on the comparator's own configuration (ns) | at most 150 | 14.95 | 30.00 | 10.07 | extracted | met, DRC and LVS clean |
| sar_sampler sampler_stress | stress over the short sampler bench, on the sampler's own configuration (V) | at most 1.32 | 1.1119 | 1.1661 | 1.1589 | extracted | met, DRC and LVS clean |

All four planted faults were caught in the same run. Crossing the outputs
of the p-side drivers of the 128-unit and 64-unit groups in sar_core fails
core_weight_error (64.03 to 64.45 LSB over the three corners). Clearing the
comparator enable one cycle late in sar_ctrl gives 80 failures on the logic
bench (logic_bench). The bootstrap capacitor given a tenth of its side
fails sampler_thd (-20.93 to -10.19 dBc over the three corners), and the
comparator's substrate tie strip left out of its layout script fails DRC.
Other figures that the run printed are listed below.

| Figure | Budget | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| model SFDR (dB) | - | 76.56 | 76.65 | 76.17 |
| model ENOB (bits) | - | 9.785 | 9.795 | 9.735 |
| dc gain error, transistors and the model's line (%) | model within 0.2 | 2.240, 2.302 | 2.214, 2.179 | 2.382, 2.414 |
| dc offset, transistors and the model's line (LSB) | model within 0.25 | -0.023, -0.027 | -0.084, -0.013 | 0.034, 0.018 |
| aperture delay, sampler bench, held sine against its source (ns) | - | 77.60 | 91.91 | 64.69 |
| aperture delay, the model's own sampler run (ns) | - | 75.89 | 89.86 | 63.32 |
| sampler droop over the hold (LSB) | at most 0.25 at ff_hot | 0.017 | -0.002 | 0.094 |
| sampler track edge, sample rising to the switch conducting (ns) | well inside 2.4 us | 2.39 | 3.42 | 1.81 |
| current into vref while vref is held at 0 V (uA) | - | 0.073 | 0.056 | 0.096 |
| dc first conversion after reset, error (LSB) | - | 0.200 | 0.089 | 0.477 |
| dc power, vdda and vref (uW) | - | 0.348, 0.507 | 0.289, 0.543 | 0.460, 0.543 |
| comparator preamplifier gain at common mode 0 V | at least 4 | 7.86 | 10.40 | 7.37 |
| comparator noise with the latch term at common mode 0 V (uV rms) | - | 173.6 | 124.3 | 217.1 |
| comparator drawn offset, no mismatch, first decision after power-up, common mode 0 to 0.5 V (mV) | - | 0.039 to 0.059 | 0 to 0.010 | -0.127 to -0.029 |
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
written in its folder (`python3 scripts/run_times.py build/signoff/devmono/
build/signoff/sar_comparator/ build/signoff/sar_sampler/`). No more
simulations ran at once than cores; signoff runs a drawn cell's KLayout DRC
(87 s for the comparator) beside its bench runs, which is not a simulation,
so for that time three processes shared the two cores. Every run finished
inside half of its bench's limit (`minutes` in the configuration, stated
there with these figures), the closest being dc at ff_hot, 800 s of 40
minutes, and sar_comparator's comp_speed at tt, 83 s of 5 minutes.

| Bench | tt (s) | ss_cold (s) | ff_hot (s) | Limit (min) |
|---|---|---|---|---|
| dc | 752 | 715 | 800 | 40 |
| sndr | 174 | 170 | 175 | 10 |
| sampler | 96 | 96 | 98 | 10 |
| weights | 65 | 63 | 67 | 5 |
| comp_speed | 73 | 73 | 72 | 5 |
| comp_noise | 19 | 19 | 19 | 5 |
| driver | 8 | 8 | 7 | 5 |
| comp_offset, 30 mismatch samples at tt | 25 to 27 each, 758 in all | - | - | 5 |
| dnl, 30 mismatch samples at tt | 12 to 13 each, 383 in all | - | - | 5 |
| flow | 55 | - | - | 10 |
| logic | under 1 | - | - | 5 |
| layout_rules | under 1 | - | - | 5 |
| sar_comparator: comp_speed | 83 | 82 | 81 | 5 |
| sar_comparator: KLayout DRC | 87 | - | - | - |
| sar_sampler: sampler_edge | 45 | 44 | 44 | 5 |

The faults' reruns are listed below.

| Fault | Row it fails | Rerun (s) |
|---|---|---|
| bootstrap_cap_decimal | sampler_thd, after rebuilding and extracting the sampler | 286 |
| driver_groups_swapped | core_weight_error | 188 |
| comparator_enable_late | logic_bench | 1 |
| comparator_ptap_missing | DRC of sar_comparator (LU.b) | 8 |

devmono's spec stage took 2419 s and its faults 286 s, the two faults
running side by side. dc took 30 to 40% longer than in the CI run of
c333867 (538, 498 and 589 s there), of which the 10 ns largest step that
dc now takes (design notes 4.4) accounts for little in runs outside CI;
the rest of the difference was not looked into. signoff noted that the
short sampler bench's operating point at t = 0 converged only by ngspice's
transient fallback at tt. Every source is at 0 V then, and a run outside
CI of the same bench on the first drawing of the sampler without the boost
well showed the same fallback, so it is not new.

A second run of the same command, on a clean clone of cabd6f2 (the
documents of this run and the limit comments in the configurations on top
of 900588f), 2026-12-25 23:20 to 2026-12-26 00:12 UTC, printed the same
value in every row of values.csv of all three configurations and ended
SIGNOFF PASS for each, signoff/pending holding no row. It took **3080 s of
wall time and 97.4 minutes of CPU** (5791.5 s user and 51.5 s system):
devmono 2792 s (faults 291 s), sar_comparator 175 s and sar_sampler 94 s,
with dc at 787, 745 and 838 s and sndr at 174, 172 and 177 s, every run
inside half of its bench's limit.

### Runs outside CI

These runs were made on the redrawn cells, with the code committed as
900588f, on 2026-12-25 before or beside the CI run:

- `python3 -m benches.dc --corner X --no-model` at tt, ss_cold and ff_hot,
  three at once on 8 cores: code error 0.440, 0.410 and 0.497 LSB, as in
  CI. With the earlier 20 ns largest step the run at ss_cold stopped with
  'timestep too small' (design notes 4.4).
- `python3 scripts/crossings.py --only '*/comp_speed' --only '*/comp_noise'
  --only '*/sampler_edge'`: the comparator's and the sampler's short
  benches at the corner crossings, each inside its row (devmono crossings,
  section 2.1).
- `signoff sim signoff/devmono.toml comp_offset --corner tt --samples 0`:
  drawn offset +0.039 to +0.059 mV, as in CI's sndr run.

The runs below were made on the first drawing of the comparator and the
sampler and were not repeated on the redrawn cells. Two dc runs were made
outside CI on 2026-12-25 from 14:30 UTC, each alone on one core, on the
tree committed as c333867:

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
alone. Both were redrawn compactly for the core.

The comparator is mirrored about its vertical centre line. inp leaves on
its left edge and inn on its right, each as a Metal4 bar with the same
neighbours, so that the two arrays reach them by mirrored routes. The input
pair is common-centroid, D A B A B D over D B A B A D, so that each unit's
mirror image is a unit of the other device. The two 50 fF load capacitors
lie over the input pair and the channel between its rows with their vss
plates on TopMetal1, which shield the din and dip tracks there from above;
the din and dip tracks in the channel above the NMOS row are not under
them. Metal5 and TopMetal1 appear only in the capacitors, and the cell has
no TopMetal2. clk, outp and outn leave on Metal4 at the top edge,
vdd on a Metal1 strap at the top left and vss on Metal3 at the bottom.

The sampler stands its switch pair and bootstrap devices in one row under
the 25 x 25 um bootstrap capacitor, with the phase logic beside them and
the small capacitors and the input resistors to the left. The switch's gate
runs on 11.4 um of Metal2 and the boost node on 4.6 um of Metal3 over it.
top leaves on the right edge, toward the array, and vin, sample, vref, vdda
and vss on the left. Magic extracts no well capacitance, so the layout
script writes the boost n-well's drawn area and perimeter beside the GDS,
and the sampler's benches hang the kit's n-well junction with those figures
on each boost node (design notes 3.15).

`make pex` extracts both cells and prints the extracted capacitance of the
comparator's matched pairs, each net's total to every other net. The
figures below come from the CI run of section 1, which runs `make pex`
after `make all`. The drawn offset is the comparator's offset with no
mismatch at tt on its first decision after power-up, from sndr's
comparator run in the same CI run
(model_comp_offset_mv at each common mode).

| Pair | First (fF) | Second (fF) | Difference (fF) |
|---|---|---|---|
| inp/inn | 17.477 | 17.770 | -0.294 |
| din/dip | 25.704 | 25.786 | -0.081 |
| lp/ln | 18.019 | 18.009 | +0.010 |

The drawn offset at tt is +0.049, +0.059, +0.049, +0.039 and +0.049 mV at
common modes of 0, 62, 125, 250 and 500 mV.

The cells' areas, from signoff's LVS step in the same run, are given
below.

| Cell | Size (um) | Area (um2) | First drawing (um2) |
|---|---|---|---|
| sar_comparator | 32.5 x 43.55 | 1415.4 | 4093.7 |
| sar_sampler | 58.9 x 45.2 | 2662.8 | 8997 |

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
