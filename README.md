# devmono

devmono is a 10-bit, 100 kS/s differential successive-approximation ADC hard
macro on IHP SG13G2 for a wireless sensor node. Each input is sampled onto
the top plate of a 9-bit binary-weighted cap_cmim array by a constant-Vgs
bootstrapped NMOS switch. The first decision compares the sampled inputs
directly, and each later decision moves one bottom plate of the higher side
from Vref to ground (monotonic switching). The comparator's input common
mode therefore falls from 0.5 V to about 0 V in every conversion, and the
PMOS-input double-tail comparator is sized for that excursion. A synchronous
SystemVerilog controller runs the sixteen cycles of each conversion from the
1.6 MHz clock.

```
 vinp --[board 1 kohm]--[sar_sampler]--+-- top_p --------------+
                                       |                       +--> sar_comparator --> outp/outn
                 sar_array (p) 256 128 .. 1 + dummy            |    (double tail,
                 bottom plates: 9 x sar_driver from vref       |     NAND SR latch)
 vinn ......................... mirror: top_n ..........-------+         ^ comp_clk
                                                                         |
 clk, rst_n --> sar_ctrl --> sample, comp_clk, dp[8:0], dn[8:0], data[9:0], done
```

## 1 Results

All figures below come from one run: `.ci/run` on a clean clone of commit
a5b6745, ending 2026-12-25 00:00 UTC, whose `signoff run
signoff/devmono.toml` ended SIGNOFF OPEN. Every figure is from the
schematic: no layout is drawn yet, so nothing is extracted. The corners are
tt (1.2 V, 27 C), ss_cold (1.08 V, -40 C) and ff_hot (1.32 V, 85 C).

| Row | Figure | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|---|
| main_tt, main_corners | dc code error from the fitted line | at most 1 LSB | 0.375 | 0.449 | 0.375 | met |
| comp_noise | comparator input-referred noise, worst common mode from 0 to 0.5 V | at most 450 uV rms | 189.41 | 134.54 | 243.02 | met |
| comp_offset_shift | largest offset change over common mode 0 to 0.5 V, 30 mismatch samples | at most 1 mV | 0.222 | - | - | met (tt only, as locked) |
| comp_resolve | clock edge to valid decision for a 0.5 mV input, worst common mode and sign | at most 150 ns | 10.19 | 21.11 | 6.71 | met |
| sampler_thd | sampler THD, -1 dBFS near Nyquist | at most -66 dBc | -82.69 | -83.98 | -81.66 | met |
| sampler_stress | largest gate-source or drain-source voltage in the sampler | at most 1.32 V | 1.2213 | 1.1743 | **1.3514** | unmet at ff_hot, pending |
| power_analog | analog core power from vdda and vref | at most 10 uW | 0.6705 | - | - | met (tt only, as locked) |
| power_logic | controller power from the routed flow | at most 10 uW | - | - | - | not built, pending |
| sndr | SNDR on the model | at least 57 dB | - | - | - | not built, pending |
| model_agreement | model against transistors | at most 1 LSB | - | - | - | not built, pending |
| logic_bench, logic_reset | self-checking logic bench | 0 failures | - | - | - | not built, pending |
| flow_* | controller flow DRC and slack | 0, at least 0 ns | - | - | - | not built, pending |
| sndr_stretch, dnl_stretch | stretch rows | 59 dB, 0.5 LSB | - | - | - | not built, pending |

Other figures that the same run printed:

| Figure | Budget | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| sampler droop over the hold (LSB) | at most 0.25 at ff_hot | 0.017 | 0.013 | 0.074 |
| dc first conversion after reset, error (LSB) | - | 0.269 | 0.443 | 0.269 |
| dc gain error (%) | - | 1.986 | 1.892 | 1.986 |
| dc offset (LSB) | - | -0.013 | -0.010 | -0.013 |
| dc power (uW) | - | 0.6705 | 0.6587 | 0.8413 |
| comparator preamplifier gain at common mode 0 V | at least 4 | 9.08 | 12.38 | 9.75 |
| dc transient, ngspice analysis time (s) | - | 785 | 741 | 834 |

The sampler stress row is unmet at ff_hot after three recorded attempts
(devmono design notes, sections 3.5 and 3.7): at ff_hot the supply equals
the limit, and the edges kick rail-to-rail control nodes 20 to 31 mV past a
rail. The whole `.ci/run` took 1154 s of wall time on 8 cores. Inside
that run the dc transient took 12 to 14 minutes at each corner while the
other benches shared the cores. Run alone (`python3 -m benches.dc --corner ss_cold`,
2026-12-25, 0.449 LSB) it took 10 min 1.5 s, just over the 10 minutes set
for it; that miss is on the pending list as dc_run_time. A later CI run,
on a clean clone of cb70d47 (2026-12-25), took 698 s in all, and its dc
transient at ss_cold took 7 min 6 s (ngspice analysis time 424 s); the
time follows the machine's load, so the row stays pending until the run
keeps under 10 minutes with margin.

## 2 Set-up

The project needs the IHP SG13G2 PDK under `$PDK_ROOT` (`/opt/pdk`), ngspice
45 with XSPICE and its Icarus co-simulation (`ivlng`), Icarus Verilog 13,
xschem and Python 3. It also needs the `signoff` command, which is the
project's sign-off tool: it runs every bench at every corner and judges each
figure against the limits in `signoff/devmono.limits.toml`. Only a run whose
last line reads SIGNOFF PASS is signed off. The two set-up commands are:

```
python3 -m pip install pytest numpy
make test
```

`make test` netlists the cells from their schematics, builds the controller
for co-simulation, runs its Icarus testbench and the measurement tests. CI
(`.ci/run`) then runs `signoff run signoff/devmono.toml` whole and prints
`signoff/pending`, the list of rows and parts not met or not built yet.

`make tt` runs the sixteen-input test on transistors at 1.2 V and 27 C and
prints each code against its ideal code. `make corners` repeats it at the
three corners, and `make mc SEED=7` at typical with mismatch.
