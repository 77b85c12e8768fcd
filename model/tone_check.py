#!/usr/bin/env python3
"""Harmonics of a short coherent tone on the transistor stage against the model on the same record."""

import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))

import measure
import model_bench as bench
import simulate

TONE_DECK = ROOT / "benches" / "stage_tone.sp"
SHOWN = (2, 3, 5)


def tone_settings(deck):
    """tone_samples and tone_bin as the deck sets them."""
    match = re.search(r"^\.param\s+tone_samples=(\d+)\s+tone_bin=(\d+)", deck.read_text(), re.MULTILINE)
    if not match:
        raise bench.BenchError(f"{deck.name}: no .param line with tone_samples and tone_bin")
    return int(match.group(1)), int(match.group(2))


def transistor_record(path, vdd, samples):
    """The last held outputs of the run, each with the input it sampled."""
    data = measure.read_wrdata(path, "time", "vod", "vid", "p2", "p1e")
    held = [sample for sample in measure.stage_samples(data["time"], data["vid"], data["p2"], data["p1e"], vdd)
            if sample.sampled_vid is not None and sample.held_time is not None]
    if len(held) < samples:
        raise bench.BenchError(f"{path.name}: {len(held)} held samples, need {samples}")
    return np.array([measure.value_at(data["time"], data["vod"], sample.held_time) for sample in held[-samples:]])


def main():
    try:
        folder, header, netlist, vdd = bench.command_environment()
        samples, tone_bin = tone_settings(TONE_DECK)

        names = tuple(name for name in bench.BLOCK_DECKS if name != "stage_step")
        runs = bench.block_runs(folder, header, netlist, names)
        scalars, tables = bench.stage_parameters(runs, vdd)
        (folder / "alp_stage_params.svh").write_text(bench.parameter_file(scalars, tables))

        tone_lines = bench.flattened(TONE_DECK)
        tone_work, _ = bench.run_deck("stage_tone", bench.assembled(tone_lines[1:], tone_lines[0], header, netlist), folder)
        transistor = transistor_record(tone_work / "stage_tone.dat", vdd, samples)

        record = simulate.run("icarus", folder, "tone", folder / "icarus", samples=samples, tone_bin=tone_bin)
        _, model = bench.read_tone(record)

        levels = {"transistor": bench.harmonics_dbc(transistor, tone_bin), "model": bench.harmonics_dbc(model, tone_bin)}
        thd = {name: bench.thd_dbc(record, tone_bin) for name, record in (("transistor", transistor), ("model", model))}
    except (bench.BenchError, measure.MeasureError, simulate.ModelError) as error:
        print(f"tone_check.py: {error}", file=sys.stderr)
        return 1

    for name in ("transistor", "model"):
        print(f"thd_{name}_dbc = {thd[name]:.4g}")
        for order in SHOWN:
            print(f"hd{order}_{name}_dbc = {levels[name][order]:.4g}")
    print(f"tone: bin {tone_bin} of {samples} samples, {tone_bin / samples * 10:.4g} MHz")
    return 0


if __name__ == "__main__":
    sys.exit(main())
