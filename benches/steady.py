#!/usr/bin/env python3
"""Compares the stage_step figures of the CI bench with the last periods of a 20-period run, at every corner."""

import argparse
import os
import shutil
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import measure

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "alpfold.limits.toml"
CONFIG = "signoff/alpfold.toml"
PERIOD = 100e-9
SHORT_PERIODS = 4.45
LONG_PERIODS = 20.45
PATTERN_PERIODS = 4

# aim for each compared figure: a share of the steady figure, or an absolute difference
AIMS = {
    "settle_ns": ("share", 0.05),
    "slew_vus": ("share", 0.05),
    "final_error_mv": ("absolute", 0.3),
    "idd_ma": ("share", 0.01),
}
SHOWN = ("cm_excursion_mv", "bias_dip_mv")


class SteadyError(Exception):
    pass


@dataclass
class Row:
    corner: str
    figure: str
    bench: float
    steady: float
    aim: str
    met: bool | None


def tail_start():
    periods = LONG_PERIODS - SHORT_PERIODS
    if abs(periods / PATTERN_PERIODS - round(periods / PATTERN_PERIODS)) > 1e-9:
        raise SteadyError(f"the long run's last {SHORT_PERIODS} periods do not start on a pattern repeat")
    return periods * PERIOD


def compare(corner, bench, steady):
    missing = [figure for figure in (*AIMS, *SHOWN) if figure not in bench or figure not in steady]
    if missing:
        raise SteadyError(f"{corner}: no figure {', '.join(missing)}")
    rows = []
    for figure, (kind, bound) in AIMS.items():
        difference = abs(bench[figure] - steady[figure])
        if kind == "share":
            if steady[figure] <= 0:
                raise SteadyError(f"{corner}: steady {figure} is {steady[figure]:g}, a share of it means nothing")
            met = difference <= bound * steady[figure]
            aim = f"{bound * 100:g} %"
        else:
            met = difference <= bound
            aim = f"{bound:g}"
        rows.append(Row(corner, figure, bench[figure], steady[figure], aim, met))
    rows += [Row(corner, figure, bench[figure], steady[figure], "", None) for figure in SHOWN]
    return rows


def simulate(corner, periods, out, reuse):
    folder = out / f"{corner}_{periods:g}"
    records = sorted(folder.glob("spec/stage_step/*/stage_step.dat"))
    if reuse and len(records) == 1:
        return records[0], None
    shutil.rmtree(folder, ignore_errors=True)
    out.mkdir(parents=True, exist_ok=True)
    command = ["signoff", "sim", "-j", "1", CONFIG, "stage_step", "--corner", corner, "--out", str(folder)]
    if periods != SHORT_PERIODS:
        command += ["--at", f"periods={periods:g}"]

    # wait4 gives the CPU time of this run alone while others go on beside it
    log_path = out / f"{folder.name}.log"
    with log_path.open("w") as log:
        process = subprocess.Popen(command, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT)
        _, _, usage = os.wait4(process.pid, 0)

    # signoff sim also exits non-zero when a row is missed, so the record decides
    records = sorted(folder.glob("spec/stage_step/*/stage_step.dat"))
    if len(records) != 1:
        raise SteadyError(f"{corner}, {periods:g} periods: no stage_step record, see {log_path}")
    return records[0], usage.ru_utime + usage.ru_stime


def corner_figures(corner, vdd, out, reuse):
    short_record, short_cpu = simulate(corner, SHORT_PERIODS, out, reuse)
    long_record, long_cpu = simulate(corner, LONG_PERIODS, out, reuse)
    try:
        bench = measure.stage_step_figures(measure.read_stage_step(short_record), vdd)
        steady = measure.stage_step_figures(measure.last_periods(measure.read_stage_step(long_record), tail_start()),
                                            vdd)
    except measure.MeasureError as error:
        raise SteadyError(f"{corner}: {error}") from None
    return compare(corner, bench, steady), short_cpu, long_cpu


def seconds(value):
    return "reused" if value is None else f"{value:.1f}"


def table(rows, cpu):
    lines = ["| corner | figure | bench | steady | difference | aim | met |", "|---|---|---|---|---|---|---|"]
    for row in rows:
        met = "" if row.met is None else ("yes" if row.met else "no")
        lines.append(f"| {row.corner} | {row.figure} | {row.bench:.4g} | {row.steady:.4g} | "
                     f"{row.bench - row.steady:+.3g} | {row.aim} | {met} |")
    lines += ["", "| corner | bench CPU (s) | 20-period CPU (s) |", "|---|---|---|"]
    lines += [f"| {corner} | {seconds(short)} | {seconds(long)} |" for corner, (short, long) in cpu.items()]
    return "\n".join(lines) + "\n"


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=1, help="corners run at a time, two simulations each in turn")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "steady", help="folder for the runs")
    parser.add_argument("--corner", action="append", help="a corner to run, all when not given")
    parser.add_argument("--reuse", action="store_true", help="measure the records already in the folder again")
    arguments = parser.parse_args(argv[1:])

    try:
        with LIMITS.open("rb") as handle:
            corners = {corner["name"]: float(corner["vdd"]) for corner in tomllib.load(handle).get("corner", [])}
        chosen = arguments.corner or list(corners)
        unknown = [name for name in chosen if name not in corners]
        if unknown or not chosen:
            raise SteadyError(f"unknown corner {', '.join(unknown)}" if unknown else f"no corners in {LIMITS}")
        out = arguments.out.resolve()
        with ThreadPoolExecutor(max_workers=max(1, arguments.jobs)) as pool:
            results = list(pool.map(lambda name: corner_figures(name, corners[name], out, arguments.reuse), chosen))
    except (SteadyError, OSError, tomllib.TOMLDecodeError) as error:
        print(f"steady.py: {error}", file=sys.stderr)
        return 1

    rows = [row for corner_rows, _, _ in results for row in corner_rows]
    cpu = {name: (short, long) for name, (_, short, long) in zip(chosen, results)}
    text = table(rows, cpu)
    (out / "steady.md").write_text(text)
    print(text, end="")
    missed = [f"{row.corner} {row.figure}" for row in rows if row.met is False]
    print(f"missed: {', '.join(missed)}" if missed else "every compared figure within its aim")
    return 1 if missed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
