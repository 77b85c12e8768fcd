#!/usr/bin/env python3
"""Figures of the alpfold testbenches, measured on ngspice wrdata files."""

import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

GAIN = 1.0  # C1/C2
HOLD_LEAD = 0.5e-9
HOLD_TAIL = 20e-9
STEP_MIN = 0.6
SETTLE_BAND = 1e-3
CLAMP_WINDOW = 20e-9
CLAMP_MIN_DROP = 10e-3
OVER_RANGE = 0.45
MIN_SEQUENCE_SAMPLES = 10
SHOCK_PACKET = 0.8
ZERO_INPUT = 1e-3
KNOWN_INPUT = 50e-3
P2E_LEAD = 0.2e-9  # reading before an early phase falls
INPUT_LEAD = 0.5e-9  # a sample's input is read this long before p1e crosses mid-rail, before S3 opens
STARTUP_ERROR = 4e-3
STARTUP_COMMON_MODE = 20e-3
MIN_MODE_SAMPLES = 2  # samples flagged valid on each side of a mode change
VALID_ERROR = 4e-3  # held error allowed on a sample flagged valid

GAP_NAMES = {
    frozenset(("p1", "p0")): "gap_p1_p0_ns",
    frozenset(("p0", "p2")): "gap_p0_p2_ns",
    frozenset(("p2", "p1")): "gap_p2_p1_ns",
}


class MeasureError(Exception):
    pass


@dataclass
class Sample:
    rise: float
    fall: float
    sampled_vid: float | None
    held_time: float | None


@dataclass
class StepEdge:
    rise: float
    end: float
    fall: float
    start_value: float
    final_value: float


# Input files

def read_wrdata(path, scale, *names):
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"cannot read {path}: {error}") from None

    lines = text.splitlines()
    if not lines or not lines[0].split():
        raise MeasureError(f"{path.name}: empty file or blank header line")
    header = lines[0].split()

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != len(header):
            raise MeasureError(f"{path.name} line {number}: {len(fields)} fields for {len(header)} columns")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasureError(f"{path.name} line {number}: not a number in '{line.strip()[:80]}'") from None
    if len(rows) < 2:
        raise MeasureError(f"{path.name}: {len(rows)} data rows, need at least 2")
    data = np.array(rows)
    if not np.isfinite(data).all():
        raise MeasureError(f"{path.name}: NaN or infinite value")

    columns = {}
    for name in (scale, *names):
        count = header.count(name)
        if count != 1:
            problem = "missing" if count == 0 else "repeated"
            raise MeasureError(f"{path.name}: column {name} {problem} (header: {' '.join(header)})")
        columns[name] = data[:, header.index(name)]

    if np.any(np.diff(columns[scale]) <= 0):
        raise MeasureError(f"{path.name}: {scale} is not strictly increasing")
    return columns


def environment(name):
    value = os.environ.get(name, "").strip()
    if not value:
        raise MeasureError(f"{name} is not set")
    return value


def supply_voltage():
    text = environment("SIGNOFF_VDD")
    try:
        vdd = float(text)
    except ValueError:
        raise MeasureError(f"SIGNOFF_VDD is not a number: {text}") from None
    if not (np.isfinite(vdd) and vdd > 0):
        raise MeasureError(f"SIGNOFF_VDD must be a positive voltage, got {text}")
    return vdd


# Waveform primitives

def crossings(time, signal, level, direction):
    above = signal > level
    if direction > 0:
        index = np.flatnonzero(~above[:-1] & above[1:])
    else:
        index = np.flatnonzero(above[:-1] & ~above[1:])
    before, after = signal[index], signal[index + 1]
    return time[index] + (level - before) / (after - before) * (time[index + 1] - time[index])


def first_crossing(time, signal, level, direction):
    found = crossings(time, signal, level, direction)
    if not found.size:
        edge = "rising" if direction > 0 else "falling"
        raise MeasureError(f"no {edge} crossing of {level:.6g} after {time[0] * 1e9:.3f} ns")
    return found[0]


def value_at(time, signal, when):
    if not time[0] <= when <= time[-1]:
        raise MeasureError(f"reading at {when * 1e9:.3f} ns lies outside the record")
    return float(np.interp(when, time, signal))


def window(time, signal, start, stop):
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start * 1e9:.3f} to {stop * 1e9:.3f} ns does not fit the record")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    return points, np.interp(points, time, signal)


def trapezoid(time, signal):
    return float(np.sum(0.5 * (signal[1:] + signal[:-1]) * np.diff(time)))


# Stage clock and samples

def p2_intervals(time, p2, vdd):
    rises = crossings(time, p2, vdd / 2, +1)
    falls = crossings(time, p2, vdd / 2, -1)
    intervals = []
    for rise in rises:
        later = falls[falls > rise]
        if later.size:
            intervals.append((rise, later[0]))
    return rises, intervals


def stage_samples(time, vid, p2, p1e, vdd):
    rises, intervals = p2_intervals(time, p2, vdd)
    sample_times = crossings(time, p1e, vdd / 2, -1)
    samples = []
    for rise, fall in intervals:
        # The sample's input is read while p1 still tracks it, before S3 starts to open: S3's channel
        # charge kicks the pins through C1, S1 and the sensor's resistance around the p1e crossing
        earlier = sample_times[sample_times < rise]
        sampled_vid = value_at(time, vid, earlier[-1] - INPUT_LEAD) if earlier.size else None

        # The held output is read where the next stage samples it, just before p1e falls, since
        # after p1 opens nothing holds the output
        later = rises[rises > rise]
        next_rise = later[0] if later.size else np.inf
        ends = sample_times[(sample_times > fall) & (sample_times < next_rise)]
        if ends.size:
            held_time = ends[0] - P2E_LEAD
        elif later.size:
            held_time = None
        elif time[-1] - fall >= HOLD_TAIL:
            held_time = time[-1] - HOLD_LEAD
        else:
            held_time = None
        samples.append(Sample(rise, fall, sampled_vid, held_time))
    return samples


def counted_samples(samples):
    return [sample for sample in samples[1:] if sample.sampled_vid is not None and sample.held_time is not None]


def held_error(time, vod, sample):
    return abs(value_at(time, vod, sample.held_time) - GAIN * sample.sampled_vid)


def step_edges(time, vod, p2, p2e, vdd):
    # A step ends where C3 samples it, just before p2e falls
    _, intervals = p2_intervals(time, p2, vdd)
    p2e_falls = crossings(time, p2e, vdd / 2, -1)
    edges = []
    for rise, fall in intervals:
        sampled = p2e_falls[(p2e_falls > rise) & (p2e_falls <= fall)]
        if not sampled.size:
            raise MeasureError(f"p2e does not fall within the p2 interval at {rise * 1e9:.3f} ns")
        end = sampled[0] - P2E_LEAD
        if end <= rise:
            raise MeasureError(f"p2e falls within 0.2 ns of the p2 rise at {rise * 1e9:.3f} ns")
        start_value = value_at(time, vod, rise)
        final_value = value_at(time, vod, end)
        if abs(final_value - start_value) >= STEP_MIN:
            edges.append(StepEdge(rise, end, fall, start_value, final_value))

    rising = sum(edge.final_value > edge.start_value for edge in edges)
    falling = len(edges) - rising
    if not rising or not falling:
        raise MeasureError(f"need a rising and a falling step edge, found {rising} rising and {falling} falling")
    return edges


# stage_step figures

def settle_time(time, vod, edge):
    band = SETTLE_BAND * abs(edge.final_value)
    points, values = window(time, vod, edge.rise, edge.end)
    error = values - edge.final_value

    # The window ends on the final value, which always lies inside the band
    last = np.flatnonzero(np.abs(error) > band)[-1]
    bound = band if error[last] > 0 else -band
    entry = points[last] + (bound - error[last]) / (error[last + 1] - error[last]) * (points[last + 1] - points[last])
    return entry - edge.rise


def settle_ns(time, vod, p2, p2e, vdd):
    return max(settle_time(time, vod, edge) for edge in step_edges(time, vod, p2, p2e, vdd)) * 1e9


def slew_vus(time, vod, p2, p2e, vdd):
    rates = []
    for edge in step_edges(time, vod, p2, p2e, vdd):
        points, values = window(time, vod, edge.rise, edge.end)
        step = edge.final_value - edge.start_value
        direction = 1 if step > 0 else -1
        t20 = first_crossing(points, values, edge.start_value + 0.2 * step, direction)
        t80 = first_crossing(points, values, edge.start_value + 0.8 * step, direction)
        rates.append(0.6 * abs(step) / (t80 - t20))
    return min(rates) * 1e-6


def final_error(time, vod, vid, p2, p1e, vdd):
    samples = counted_samples(stage_samples(time, vid, p2, p1e, vdd))
    if not samples:
        raise MeasureError("no p2 interval with a sampled input and a held reading after the warm-up")
    errors = [held_error(time, vod, sample) for sample in samples]
    return max(errors) * 1e3, len(errors)


def idd_ma(time, idd, p2, vdd):
    rises = crossings(time, p2, vdd / 2, +1)
    if rises.size < 2:
        raise MeasureError(f"{rises.size} rising p2 crossings, need two for a clock period")
    points, current = window(time, idd, rises[-2], rises[-1])
    mean = trapezoid(points, current) / (rises[-1] - rises[-2])

    # A negative mean means the deck wrote i(vdd) unflipped, which would pass any upper limit
    if mean <= 0:
        raise MeasureError(f"mean idd is {mean:.6g} A, it must be the positive current drawn from vdd")
    return mean * 1e3


def xcm_final_v(time, vod, xcm, p2, p2e, vdd):
    edge = step_edges(time, vod, p2, p2e, vdd)[-1]
    return value_at(time, xcm, edge.end)


def xcm_min_v(time, xcm, p2, vdd):
    _, intervals = p2_intervals(time, p2, vdd)
    if not intervals:
        raise MeasureError("no complete p2 interval")
    return min(window(time, xcm, rise, fall)[1].min() for rise, fall in intervals)


def clamp_on_ns(time, vod, fold1, fold2, p2, p2e, vdd):
    delays = []
    for edge in step_edges(time, vod, p2, p2e, vdd):
        drops = []
        for fold in (fold1, fold2):
            points, values = window(time, fold, edge.rise, edge.rise + CLAMP_WINDOW)
            drops.append((values[0] - values.min(), points, values))
        drop, points, values = max(drops, key=lambda item: item[0])
        if drop < CLAMP_MIN_DROP:
            raise MeasureError(f"fold1 and fold2 drop less than 10 mV on the edge at {edge.rise * 1e9:.3f} ns")
        delays.append(first_crossing(points, values, values[0] - 0.9 * drop, -1) - edge.rise)
    return max(delays) * 1e9


def cm_excursion_mv(time, vod, outcm, p2, p2e, vdd):
    excursions = []
    for edge in step_edges(time, vod, p2, p2e, vdd):
        _, values = window(time, outcm, edge.rise, edge.fall)
        excursions.append(np.abs(values - values[0]).max())
    return max(excursions) * 1e3


def bias_dip_mv(time, vod, vbpc, vbnc, p2, p2e, vdd):
    # A dip is a fall below the level at the p2 rise, so a net that only rises counts zero
    dips = []
    for edge in step_edges(time, vod, p2, p2e, vdd):
        for bias in (vbpc, vbnc):
            _, values = window(time, bias, edge.rise, edge.fall)
            dips.append(values[0] - values.min())
    return max(dips) * 1e3


# Records of several pattern repeats

def last_periods(columns, start):
    """The record from start on, with its time moved back by start, for reading a long run's last periods."""
    time = columns["time"]
    if not time[0] <= start < time[-1]:
        raise MeasureError(f"start {start * 1e9:.3f} ns lies outside the record")
    later = time > start
    cut = {"time": np.concatenate(([0.0], time[later] - start))}
    for name, values in columns.items():
        if name != "time":
            cut[name] = np.concatenate(([np.interp(start, time, values)], values[later]))
    return cut


# stage_sequence figures

def split_over_range(samples):
    over_range = [abs(sample.sampled_vid) > OVER_RANGE for sample in samples]
    if not any(over_range):
        raise MeasureError("no over-range sample in the record")

    # We need the sample after the over-range one to see the recovery
    if over_range[-1]:
        raise MeasureError("the last counted sample is over-range, so the recovery is not seen")

    kept = [sample for sample, over in zip(samples, over_range) if not over]
    return kept, over_range


def sequence_error(time, vod, vid, p2, p1e, vdd):
    samples = counted_samples(stage_samples(time, vid, p2, p1e, vdd))
    kept, over_range = split_over_range(samples)
    if len(kept) < MIN_SEQUENCE_SAMPLES:
        raise MeasureError(f"{len(kept)} samples counted, need {MIN_SEQUENCE_SAMPLES}")
    worst = max(held_error(time, vod, sample) for sample in kept)
    return worst * 1e3, len(kept), sum(over_range)


# stage_shock figures

def shock_figures(time, vod, vid, p2, p1e, vdd):
    samples = counted_samples(stage_samples(time, vid, p2, p1e, vdd))
    kept, over_range = split_over_range(samples)

    # A packet short of the rails would hide the saturated hold that the bench is there for
    packet = max(range(len(samples)), key=lambda k: abs(samples[k].sampled_vid))
    size = abs(samples[packet].sampled_vid)
    if size < SHOCK_PACKET:
        raise MeasureError(f"largest sample is {size:.4g} V, the packet must reach {SHOCK_PACKET} V")
    if over_range[packet + 1]:
        raise MeasureError("the sample after the packet is over-range as well")

    errors = [held_error(time, vod, sample) for sample in kept]
    return {
        "worst_error_mv": max(errors) * 1e3,
        "after_packet_mv": held_error(time, vod, samples[packet + 1]) * 1e3,
        "packet_v": size,
        "samples_counted": len(kept),
    }


# stage_offset figures

def reading_a(time, vod, p2e_falls, sample):
    inside = p2e_falls[(p2e_falls >= sample.rise) & (p2e_falls <= sample.fall)]
    if inside.size != 1:
        raise MeasureError(f"{inside.size} p2e falls in the p2 interval at {sample.rise * 1e9:.3f} ns, need one")
    return value_at(time, vod, inside[0] - P2E_LEAD)


def offset_figures(time, vod, vid, p2, p2e, p1e, vdd):
    # The first sample counts here, because the offset run is two periods from stored levels
    samples = [sample for sample in stage_samples(time, vid, p2, p1e, vdd) if sample.sampled_vid is not None]
    zeros = [sample for sample in samples if abs(sample.sampled_vid) < ZERO_INPUT and sample.held_time is not None]
    knowns = [sample for sample in samples if abs(sample.sampled_vid) >= KNOWN_INPUT]
    if not zeros:
        raise MeasureError("no zero sample (|vid| < 1 mV with a held reading)")
    if not knowns:
        raise MeasureError("no known sample (|vid| >= 50 mV)")
    zero, known = zeros[-1], knowns[-1]

    p2e_falls = crossings(time, p2e, vdd / 2, -1)
    zero_a = reading_a(time, vod, p2e_falls, zero)
    known_a = reading_a(time, vod, p2e_falls, known)
    gain = (known_a - zero_a) / (known.sampled_vid - zero.sampled_vid)
    if gain <= 0:
        raise MeasureError(f"stage gain G = {gain:.6g} from the known sample is not positive")

    offset_p2 = zero_a / (1 + gain) * 1e3
    offset_held = value_at(time, vod, zero.held_time) / (1 + gain) * 1e3
    offset = offset_p2 if abs(offset_p2) >= abs(offset_held) else offset_held
    return offset, offset_p2, offset_held, gain


# mode_enter and mode_leave figures

def logic_level(time, signal, when, vdd, name):
    value = value_at(time, signal, when)
    if 0.1 * vdd < value < 0.9 * vdd:
        raise MeasureError(f"{name} is {value:.3f} V at {when * 1e9:.3f} ns, neither low nor high")
    return value > vdd / 2


def mode_change(time, vod, vid, p2, p1e, valid, vdd):
    """Held error of every sample flagged valid, read where the next stage reads both, around one fall of valid."""
    falls = crossings(time, valid, vdd / 2, -1)
    if not falls.size:
        raise MeasureError("valid never falls, so the record does not show a change of setting")
    fall = falls[0]

    samples = counted_samples(stage_samples(time, vid, p2, p1e, vdd))
    flagged = [sample for sample in samples if logic_level(time, valid, sample.held_time, vdd, "valid")]
    before = [sample for sample in flagged if sample.held_time < fall]
    after = [sample for sample in flagged if sample.held_time > fall]
    for side, group in (("before", before), ("after", after)):
        if len(group) < MIN_MODE_SAMPLES:
            raise MeasureError(f"{len(group)} samples flagged valid {side} valid falls, need {MIN_MODE_SAMPLES}")

    worst = max(held_error(time, vod, sample) for sample in flagged)

    # The blanking count is set from this figure: samples after the change, flagged or not,
    # up to the last one whose held error is over the band
    changed = [held_error(time, vod, sample) for sample in samples if sample.held_time > fall]
    unsettled = [k for k, error in enumerate(changed) if error > VALID_ERROR]
    return {
        "worst_error_mv": worst * 1e3,
        "valid_before": len(before),
        "valid_after": len(after),
        "blanked_samples": len(samples) - len(flagged),
        "samples_to_settle": unsettled[-1] + 1 if unsettled else 0,
        "valid_fall_ns": fall * 1e9,
    }


# stage_startup figure

def startup_us(time, vsupply, vod, vid, outcm, vcmo, p2, p1e, vdd):
    start = first_crossing(time, vsupply, 0.1 * vdd, +1)
    samples = counted_samples(stage_samples(time, vid, p2, p1e, vdd))

    good = []
    for sample in samples:
        common_mode = value_at(time, outcm, sample.held_time) - value_at(time, vcmo, sample.held_time)
        good.append(held_error(time, vod, sample) <= STARTUP_ERROR and abs(common_mode) <= STARTUP_COMMON_MODE)
    if len(good) < 3 or not all(good[-3:]):
        raise MeasureError(f"output not settled, last samples ok: {good[-3:]}")

    first = max((k for k, ok in enumerate(good) if not ok), default=-1) + 1
    settled = samples[first].held_time
    if settled < start:
        raise MeasureError("every held output is already good before the supply ramp")
    return (settled - start) * 1e6


# clkgen figures

def spans_above(time, signal, level):
    starts = list(crossings(time, signal, level, +1))
    ends = list(crossings(time, signal, level, -1))
    if signal[0] > level:
        starts.insert(0, -np.inf)
    if signal[-1] > level:
        ends.append(np.inf)
    return list(zip(starts, ends))


def union(first, second):
    merged = []
    for start, end in sorted(first + second):
        if merged and start <= merged[-1][1]:
            merged[-1] = (merged[-1][0], max(merged[-1][1], end))
        else:
            merged.append((start, end))
    return merged


def intersection(first, second):
    overlaps = []
    for start, end in first:
        for other_start, other_end in second:
            if max(start, other_start) < min(end, other_end):
                overlaps.append((max(start, other_start), min(end, other_end)))
    return overlaps


def conducting(time, phase, inverse, vdd):
    return union(spans_above(time, phase, 0.1 * vdd), spans_above(time, -inverse, -0.9 * vdd))


def fully_on(time, phase, inverse, vdd):
    return intersection(spans_above(time, phase, 0.9 * vdd), spans_above(time, -inverse, -0.1 * vdd))


def phase_gaps(time, phases, vdd):
    # Each span is paired with the next span of each other phase, so p2 and p1 are compared
    # across a p0 pulse between them; a negative gap is an overlap
    names = ("p1", "p0", "p2")
    spans = sorted(
        (start, end, name)
        for name in names
        for start, end in conducting(time, phases[name], phases[name + "b"], vdd)
    )
    ordered = {(name, other): [] for name in names for other in names if other != name}
    for k, (start, end, name) in enumerate(spans):
        if not np.isfinite(end):
            continue
        for other in names:
            following = next((s for s, _, o in spans[k + 1:] if o == other), None)
            if other != name and following is not None and np.isfinite(following):
                ordered[(name, other)].append(following - end)

    # Two complete periods give every order that occurs at least twice
    for (name, other), values in ordered.items():
        if len(values) == 1:
            raise MeasureError(f"{name} followed by {other}: 1 occurrence, need two complete periods")
    gaps = {figure: [] for figure in GAP_NAMES.values()}
    for (name, other), values in ordered.items():
        gaps[GAP_NAMES[frozenset((name, other))]].extend(values)
    return gaps


def early_margins(time, phases, early, late, vdd):
    early_spans = conducting(time, phases[early], phases[early + "b"], vdd)
    late_on = fully_on(time, phases[late], phases[late + "b"], vdd)
    margins = []
    for start, end in conducting(time, phases[late], phases[late + "b"], vdd):
        if not (np.isfinite(start) and np.isfinite(end)):
            continue
        leaves = [on_end for on_start, on_end in late_on if start <= on_start and on_end <= end]
        stops = [early_end for early_start, early_end in early_spans if early_start < end and early_end > start]
        if not leaves:
            raise MeasureError(f"{late} is never fully on in its interval at {start * 1e9:.3f} ns")
        if not stops:
            raise MeasureError(f"{early} does not conduct in the {late} interval at {start * 1e9:.3f} ns")
        if not np.isfinite(stops[-1]):
            raise MeasureError(f"{early} still conducts at the end of the record")
        margins.append(leaves[-1] - stops[-1])
    return margins


def turn_off_order(time, p2e, p2eb, nmos_off, pmos_off, vdd):
    # Each p2e fall is read between the p2e rises around it. The NMOS half counts from its last
    # fall through its level and the PMOS half from its first rise, so a glitch counts against the order.
    rises = crossings(time, p2e, vdd / 2, +1)
    nmos_falls = crossings(time, p2e - nmos_off, 0.0, -1)
    pmos_rises = crossings(time, p2eb - pmos_off, 0.0, +1)
    margins = []
    for fall in crossings(time, p2e, vdd / 2, -1):
        earlier, later = rises[rises < fall], rises[rises > fall]
        if not earlier.size:
            continue
        start, stop = earlier[-1], later[0] if later.size else time[-1]
        nmos = nmos_falls[(nmos_falls > start) & (nmos_falls < stop)]
        pmos = pmos_rises[(pmos_rises > start) & (pmos_rises < stop)]
        if not nmos.size:
            raise MeasureError(f"p2e does not fall through the NMOS turn-off level near {fall * 1e9:.3f} ns")
        if not pmos.size:
            raise MeasureError(f"p2eb does not rise through the PMOS turn-off level near {fall * 1e9:.3f} ns")
        margins.append(pmos[0] - nmos[-1])
    if len(margins) < 2:
        raise MeasureError(f"{len(margins)} complete p2e falls, need two")
    return min(margins)


def clock_figures(time, phases, vdd):
    spreads = phase_gaps(time, phases, vdd)
    spreads["early_p1_ns"] = early_margins(time, phases, "p1e", "p1", vdd)
    spreads["early_p2_ns"] = early_margins(time, phases, "p2e", "p2", vdd)
    for name, values in spreads.items():
        if len(values) < 2:
            raise MeasureError(f"{name}: {len(values)} occurrences, need two complete periods")

    figures = {name: min(values) * 1e9 for name, values in spreads.items()}
    figures["gap_ns"] = min(figures.values())
    return figures


# stage_loop figures

def phase_margin(frequency, t_re, t_im):
    if frequency[0] <= 0:
        raise MeasureError("frequency must be positive")
    magnitude = np.hypot(t_re, t_im)
    phase = np.degrees(np.unwrap(np.arctan2(t_im, t_re)))
    if magnitude[0] <= 1:
        raise MeasureError(f"|T| = {magnitude[0]:.6g} at the lowest frequency, need more than 1")
    # Below crossover a negative-feedback loop lags by 0 to 180 degrees, by more than 90 where its
    # dominant pole lies under the band; a lead means the sign is wrong
    if not -170 < phase[0] <= 10:
        raise MeasureError(f"phase of T is {phase[0]:.1f} deg at the lowest frequency, outside -170 to +10 deg, "
                           "so the loop sign is wrong")

    below = np.flatnonzero(magnitude <= 1)
    if not below.size:
        raise MeasureError("|T| never falls through 1")
    k = below[0]
    log_frequency = np.log10(frequency[k - 1:k + 1])
    gain_db = 20 * np.log10(magnitude[k - 1:k + 1])
    fraction = gain_db[0] / (gain_db[0] - gain_db[1])
    crossover = 10 ** (log_frequency[0] + fraction * (log_frequency[1] - log_frequency[0]))
    crossover_phase = phase[k - 1] + fraction * (phase[k] - phase[k - 1])
    return 180 + crossover_phase, crossover


# Benches

STEP_COLUMNS = ("vod", "vid", "p2", "p2e", "p1e", "idd", "xcm", "fold1", "fold2", "outcm", "vbpc", "vbnc")


def read_stage_step(path):
    return read_wrdata(path, "time", *STEP_COLUMNS)


def stage_step_figures(data, vdd):
    time, vod, p2, p2e = data["time"], data["vod"], data["p2"], data["p2e"]
    error, count = final_error(time, vod, data["vid"], p2, data["p1e"], vdd)
    return {
        "settle_ns": settle_ns(time, vod, p2, p2e, vdd),
        "slew_vus": slew_vus(time, vod, p2, p2e, vdd),
        "final_error_mv": error,
        "final_samples": count,
        "idd_ma": idd_ma(time, data["idd"], p2, vdd),
        "xcm_v": xcm_final_v(time, vod, data["xcm"], p2, p2e, vdd),
        "xcm_min_v": xcm_min_v(time, data["xcm"], p2, vdd),
        "clamp_on_ns": clamp_on_ns(time, vod, data["fold1"], data["fold2"], p2, p2e, vdd),
        "cm_excursion_mv": cm_excursion_mv(time, vod, data["outcm"], p2, p2e, vdd),
        "bias_dip_mv": bias_dip_mv(time, vod, data["vbpc"], data["vbnc"], p2, p2e, vdd),
    }


def bench_stage_step(folder, vdd):
    return stage_step_figures(read_stage_step(folder / "stage_step.dat"), vdd)


def bench_stage_sequence(folder, vdd):
    data = read_wrdata(folder / "stage_sequence.dat", "time", "vod", "vid", "p2", "p1e")
    worst, counted, over_range = sequence_error(data["time"], data["vod"], data["vid"], data["p2"], data["p1e"], vdd)
    return {"worst_error_mv": worst, "samples_counted": counted, "over_range_samples": over_range}


def bench_stage_shock(folder, vdd):
    data = read_wrdata(folder / "stage_shock.dat", "time", "vod", "vid", "p2", "p1e")
    return shock_figures(data["time"], data["vod"], data["vid"], data["p2"], data["p1e"], vdd)


def bench_stage_offset(folder, vdd):
    data = read_wrdata(folder / "stage_offset.dat", "time", "vod", "vid", "p2", "p2e", "p1e")
    offset, offset_p2, offset_held, gain = offset_figures(
        data["time"], data["vod"], data["vid"], data["p2"], data["p2e"], data["p1e"], vdd
    )
    return {"offset_mv": offset, "offset_p2_mv": offset_p2, "offset_held_mv": offset_held, "gain_g": gain}


def bench_stage_startup(folder, vdd):
    data = read_wrdata(folder / "stage_startup.dat", "time", "vsupply", "vod", "vid", "outcm", "vcmo", "p2", "p1e")
    startup = startup_us(
        data["time"], data["vsupply"], data["vod"], data["vid"], data["outcm"], data["vcmo"],
        data["p2"], data["p1e"], vdd,
    )
    return {"startup_us": startup}


def bench_mode(name):
    def bench(folder, vdd):
        data = read_wrdata(folder / f"{name}.dat", "time", "vod", "vid", "p2", "p1e", "valid")
        return mode_change(data["time"], data["vod"], data["vid"], data["p2"], data["p1e"], data["valid"], vdd)
    return bench


def bench_clkgen(folder, vdd):
    names = ("p1", "p1b", "p1e", "p1eb", "p2", "p2b", "p2e", "p2eb", "p0", "p0b", "nmos_off", "pmos_off")
    data = read_wrdata(folder / "clkgen.dat", "time", *names)
    figures = clock_figures(data["time"], data, vdd)
    order = turn_off_order(data["time"], data["p2e"], data["p2eb"], data["nmos_off"], data["pmos_off"], vdd)
    figures["turn_off_order_ps"] = order * 1e12
    return figures


def bench_stage_loop(folder, vdd):
    figures = {}
    for file, margin, crossover in (
        ("loop_p2.dat", "pm_deg", "fc_mhz"),
        ("loop_hold.dat", "pm_hold_deg", "fc_hold_mhz"),
        ("loop_cm.dat", "cmfb_pm_deg", "fc_cm_mhz"),
    ):
        data = read_wrdata(folder / file, "frequency", "t_re", "t_im")
        try:
            figures[margin], frequency = phase_margin(data["frequency"], data["t_re"], data["t_im"])
        except MeasureError as error:
            raise MeasureError(f"{file}: {error}") from None
        figures[crossover] = frequency * 1e-6
    return {name: figures[name] for name in
            ("pm_deg", "pm_hold_deg", "cmfb_pm_deg", "fc_mhz", "fc_hold_mhz", "fc_cm_mhz")}


BENCHES = {
    "stage_step": bench_stage_step,
    "stage_sequence": bench_stage_sequence,
    "stage_shock": bench_stage_shock,
    "stage_offset": bench_stage_offset,
    "stage_startup": bench_stage_startup,
    "mode_enter": bench_mode("mode_enter"),
    "mode_leave": bench_mode("mode_leave"),
    "clkgen": bench_clkgen,
    "stage_loop": bench_stage_loop,
}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: measure.py BENCH, BENCH is one of {', '.join(BENCHES)}", file=sys.stderr)
        return 2
    bench = argv[1]

    try:
        folder = Path(environment("SIGNOFF_DIR"))
        vdd = supply_voltage()
        figures = BENCHES[bench](folder, vdd)
        for name, value in figures.items():
            if not np.isfinite(value):
                raise MeasureError(f"{name} is not a finite number")
    except MeasureError as error:
        print(f"measure.py {bench}: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        if isinstance(value, int):
            print(f"{name} = {value}")
        else:
            print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
