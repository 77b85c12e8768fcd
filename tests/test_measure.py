"""Tests of benches/measure.py on synthetic waveforms with known figures."""

import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(ROOT / "benches"))

import measure

VDD = 1.2
NS = 1e-9
TICK = 10e-12
PERIOD = 100 * NS
RAMP = 0.5 * NS
DRIFT = 10 * NS
STEP_COLUMNS = ("time", "vod", "vid", "p2", "p2e", "p1e", "idd", "xcm", "fold1", "fold2", "outcm", "vbpc", "vbnc")


# Time grid and clocks

def grid(stop, knots=(), seed=7):
    """Non-uniform time points on a 10 ps raster, with every signal corner on the grid."""
    rng = np.random.default_rng(seed)
    ticks = round(stop / TICK)
    points = np.cumsum(rng.integers(3, 18, ticks // 3 + 2))
    knots = np.round(np.asarray(knots, dtype=float) / TICK).astype(np.int64)
    points = np.union1d(points[points < ticks], knots[(knots > 0) & (knots < ticks)])
    return np.concatenate(([0], points, [ticks])) * TICK


def pulses(time, edges, ramp=RAMP):
    wave = np.zeros_like(time)
    for on, off in edges:
        wave += VDD * (np.clip((time - on) / ramp, 0, 1) - np.clip((time - off) / ramp, 0, 1))
    return wave


def rise(n):
    return n * PERIOD + 50.25 * NS


def fall(n):
    return n * PERIOD + 98.25 * NS


def sampled(n):
    # p2e crosses mid-rail at 97.75 ns, and a step is read 0.2 ns before
    return n * PERIOD + 97.55 * NS


def held(n):
    # p1e of the next period crosses mid-rail at 47.25 ns, and the held output is read 0.2 ns before
    return (n + 1) * PERIOD + 47.05 * NS


def stage_knots(periods):
    corners = (1, 1.5, 47, 47.5, 48, 49, 50, 50.25, 50.5, 70.25, 97.5, 97.55, 97.6, 97.75, 97.9, 98, 98.25, 98.5,
               108.25, 149.75)
    return [n * PERIOD + corner * NS for n in range(periods) for corner in corners]


def stage_record(periods, tail=1.75 * NS, knots=(), skip_p1e=()):
    time = grid(fall(periods - 1) + tail, stage_knots(periods) + list(knots))
    clock = {
        "p1e": pulses(time, [(n * PERIOD + 1 * NS, n * PERIOD + 47 * NS) for n in range(periods) if n not in skip_p1e]),
        "p2": pulses(time, [(n * PERIOD + 50 * NS, n * PERIOD + 98 * NS) for n in range(periods)]),
        "p2e": pulses(time, [(n * PERIOD + 50 * NS, n * PERIOD + 97.5 * NS) for n in range(periods)]),
    }
    return time, clock


# Stage signals

def input_steps(time, values):
    """Differential input that holds values[n] over the p1e edge of period n and moves right after it."""
    wave = np.full_like(time, values[0])
    for n in range(1, len(values)):
        change = (n - 1) * PERIOD + 48 * NS
        wave += (values[n] - values[n - 1]) * np.clip((time - change) / NS, 0, 1)
    return wave


def held_output(time, settled, held_values, kick=0.0, start=0.0):
    """Piecewise-linear output: settled late in p2, a kick after p2e falls, held_values late in p1."""
    points = [(0.0, start)]
    previous = start
    for n, (during, after) in enumerate(zip(settled, held_values)):
        base = n * PERIOD
        points += [(rise(n), previous), (rise(n) + 20 * NS, during), (base + 97.6 * NS, during),
                   (base + 97.9 * NS, during + kick), (fall(n), during + kick), (fall(n) + DRIFT, after)]
        previous = after
    times, values = zip(*points)
    return np.interp(time, times, values)


def exponential(tau):
    return lambda elapsed, start, target: target + (start - target) * np.exp(-elapsed / tau)


def ramp(slope):
    def shape(elapsed, start, target):
        return start + np.sign(target - start) * np.minimum(slope * elapsed, abs(target - start))
    return shape


def step_output(time, targets, shapes, drifts=None, start=-0.3):
    drifts = drifts or [0.0] * len(targets)
    vod = np.full_like(time, start)
    value = start
    for n, (target, shape, drift) in enumerate(zip(targets, shapes, drifts)):
        settling = (time >= rise(n)) & (time < fall(n))
        vod[settling] = shape(time[settling] - rise(n), value, target)
        end = shape(fall(n) - rise(n), value, target)
        holding = time >= fall(n)
        vod[holding] = end + drift * np.clip((time[holding] - fall(n)) / DRIFT, 0, 1)
        value = end + drift
    return vod


def dips(time, events, level=0.7):
    """Fold node that drops by depth within duration after each start, then recovers."""
    wave = np.full_like(time, level)
    for start, depth, duration in events:
        wave -= np.interp(time, [start, start + duration, start + 25 * NS, start + 35 * NS], [0, depth, depth, 0])
    return wave


def dip_knots(events):
    return [start + offset for start, _, duration in events for offset in (0, duration, 25 * NS, 35 * NS)]


def expected_settle(start, target, tau):
    tail = np.exp(-(sampled(0) - rise(0)) / tau)
    final = target + (start - target) * tail
    return -tau * np.log(tail + 1e-3 * abs(final) / abs(start - target))


def expected_exponential_slew(start, target, tau):
    tail = np.exp(-(sampled(0) - rise(0)) / tau)
    t20, t80 = (-tau * np.log(1 - fraction * (1 - tail)) for fraction in (0.2, 0.8))
    return 0.6 * abs(target - start) * (1 - tail) / (t80 - t20) * 1e-6


# Files and command line

def write_wrdata(path, columns):
    names = list(columns)
    table = np.column_stack([columns[name] for name in names])
    lines = ["".join(f" {name:<15}" for name in names)]
    lines += ["".join(f"{value: .8e} " for value in row) for row in table]
    path.write_text("\n".join(lines) + "\n")


def run_cli(bench, folder=None, vdd="1.2"):
    environment = {key: value for key, value in os.environ.items() if key not in ("SIGNOFF_DIR", "SIGNOFF_VDD")}
    if folder is not None:
        environment["SIGNOFF_DIR"] = str(folder)
    if vdd is not None:
        environment["SIGNOFF_VDD"] = vdd
    result = subprocess.run([sys.executable, "benches/measure.py", bench], cwd=ROOT, env=environment,
                            capture_output=True, text=True, timeout=60)
    figures = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return result, figures


def assert_fails(result):
    assert result.returncode != 0
    assert result.stdout == ""
    assert result.stderr.strip()


# Settling and slew

@pytest.mark.parametrize("rising_tau, falling_tau", [(4 * NS, 2 * NS), (2 * NS, 4 * NS)])
def test_settle_takes_slower_edge(rising_tau, falling_tau):
    targets = [0.5, -0.3, 0.5, -0.3, 0.5, -0.3]
    taus = [rising_tau if target > 0 else falling_tau for target in targets]
    time, clock = stage_record(len(targets))
    vod = step_output(time, targets, [exponential(tau) for tau in taus])

    starts = np.interp([rise(n) for n in range(len(targets))], time, vod)
    expected = max(expected_settle(start, target, tau) for start, target, tau in zip(starts, targets, taus))
    assert measure.settle_ns(time, vod, clock["p2"], clock["p2e"], VDD) == pytest.approx(expected / NS, rel=1e-3)


@pytest.mark.parametrize("glitch_edges, expected", [((0, 2), 36.75), ((1, 3), 36.85)], ids=["rising", "falling"])
def test_settle_counts_last_exit_from_band(glitch_edges, expected):
    targets = [0.5, -0.3, 0.5, -0.3]
    knots = [rise(n) + offset * NS for n in glitch_edges for offset in (35, 36, 37)]
    time, clock = stage_record(len(targets), knots=knots)
    vod = step_output(time, targets, [exponential(2 * NS)] * len(targets))

    # A 2 mV glitch away from the final value leaves the band and comes back on its 1 ns tail
    for n in glitch_edges:
        height = 2e-3 if targets[n] > 0 else -2e-3
        vod += np.interp(time, [rise(n) + 35 * NS, rise(n) + 36 * NS, rise(n) + 37 * NS], [0, height, 0])
    assert measure.settle_ns(time, vod, clock["p2"], clock["p2e"], VDD) == pytest.approx(expected, rel=1e-4)


@pytest.mark.parametrize("rising_slope, falling_slope", [(200e6, 300e6), (300e6, 200e6)])
def test_slew_takes_slower_edge(rising_slope, falling_slope):
    targets = [0.5, -0.3, 0.5, -0.3, 0.1, 0.5]
    shapes = [ramp(rising_slope if target > 0 else falling_slope) for target in targets]

    # A 0.4 V step is no step edge and its slow ramp must not count
    shapes[4] = ramp(20e6)
    time, clock = stage_record(len(targets))
    vod = step_output(time, targets, shapes)
    assert measure.slew_vus(time, vod, clock["p2"], clock["p2e"], VDD) == pytest.approx(200, rel=1e-6)


def test_slew_of_exponential_step():
    targets = [0.5, -0.3, 0.5, -0.3]
    time, clock = stage_record(len(targets))
    vod = step_output(time, targets, [exponential(2 * NS), exponential(3 * NS)] * 2)
    expected = expected_exponential_slew(0.5, -0.3, 3 * NS)
    assert measure.slew_vus(time, vod, clock["p2"], clock["p2e"], VDD) == pytest.approx(expected, rel=1e-3)


@pytest.mark.parametrize("start, targets", [(-0.3, [0.5, 0.3, 0.4, 0.2]), (0.5, [-0.3, -0.1, 0.1, -0.2])],
                         ids=["rising_only", "falling_only"])
def test_step_edges_need_both_directions(start, targets):
    time, clock = stage_record(len(targets))
    vod = step_output(time, targets, [exponential(2 * NS)] * len(targets), start=start)
    with pytest.raises(measure.MeasureError):
        measure.settle_ns(time, vod, clock["p2"], clock["p2e"], VDD)
    with pytest.raises(measure.MeasureError):
        measure.slew_vus(time, vod, clock["p2"], clock["p2e"], VDD)


def test_step_edges_need_p2e_inside_p2():
    targets = [0.5, -0.3, 0.5, -0.3]
    time, clock = stage_record(len(targets))
    vod = step_output(time, targets, [exponential(2 * NS)] * len(targets))
    with pytest.raises(measure.MeasureError):
        measure.settle_ns(time, vod, clock["p2"], np.zeros_like(time), VDD)

    # p2e swapped with p2 falls after p2, so no sampling instant lies inside the interval
    late = pulses(time, [(n * PERIOD + 50 * NS, n * PERIOD + 98.5 * NS) for n in range(len(targets))])
    with pytest.raises(measure.MeasureError):
        measure.slew_vus(time, vod, clock["p2"], late, VDD)


# Held output against the sampled input

ERROR_INPUTS = [0.2, -0.4, 0.4, -0.4, 0.4, 0.1, -0.3, 0.3]


@pytest.mark.parametrize("errors, worst", [
    ([50e-3, 1e-3, 3e-3, -1.5e-3, 0.5e-3, -2e-3, 1e-3, 40e-3], 3.0),
    ([50e-3, 1e-3, 1.5e-3, -0.5e-3, 2e-3, -3.2e-3, 1e-3, 40e-3], 3.2),
])
def test_final_error_takes_worst_counted_sample(errors, worst):
    time, clock = stage_record(len(ERROR_INPUTS))
    vid = input_steps(time, ERROR_INPUTS)

    # Late p1 moves the output by 5 mV to catch a reading at the p2 fall
    held_values = [value + error for value, error in zip(ERROR_INPUTS, errors)]
    vod = held_output(time, [value - 5e-3 for value in held_values], held_values)

    error, count = measure.final_error(time, vod, vid, clock["p2"], clock["p1e"], VDD)
    assert error == pytest.approx(worst, rel=1e-6)
    assert count == len(ERROR_INPUTS) - 2


@pytest.mark.parametrize("tail, worst, count", [(25 * NS, 40.0, 7), (19 * NS, 3.0, 6)])
def test_final_error_tail_reading(tail, worst, count):
    errors = [50e-3, 1e-3, 3e-3, -1.5e-3, 0.5e-3, -2e-3, 1e-3, 40e-3]
    time, clock = stage_record(len(ERROR_INPUTS), tail=tail)
    vid = input_steps(time, ERROR_INPUTS)
    held_values = [value + error for value, error in zip(ERROR_INPUTS, errors)]
    vod = held_output(time, held_values, held_values)

    error, samples = measure.final_error(time, vod, vid, clock["p2"], clock["p1e"], VDD)
    assert error == pytest.approx(worst, rel=1e-6)
    assert samples == count


def test_final_error_reads_before_p1_opens():
    errors = [50e-3, 2e-3, -1e-3, 1.5e-3, 0.5e-3, -3e-3, 1e-3, 40e-3]
    knots = [n * PERIOD + offset * NS for n in range(len(ERROR_INPUTS)) for offset in (47.5, 49.5)]
    time, clock = stage_record(len(ERROR_INPUTS), knots=knots)
    vid = input_steps(time, ERROR_INPUTS)
    held_values = [value + error for value, error in zip(ERROR_INPUTS, errors)]
    vod = held_output(time, held_values, held_values)

    # The output drifts by 20 mV in the gap after p1e falls, where no loop holds it
    for n in range(1, len(ERROR_INPUTS)):
        vod += np.interp(time, [n * PERIOD + 47.5 * NS, n * PERIOD + 49.5 * NS, n * PERIOD + 50.25 * NS],
                         [0, 20e-3, 0])
    error, count = measure.final_error(time, vod, vid, clock["p2"], clock["p1e"], VDD)
    assert error == pytest.approx(3.0, rel=1e-6)
    assert count == len(ERROR_INPUTS) - 2


@pytest.mark.parametrize("errors, direction, worst", [
    ([50e-3, 1e-3, 3e-3, -1.5e-3, 0.5e-3, -2e-3, 1e-3, 40e-3], -1, 3.0),
    ([50e-3, 1e-3, 1.5e-3, -0.5e-3, 2e-3, -3.2e-3, 1e-3, 40e-3], +1, 3.2),
])
def test_final_error_reads_input_before_s3_opens(errors, direction, worst):
    # S3 opening on p1e's falling edge kicks the pins by 1 mV for 0.3 ns, across the mid-rail crossing
    # at 47.25 ns, short of the settled input (-1) or beyond it (+1); the error counts against the settled input
    start, stop = 47.0, 47.3
    knots = [n * PERIOD + offset * NS for n in range(len(ERROR_INPUTS)) for offset in (start, start + 0.05, stop,
                                                                                       stop + 0.05)]
    time, clock = stage_record(len(ERROR_INPUTS), knots=knots)
    vid = input_steps(time, ERROR_INPUTS)
    for n, value in enumerate(ERROR_INPUTS):
        base = n * PERIOD
        vid += direction * np.sign(value) * np.interp(
            time, [base + start * NS, base + (start + 0.05) * NS, base + stop * NS, base + (stop + 0.05) * NS],
            [0, 1e-3, 1e-3, 0])
    held_values = [value + error for value, error in zip(ERROR_INPUTS, errors)]
    vod = held_output(time, held_values, held_values)

    error, count = measure.final_error(time, vod, vid, clock["p2"], clock["p1e"], VDD)
    assert error == pytest.approx(worst, rel=1e-6)
    assert count == len(ERROR_INPUTS) - 2


def test_final_error_skips_interval_without_sampled_input():
    errors = [50e-3, 30e-3, 3e-3, -1.5e-3, 0.5e-3, -2e-3, 1e-3, 40e-3]
    time, clock = stage_record(len(ERROR_INPUTS), skip_p1e=(0, 1))
    vid = input_steps(time, ERROR_INPUTS)
    held_values = [value + error for value, error in zip(ERROR_INPUTS, errors)]
    vod = held_output(time, held_values, held_values)

    error, count = measure.final_error(time, vod, vid, clock["p2"], clock["p1e"], VDD)
    assert error == pytest.approx(3.0, rel=1e-6)
    assert count == len(ERROR_INPUTS) - 3


def test_final_error_fails_without_counted_sample():
    time, clock = stage_record(2)
    vid = input_steps(time, [0.2, 0.3])
    vod = held_output(time, [0.2, 0.3], [0.2, 0.3])
    with pytest.raises(measure.MeasureError):
        measure.final_error(time, vod, vid, clock["p2"], clock["p1e"], VDD)


# Supply current, common mode and clamp

def supply_current(time):
    return 0.8e-3 + 0.4e-3 * time / time[-1] + 0.3e-3 * np.sin(2 * np.pi * (time - rise(0)) / PERIOD)


def test_idd_is_mean_over_last_period():
    time, clock = stage_record(5)
    middle = (rise(3) + rise(4)) / 2
    expected = 0.8 + 0.4 * middle / time[-1]
    assert measure.idd_ma(time, supply_current(time), clock["p2"], VDD) == pytest.approx(expected, rel=1e-4)


def test_idd_fails_on_negative_current_or_single_period():
    time, clock = stage_record(5)
    with pytest.raises(measure.MeasureError):
        measure.idd_ma(time, -supply_current(time), clock["p2"], VDD)

    time, clock = stage_record(1)
    with pytest.raises(measure.MeasureError):
        measure.idd_ma(time, supply_current(time), clock["p2"], VDD)


# Low-power setting: 5 MHz clock, the step a period after the start, the record ending in p1

LP_PERIOD = 200 * NS


def lp_record(values, drifts, taus, periods=3.45):
    """A 5 MHz stage record: p2 in the second half of each period, vod settling from 0 V towards values[n]
    with taus[n] and moving by drifts[n] after p2, and vid holding values[n] over the p1e fall of period n."""
    count = int(periods) + 1
    edges = {
        "p1e": [(n * LP_PERIOD + 1 * NS, n * LP_PERIOD + 97 * NS) for n in range(count)],
        "p2": [(n * LP_PERIOD + 100 * NS, n * LP_PERIOD + 198 * NS) for n in range(count)],
        "p2e": [(n * LP_PERIOD + 100 * NS, n * LP_PERIOD + 197.5 * NS) for n in range(count)],
    }
    knots = [point + offset for pairs in edges.values() for pair in pairs for point in pair for offset in (0, RAMP)]
    knots += [n * LP_PERIOD + offset * NS for n in range(count) for offset in (100.25, 120.25, 150, 151)]
    time = grid(periods * LP_PERIOD, knots)
    clock = {name: pulses(time, pairs) for name, pairs in edges.items()}

    vod = np.zeros_like(time)
    value = 0.0
    for n, (target, drift, tau) in enumerate(zip(values, drifts, taus)):
        start = n * LP_PERIOD + 100.25 * NS
        stop = n * LP_PERIOD + 198.25 * NS
        settling = (time >= start) & (time < stop)
        vod[settling] = target + (value - target) * np.exp(-(time[settling] - start) / tau)
        end = target + (value - target) * np.exp(-(stop - start) / tau)
        holding = time >= stop
        vod[holding] = end + drift * np.clip((time[holding] - stop) / DRIFT, 0, 1)
        value = end + drift

    vid = np.full_like(time, values[0])
    for n in range(1, len(values)):
        change = (n - 1) * LP_PERIOD + 150 * NS
        vid += (values[n] - values[n - 1]) * np.clip((time - change) / NS, 0, 1)

    # 0.3 mA, and 1 mA more for the first 20 ns of each p2, so 0.4 mA over a 5 MHz period
    idd = 0.3e-3 + 1e-3 * np.array([any(n * LP_PERIOD + 100.25 * NS <= point < n * LP_PERIOD + 120.25 * NS
                                        for n in range(count)) for point in time])
    return time, vod, vid, idd, clock


@pytest.mark.parametrize("rising_tau, falling_tau", [(9 * NS, 6 * NS), (6 * NS, 9 * NS)])
def test_lp_step_settle_and_slew_take_slower_edge(rising_tau, falling_tau):
    values = [-0.4, 0.4, -0.4, -0.4]
    time, vod, vid, _, clock = lp_record(values, [0, 0, 0, 0], [4 * NS, rising_tau, falling_tau, 4 * NS])
    settle = measure.settle_ns(time, vod, clock["p2"], clock["p2e"], VDD)
    slew = measure.slew_vus(time, vod, clock["p2"], clock["p2e"], VDD)

    # The first edge, from 0 V, is a half step and no edge of its own
    starts = np.interp([n * LP_PERIOD + 100.25 * NS for n in (1, 2)], time, vod)
    slow = max(rising_tau, falling_tau)
    start = starts[0] if rising_tau > falling_tau else starts[1]
    target = 0.4 if rising_tau > falling_tau else -0.4
    tail = np.exp(-97.3 * NS / slow)
    final = target + (start - target) * tail
    t20, t80 = (-slow * np.log(1 - fraction * (1 - tail)) for fraction in (0.2, 0.8))
    assert settle == pytest.approx(-slow * np.log(tail + 1e-3 * abs(final) / abs(start - target)) / NS, rel=1e-3)
    assert slew == pytest.approx(0.6 * abs(target - start) * (1 - tail) / (t80 - t20) * 1e-6, rel=1e-3)


@pytest.mark.parametrize("drifts, worst", [([0, 1e-3, -2.5e-3, 0], 2.5), ([0, -2.5e-3, 1e-3, 0], 2.5),
                                           ([3e-3, 0.5e-3, -1e-3, 0], 1.0)])
def test_lp_step_held_error_of_counted_samples(drifts, worst):
    values = [-0.4, 0.4, -0.4, -0.4]
    time, vod, vid, _, clock = lp_record(values, drifts, [4 * NS] * 4)
    error, count = measure.final_error(time, vod, vid, clock["p2"], clock["p1e"], VDD)
    assert count == 2
    assert error == pytest.approx(worst, abs=1e-3)


def test_lp_step_supply_current_over_a_5_mhz_period():
    time, _, _, idd, clock = lp_record([-0.4, 0.4, -0.4, -0.4], [0] * 4, [4 * NS] * 4)
    assert measure.idd_ma(time, idd, clock["p2"], VDD) == pytest.approx(0.4, rel=2e-3)


def test_lp_step_record_without_the_falling_edge_fails():
    time, vod, _, _, clock = lp_record([-0.4, 0.4, -0.4], [0] * 3, [4 * NS] * 3, periods=2.45)
    with pytest.raises(measure.MeasureError):
        measure.settle_ns(time, vod, clock["p2"], clock["p2e"], VDD)


def common_mode_points(depths):
    points = [(0.0, 0.6)]
    for n, depth in enumerate(depths):
        level = 0.6 + 1e-3 * n
        points += [(rise(n) + 5 * NS, level), (rise(n) + 20 * NS, level - depth), (rise(n) + 35 * NS, level),
                   (fall(n) + 1 * NS, level), (fall(n) + 25 * NS, 0.4), (fall(n) + 45 * NS, level)]
    return points


def test_xcm_at_last_step_edge_and_minimum():
    targets = [0.5, -0.3, 0.5, -0.3, 0.1, 0.2]
    depths = [0.03, 0.02, 0.025, 0.04, 0.06, 0.01]
    points = common_mode_points(depths)
    time, clock = stage_record(len(targets), knots=[point[0] for point in points])
    vod = step_output(time, targets, [exponential(2 * NS)] * len(targets))
    xcm = np.interp(time, *zip(*points))

    assert measure.xcm_final_v(time, vod, xcm, clock["p2"], clock["p2e"], VDD) == pytest.approx(0.603, abs=1e-9)
    assert measure.xcm_min_v(time, xcm, clock["p2"], VDD) == pytest.approx(0.604 - 0.06, abs=1e-9)


CLAMP_SLOW_FOLD2 = {"fold1": (0.03, 1 * NS), "fold2": (0.1, 6 * NS)}
CLAMP_FAST_FOLD1 = {"fold1": (0.1, 4 * NS), "fold2": (0.05, 10 * NS)}
CLAMP_NOMINAL = {"fold1": (0.08, 2 * NS), "fold2": (0.02, 2 * NS)}


def fold_events(per_edge):
    events = {"fold1": [], "fold2": []}
    for n, drops in enumerate(per_edge):
        for name, (depth, duration) in drops.items():
            events[name].append((rise(n), depth, duration))

    # A deeper fold1 dip just after the 20 ns window must be ignored
    events["fold1"].append((rise(2) + 21 * NS, 0.15, 2 * NS))
    return events


@pytest.mark.parametrize("per_edge", [
    [CLAMP_NOMINAL, CLAMP_FAST_FOLD1, CLAMP_SLOW_FOLD2, CLAMP_NOMINAL],
    [CLAMP_NOMINAL, CLAMP_SLOW_FOLD2, CLAMP_FAST_FOLD1, CLAMP_NOMINAL],
])
def test_clamp_takes_larger_drop_and_slower_edge(per_edge):
    targets = [0.5, -0.3, 0.5, -0.3]
    events = fold_events(per_edge)
    time, clock = stage_record(len(targets), knots=dip_knots(events["fold1"] + events["fold2"]))
    vod = step_output(time, targets, [exponential(2 * NS)] * len(targets))
    folds = {name: dips(time, items) for name, items in events.items()}

    clamp = measure.clamp_on_ns(time, vod, folds["fold1"], folds["fold2"], clock["p2"], clock["p2e"], VDD)
    assert clamp == pytest.approx(0.9 * 6, rel=1e-6)


def test_clamp_fails_without_drop():
    targets = [0.5, -0.3, 0.5, -0.3]
    small = {"fold1": (8e-3, 2 * NS), "fold2": (9e-3, 2 * NS)}
    events = fold_events([CLAMP_NOMINAL, CLAMP_NOMINAL, small, CLAMP_NOMINAL])
    time, clock = stage_record(len(targets), knots=dip_knots(events["fold1"] + events["fold2"]))
    vod = step_output(time, targets, [exponential(2 * NS)] * len(targets))
    folds = {name: dips(time, items) for name, items in events.items()}
    with pytest.raises(measure.MeasureError):
        measure.clamp_on_ns(time, vod, folds["fold1"], folds["fold2"], clock["p2"], clock["p2e"], VDD)


# Output common mode and enhancer cascode bias during a step

# Steps in periods 1 (rising) and 2 (falling); 3 and 4 are too small to count
EXCURSION_TARGETS = [-0.3, 0.5, -0.3, 0.1, 0.2]


def level_record(*bump_sets, bases=(0.6,), periods=len(EXCURSION_TARGETS)):
    """Levels that rise by 2 mV in each p1, each with bumps (start, height) that rise over 10 ns and fall in 15 ns."""
    steps = [(fall(n) + offset * NS) for n in range(periods) for offset in (10, 20)]
    knots = steps + [start + offset * NS for bumps in bump_sets for start, _ in bumps for offset in (0, 10, 25)]
    time, clock = stage_record(periods, knots=knots)
    waves = []
    for bumps, base in zip(bump_sets, bases):
        level = base + sum(2e-3 * np.clip((time - fall(n) - 10 * NS) / (10 * NS), 0, 1) for n in range(periods))
        for start, height in bumps:
            level += np.interp(time, [start, start + 10 * NS, start + 25 * NS], [0, height, 0])
        waves.append(level)
    vod = step_output(time, EXCURSION_TARGETS, [exponential(2 * NS)] * periods)
    return time, clock, vod, waves


# Bumps outside a step's p2 interval: in p2 of period 0 (no step), in p1 after the rising step, in p2 of period 3
OUTSIDE_BUMPS = [(rise(0) + 5 * NS, -0.25), (fall(1) + 22 * NS, 0.3), (rise(3) + 5 * NS, -0.22)]


@pytest.mark.parametrize("rising_bump, falling_bump", [(-0.18, 0.1), (-0.1, 0.18), (0.18, -0.1)])
def test_cm_excursion_takes_largest_of_either_sign(rising_bump, falling_bump):
    bumps = [(rise(1) + 5 * NS, rising_bump), (rise(2) + 8 * NS, falling_bump)] + OUTSIDE_BUMPS
    time, clock, vod, (outcm,) = level_record(bumps)
    excursion = measure.cm_excursion_mv(time, vod, outcm, clock["p2"], clock["p2e"], VDD)
    assert excursion == pytest.approx(180, rel=1e-6)


def test_cm_excursion_from_level_at_p2_rise():
    # The level sits 2 and 4 mV above the record's start at the two steps, which must not count
    time, clock, vod, (outcm,) = level_record([(rise(1) + 5 * NS, -0.05), (rise(2) + 8 * NS, -0.03)])
    assert measure.cm_excursion_mv(time, vod, outcm, clock["p2"], clock["p2e"], VDD) == pytest.approx(50, rel=1e-6)


@pytest.mark.parametrize("vbpc_bumps, vbnc_bumps", [
    ([(rise(1) + 5 * NS, -0.025)], [(rise(2) + 5 * NS, -0.062)]),
    ([(rise(2) + 5 * NS, -0.062)], [(rise(1) + 5 * NS, -0.025)]),
    ([(rise(1) + 5 * NS, -0.062), (rise(2) + 5 * NS, 0.1)], [(rise(2) + 15 * NS, -0.025)]),
], ids=["vbnc_deeper", "vbpc_deeper", "rise_ignored"])
def test_bias_dip_takes_deepest_fall_of_both_nets(vbpc_bumps, vbnc_bumps):
    time, clock, vod, (vbpc, vbnc) = level_record(vbpc_bumps + OUTSIDE_BUMPS, vbnc_bumps + OUTSIDE_BUMPS,
                                                  bases=(0.36, 0.59))
    dip = measure.bias_dip_mv(time, vod, vbpc, vbnc, clock["p2"], clock["p2e"], VDD)
    assert dip == pytest.approx(62, rel=1e-6)


def test_bias_dip_zero_when_nets_only_rise():
    time, clock, vod, (vbpc, vbnc) = level_record([(rise(1) + 5 * NS, 0.04)], [(rise(2) + 5 * NS, 0.03)],
                                                  bases=(0.36, 0.59))
    assert measure.bias_dip_mv(time, vod, vbpc, vbnc, clock["p2"], clock["p2e"], VDD) == pytest.approx(0, abs=1e-9)


# Last periods of a long record

def test_last_periods_reads_only_the_tail():
    # Four slow edges then four fast ones: the tail from period 4 on must see the fast edges alone
    targets = [0.5, -0.3] * 4
    time, clock = stage_record(len(targets))
    vod = step_output(time, targets, [exponential(4 * NS)] * 4 + [exponential(2 * NS)] * 4)
    record = {"time": time, "vod": vod, **clock}
    tail = measure.last_periods(record, 4 * PERIOD)

    assert tail["time"][0] == 0
    assert tail["time"][-1] == pytest.approx(time[-1] - 4 * PERIOD, abs=1e-15)
    assert tail["vod"][0] == pytest.approx(np.interp(4 * PERIOD, time, vod), abs=1e-12)
    starts = np.interp([rise(n) for n in range(4, 8)], time, vod)
    expected = max(expected_settle(start, target, 2 * NS) for start, target in zip(starts, targets[4:])) / NS
    assert measure.settle_ns(tail["time"], tail["vod"], tail["p2"], tail["p2e"], VDD) == pytest.approx(expected,
                                                                                                      rel=1e-3)
    slow = measure.settle_ns(time, vod, clock["p2"], clock["p2e"], VDD)
    assert slow > 1.5 * expected


@pytest.mark.parametrize("start", [-1 * NS, 900 * NS])
def test_last_periods_rejects_start_outside_record(start):
    time, clock = stage_record(4)
    with pytest.raises(measure.MeasureError):
        measure.last_periods({"time": time, **clock}, start)


# Sample sequence with an over-range packet

SEQUENCE_INPUTS = [0.1, 0.2, -0.3, 0.4, -0.4, 0.1, 0.5, 0.2, -0.1, 0.3, -0.2, 0.05, 0.44, 0.15]
SEQUENCE_ERRORS = [20e-3, 0.5e-3, -1e-3, 1.2e-3, -0.8e-3, 1.5e-3, 0.0, -2.5e-3, 0.3e-3, -0.6e-3, 1e-3, -1.1e-3,
                   0.9e-3, 30e-3]


def sequence_record(inputs, errors, tail=1.75 * NS):
    time, clock = stage_record(len(inputs), tail)
    clipped = [np.sign(value) * 0.42 if abs(value) > 0.45 else value for value in inputs]
    held_values = [value + error for value, error in zip(clipped, errors)]
    return time, clock, input_steps(time, inputs), held_output(time, held_values, held_values)


@pytest.mark.parametrize("over_range, changes, worst", [
    (0.5, {}, 2.5),
    (-0.5, {3: 2.2e-3, 7: -0.4e-3}, 2.2),
])
def test_sequence_error_skips_over_range_sample(over_range, changes, worst):
    inputs = list(SEQUENCE_INPUTS)
    inputs[6] = over_range
    errors = [changes.get(n, error) for n, error in enumerate(SEQUENCE_ERRORS)]
    time, clock, vid, vod = sequence_record(inputs, errors)

    error, counted, over = measure.sequence_error(time, vod, vid, clock["p2"], clock["p1e"], VDD)
    assert error == pytest.approx(worst, rel=1e-6)
    assert counted == 11
    assert over == 1


@pytest.mark.parametrize("changes, periods", [
    ({6: 0.3}, 14),
    ({12: 0.5, 6: 0.3}, 14),
    ({}, 10),
], ids=["no_over_range", "over_range_last", "too_few_samples"])
def test_sequence_error_failures(changes, periods):
    inputs = [changes.get(n, value) for n, value in enumerate(SEQUENCE_INPUTS)][:periods]
    time, clock, vid, vod = sequence_record(inputs, SEQUENCE_ERRORS[:periods])
    with pytest.raises(measure.MeasureError):
        measure.sequence_error(time, vod, vid, clock["p2"], clock["p1e"], VDD)


# Mode change

MODE_INPUTS = [0.1, 0.4, -0.4, 0.3, -0.35, 0.4, -0.4, 0.4, -0.25, 0.2]
MODE_ERRORS = [20e-3, -3.1e-3, 0.4e-3, 9e-3, -12e-3, 7e-3, 1.0e-3, 2.5e-3, -0.7e-3, 30e-3]
VALID_DELAY = 0.5 * NS


def mode_record(errors=MODE_ERRORS, low=(3, 6), undecided=None):
    """valid falls at the falling clock edge that ends p2 of period low[0] and rises at that of low[1]."""
    edges = [fall(n) + VALID_DELAY for n in low if n is not None]
    knots = [edge + offset for edge in edges for offset in (0, RAMP / 2, RAMP)]
    time, clock = stage_record(len(MODE_INPUTS), knots=knots)
    spans = [(-PERIOD, edges[0])]
    if len(edges) > 1:
        spans.append((edges[1], 2 * len(MODE_INPUTS) * PERIOD))
    valid = pulses(time, spans)
    if undecided is not None:
        valid[np.abs(time - held(undecided)) < 2 * NS] = VDD / 2
    held_values = [value + error for value, error in zip(MODE_INPUTS, errors)]
    vod = held_output(time, held_values, held_values)
    return time, clock, input_steps(time, MODE_INPUTS), vod, valid


def mode_figures(*record):
    time, clock, vid, vod, valid = record
    return measure.mode_change(time, vod, vid, clock["p2"], clock["p1e"], valid, VDD)


@pytest.mark.parametrize("first, later", [(-3.1e-3, 2.5e-3), (2.5e-3, -3.1e-3)])
def test_mode_change_worst_of_flagged_samples(first, later):
    # the blanked samples 3 to 5 carry the largest errors, which must not count
    errors = list(MODE_ERRORS)
    errors[1], errors[7] = first, later
    figures = mode_figures(*mode_record(errors))
    assert figures["worst_error_mv"] == pytest.approx(3.1, rel=1e-6)
    assert figures["valid_before"] == 2
    assert figures["valid_after"] == 3
    assert figures["blanked_samples"] == 3
    assert figures["samples_to_settle"] == 3
    assert figures["valid_fall_ns"] == pytest.approx((fall(3) + VALID_DELAY + RAMP / 2) / NS, abs=1e-6)


@pytest.mark.parametrize("changed, settle", [
    ({5: 3.9e-3}, 2),
    ({3: 3.9e-3, 4: -3.9e-3, 5: 1e-3}, 0),
    ({4: 1e-3, 5: 1e-3}, 1),
    ({7: -4.2e-3}, 5),
], ids=["last_blanked_in_band", "all_in_band", "first_only", "flagged_later"])
def test_mode_change_samples_to_settle(changed, settle):
    errors = list(MODE_ERRORS)
    for index, error in changed.items():
        errors[index] = error
    assert mode_figures(*mode_record(errors))["samples_to_settle"] == settle


def test_mode_change_counts_valid_where_the_next_stage_reads_it():
    # valid rising one period earlier flags sample 5 and its 7 mV
    figures = mode_figures(*mode_record(low=(3, 5)))
    assert figures["worst_error_mv"] == pytest.approx(7, rel=1e-6)
    assert figures["valid_after"] == 4
    assert figures["blanked_samples"] == 2


@pytest.mark.parametrize("low, undecided, message", [
    ((None, None), None, "never falls"),
    ((2, 6), None, "1 samples flagged valid before"),
    ((3, 8), None, "1 samples flagged valid after"),
    ((3, None), None, "0 samples flagged valid after"),
    ((3, 6), 7, "neither low nor high"),
], ids=["never_falls", "one_before", "one_after", "never_rises", "undecided"])
def test_mode_change_failures(low, undecided, message):
    if low[0] is None:
        time, clock, vid, vod, _ = mode_record()
        record = (time, clock, vid, vod, np.full_like(time, VDD))
    else:
        record = mode_record(low=low, undecided=undecided)
    with pytest.raises(measure.MeasureError, match=message):
        mode_figures(*record)


# Shock: a normal sample, a rail-to-rail packet, -FS and +FS

SHOCK_INPUTS = [0.1, 1.0, -0.4, 0.4]

# The bench ends late in the last hold, where the last sample is read
SHOCK_TAIL = 47 * NS


@pytest.mark.parametrize("inputs, errors, worst, after", [
    (SHOCK_INPUTS, [20e-3, 0.0, 3e-3, -1e-3], 3.0, 3.0),
    (SHOCK_INPUTS, [20e-3, 0.0, -1e-3, 2.5e-3], 2.5, 1.0),
    ([0.1, -1.1, 0.4, -0.4], [20e-3, 0.0, -2.2e-3, 0.7e-3], 2.2, 2.2),
], ids=["after_packet_worst", "later_worst", "negative_packet"])
def test_shock_figures(inputs, errors, worst, after):
    time, clock, vid, vod = sequence_record(inputs, errors, SHOCK_TAIL)
    figures = measure.shock_figures(time, vod, vid, clock["p2"], clock["p1e"], VDD)
    assert figures["worst_error_mv"] == pytest.approx(worst, rel=1e-6)
    assert figures["after_packet_mv"] == pytest.approx(after, rel=1e-6)
    assert figures["packet_v"] == pytest.approx(abs(inputs[1]), rel=1e-9)
    assert figures["samples_counted"] == 2


@pytest.mark.parametrize("inputs", [
    [0.1, 0.3, -0.4, 0.4],
    [0.1, 0.6, -0.4, 0.4],
    [0.1, 0.2, -0.4, 1.0],
    [0.1, 1.0, 0.9, 0.4],
    [1.0, -0.4, 0.4, 0.1],
], ids=["no_over_range", "packet_too_small", "packet_last", "two_packets", "packet_in_warm_up"])
def test_shock_figures_failures(inputs):
    time, clock, vid, vod = sequence_record(inputs, [1e-3] * len(inputs), SHOCK_TAIL)
    with pytest.raises(measure.MeasureError):
        measure.shock_figures(time, vod, vid, clock["p2"], clock["p1e"], VDD)


# Offset

OFFSET_INPUTS = [0.0, 0.1, 0.0, 0.3, 0.0, 0.02, 0.0]


def offset_record(offset_p2, offset_held, gain=0.98, inputs=OFFSET_INPUTS):
    scale = 1 + gain
    during = [5e-3, 0.9 * 0.1 + scale * offset_p2, scale * 0.3e-3, gain * 0.3 + scale * offset_p2, scale * offset_p2,
              gain * 0.02, scale * 2e-3]
    after = [7e-3, 0.9 * 0.1 + scale * offset_held, scale * 0.2e-3, gain * 0.3 + scale * offset_held,
             scale * offset_held, gain * 0.02, scale * 3e-3]
    time, clock = stage_record(len(inputs))

    # Charge injection after p2e falls, which reading A must not see
    vod = held_output(time, during, after, kick=5e-3)
    return time, clock, input_steps(time, inputs), vod


@pytest.mark.parametrize("offset_p2, offset_held, expected", [
    (0.8e-3, -1.1e-3, -1.1),
    (-1.3e-3, 0.5e-3, -1.3),
    (1.3e-3, -0.5e-3, 1.3),
])
def test_offset_takes_larger_reading(offset_p2, offset_held, expected):
    time, clock, vid, vod = offset_record(offset_p2, offset_held)
    offset, reading_p2, reading_held, gain = measure.offset_figures(
        time, vod, vid, clock["p2"], clock["p2e"], clock["p1e"], VDD)
    assert offset == pytest.approx(expected, rel=1e-6)
    assert reading_p2 == pytest.approx(offset_p2 * 1e3, rel=1e-6)
    assert reading_held == pytest.approx(offset_held * 1e3, rel=1e-6)
    assert gain == pytest.approx(0.98, rel=1e-6)


def test_offset_counts_first_sample():
    # Only the first sample is a zero, and its p2 reading (5 mV) and held reading (7 mV) are the ones taken
    time, clock, vid, vod = offset_record(1e-3, 1e-3, inputs=[0.0, 0.1, 0.002, 0.3, -0.002, 0.02, 0.0])
    offset, reading_p2, reading_held, gain = measure.offset_figures(
        time, vod, vid, clock["p2"], clock["p2e"], clock["p1e"], VDD)
    assert gain == pytest.approx((0.98 * 0.3 + 1.98e-3 - 5e-3) / 0.3, rel=1e-6)
    assert reading_p2 == pytest.approx(5 / (1 + gain), rel=1e-6)
    assert reading_held == pytest.approx(7 / (1 + gain), rel=1e-6)
    assert offset == reading_held


def test_offset_two_periods():
    # The bench's own length: a zero sample, then the known one, read before its p2e falls
    time, clock = stage_record(2)
    scale = 1.98
    vod = held_output(time, [scale * 0.6e-3, 0.98 * 0.2 + scale * 0.6e-3], [scale * -0.9e-3, 0.0], kick=5e-3)
    offset, reading_p2, reading_held, gain = measure.offset_figures(
        time, vod, input_steps(time, [0.0, 0.2]), clock["p2"], clock["p2e"], clock["p1e"], VDD)
    assert gain == pytest.approx(0.98, rel=1e-6)
    assert reading_p2 == pytest.approx(0.6, rel=1e-6)
    assert reading_held == pytest.approx(-0.9, rel=1e-6)
    assert offset == pytest.approx(-0.9, rel=1e-6)


@pytest.mark.parametrize("inputs", [
    [0.003, 0.1, 0.002, 0.3, -0.002, 0.02, 0.0],
    [0.0, 0.04, 0.0, -0.03, 0.0, 0.02, 0.0],
], ids=["no_zero_sample", "no_known_sample"])
def test_offset_failures(inputs):
    time, clock, vid, vod = offset_record(1e-3, 1e-3, inputs=inputs)
    with pytest.raises(measure.MeasureError):
        measure.offset_figures(time, vod, vid, clock["p2"], clock["p2e"], clock["p1e"], VDD)


# Start-up

STARTUP_INPUTS = [0.2, -0.2] * 6


def startup_record(errors, deviations):
    time, clock = stage_record(len(STARTUP_INPUTS), knots=[100 * NS, 600 * NS])
    held_values = [value + error for value, error in zip(STARTUP_INPUTS, errors)]
    vcmo = 0.6 + 0.01 * time / time[-1]
    waves = {
        "vsupply": np.interp(time, [100 * NS, 600 * NS], [0, VDD]),
        "vod": held_output(time, held_values, held_values),
        "vid": input_steps(time, STARTUP_INPUTS),
        "outcm": vcmo + held_output(time, deviations, deviations),
        "vcmo": vcmo,
    }
    return time, clock, waves


def startup(time, clock, waves):
    return measure.startup_us(time, waves["vsupply"], waves["vod"], waves["vid"], waves["outcm"], waves["vcmo"],
                              clock["p2"], clock["p1e"], VDD)


@pytest.mark.parametrize("last_bad", ["output", "common_mode"])
def test_startup_first_sample_good_for_ever(last_bad):
    errors = [0.1, 30e-3, -30e-3, 1e-3, 1e-3, -4.5e-3] + [3.5e-3, -3.5e-3] * 3
    deviations = [0.1, 0, 0, 0, 25e-3, 0] + [15e-3, -15e-3] * 3
    if last_bad == "common_mode":
        errors[4], errors[5] = 4.5e-3, 1e-3
        deviations[4], deviations[5] = 0, -25e-3
    time, clock, waves = startup_record(errors, deviations)
    assert startup(time, clock, waves) == pytest.approx((held(6) - 150 * NS) * 1e6, rel=1e-6)


def test_startup_fails_when_not_settled_or_no_supply_ramp():
    errors = [0.1, 30e-3] + [1e-3] * 7 + [5e-3, 1e-3, 1e-3]
    time, clock, waves = startup_record(errors, [0] * 12)
    with pytest.raises(measure.MeasureError):
        startup(time, clock, waves)

    time, clock, waves = startup_record([1e-3] * 12, [0] * 12)
    waves["vsupply"] = np.full_like(time, VDD)
    with pytest.raises(measure.MeasureError):
        startup(time, clock, waves)


# Clock generator

CLOCK_START = 2 * NS
CLOCK_NOMINAL = {
    "p1": (0.0, 40.0, 0.0, 40.2),
    "p1e": (0.0, 39.0, 0.0, 39.0),
    "p0": (41.5, 48.0, 41.6, 48.0),
    "p2": (49.0, 95.0, 49.0, 95.0),
    "p2e": (49.0, 94.2, 49.0, 94.2),
}


# A second p0 pulse in the gap from p2 to the next p1, as the stage's clock generator makes
HOLD_PULSE = (96.0, 98.5, 96.1, 98.5)


def clock_timing(periods, changes, hold_pulse=False):
    """On and off times of each phase and its inverse, in seconds, per period."""
    nominal_timing = dict(CLOCK_NOMINAL, **({"p0h": HOLD_PULSE} if hold_pulse else {}))
    timing = {name: [] for name in nominal_timing}
    for n in range(periods):
        for name, nominal in nominal_timing.items():
            base = CLOCK_START + n * PERIOD
            timing[name].append([base + value * NS for value in changes.get((name, n), nominal)])
    return timing


def clock_record(periods, changes=None, hold_pulse=False):
    timing = clock_timing(periods, changes or {}, hold_pulse)
    knots = [time + offset for edges in timing.values() for edge in edges for time in edge for offset in (0, RAMP)]
    time = grid(CLOCK_START + periods * PERIOD, knots)
    if hold_pulse:
        timing["p0"] = sorted(timing["p0"] + timing.pop("p0h"))
    phases = {}
    for name, edges in timing.items():
        phases[name] = pulses(time, [(on, off) for on, off, _, _ in edges])
        phases[name + "b"] = VDD - pulses(time, [(on, off) for _, _, on, off in edges])
    return time, phases


def expected_clock(periods, changes):
    # With 0.5 ns linear edges, 10 % and 90 % of the swing are 0.05 ns and 0.45 ns into an edge
    timing = clock_timing(periods, changes)
    conduct = {name: [(min(on, on_b) + 0.05 * NS, max(off, off_b) + 0.45 * NS) for on, off, on_b, off_b in edges]
               for name, edges in timing.items()}
    full_end = {name: [min(off, off_b) + 0.05 * NS for _, off, _, off_b in edges] for name, edges in timing.items()}
    spreads = {
        "gap_p1_p0_ns": [conduct["p0"][n][0] - conduct["p1"][n][1] for n in range(periods)],
        "gap_p0_p2_ns": [conduct["p2"][n][0] - conduct["p0"][n][1] for n in range(periods)],
        "gap_p2_p1_ns": [conduct["p1"][n + 1][0] - conduct["p2"][n][1] for n in range(periods - 1)],
        "early_p1_ns": [full_end["p1"][n] - conduct["p1e"][n][1] for n in range(periods)],
        "early_p2_ns": [full_end["p2"][n] - conduct["p2e"][n][1] for n in range(periods)],
    }
    figures = {name: min(values) / NS for name, values in spreads.items()}
    figures["gap_ns"] = min(figures.values())
    return figures


def test_clock_nominal_gaps():
    time, phases = clock_record(5)
    figures = measure.clock_figures(time, phases, VDD)
    expected = {"gap_p1_p0_ns": 0.9, "gap_p0_p2_ns": 0.6, "gap_p2_p1_ns": 4.6, "early_p1_ns": 0.6,
                "early_p2_ns": 0.4, "gap_ns": 0.4}
    assert figures == pytest.approx(expected, abs=1e-6)
    assert expected_clock(5, {}) == pytest.approx(expected, abs=1e-6)


CLOCK_CHANGES = {
    "gap_p1_p0_ns": ("p0", (40.9, 48.0, 41.6, 48.0), 0.3),
    "gap_p0_p2_ns": ("p2", (49.0, 95.0, 48.6, 95.0), 0.2),
    "gap_p2_p1_ns": ("p2", (49.0, 95.0, 49.0, 99.7), -0.1),
    "early_p1_ns": ("p1", (0.0, 40.0, 0.0, 39.6), 0.2),
    "early_p2_ns": ("p2e", (49.0, 95.3, 49.0, 95.3), -0.7),
}


@pytest.mark.parametrize("period", [1, 3])
@pytest.mark.parametrize("figure", list(CLOCK_CHANGES))
def test_clock_smallest_gap(figure, period):
    phase, timing, value = CLOCK_CHANGES[figure]
    changes = {(phase, period): timing}
    time, phases = clock_record(5, changes)
    figures = measure.clock_figures(time, phases, VDD)
    assert figures == pytest.approx(expected_clock(5, changes), abs=1e-6)
    assert figures[figure] == pytest.approx(value, abs=1e-6)
    assert figures["gap_ns"] == pytest.approx(value, abs=1e-6)


def test_clock_two_p0_pulses_nominal():
    # p2 and p1 are compared across the second pulse: 100.05 - 95.45 ns
    time, phases = clock_record(5, hold_pulse=True)
    figures = measure.clock_figures(time, phases, VDD)
    expected = {"gap_p1_p0_ns": 0.9, "gap_p0_p2_ns": 0.6, "gap_p2_p1_ns": 4.6, "early_p1_ns": 0.6,
                "early_p2_ns": 0.4, "gap_ns": 0.4}
    assert figures == pytest.approx(expected, abs=1e-6)


HOLD_PULSE_CHANGES = [
    # the second pulse starts 0.1 ns before p2 stops conducting
    (("p0h", 2), (95.3, 98.5, 96.1, 98.5), "gap_p0_p2_ns", -0.1),
    # its inverse releases 0.2 ns after the next p1 starts
    (("p0h", 2), (96.0, 98.5, 96.1, 99.8), "gap_p1_p0_ns", -0.2),
    # p1 starts 1 ns early: 0.1 ns after the pulse, 3.6 ns after p2
    (("p1", 3), (-1.0, 40.0, -1.0, 40.2), "gap_p1_p0_ns", 0.1),
]


@pytest.mark.parametrize("key, timing, figure, value", HOLD_PULSE_CHANGES)
def test_clock_two_p0_pulses_smallest_gap(key, timing, figure, value):
    time, phases = clock_record(5, {key: timing}, hold_pulse=True)
    figures = measure.clock_figures(time, phases, VDD)
    assert figures[figure] == pytest.approx(value, abs=1e-6)
    assert figures["gap_ns"] == pytest.approx(value, abs=1e-6)
    if key[0] == "p1":
        assert figures["gap_p2_p1_ns"] == pytest.approx(3.6, abs=1e-6)


def test_clock_needs_two_periods():
    time, phases = clock_record(2)
    with pytest.raises(measure.MeasureError):
        measure.clock_figures(time, phases, VDD)

    time, phases = clock_record(3)
    assert measure.clock_figures(time, phases, VDD)["gap_ns"] == pytest.approx(0.4, abs=1e-6)


# Turn-off order of the p2e switches

ORDER_LEVELS = (0.9, 0.15)


def order_record(edges, fall_ramp=0.4 * NS, rise_ramp=0.2 * NS, levels=ORDER_LEVELS, knots=()):
    """p2e and p2eb for each period's (p2e fall, p2eb rise) mid-rail times in ns, with unequal edge ramps.

    p2e rises 50 ns before each fall, and p2eb falls 0.1 ns after that rise.
    """
    starts = [(fall - 50.0) * NS for fall, _ in edges]
    falls = [fall * NS for fall, _ in edges]
    rises_b = [rise * NS for _, rise in edges]
    knots = list(knots)
    for start, fall, rise_b in zip(starts, falls, rises_b):
        knots += [start - rise_ramp / 2, start + rise_ramp / 2, start + 0.1 * NS - fall_ramp / 2,
                  start + 0.1 * NS + fall_ramp / 2, fall - fall_ramp / 2, fall + fall_ramp / 2,
                  rise_b - rise_ramp / 2, rise_b + rise_ramp / 2]
    time = grid(falls[-1] + 20 * NS, knots)

    def ramp_edge(at, width):
        return np.clip((time - at) / width + 0.5, 0, 1)

    p2e = np.zeros_like(time)
    p2eb = np.full_like(time, VDD)
    for start, fall, rise_b in zip(starts, falls, rises_b):
        p2e += VDD * (ramp_edge(start, rise_ramp) - ramp_edge(fall, fall_ramp))
        p2eb -= VDD * (ramp_edge(start + 0.1 * NS, fall_ramp) - ramp_edge(rise_b, rise_ramp))
    nmos_off = np.full_like(time, levels[0])
    pmos_off = np.full_like(time, levels[1])
    return time, p2e, p2eb, nmos_off, pmos_off


def expected_order(fall, rise_b, fall_ramp=0.4 * NS, rise_ramp=0.2 * NS, levels=ORDER_LEVELS):
    # p2e passes the NMOS level (VDD - level)/VDD into its fall, p2eb the PMOS level level/VDD into its rise
    nmos = fall * NS - fall_ramp / 2 + fall_ramp * (VDD - levels[0]) / VDD
    pmos = rise_b * NS - rise_ramp / 2 + rise_ramp * levels[1] / VDD
    return pmos - nmos


def test_turn_off_order_known_answer():
    # NMOS off 0.1 ns before the p2e mid-rail point, PMOS off 75 ps before the p2eb one: +45 ps
    edges = [(100.0, 100.02), (200.0, 200.02), (300.0, 300.02)]
    order = measure.turn_off_order(*order_record(edges), VDD)
    assert order == pytest.approx(expected_order(100.0, 100.02), abs=1e-15)
    assert order == pytest.approx(45e-12, abs=1e-15)


def test_turn_off_order_negative_when_pmos_opens_first():
    edges = [(100.0, 99.9), (200.0, 199.9), (300.0, 299.9)]
    order = measure.turn_off_order(*order_record(edges), VDD)
    assert order == pytest.approx(-75e-12, abs=1e-15)


@pytest.mark.parametrize("skews", [(0.05, 0.02, 0.08), (0.08, 0.05, 0.02)], ids=["worst_middle", "worst_last"])
def test_turn_off_order_takes_worst_edge(skews):
    edges = [(100.0 * (n + 1), 100.0 * (n + 1) + skew) for n, skew in enumerate(skews)]
    order = measure.turn_off_order(*order_record(edges), VDD)
    assert order == pytest.approx(expected_order(0.0, min(skews)), abs=1e-15)


def test_turn_off_order_follows_its_levels():
    # A lower NMOS level turns the NMOS half off later, a lower PMOS level the PMOS half earlier
    edges = [(100.0, 100.02), (200.0, 200.02)]
    levels = (0.6, 0.05)
    order = measure.turn_off_order(*order_record(edges, levels=levels), VDD)
    assert order == pytest.approx(expected_order(100.0, 100.02, levels=levels), abs=1e-15)
    assert order == pytest.approx(-80e-12 + 0.2 * NS * 0.05 / VDD, abs=1e-15)


def test_turn_off_order_counts_a_glitch_against_the_order():
    # After its fall p2e comes back over an NMOS level under mid-rail, and p2eb dips back under
    # the PMOS level after its rise: the NMOS half counts from its last turn-off, the PMOS half
    # from its first
    edges = [(100.0, 100.3), (200.0, 200.3)]
    levels = (0.5, 0.15)
    time, p2e, p2eb, nmos_off, pmos_off = order_record(edges, levels=levels)
    glitch = [200.4 * NS, 200.5 * NS, 200.6 * NS]
    dip = [200.7 * NS, 200.8 * NS, 200.9 * NS]
    time, p2e, p2eb, nmos_off, pmos_off = order_record(edges, levels=levels, knots=glitch + dip)
    p2e = p2e + 0.55 * np.interp(time, glitch, [0, 1, 0])
    p2eb = p2eb - 1.1 * np.interp(time, dip, [0, 1, 0])
    order = measure.turn_off_order(time, p2e, p2eb, nmos_off, pmos_off, VDD)

    nmos_last = 200.5 * NS + 0.1 * NS * (1 - 0.5 / 0.55)
    pmos_first = 200.3 * NS - 0.1 * NS + 0.2 * NS * 0.15 / VDD
    assert order == pytest.approx(pmos_first - nmos_last, rel=1e-3)
    assert order < 0


def test_turn_off_order_failures():
    with pytest.raises(measure.MeasureError):
        measure.turn_off_order(*order_record([(100.0, 100.02)]), VDD)

    # the PMOS half never turns off
    time, p2e, p2eb, nmos_off, pmos_off = order_record([(100.0, 100.02), (200.0, 200.02)])
    with pytest.raises(measure.MeasureError):
        measure.turn_off_order(time, p2e, np.zeros_like(time), nmos_off, pmos_off, VDD)

    # an NMOS level over the supply is never crossed
    with pytest.raises(measure.MeasureError):
        measure.turn_off_order(time, p2e, p2eb, nmos_off + VDD, pmos_off, VDD)


# Loop gain

FREQUENCY = np.logspace(3, 10, 281)


def loop_gain(gain, poles, frequency=FREQUENCY):
    value = np.full(frequency.shape, gain, dtype=complex)
    for pole in poles:
        value /= 1 + 1j * frequency / pole
    return value


def expected_margin(gain, poles):
    # |T| = 1 is a polynomial in f squared, here in MHz squared
    polynomial = np.poly1d([1.0])
    for pole in poles:
        polynomial *= np.poly1d([1 / (pole / 1e6) ** 2, 1])
    roots = (polynomial - gain ** 2).roots
    crossover = np.sqrt(min(root.real for root in roots if abs(root.imag) < 1e-9 * abs(root) and root.real > 0)) * 1e6
    return 180 - sum(np.degrees(np.arctan(crossover / pole)) for pole in poles), crossover


@pytest.mark.parametrize("poles", [[1e5, 50e6], [1e5, 200e6], [3e5, 80e6]])
def test_phase_margin_two_poles(poles):
    loop = loop_gain(1000, poles)
    margin, crossover = measure.phase_margin(FREQUENCY, loop.real, loop.imag)
    expected_pm, expected_fc = expected_margin(1000, poles)
    assert margin == pytest.approx(expected_pm, abs=0.05)
    assert crossover == pytest.approx(expected_fc, rel=1e-3)


def test_phase_margin_unwraps_past_180_degrees():
    poles = [1e5, 30e6, 30e6]
    loop = loop_gain(1000, poles)
    margin, crossover = measure.phase_margin(FREQUENCY, loop.real, loop.imag)
    expected_pm, expected_fc = expected_margin(1000, poles)
    assert expected_pm < 0
    assert margin == pytest.approx(expected_pm, abs=0.05)
    assert crossover == pytest.approx(expected_fc, rel=1e-3)


def test_phase_margin_poles_below_band():
    # Poles at 100 Hz and 2 kHz with a zero at 20 kHz: T lags by about 108 deg at the band's start
    # and crosses over near 5 MHz like an integrator, with the 60 MHz pole setting the margin
    def lag(frequency):
        return 5e5 * (1 + 1j * frequency / 20e3) / (
            (1 + 1j * frequency / 100) * (1 + 1j * frequency / 2e3) * (1 + 1j * frequency / 60e6))

    loop = lag(FREQUENCY)
    low, high = 1e6, 1e8
    for _ in range(200):
        middle = np.sqrt(low * high)
        low, high = (middle, high) if abs(lag(middle)) > 1 else (low, middle)
    expected_pm = 180 + np.degrees(np.angle(lag(low)))
    assert np.degrees(np.angle(loop[0])) < -100

    margin, crossover = measure.phase_margin(FREQUENCY, loop.real, loop.imag)
    assert margin == pytest.approx(expected_pm, abs=0.05)
    assert crossover == pytest.approx(low, rel=1e-3)

    # The same loop with the wrong sign leads by about 72 deg
    with pytest.raises(measure.MeasureError):
        measure.phase_margin(FREQUENCY, -loop.real, -loop.imag)


@pytest.mark.parametrize("gain, stop", [(-1000, 1e10), (0.5, 1e10), (1000, 1e6)],
                         ids=["wrong_sign", "below_one", "no_crossover"])
def test_phase_margin_failures(gain, stop):
    frequency = FREQUENCY[FREQUENCY <= stop]
    loop = loop_gain(gain, [1e5, 50e6], frequency)
    with pytest.raises(measure.MeasureError):
        measure.phase_margin(frequency, loop.real, loop.imag)


# Reading files

@pytest.mark.parametrize("case", ["garbled_step.dat", "header_only.dat", "short_row_step.dat", "nan_step.dat",
                                  "no_header_step.dat"])
def test_read_rejects_malformed_file(case):
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(CASES / case, *STEP_COLUMNS)


def test_read_rejects_missing_empty_and_unordered(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(tmp_path / "absent.dat", "time", "vod")

    (tmp_path / "empty.dat").write_text("")
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(tmp_path / "empty.dat", "time", "vod")

    write_wrdata(tmp_path / "backwards.dat", {"time": np.array([0, 2e-9, 1e-9]), "vod": np.zeros(3)})
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(tmp_path / "backwards.dat", "time", "vod")


def test_read_by_column_name(tmp_path):
    time = np.linspace(0, 1e-9, 5)
    write_wrdata(tmp_path / "shuffled.dat", {"vod": 2 * time, "extra": np.ones(5), "time": time})
    data = measure.read_wrdata(tmp_path / "shuffled.dat", "time", "vod")
    assert data["time"] == pytest.approx(time)
    assert data["vod"] == pytest.approx(2 * time)
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(tmp_path / "shuffled.dat", "time", "vid")


# Command line

STEP_TARGETS = [0.5, -0.3, 0.5, -0.3, 0.5, 0.2, 0.4, 0.3]
STEP_TAUS = [3 * NS, 2 * NS, 3 * NS, 2 * NS, 3 * NS, 2 * NS, 2 * NS, 2 * NS]
STEP_DRIFTS = [1e-3, -1e-3, 2e-3, 0.5e-3, -1e-3, 0, 1e-3, 0]
STEP_ERRORS = [20e-3, 1e-3, -2e-3, 1.5e-3, -0.5e-3, 2.5e-3, -1e-3, 30e-3]
STEP_CLAMPS = [CLAMP_NOMINAL, CLAMP_FAST_FOLD1, CLAMP_SLOW_FOLD2, CLAMP_NOMINAL, CLAMP_FAST_FOLD1]
STEP_DEPTHS = [0.03, 0.02, 0.025, 0.04, 0.035, 0.06, 0.01, 0.015]


STEP_CM_BUMPS = [(rise(0) + 5 * NS, 0.04), (rise(3) + 5 * NS, -0.12), (rise(5) + 5 * NS, 0.2)]
STEP_VBPC_BUMPS = [(rise(1) + 5 * NS, -0.02), (rise(5) + 5 * NS, -0.09)]
STEP_VBNC_BUMPS = [(rise(2) + 5 * NS, -0.045), (rise(4) + 5 * NS, 0.08)]


def bump_wave(time, bumps, base):
    wave = np.full_like(time, base)
    for start, height in bumps:
        wave += np.interp(time, [start, start + 10 * NS, start + 25 * NS], [0, height, 0])
    return wave


def step_columns(drop=None):
    events = fold_events(STEP_CLAMPS)
    points = common_mode_points(STEP_DEPTHS)
    bumps = STEP_CM_BUMPS + STEP_VBPC_BUMPS + STEP_VBNC_BUMPS
    knots = dip_knots(events["fold1"] + events["fold2"]) + [point[0] for point in points]
    knots += [start + offset for start, _ in bumps for offset in (0, 10 * NS, 25 * NS)]
    time, clock = stage_record(len(STEP_TARGETS), knots=knots)
    vod = step_output(time, STEP_TARGETS, [exponential(tau) for tau in STEP_TAUS], STEP_DRIFTS)
    inputs = [target + drift - error for target, drift, error in zip(STEP_TARGETS, STEP_DRIFTS, STEP_ERRORS)]
    columns = {
        "fold2": dips(time, events["fold2"]),
        "time": time,
        "vod": vod,
        "vid": input_steps(time, inputs),
        "p2": clock["p2"],
        "p2e": clock["p2e"],
        "p1e": clock["p1e"],
        "idd": supply_current(time),
        "xcm": np.interp(time, *zip(*points)),
        "fold1": dips(time, events["fold1"]),
        "outcm": bump_wave(time, STEP_CM_BUMPS, 0.6),
        "vbpc": bump_wave(time, STEP_VBPC_BUMPS, 0.36),
        "vbnc": bump_wave(time, STEP_VBNC_BUMPS, 0.59),
    }
    columns.pop(drop, None)
    return columns


def test_cli_stage_step(tmp_path):
    columns = step_columns()
    write_wrdata(tmp_path / "stage_step.dat", columns)
    result, figures = run_cli("stage_step", tmp_path)
    assert result.returncode == 0, result.stderr

    starts = np.interp([rise(n) for n in range(5)], columns["time"], columns["vod"])
    settle = max(expected_settle(start, target, tau) for start, target, tau in zip(starts, STEP_TARGETS, STEP_TAUS))
    slew = min(expected_exponential_slew(start, target, tau)
               for start, target, tau in zip(starts, STEP_TARGETS, STEP_TAUS))
    middle = (rise(6) + rise(7)) / 2
    assert list(figures) == ["settle_ns", "slew_vus", "final_error_mv", "final_samples", "idd_ma", "xcm_v",
                             "xcm_min_v", "clamp_on_ns", "cm_excursion_mv", "bias_dip_mv"]
    assert figures["settle_ns"] == pytest.approx(settle / NS, rel=1e-3)
    assert figures["slew_vus"] == pytest.approx(slew, rel=1e-3)
    assert figures["final_error_mv"] == pytest.approx(2.5, abs=2e-4)
    assert figures["final_samples"] == 6
    assert figures["idd_ma"] == pytest.approx(0.8 + 0.4 * middle / columns["time"][-1], rel=1e-4)
    assert figures["xcm_v"] == pytest.approx(0.604, abs=1e-6)
    assert figures["xcm_min_v"] == pytest.approx(0.605 - 0.06, abs=1e-6)
    assert figures["clamp_on_ns"] == pytest.approx(5.4, rel=1e-4)

    # Step edges are periods 0 to 4, so the 0.2 V bump in period 5 and the 90 mV dip there do not count
    assert figures["cm_excursion_mv"] == pytest.approx(120, rel=1e-4)
    assert figures["bias_dip_mv"] == pytest.approx(45, rel=1e-4)


def test_cli_stage_sequence(tmp_path):
    time, clock, vid, vod = sequence_record(SEQUENCE_INPUTS, SEQUENCE_ERRORS)
    write_wrdata(tmp_path / "stage_sequence.dat", {"time": time, "vod": vod, "vid": vid, **clock})
    result, figures = run_cli("stage_sequence", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures == pytest.approx({"worst_error_mv": 2.5, "samples_counted": 11, "over_range_samples": 1}, rel=1e-5)


@pytest.mark.parametrize("bench", ["mode_enter", "mode_leave"])
def test_cli_mode_change(tmp_path, bench):
    time, clock, vid, vod, valid = mode_record()
    write_wrdata(tmp_path / f"{bench}.dat", {"time": time, "vod": vod, "vid": vid, **clock, "valid": valid})
    result, figures = run_cli(bench, tmp_path)
    assert result.returncode == 0, result.stderr
    expected = {"worst_error_mv": 3.1, "valid_before": 2, "valid_after": 3, "blanked_samples": 3,
                "samples_to_settle": 3, "valid_fall_ns": (fall(3) + VALID_DELAY + RAMP / 2) / NS}
    assert figures == pytest.approx(expected, rel=1e-5)


def test_cli_mode_change_needs_valid(tmp_path):
    time, clock, vid, vod, _ = mode_record()
    write_wrdata(tmp_path / "mode_enter.dat", {"time": time, "vod": vod, "vid": vid, **clock})
    result = run_cli("mode_enter", tmp_path)[0]
    assert_fails(result)
    assert "column valid missing" in result.stderr


def test_cli_stage_shock(tmp_path):
    time, clock, vid, vod = sequence_record(SHOCK_INPUTS, [20e-3, 0.0, 3e-3, -1e-3], SHOCK_TAIL)
    write_wrdata(tmp_path / "stage_shock.dat", {"time": time, "vod": vod, "vid": vid, **clock})
    result, figures = run_cli("stage_shock", tmp_path, vdd="1.08")
    assert result.returncode == 0, result.stderr
    assert figures == pytest.approx({"worst_error_mv": 3.0, "after_packet_mv": 3.0, "packet_v": 1.0,
                                     "samples_counted": 2}, rel=1e-5)


@pytest.mark.parametrize("case", ["garbled_shock.dat", "missing_vid"])
def test_cli_stage_shock_bad_input(tmp_path, case):
    target = tmp_path / "stage_shock.dat"
    if case == "missing_vid":
        time, clock, _, vod = sequence_record(SHOCK_INPUTS, [1e-3] * 4, SHOCK_TAIL)
        write_wrdata(target, {"time": time, "vod": vod, **clock})
    else:
        shutil.copy(CASES / case, target)
    result = run_cli("stage_shock", tmp_path)[0]
    assert_fails(result)
    assert "stage_shock.dat" in result.stderr


def test_cli_stage_offset(tmp_path):
    time, clock, vid, vod = offset_record(0.8e-3, -1.1e-3)
    write_wrdata(tmp_path / "stage_offset.dat", {"time": time, "vod": vod, "vid": vid, **clock})
    result, figures = run_cli("stage_offset", tmp_path)
    assert result.returncode == 0, result.stderr
    expected = {"offset_mv": -1.1, "offset_p2_mv": 0.8, "offset_held_mv": -1.1, "gain_g": 0.98}
    assert figures == pytest.approx(expected, rel=1e-4)


def test_cli_stage_startup(tmp_path):
    errors = [0.1, 30e-3, -30e-3, 1e-3, 1e-3, -4.5e-3] + [3.5e-3, -3.5e-3] * 3
    deviations = [0.1, 0, 0, 0, 25e-3, 0] + [15e-3, -15e-3] * 3
    time, clock, waves = startup_record(errors, deviations)
    write_wrdata(tmp_path / "stage_startup.dat", {"time": time, **waves, "p2": clock["p2"], "p1e": clock["p1e"]})

    # Thresholds follow SIGNOFF_VDD. The supply passes 0.108 V at 145 ns and the falling p1e passes 0.54 V
    # 25 ps late.
    result, figures = run_cli("stage_startup", tmp_path, vdd="1.08")
    assert result.returncode == 0, result.stderr
    assert figures["startup_us"] == pytest.approx((held(6) + 0.025 * NS - 145 * NS) * 1e6, rel=1e-6)


def clock_columns(time, phases, drop=None):
    columns = {"time": time, **phases, "nmos_off": np.full_like(time, 0.9), "pmos_off": np.full_like(time, 0.15)}
    columns.pop(drop, None)
    return columns


def test_cli_clkgen_prints_negative_gap(tmp_path):
    changes = {("p2", 2): (49.0, 95.0, 49.0, 99.7)}
    time, phases = clock_record(5, changes)
    write_wrdata(tmp_path / "clkgen.dat", clock_columns(time, phases))
    result, figures = run_cli("clkgen", tmp_path)
    assert result.returncode == 0, result.stderr
    turn_off = figures.pop("turn_off_order_ps")
    assert figures == pytest.approx(expected_clock(5, changes), abs=1e-5)
    assert figures["gap_p2_p1_ns"] == pytest.approx(-0.1, abs=1e-5)

    # p2e and p2eb cross mid-rail together with 0.5 ns edges: the NMOS half is off 0.125 ns into the
    # edge and the PMOS half 0.0625 ns into it
    assert turn_off == pytest.approx(-62.5, abs=1e-3)


def test_cli_clkgen_turn_off_order_of_late_p2eb(tmp_path):
    # p2eb rises 0.3 ns after p2e falls in every period but period 3, where it is 0.1 ns late
    changes = {("p2e", n): (49.0, 94.2, 49.0, 94.5) for n in range(5)}
    changes[("p2e", 3)] = (49.0, 94.2, 49.0, 94.3)
    time, phases = clock_record(5, changes)
    write_wrdata(tmp_path / "clkgen.dat", clock_columns(time, phases))
    result, figures = run_cli("clkgen", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["turn_off_order_ps"] == pytest.approx(37.5, abs=1e-3)


@pytest.mark.parametrize("column", ["nmos_off", "pmos_off", "p2eb"])
def test_cli_clkgen_fails_without_a_column(tmp_path, column):
    time, phases = clock_record(5)
    write_wrdata(tmp_path / "clkgen.dat", clock_columns(time, phases, drop=column))
    assert_fails(run_cli("clkgen", tmp_path)[0])


def write_loops(folder, files=("loop_p2.dat", "loop_hold.dat", "loop_cm.dat")):
    poles = {"loop_p2.dat": [1e5, 200e6], "loop_hold.dat": [3e5, 80e6], "loop_cm.dat": [1e5, 50e6]}
    for file in files:
        loop = loop_gain(1000, poles[file])
        write_wrdata(folder / file, {"frequency": FREQUENCY, "t_re": loop.real, "t_im": loop.imag})
    return {file: expected_margin(1000, pole_list) for file, pole_list in poles.items()}


def test_cli_stage_loop(tmp_path):
    expected = write_loops(tmp_path)
    result, figures = run_cli("stage_loop", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["pm_deg"] == pytest.approx(expected["loop_p2.dat"][0], abs=0.05)
    assert figures["pm_hold_deg"] == pytest.approx(expected["loop_hold.dat"][0], abs=0.05)
    assert figures["cmfb_pm_deg"] == pytest.approx(expected["loop_cm.dat"][0], abs=0.05)
    assert figures["fc_mhz"] == pytest.approx(expected["loop_p2.dat"][1] / 1e6, rel=1e-3)
    assert figures["fc_hold_mhz"] == pytest.approx(expected["loop_hold.dat"][1] / 1e6, rel=1e-3)
    assert figures["fc_cm_mhz"] == pytest.approx(expected["loop_cm.dat"][1] / 1e6, rel=1e-3)


@pytest.mark.parametrize("bench", list(measure.BENCHES))
def test_cli_fails_on_missing_file(tmp_path, bench):
    assert_fails(run_cli(bench, tmp_path)[0])


def test_cli_fails_on_one_missing_loop_file(tmp_path):
    write_loops(tmp_path, files=("loop_p2.dat", "loop_hold.dat"))
    assert_fails(run_cli("stage_loop", tmp_path)[0])


@pytest.mark.parametrize("case", ["garbled_step.dat", "header_only.dat", "short_row_step.dat", "nan_step.dat",
                                  "empty", "missing_fold2", "missing_vbnc"])
def test_cli_fails_on_bad_input(tmp_path, case):
    target = tmp_path / "stage_step.dat"
    if case == "empty":
        target.write_text("")
    elif case.startswith("missing_"):
        write_wrdata(target, step_columns(drop=case.removeprefix("missing_")))
    else:
        shutil.copy(CASES / case, target)
    result = run_cli("stage_step", tmp_path)[0]
    assert_fails(result)
    assert "stage_step.dat" in result.stderr


@pytest.mark.parametrize("folder, vdd", [(None, "1.2"), ("", "1.2"), ("here", None), ("here", "one volt")],
                         ids=["dir_unset", "dir_empty", "vdd_unset", "vdd_garbled"])
def test_cli_fails_on_environment(tmp_path, folder, vdd):
    write_loops(tmp_path)
    assert_fails(run_cli("stage_loop", tmp_path if folder == "here" else folder, vdd)[0])


def test_cli_rejects_unknown_bench(tmp_path):
    assert_fails(run_cli("stage_noise", tmp_path)[0])
