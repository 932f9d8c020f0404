#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# dff_power.py: one idle flip-flop in OpenSTA and ngspice
# ----------------------------------------------------------------------------
"""usage: python3 flow/dff_power.py [FOLDER]   (default build/dff_power)"""
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from benches.flow import LIBERTY, StepError, kit_views, run, write_conditional_liberty  # noqa: E402
from measure import flow_report  # noqa: E402
from model.params import spiceinit  # noqa: E402

CELL      = "sg13g2_dfrbpq_1"
DRIVER    = "sg13g2_buf_1"
PERIOD_NS = 625.0
SUPPLY_V  = 1.2
TEMP_C    = 27
DELAY_NS  = 100.0
PERIODS   = 10
START_UP  = 2
STEP_NS   = 0.1
LEVELS    = {"high": 1, "low": 0}
NUMBER    = flow_report.NUMBER


def kit_models() -> Path:
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"


# ---------------------------------------------------------------- ngspice
def deck(level: int) -> str:
    """The flip-flop on its own supply, its clock from the tree's buffer on another.

    The window holds whole periods, each with one rising and one falling
    edge, and opens after the first edges have set Q.
    """
    start = DELAY_NS + START_UP * PERIOD_NS - PERIOD_NS / 4
    stop = DELAY_NS + PERIODS * PERIOD_NS - PERIOD_NS / 4
    # the Liberty's slew points
    low, high = 0.2 * SUPPLY_V, 0.8 * SUPPLY_V
    models = kit_models() / "models"
    return f"""* {CELL} with D held {level}, clocked at {1e3 / PERIOD_NS:.1f} MHz
.lib {models}/cornerMOSlv.lib mos_tt
.include {kit_views()}/spice/sg13g2_stdcell.spice
.option reltol=1e-4 method=gear
.temp {TEMP_C}

vflop   vflop   0 {SUPPLY_V}
vdriver vdriver 0 {SUPPLY_V}
vd      d       0 {level * SUPPLY_V}
vreset  reset_b 0 {SUPPLY_V}
vclock  clock   0 pulse(0 {SUPPLY_V} {DELAY_NS}n 50p 50p {PERIOD_NS / 2 - 0.05}n {PERIOD_NS}n)
xdriver clk clock vdriver 0 {DRIVER}
xdut    q clk d reset_b vflop 0 {CELL}

.tran {STEP_NS}n {DELAY_NS + PERIODS * PERIOD_NS}n
.meas tran charge integ i(vflop) from={start}n to={stop}n
.meas tran clock_rise trig v(clk) val={low} rise={START_UP + 1} targ v(clk) val={high} rise={START_UP + 1}
.meas tran clock_fall trig v(clk) val={high} fall={START_UP + 1} targ v(clk) val={low} fall={START_UP + 1}
.meas tran q_start find v(q) at={start}n
.meas tran q_stop find v(q) at={stop}n
.end
"""


def spice_power(folder: Path, state: str) -> dict[str, float]:
    level = LEVELS[state]
    path = folder / f"dff_{state}.sp"
    path.write_text(deck(level))
    text = run(f"ngspice, D {state}", ["ngspice", "-b", path.name], folder / f"dff_{state}.log", cwd=folder)
    found = {}
    for name in ("charge", "clock_rise", "clock_fall", "q_start", "q_stop"):
        match = re.search(rf"^\s*{name}\s*=\s*({NUMBER})", text, re.M)
        if not match:
            raise StepError(f"dff_{state}.log: no measurement {name}")
        found[name] = float(match.group(1))
    for name in ("q_start", "q_stop"):
        if abs(found[name] - level * SUPPLY_V) > 0.05 * SUPPLY_V:
            raise StepError(f"dff_{state}.log: Q at {found[name]} V, D held at {level * SUPPLY_V} V")
    seconds = (PERIODS - START_UP) * PERIOD_NS * 1e-9
    power_nw = -found["charge"] * SUPPLY_V / seconds * 1e9
    if power_nw <= 0:
        raise StepError(f"dff_{state}.log: supply power {power_nw:.3g} nW")
    return {
        "power_nw": power_nw,
        "rise_ns": found["clock_rise"] * 1e9,
        "fall_ns": found["clock_fall"] * 1e9,
    }


# ---------------------------------------------------------------- opensta
def sta_power(folder: Path, liberty: Path, name: str, state: str, rise_ns: float, fall_ns: float) -> float:
    netlist = folder / "dff.v"
    netlist.write_text(f"""module dff_power (clk, d, reset_b, q);
  input clk, d, reset_b;
  output q;
  {CELL} dut (.CLK(clk), .D(d), .RESET_B(reset_b), .Q(q));
endmodule
""")
    script = folder / f"sta_{name}_{state}.tcl"
    script.write_text(f"""read_lef {kit_views()}/lef/sg13g2_tech.lef
read_lef {kit_views()}/lef/sg13g2_stdcell.lef
read_liberty {liberty}
read_verilog {netlist}
link_design dff_power
create_clock -name clk -period {PERIOD_NS} [get_ports clk]
set_clock_transition -rise {rise_ns:.4f} [get_clocks clk]
set_clock_transition -fall {fall_ns:.4f} [get_clocks clk]
set_power_activity -input_ports d -activity 0 -duty {LEVELS[state]}
set_power_activity -input_ports reset_b -activity 0 -duty 1
report_power -digits 6
""")
    text = run(f"OpenSTA, {name} Liberty, D {state}",
               ["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", script.name],
               folder / f"sta_{name}_{state}.log", cwd=folder)
    return flow_report.total_power_uw(text) * 1e3


# ---------------------------------------------------------------- main
def main() -> int:
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else ROOT / "build" / "dff_power").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit(folder)

    try:
        kit = kit_views() / "lib" / LIBERTY["typ"]
        conditional, removed = write_conditional_liberty(folder)

        rows = {}
        for state in LEVELS:
            spice = spice_power(folder, state)
            rows[state] = {
                "kit": sta_power(folder, kit, "kit", state, spice["rise_ns"], spice["fall_ns"]),
                "conditional": sta_power(folder, conditional, "conditional", state,
                                         spice["rise_ns"], spice["fall_ns"]),
                **spice,
            }
    except (StepError, flow_report.ReportError, OSError, ValueError) as error:
        print(f"dff_power: {error}", file=sys.stderr)
        return 1

    print(f"{CELL} with D held and reset released, clocked at {1e3 / PERIOD_NS:.1f} MHz through {DRIVER}, "
          f"tt, {SUPPLY_V} V, {TEMP_C} C")
    print(f"conditional: the kit's typical Liberty with {removed} unconditional clock-pin groups left out")
    print(f"ngspice: the kit's transistor netlist, supply power over {PERIODS - START_UP} whole periods")
    print(f"{'D':<6}{'kit Liberty':>14}{'conditional':>14}{'ngspice':>10}{'clock rise':>13}{'clock fall':>13}")
    print(f"{'':<6}{'(nW)':>14}{'(nW)':>14}{'(nW)':>10}{'(ps)':>13}{'(ps)':>13}")
    for state, row in rows.items():
        print(f"{state:<6}{row['kit']:>14.1f}{row['conditional']:>14.1f}{row['power_nw']:>10.1f}"
              f"{row['rise_ns'] * 1e3:>13.1f}{row['fall_ns'] * 1e3:>13.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
