#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# crossings.py: shortest block benches at the corner crossings
# ----------------------------------------------------------------------------
"""Run each block's shortest bench at the crossings of the specified ranges.

The crossings mix MOS, passive, supply and temperature corners that the
locked corners do not hold, so each run gets a model header of its own and
ngspice is called directly in build/crossings/CROSSING/BENCH. Every run is
recorded in build/crossings/results.txt, failures and crashes too.
"""
import argparse
import fnmatch
import math
import os
import re
import shlex
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from harness.board import cell_netlists  # noqa: E402

OUT = ROOT / "build" / "crossings"
CONFIG = ROOT / "signoff" / "devmono.toml"
LIMITS = ROOT / "signoff" / "devmono.limits.toml"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
MODELS = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
OSDI = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
MAX_JOBS = 2
SEED = 1


# ---------------------------------------------------------------- crossings

@dataclass(frozen=True)
class Crossing:
    name: str
    process: str
    vdd: float
    temp: float
    res: str
    cap: str
    hbt: str
    vref: float = 1.0


# The design has no HBT, so hbt follows res and cap where only those are named.
CROSSINGS = {
    crossing.name: crossing for crossing in (
        Crossing("ss_hot",      "ss", 1.08, 85,  "wcs", "wcs", "wcs"),
        Crossing("ff_hot_low",  "ff", 1.08, 85,  "bcs", "bcs", "bcs"),
        Crossing("ss_cold_bcs", "ss", 1.08, -40, "bcs", "bcs", "bcs"),
        Crossing("ff_cold_wcs", "ff", 1.32, -40, "wcs", "wcs", "wcs"),
        Crossing("ss_cold_high", "ss", 1.32, -40, "wcs", "wcs", "wcs"),
        Crossing("sf_typ",      "sf", 1.20, 27,  "typ", "typ", "typ"),
        Crossing("fs_typ",      "fs", 1.20, 27,  "typ", "typ", "typ"),
    )
}


def locked_crossing(name: str) -> Crossing:
    limits = tomllib.loads(LIMITS.read_text())
    for corner in limits["corner"]:
        if corner["name"] == name:
            return Crossing(name, corner["process"], corner["vdd"], corner["temp"], corner["res"],
                            corner["cap"], corner["hbt"], corner.get("params", {}).get("vref", 1.0))
    raise SystemExit(f"crossings: no corner {name} in {LIMITS.name}")


def header(crossing: Crossing, options: str) -> str:
    # cornerDIO.lib has no sf or fs section, so the skewed corners take dio_tt.
    diode = crossing.process if crossing.process in ("tt", "ss", "ff") else "tt"
    return "\n".join([
        f"* crossing {crossing.name}: mos {crossing.process}, {crossing.vdd} V, {crossing.temp} C, "
        f"res {crossing.res}, cap {crossing.cap}, hbt {crossing.hbt}",
        f".lib {MODELS}/cornerMOSlv.lib mos_{crossing.process}",
        f".lib {MODELS}/cornerMOShv.lib mos_{crossing.process}",
        f".lib {MODELS}/cornerRES.lib res_{crossing.res}",
        f".lib {MODELS}/cornerCAP.lib cap_{crossing.cap}",
        f".lib {MODELS}/cornerHBT.lib hbt_{crossing.hbt}",
        f".lib {MODELS}/cornerDIO.lib dio_{diode}",
        f".include {MODELS}/sg13g2_bondpad.lib",
        f".option seed={SEED} {options}",
        f".temp {crossing.temp}",
    ]) + "\n"


# ---------------------------------------------------------------- benches and limits

@dataclass(frozen=True)
class Judge:
    figure: str
    bound: float
    sense: str              # max or min
    source: str
    positive: bool = True   # a negative value is no pass of a lone max
    required: bool = True


@dataclass(frozen=True)
class Bench:
    name: str
    judges: tuple[Judge, ...]
    deck: str | None = None
    post: str | None = None
    command: tuple[str, ...] = ()


def row_judge(limits: dict, row: str, **options) -> Judge:
    for spec in limits["spec"]:
        if spec["name"] == row:
            sense = "max" if "max" in spec else "min"
            return Judge(spec["figure"].split(".", 1)[1], float(spec[sense]), sense, f"row {row}", **options)
    raise SystemExit(f"crossings: no row {row} in {LIMITS.name}")


def bench_entry(name: str) -> dict | None:
    for path in sorted((ROOT / "signoff").glob("*.toml")):
        if path.name.endswith(".limits.toml"):
            continue
        for bench in tomllib.loads(path.read_text()).get("bench", []):
            if bench["name"] == name:
                return bench
    return None


def deck_bench(name: str, judges: tuple[Judge, ...]) -> Bench:
    entry = bench_entry(name)
    if entry is None or "deck" not in entry:
        raise SystemExit(f"crossings: no deck bench {name} in signoff/")
    return Bench(name, judges, entry["deck"], entry.get("post"))


def benches() -> dict[str, Bench]:
    limits = tomllib.loads(LIMITS.read_text())
    stress = row_judge(limits, "sampler_stress")
    if bench_entry("sampler_edge") is not None:
        sampler = deck_bench("sampler_edge", (stress,))
    else:
        sampler = deck_bench("sampler", (stress, row_judge(limits, "sampler_thd", positive=False)))
    dc = (sys.executable, "-m", "benches.dc")
    code_error = (row_judge(limits, "main_corners"),)
    return {
        "comp_speed": deck_bench("comp_speed", (row_judge(limits, "comp_resolve"),)),
        "comp_noise": deck_bench("comp_noise", (row_judge(limits, "comp_noise"),)),
        "sampler": sampler,
        # no locked row holds the driver: its budget is the MSB settling time of the plan
        "driver": deck_bench("driver", (Judge("settle_ns", 150, "max", "MSB settling budget"),)),
        "dc_duty40": Bench("dc_duty40", code_error, command=dc + ("--duty", "0.4")),
        "dc_duty60": Bench("dc_duty60", code_error, command=dc + ("--duty", "0.6")),
        "dc_missing_unit": Bench("dc_missing_unit", code_error, command=dc + ("--missing-unit",)),
    }


@dataclass
class Run:
    crossing: Crossing
    bench: Bench

    @property
    def label(self) -> str:
        return f"{self.crossing.name}/{self.bench.name}"

    @property
    def folder(self) -> Path:
        return OUT / self.crossing.name / self.bench.name


def plan() -> list[Run]:
    table = benches()
    runs = []
    for name in ("ss_hot", "ff_hot_low", "ss_cold_bcs", "ff_cold_wcs"):
        for bench in ("comp_speed", "comp_noise", "sampler", "driver"):
            runs.append(Run(CROSSINGS[name], table[bench]))
    for name in ("sf_typ", "fs_typ"):
        for bench in ("comp_speed", "comp_noise"):
            runs.append(Run(CROSSINGS[name], table[bench]))
    # slow cold devices under the highest supply, for the sampler's stress
    runs.append(Run(CROSSINGS["ss_cold_high"], table["sampler"]))
    ss_cold = locked_crossing("ss_cold")
    for bench in ("dc_duty40", "dc_duty60", "dc_missing_unit"):
        runs.append(Run(ss_cold, table[bench]))
    return runs


# ---------------------------------------------------------------- netlists

def spiceinit(folder: Path) -> None:
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {OSDI}/{name}.osdi" for name in ("mosvar", "psp103", "psp103_nqs", "r3_cmc")]
    lines.append(f"setcs sourcepath = ( $sourcepath '{ROOT}' )")
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


CELL_INCLUDE = re.compile(r"^\s*\.(include|inc|lib)\s+\S*build/(cells|extracted)/", re.I)


def compose(deck: Path, crossing: Crossing, options: str) -> str:
    """Title, crossing header and cells ahead of the deck; the deck's own cell includes are dropped."""
    title, _, body = deck.read_text().partition("\n")
    body = body.replace("$PDK_ROOT", str(PDK_ROOT)).replace("$ROOT", str(ROOT))
    body = "\n".join(line for line in body.splitlines() if not CELL_INCLUDE.match(line))
    return (f"{title}\n{header(crossing, options)}.param vdd={crossing.vdd}\n.param vref={crossing.vref}\n"
            f".include cells.spice\n{body}\n")


# ---------------------------------------------------------------- running

FIGURE = re.compile(r"^([A-Za-z_]\w*) = (\S+)\s*$")
FATAL = re.compile(r"^\s*(error\b|fatal\b)|timestep too small|simulation interrupted|run simulation\(s\) aborted",
                   re.I | re.M)


@dataclass
class Outcome:
    figures: dict[str, list[float]] = field(default_factory=dict)
    crash: str = ""
    seconds: float = 0.0


def read_figures(text: str) -> dict[str, list[float]]:
    figures = {}
    for line in text.splitlines():
        found = FIGURE.match(line.strip())
        if found:
            try:
                value = float(found.group(2))
            except ValueError:
                continue
            figures.setdefault(found.group(1), []).append(value)
    return figures


def first_fatal(log: str) -> str:
    found = FATAL.search(log)
    if not found:
        return ""
    start = log.rfind("\n", 0, found.start()) + 1
    end = log.find("\n", found.end())
    return log[start:end if end >= 0 else None].strip()[:120]


def environment(crossing: Crossing, folder: Path) -> dict[str, str]:
    env = dict(os.environ)
    env.update(SIGNOFF_DIR=str(folder), SIGNOFF_CORNER=crossing.name, SIGNOFF_PROCESS=crossing.process,
               SIGNOFF_VDD=str(crossing.vdd), SIGNOFF_TEMP=str(crossing.temp), SIGNOFF_SEED=str(SEED),
               SIGNOFF_VREF=str(crossing.vref), PDK_ROOT=str(PDK_ROOT), PDK="ihp-sg13g2")
    return env


def execute(run: Run, config: dict) -> Outcome:
    folder = run.folder
    folder.mkdir(parents=True, exist_ok=True)
    for stale in ("run.log", "post.log", "result.txt"):
        (folder / stale).unlink(missing_ok=True)
    outcome = Outcome()
    began = time.monotonic()
    try:
        netlists = cell_netlists(config)
    except FileNotFoundError as error:
        outcome.crash = str(error)
        return outcome
    (folder / "cells.spice").write_text("".join(path.read_text() + "\n" for path in netlists.values()))
    spiceinit(folder)
    env = environment(run.crossing, folder)
    options = config.get("spice", {}).get("options", "")

    if run.bench.command:
        (folder / "header.spice").write_text(header(run.crossing, options))
        env.update(SIGNOFF_HEADER=str(folder / "header.spice"), SIGNOFF_NETLIST=str(folder / "cells.spice"))
        result = subprocess.run(run.bench.command, cwd=ROOT, env=env, capture_output=True, text=True)
        log = result.stdout + result.stderr
        (folder / "run.log").write_text(log)
        outcome.figures = read_figures(result.stdout)
        if result.returncode != 0:
            outcome.crash = f"exit status {result.returncode}: {log.strip().splitlines()[-1][:120] if log.strip() else ''}"
    else:
        (folder / "run.sp").write_text(compose(ROOT / run.bench.deck, run.crossing, options))
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=env, capture_output=True, text=True)
        log = result.stdout + result.stderr
        (folder / "run.log").write_text(log)
        outcome.figures = read_figures(result.stdout)
        if result.returncode != 0:
            outcome.crash = f"ngspice exit status {result.returncode}"
        elif fatal := first_fatal(log):
            outcome.crash = f"ngspice: {fatal}"
        elif run.bench.post:
            post = subprocess.run(shlex.split(run.bench.post), cwd=ROOT, env=env, capture_output=True, text=True)
            (folder / "post.log").write_text(post.stdout + post.stderr)
            for name, values in read_figures(post.stdout).items():
                outcome.figures.setdefault(name, []).extend(values)
            if post.returncode != 0:
                last = (post.stdout + post.stderr).strip().splitlines() or [""]
                outcome.crash = f"post script exit status {post.returncode}: {last[-1][:120]}"
    outcome.seconds = time.monotonic() - began
    return outcome


# ---------------------------------------------------------------- judging

def judge(bench: Bench, outcome: Outcome) -> tuple[bool, list[str]]:
    if outcome.crash:
        return False, [f"crashed ({outcome.crash})"]
    passed, notes = True, []
    for rule in bench.judges:
        values = outcome.figures.get(rule.figure)
        if not values:
            if rule.required:
                passed = False
                notes.append(f"{rule.figure} missing")
            continue
        worst = max(values) if rule.sense == "max" else min(values)
        good = worst <= rule.bound if rule.sense == "max" else worst >= rule.bound
        if any(math.isnan(value) for value in values):
            worst, good = math.nan, False
        if rule.positive and rule.sense == "max" and worst < 0:
            good = False
        passed &= good
        sign = "<=" if rule.sense == "max" else ">="
        notes.append(f"{rule.figure} {worst:g} {sign} {rule.bound:g} ({rule.source}) {'ok' if good else 'missed'}")
    return passed, notes


def figure_text(figures: dict[str, list[float]]) -> str:
    return " ".join(f"{name}={','.join(f'{value:g}' for value in values)}" for name, values in figures.items())


def commit() -> str:
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                           capture_output=True, text=True)
    name = head.stdout.strip() or "unknown"
    return name + ("+modified" if dirty.stdout.strip() else "")


def result_line(run: Run, outcome: Outcome, version: str) -> str:
    passed, notes = judge(run.bench, outcome)
    verdict = "PASS" if passed else "FAIL"
    return (f"{run.crossing.name:<12} {run.bench.name:<16} {verdict}  {'; '.join(notes)}"
            f"  | {figure_text(outcome.figures)}  | {outcome.seconds:.0f} s, {version}")


def write_results(runs: list[Run]) -> Path:
    lines = ["# devmono crossings: crossing, bench, verdict, judged figures | every figure printed | wall time, commit"]
    for run in runs:
        saved = run.folder / "result.txt"
        lines.append(saved.read_text().strip() if saved.is_file()
                     else f"{run.crossing.name:<12} {run.bench.name:<16} NOT RUN")
    path = OUT / "results.txt"
    path.write_text("\n".join(lines) + "\n")
    return path


def main() -> int:
    parser = argparse.ArgumentParser(description="run the shortest block benches at the corner crossings")
    parser.add_argument("--only", action="append", default=[],
                        help="run only CROSSING/BENCH matching this pattern (repeatable), e.g. ss_hot/comp_speed")
    parser.add_argument("--jobs", type=int, default=MAX_JOBS, choices=range(1, MAX_JOBS + 1),
                        help="runs at once (at most 2)")
    parser.add_argument("--list", action="store_true", help="print the runs and stop")
    args = parser.parse_args()

    runs = plan()
    chosen = [run for run in runs if not args.only or any(fnmatch.fnmatch(run.label, pattern) for pattern in args.only)]
    if args.list:
        print("\n".join(run.label for run in chosen))
        return 0
    if not chosen:
        print(f"crossings: no run matches {' '.join(args.only)}", file=sys.stderr)
        return 2

    config = tomllib.loads(CONFIG.read_text())
    version = commit()
    OUT.mkdir(parents=True, exist_ok=True)

    # the dc runs take about ten minutes each, so they start first
    order = sorted(chosen, key=lambda run: not run.bench.command)
    failures = 0

    def one(run: Run) -> None:
        nonlocal failures
        outcome = execute(run, config)
        line = result_line(run, outcome, version)
        (run.folder / "result.txt").write_text(line + "\n")
        failures += " FAIL " in line
        print(line, flush=True)
        write_results(runs)

    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        for future in [pool.submit(one, run) for run in order]:
            future.result()
    print(f"crossings: {len(chosen) - failures} of {len(chosen)} runs passed, see {write_results(runs)}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
