#!/usr/bin/env python3
"""Datasheet plots from signoff run folders: step response, loop gain, offset spread and model spectrum."""

import argparse
import csv
import math
import os
import re
import sys
import textwrap
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))

import measure
import model_bench

try:
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
except ImportError:
    plt = None

CONFIG = "signoff/alpfold.toml"
LIMITS = ROOT / "signoff" / "alpfold.limits.toml"
T_CLK = 100e-9
FULL_SCALE = 0.4  # V peak, differential: 0 dBFS
SHOWN_TIME = 45e-9
ZOOM_MV = 1.6
TONE_BIN = 509
HARMONICS = range(2, 10)
OFFSET_BIN_MV = 0.5
SIGMA_TOLERANCE = 1e-6
MARGIN_TOLERANCE_DEG = 0.01
FIGURE_INCHES = (7.0, 4.5)
DPI = 100
NOTE_POINTS = 7
NOTE_WIDTH = 132
EXTRACTED = "extracted OTA in the stage"
SAMPLE_SUFFIX = re.compile(r"_sample_\d+$")
SETTING = r"_([A-Za-z][A-Za-z0-9]*(?:_[A-Za-z][A-Za-z0-9]*)*)_(-?\d[0-9.eE+-]*)"
RUN_HEADER = re.compile(r"^\* run at \S+, (-?[\d.]+) V, (-?[\d.]+) C")
LOOPS = (
    ("loop_p2.dat", "pm_deg", "amplification (p2), differential"),
    ("loop_hold.dat", "pm_hold_deg", "hold (p1), differential"),
    ("loop_cm.dat", "cmfb_pm_deg", "common mode (p2)"),
)


class PlotError(Exception):
    pass


@dataclass
class Run:
    command: str
    netlist: str
    conditions: str = ""

    def note(self, prefix=""):
        what = f"{self.netlist} at {self.conditions}" if self.conditions else self.netlist
        text = f"{prefix}{what}, from {self.command}"
        return text[0].upper() + text[1:]


# Input files and run folders

def find_file(path, name):
    path = Path(path)
    if path.is_file():
        return path
    if not path.is_dir():
        raise PlotError(f"{path} does not exist")
    found = sorted(path.rglob(name))
    if not found:
        raise PlotError(f"no {name} under {path}")
    if len(found) > 1:
        raise PlotError(f"{len(found)} files named {name} under {path}, name one of them")
    return found[0]


def corner_names():
    try:
        limits = tomllib.loads(LIMITS.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise PlotError(f"cannot read the corners from {LIMITS.name}: {error}") from None
    return [corner["name"] for corner in limits.get("corner", [])]


def folder_settings(name):
    """Corner and --at settings encoded in a signoff run folder name, such as fast_hot_temp_125.0_sample_3."""
    name = SAMPLE_SUFFIX.sub("", name)
    for corner in sorted(corner_names(), key=len, reverse=True):
        rest = name[len(corner):]
        if name.startswith(corner) and re.fullmatch(f"(?:{SETTING})*", rest):
            return corner, {key: float(value) for key, value in re.findall(SETTING, rest)}
    return None, {}


def run_header(folder):
    deck = folder / "run.sp"
    if not deck.is_file():
        return None
    with deck.open() as file:
        match = RUN_HEADER.match(file.readline())
    return (float(match.group(1)), float(match.group(2))) if match else None


def netlist_kind(folder):
    cells = folder / "cells.spice"
    if not cells.is_file():
        return None
    extracted = re.findall(r"^\*\s*(\w+), extracted", cells.read_text(), re.MULTILINE)
    if not extracted:
        return "schematic"
    if extracted == ["alp_ota"]:
        return EXTRACTED
    return f"extracted {', '.join(extracted)} in the stage"


def at_options(settings):
    return "".join(f" --at {key}={value:g}" for key, value in settings.items())


def conditions_text(corner, settings, header):
    settings = dict(settings)
    if header:
        settings["vdd"], settings["temp"] = header
    parts = [corner] if corner else []
    if "vdd" in settings:
        parts.append(f"{settings.pop('vdd'):g} V")
    if "temp" in settings:
        parts.append(f"{settings.pop('temp'):g} C")
    parts += [f"{key}={value:g}" for key, value in settings.items()]
    return ", ".join(parts)


def transistor_run(folder, bench, command, netlist, option, samples=None):
    corner, settings = folder_settings(folder.name)
    if command is None:
        if corner is None:
            raise PlotError(f"cannot tell the corner from the folder name {folder.name}; give {option}")
        count = f" --samples {samples}" if samples else ""
        command = f"signoff sim {CONFIG} {bench} --corner {corner}{count}{at_options(settings)}"
    if netlist == "extracted":
        kind = EXTRACTED
    elif netlist == "schematic":
        kind = "schematic"
    else:
        kind = netlist_kind(folder)
        if kind is None:
            raise PlotError(f"no cells.spice in {folder} to tell schematic from extracted; give --netlist")
    return Run(command, kind, conditions_text(corner, settings, run_header(folder)))


# Step response

@dataclass
class StepRecord:
    time: np.ndarray
    vod: np.ndarray
    edges: dict
    settle: dict
    run: Run


def high_level(phase):
    return float(np.median(phase[phase > 0.5 * phase.max()]))


def read_step(path, run, vdd=None):
    data = measure.read_wrdata(path, "time", "vod", "vid", "p2", "p2e", "p1e")
    time, vod = data["time"], data["vod"]
    if vdd is None:
        vdd = high_level(data["p2"])
    try:
        edges = measure.step_edges(time, vod, data["p2"], data["p2e"], vdd)
        rising = next(edge for edge in edges if edge.final_value > edge.start_value)
        falling = next(edge for edge in edges if edge.final_value < edge.start_value)
        chosen = {"rising": rising, "falling": falling}
        settle = {name: measure.settle_time(time, vod, edge) for name, edge in chosen.items()}
    except measure.MeasureError as error:
        raise PlotError(f"{path.name}: {error}") from None
    return StepRecord(time, vod, chosen, settle, run)


def load_step(args):
    path = find_file(args.transistor, "stage_step.dat")
    folder = path.parent
    run = transistor_run(folder, "stage_step", args.source_step, args.netlist, "--source-step")
    header = run_header(folder)
    transistor = read_step(path, run, header[0] if header else None)

    model = None
    if args.model:
        command = args.source_model or f"signoff sim {CONFIG} model --corner tt"
        model = read_step(find_file(args.model, "step.dat"), Run(command, "model"))
    return transistor, model


def plot_step(records, out):
    transistor, model = records
    figure, axes = plt.subplots(2, 2, sharex=True, figsize=FIGURE_INCHES, gridspec_kw={"height_ratios": (3, 2)})
    shown = [(transistor, "-", "C0", "transistor")]
    if model:
        shown.append((model, "--", "C3", "model"))

    for column, direction in enumerate(("rising", "falling")):
        full, zoom = axes[0, column], axes[1, column]
        for record, style, colour, name in shown:
            edge = record.edges[direction]
            stop = min(edge.rise + SHOWN_TIME, edge.end)
            points, values = measure.window(record.time, record.vod, edge.rise, stop)
            since = (points - edge.rise) * 1e9
            settle_ns = record.settle[direction] * 1e9
            full.plot(since, values, style, color=colour, linewidth=1.2)
            zoom.plot(since, (values - edge.final_value) * 1e3, style, color=colour, linewidth=1.2,
                      label=f"{name}, settled at {settle_ns:.1f} ns")
            zoom.axvline(settle_ns, linestyle=":", color=colour, linewidth=1)

        edge = transistor.edges[direction]
        band = measure.SETTLE_BAND * abs(edge.final_value) * 1e3
        zoom.axhspan(-band, band, color="0.88", label="±0.1 % band")
        zoom.set_ylim(-ZOOM_MV, ZOOM_MV)
        zoom.set_xlim(0, SHOWN_TIME * 1e9)
        zoom.set_xlabel("time after p2 rise (ns)", fontsize=9)
        full.legend(*zoom.get_legend_handles_labels(), loc="lower right" if direction == "rising" else "upper right",
                    fontsize=7)
        full.set_title(f"{direction} step, p2 rises at {edge.rise * 1e9:.1f} ns", fontsize=9)
        for axis in (full, zoom):
            axis.grid(True, linewidth=0.4, color="0.85")
            axis.tick_params(labelsize=8)

    axes[0, 0].set_ylabel("vod (V)", fontsize=9)
    axes[1, 0].set_ylabel("vod − final (mV)", fontsize=9)
    notes = [transistor.run.note("solid line: ")]
    if model:
        notes.append(model.run.note("dashed line: "))
    title = "Full-scale step response, settling to 0.1 % marked"
    return save(figure, out, "step_response.png", title, notes)


# Loop gain

@dataclass
class Loop:
    label: str
    frequency: np.ndarray
    gain_db: np.ndarray
    phase_deg: np.ndarray
    margin: float
    crossover: float


def printed_figures(path):
    if not path.is_file():
        return {}
    figures = {}
    for line in path.read_text().splitlines():
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                pass
    return figures


def load_loop(args):
    folder = find_file(args.loop, "loop_p2.dat").parent
    run = transistor_run(folder, "stage_loop", args.source_loop, args.netlist, "--source-loop")
    printed = printed_figures(folder / "post.log")
    loops = []
    for file, figure, label in LOOPS:
        data = measure.read_wrdata(folder / file, "frequency", "t_re", "t_im")
        frequency, t_re, t_im = data["frequency"], data["t_re"], data["t_im"]
        try:
            margin, crossover = measure.phase_margin(frequency, t_re, t_im)
        except measure.MeasureError as error:
            raise PlotError(f"{file}: {error}") from None
        if figure in printed and abs(printed[figure] - margin) > MARGIN_TOLERANCE_DEG:
            raise PlotError(f"{file}: phase margin {margin:.4f} deg differs from post.log's {figure} = {printed[figure]:g}")
        gain_db = 20 * np.log10(np.hypot(t_re, t_im))
        phase_deg = np.degrees(np.unwrap(np.arctan2(t_im, t_re)))
        loops.append(Loop(label, frequency, gain_db, phase_deg, margin, crossover))
    return loops, run


def plot_loop(loaded, out):
    loops, run = loaded
    figure, (magnitude, phase) = plt.subplots(2, 1, sharex=True, figsize=FIGURE_INCHES)
    for colour, loop in zip(("C0", "C1", "C2"), loops):
        label = f"{loop.label}: PM {loop.margin:.1f}° at {loop.crossover * 1e-6:.3g} MHz"
        crossover_phase = loop.margin - 180
        magnitude.semilogx(loop.frequency, loop.gain_db, color=colour, linewidth=1.2, label=label)
        magnitude.plot(loop.crossover, 0, "o", color=colour, markersize=4)
        phase.semilogx(loop.frequency, loop.phase_deg, color=colour, linewidth=1.2)
        phase.vlines(loop.crossover, -180, crossover_phase, color=colour, linewidth=2.5, alpha=0.6)
        phase.plot(loop.crossover, crossover_phase, "o", color=colour, markersize=4)

    magnitude.axhline(0, color="0.4", linewidth=0.8)
    phase.axhline(-180, color="0.4", linewidth=0.8)
    magnitude.set_ylabel("|T| (dB)", fontsize=9)
    phase.set_ylabel("phase of T (deg)", fontsize=9)
    phase.set_xlabel("frequency (Hz)", fontsize=9)
    phase.set_ylim(-360, 10)
    phase.set_yticks(range(-360, 1, 90))
    phase.set_xlim(loops[0].frequency[0], loops[0].frequency[-1])
    magnitude.legend(loc="lower left", fontsize=7)
    for axis in (magnitude, phase):
        axis.grid(True, which="both", linewidth=0.4, color="0.88")
        axis.tick_params(labelsize=8)

    title = "Loop gain T, phase margins marked at |T| = 1"
    return save(figure, out, "loop_gain.png", title, [run.note()])


# Offset spread

@dataclass
class OffsetGroup:
    label: str
    offsets: np.ndarray
    sigma: float
    run: Run


def offset_rows(spec):
    values = spec / "values.csv"
    try:
        with values.open(newline="") as file:
            rows = list(csv.DictReader(file))
    except (OSError, UnicodeDecodeError, csv.Error) as error:
        raise PlotError(f"cannot read {values}: {error}") from None
    found = {}
    for row in rows:
        if row.get("row") != "offset":
            continue
        match = re.fullmatch(r"(.+), sigma of (\d+) samples", row.get("where") or "")
        try:
            value = float(row.get("value") or "")
        except ValueError:
            raise PlotError(f"{values}: offset value '{row.get('value')}' is not a number") from None
        if not match:
            raise PlotError(f"{values}: offset row has no sample count in '{row.get('where')}'")
        key = match.group(1).replace(" ", "_").replace("=", "_")
        found[key] = (value, int(match.group(2)))
    if not found:
        raise PlotError(f"{values}: no offset row")
    return found


def offset_of(post_log):
    try:
        text = post_log.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise PlotError(f"cannot read {post_log}: {error}") from None
    values = re.findall(r"^offset_mv = (\S+)\s*$", text, re.MULTILINE)
    if len(values) != 1:
        raise PlotError(f"{post_log}: {len(values)} offset_mv lines, need one")
    try:
        value = float(values[0])
    except ValueError:
        raise PlotError(f"{post_log}: offset_mv '{values[0]}' is not a number") from None
    if not math.isfinite(value):
        raise PlotError(f"{post_log}: offset_mv is not finite")
    return value


def offset_label(key):
    corner, settings = folder_settings(key)
    return conditions_text(corner, settings, None) if corner else key


def load_offset_run(path, command, netlist):
    path = Path(path)
    spec = path if (path / "values.csv").is_file() else path / "spec"
    if not (spec / "values.csv").is_file():
        raise PlotError(f"no values.csv in {path} or {path / 'spec'}")
    rows = offset_rows(spec)

    samples = {}
    for folder in sorted((spec / "stage_offset").glob("*_sample_*")):
        if folder.is_dir() and SAMPLE_SUFFIX.search(folder.name):
            samples.setdefault(SAMPLE_SUFFIX.sub("", folder.name), []).append(folder)
    if not samples:
        raise PlotError(f"no sample folders in {spec / 'stage_offset'}")
    if set(samples) != set(rows):
        raise PlotError(f"{spec}: sample folders for {', '.join(sorted(samples))} "
                        f"but offset rows for {', '.join(sorted(rows))}")

    groups = []
    for key, folders in samples.items():
        offsets = np.array([offset_of(folder / "post.log") for folder in folders])
        printed, count = rows[key]
        if offsets.size != count:
            raise PlotError(f"{spec}: {offsets.size} samples of {key}, values.csv counts {count}")
        if offsets.size < 2:
            raise PlotError(f"{spec}: {offsets.size} sample of {key}, need at least 2 for a sigma")
        sigma = float(np.std(offsets, ddof=1))
        if abs(sigma - printed) > SIGMA_TOLERANCE * max(abs(printed), 1e-3):
            raise PlotError(f"{spec}: sigma {sigma:.6g} mV of the post.log files of {key} "
                            f"differs from values.csv's {printed:.6g} mV")
        run = transistor_run(folders[0], "stage_offset", command, netlist, "--source-offset", offsets.size)
        groups.append(OffsetGroup(offset_label(key), offsets, sigma, run))
    return groups


def load_offset(args):
    sources = args.source_offset or []
    if sources and len(sources) != len(args.offset):
        raise PlotError(f"{len(sources)} --source-offset for {len(args.offset)} offset runs, give one each")
    groups = []
    for index, path in enumerate(args.offset):
        groups += load_offset_run(path, sources[index] if sources else None, args.netlist)
    return groups


def plot_offset(groups, out):
    figure, axis = plt.subplots(figsize=FIGURE_INCHES)
    everything = np.concatenate([group.offsets for group in groups])
    low = math.floor(everything.min() / OFFSET_BIN_MV) * OFFSET_BIN_MV
    high = math.ceil(everything.max() / OFFSET_BIN_MV) * OFFSET_BIN_MV
    edges = np.arange(low, high + OFFSET_BIN_MV / 2, OFFSET_BIN_MV)
    if edges.size < 2:
        edges = np.array([low, low + OFFSET_BIN_MV])

    colours = [f"C{index % 10}" for index in range(len(groups))]
    labels = [f"{group.label}: σ = {group.sigma:.3g} mV, mean {group.offsets.mean():+.2f} mV, "
              f"{group.offsets.size} samples" for group in groups]
    axis.hist([group.offsets for group in groups], bins=edges, color=colours, label=labels, alpha=0.8)

    # Normal density of each group's mean and sigma, scaled to counts a bin
    spread = np.linspace(edges[0] - OFFSET_BIN_MV, edges[-1] + OFFSET_BIN_MV, 200)
    for colour, group in zip(colours, groups):
        mean = group.offsets.mean()
        density = np.exp(-0.5 * ((spread - mean) / group.sigma) ** 2) / (group.sigma * math.sqrt(2 * math.pi))
        axis.plot(spread, density * group.offsets.size * OFFSET_BIN_MV, "--", color=colour, linewidth=1)

    axis.set_xlabel("offset referred to the OTA input (mV)", fontsize=9)
    axis.set_ylabel("samples", fontsize=9)
    axis.yaxis.get_major_locator().set_params(integer=True)
    axis.legend(loc="upper left", fontsize=7)
    axis.grid(True, linewidth=0.4, color="0.88")
    axis.tick_params(labelsize=8)
    title = "Offset of the mismatch samples, worse of the p2 and held readings"
    notes = [group.run.note() for group in groups]
    return save(figure, out, "offset_spread.png", title, notes)


# Model spectrum

@dataclass
class Spectrum:
    frequency: np.ndarray
    level_dbfs: np.ndarray
    tone_bin: int
    harmonic_bins: dict
    thd_dbc: float
    samples: int
    run: Run


def load_thd(args):
    path = find_file(args.tone, "tone.dat")
    data = measure.read_wrdata(path, "sample", "vid_sampled", "vod_held")
    held = data["vod_held"]
    samples = held.size
    tone_bin = args.tone_bin
    if not np.array_equal(data["sample"], np.arange(samples)):
        raise PlotError(f"{path.name}: sample column does not count 0 to {samples - 1}")
    try:
        thd_dbc = model_bench.thd_dbc(held, tone_bin, HARMONICS)
    except model_bench.BenchError as error:
        raise PlotError(f"{path.name}: {error}") from None
    harmonic_bins = {order: model_bench.harmonic_bin(order, tone_bin, samples) for order in HARMONICS}

    spectrum = np.fft.rfft(held - held.mean())
    strongest = int(np.argmax(np.abs(spectrum[1:]))) + 1
    if strongest != tone_bin:
        raise PlotError(f"{path.name}: strongest bin is {strongest}, not the tone bin {tone_bin}; check --tone-bin")

    # One-sided amplitude of each bin; a bin at Nyquist is not doubled
    amplitude = 2 * np.abs(spectrum) / samples
    if samples % 2 == 0:
        amplitude[-1] /= 2
    level_dbfs = 20 * np.log10(np.maximum(amplitude, 1e-12) / FULL_SCALE)
    frequency = np.arange(amplitude.size) / (samples * T_CLK)

    command = args.source_thd or f"signoff sim {CONFIG} model --corner tt"
    return Spectrum(frequency, level_dbfs, tone_bin, harmonic_bins, thd_dbc, samples, Run(command, "model"))


def plot_thd(spectrum, out):
    figure, axis = plt.subplots(figsize=FIGURE_INCHES)
    megahertz = spectrum.frequency * 1e-6
    level = spectrum.level_dbfs
    axis.plot(megahertz[1:], level[1:], color="C0", linewidth=0.7)

    tone = spectrum.tone_bin
    tone_dbfs = round(float(level[tone]), 1) + 0.0
    axis.plot(megahertz[tone], level[tone], "v", color="C3", markersize=6, label=f"tone, {tone_dbfs:.1f} dBFS")
    harmonics = list(spectrum.harmonic_bins.values())
    axis.plot(megahertz[harmonics], level[harmonics], "o", color="C1", markersize=4, markerfacecolor="none",
              label="harmonics 2 to 9, folded")

    # Folded harmonics of a tone near fs/2 crowd at both ends, so the labels take two heights
    ordered = sorted(spectrum.harmonic_bins.items(), key=lambda item: item[1])
    for place, (order, index) in enumerate(ordered):
        axis.annotate(str(order), (megahertz[index], level[index]), textcoords="offset points",
                      xytext=(0, 7 + 10 * (place % 2)), ha="center", fontsize=7, color="C1",
                      bbox={"boxstyle": "square,pad=0.1", "facecolor": "white", "edgecolor": "none", "alpha": 0.8})

    floor = max(float(np.min(level[1:])) - 10, -200)
    axis.set_ylim(floor, 10)
    axis.set_xlim(0, megahertz[-1])
    axis.set_xlabel(f"frequency (MHz), fs = {1e-6 / T_CLK:g} MS/s, N = {spectrum.samples}", fontsize=9)
    axis.set_ylabel("held output (dBFS, 0.4 V peak differential)", fontsize=9)
    axis.legend(loc="center", fontsize=7)
    axis.grid(True, linewidth=0.4, color="0.88")
    axis.tick_params(labelsize=8)
    title = (f"Model held output, tone in bin {tone} at {megahertz[tone]:.3f} MHz, "
             f"THD = {spectrum.thd_dbc:.1f} dBc (harmonics 2 to 9)")
    return save(figure, out, "model_thd.png", title, [spectrum.run.note()])


# Output

def save(figure, out, name, title, notes):
    figure.suptitle(title, fontsize=10)
    lines = [line for note in notes for line in textwrap.wrap(note, NOTE_WIDTH, subsequent_indent="    ")]
    figure.text(0.01, 0.01, "\n".join(lines), fontsize=NOTE_POINTS, va="bottom", ha="left", color="0.3")
    note_height = (len(lines) * NOTE_POINTS * 1.25 + 6) / 72 / FIGURE_INCHES[1]
    figure.tight_layout(rect=(0, note_height, 1, 1))

    # Written beside the target and renamed, so a failed run leaves no partial plot behind
    out.mkdir(parents=True, exist_ok=True)
    path = out / name
    partial = out / f".{name}.partial"
    metadata = {"Software": "doc/plots.py", "Description": f"Generated by doc/plots.py. {'; '.join(notes)}"}
    try:
        figure.savefig(partial, format="png", dpi=DPI, metadata=metadata)
        os.replace(partial, path)
    finally:
        plt.close(figure)
        partial.unlink(missing_ok=True)
    return path


# Command line

def add_step_options(parser):
    parser.add_argument("--transistor", required=True, metavar="PATH",
                        help="stage_step.dat, or a run folder holding one")
    parser.add_argument("--model", metavar="PATH", help="the model's step.dat, or a folder holding one")
    parser.add_argument("--source-step", metavar="COMMAND", help="command that made the transistor run")
    parser.add_argument("--source-model", metavar="COMMAND", help="command that made the model's step record")


def add_loop_options(parser):
    parser.add_argument("--loop", required=True, metavar="PATH", help="stage_loop run folder")
    parser.add_argument("--source-loop", metavar="COMMAND", help="command that made the stage_loop run")


def add_offset_options(parser):
    parser.add_argument("--offset", required=True, nargs="+", metavar="PATH",
                        help="stage_offset run folders, each holding values.csv and stage_offset/")
    parser.add_argument("--source-offset", action="append", metavar="COMMAND",
                        help="command that made an offset run, once for each run in order")


def add_thd_options(parser):
    parser.add_argument("--tone", required=True, metavar="PATH", help="the model's tone.dat")
    parser.add_argument("--tone-bin", type=int, default=TONE_BIN, help=f"bin of the tone (default {TONE_BIN})")
    parser.add_argument("--source-thd", metavar="COMMAND", help="command that made the tone record")


PLOTS = {
    "step": (add_step_options, load_step, plot_step),
    "loop": (add_loop_options, load_loop, plot_loop),
    "offset": (add_offset_options, load_offset, plot_offset),
    "thd": (add_thd_options, load_thd, plot_thd),
}


def arguments(argv):
    common = argparse.ArgumentParser(add_help=False)
    common.add_argument("--out", type=Path, default=ROOT / "doc", help="folder for the PNGs (default doc/)")
    common.add_argument("--netlist", choices=("schematic", "extracted"),
                        help="netlist of the transistor records, where no cells.spice beside them tells")

    parser = argparse.ArgumentParser(prog="plots.py", description="Datasheet plots from signoff run folders.")
    commands = parser.add_subparsers(dest="plot", required=True)
    for name, (add_options, _, _) in PLOTS.items():
        add_options(commands.add_parser(name, parents=[common]))
    every = commands.add_parser("all", parents=[common])
    for add_options, _, _ in PLOTS.values():
        add_options(every)
    return parser.parse_args(argv)


def main(argv):
    args = arguments(argv)
    names = list(PLOTS) if args.plot == "all" else [args.plot]
    try:
        if plt is None:
            raise PlotError("matplotlib is not installed (python3 -m pip install matplotlib)")

        # Every input is read and checked before the first PNG is written
        loaded = [(name, PLOTS[name][1](args)) for name in names]
        for name, data in loaded:
            path = PLOTS[name][2](data, args.out)
            print(f"{path} ({path.stat().st_size / 1024:.0f} kB)")
    except (PlotError, measure.MeasureError, OSError, UnicodeDecodeError) as error:
        print(f"plots.py {args.plot}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
