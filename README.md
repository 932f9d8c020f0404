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

RESULTS_TABLE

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
