"""Tests of the stage model and its testbench in Icarus and Verilator, on tests/cases/alp_stage_params.svh."""

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))

import measure
import simulate

SIMULATORS = ("icarus", "verilator")
VDD = 1.2
PERIOD = 100e-9
SAMPLE_TIME = 50.55e-9  # first p1e fall of the test case
TONE_SAMPLES = 64
TONE_BIN = 5
TONE_WARMUP = 8


@pytest.fixture(scope="module")
def out_dirs(tmp_path_factory):
    # One folder per simulator, so each builds once for the module
    return {simulator: tmp_path_factory.mktemp(simulator) for simulator in SIMULATORS}


@pytest.fixture(scope="module")
def step_records(out_dirs):
    records = {}
    for simulator in SIMULATORS:
        path = simulate.run(simulator, CASES, "step", out_dirs[simulator])
        assert path.read_text().splitlines()[0].split() == ["time", "vod", "vid", "p2", "p2e", "p1e"]
        records[simulator] = np.loadtxt(path, skiprows=1)
    return records


def garbled_case(folder, old, new):
    text = (CASES / "alp_stage_params.svh").read_text()
    assert old in text
    (folder / "alp_stage_params.svh").write_text(text.replace(old, new))
    return folder


# Step mode

@pytest.mark.parametrize("simulator", SIMULATORS)
def test_step_held_outputs(step_records, simulator):
    time, vod, vid, p2, p2e, p1e = step_records[simulator].T
    error_mv, count = measure.final_error(time, vod, vid, p2, p1e, VDD)
    assert count == 3
    assert error_mv < 4.0


@pytest.mark.parametrize("simulator", SIMULATORS)
def test_step_settles_within_p2(step_records, simulator):
    time, vod, vid, p2, p2e, p1e = step_records[simulator].T
    _, intervals = measure.p2_intervals(time, p2, VDD)
    rise, fall = intervals[2]
    later = time > rise
    p2e_fall = measure.first_crossing(time[later], p2e[later], VDD / 2, -1)
    assert measure.value_at(time, vod, rise) == pytest.approx(-0.4, abs=5e-3)
    assert measure.value_at(time, vod, p2e_fall - 0.2e-9) == pytest.approx(0.4, abs=2e-3)
    assert measure.first_crossing(time[later], vod[later], 0.0, +1) < p2e_fall

    # Twice TAU_P or the wrong sign of q3 at the p2 merge moves it by over 2 ns
    assert measure.settle_ns(time, vod, p2, p2e, VDD) == pytest.approx(35.73, abs=1.0)


def test_simulators_agree(step_records):
    icarus, verilator = step_records["icarus"], step_records["verilator"]
    assert icarus.shape == verilator.shape
    assert np.max(np.abs(icarus - verilator)) < 1e-6


# Tone mode

@pytest.mark.parametrize("simulator", SIMULATORS)
def test_tone_follows_input(out_dirs, simulator):
    path = simulate.run(simulator, CASES, "tone", out_dirs[simulator], samples=TONE_SAMPLES, tone_bin=TONE_BIN)
    assert path.read_text().splitlines()[0].split() == ["sample", "vid_sampled", "vod_held"]
    sample, vid_sampled, vod_held = np.loadtxt(path, skiprows=1).T
    assert np.array_equal(sample, np.arange(TONE_SAMPLES))
    assert np.max(np.abs(vod_held - vid_sampled)) < 3e-3

    # The sample trails the sensor by the track time constant, about 1.2 ns
    when = SAMPLE_TIME + (TONE_WARMUP + sample) * PERIOD
    sensor = 0.4 * np.sin(2 * np.pi * TONE_BIN / TONE_SAMPLES / PERIOD * when)
    assert np.max(np.abs(vid_sampled - sensor)) < 10e-3


# Inputs that must fail

@pytest.mark.parametrize("simulator", SIMULATORS)
def test_missing_parameters_raise(tmp_path, simulator):
    with pytest.raises(simulate.ModelError, match="alp_stage_params.svh"):
        simulate.run(simulator, tmp_path / "absent", "step", tmp_path / "out")


@pytest.mark.parametrize("simulator", SIMULATORS)
def test_garbled_parameters_raise(tmp_path, simulator):
    folder = garbled_case(tmp_path, "localparam real GM = 2.5e-3;", "localparam real GM = 2.5e-3 2.5e-3;")
    with pytest.raises(simulate.ModelError, match="build failed"):
        simulate.run(simulator, folder, "step", tmp_path / "out")


def test_failed_check_raises(tmp_path):
    # A hundredth of the OTA's current cannot finish the transfer in p2
    text = (CASES / "alp_stage_params.svh").read_text()
    assert text.count("e-6") == 39
    (tmp_path / "alp_stage_params.svh").write_text(text.replace("e-6", "e-8"))
    with pytest.raises(simulate.ModelError, match="FAIL"):
        simulate.run("icarus", tmp_path, "step", tmp_path / "out")


def test_output_not_finite_raises(tmp_path):
    folder = garbled_case(tmp_path, "localparam real VOS = 0.2e-3;", "localparam real VOS = 0.0 / 0.0;")
    with pytest.raises(simulate.ModelError, match="FAIL"):
        simulate.run("icarus", folder, "step", tmp_path / "out")


def test_command_reports_failure(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "model" / "simulate.py"), "--simulator", "icarus",
                             "--params", str(tmp_path / "absent"), "--mode", "step", "--out", str(tmp_path / "out")],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert len(result.stderr.strip().splitlines()) == 1
