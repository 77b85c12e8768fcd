#!/usr/bin/env python3
"""Builds and runs the alp_stage_model testbench in Icarus Verilog or Verilator."""

import argparse
import hashlib
import shutil
import subprocess
import sys
from pathlib import Path

MODEL = Path(__file__).resolve().parent
SOURCES = (MODEL / "alp_stage_tb.sv", MODEL / "alp_stage.sv")
TOP = "alp_stage_tb"
PARAMS = "alp_stage_params.svh"
RECORDS = {"step": "step.dat", "tone": "tone.dat"}
SIMULATORS = ("icarus", "verilator")
BUILD_JOBS = 1


class ModelError(Exception):
    pass


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise ModelError(f"{name} is not on PATH")
    return path


def first_error(text):
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    for line in lines:
        if "error" in line.lower() or "fatal" in line.lower() or "FAIL" in line:
            return line
    return lines[-1] if lines else "no output"


def build_command(simulator, params_dir, out_dir):
    if simulator == "icarus":
        return [tool("iverilog"), "-g2012", "-I", str(params_dir), "-s", TOP,
                "-o", str(out_dir / f"{TOP}.vvp"), *map(str, SOURCES)]
    return [tool("verilator"), "--binary", "--timing", "-j", str(BUILD_JOBS), f"-I{params_dir}",
            "--Mdir", str(out_dir / "verilator"), "--top-module", TOP, "-o", TOP, *map(str, SOURCES)]


def run_command(simulator, out_dir):
    if simulator == "icarus":
        return [tool("vvp"), "-n", str(out_dir / f"{TOP}.vvp")]
    return [str(out_dir / "verilator" / TOP)]


def build(simulator, params_dir, out_dir):
    """Compiles the testbench into out_dir, unless the same sources and parameters are built there."""
    params_dir = Path(params_dir).resolve()
    out_dir = Path(out_dir).resolve()
    params = params_dir / PARAMS
    if not params.is_file():
        raise ModelError(f"no {PARAMS} in {params_dir}")
    out_dir.mkdir(parents=True, exist_ok=True)

    command = build_command(simulator, params_dir, out_dir)
    digest = hashlib.sha256(" ".join(command).encode())
    for path in (*SOURCES, params):
        digest.update(path.read_bytes())
    stamp = out_dir / f"{simulator}.stamp"
    binary = Path(run_command(simulator, out_dir)[-1])
    if stamp.is_file() and binary.is_file() and stamp.read_text() == digest.hexdigest():
        return

    # A failed build must never leave a stamp that a later run would trust
    stamp.unlink(missing_ok=True)
    result = subprocess.run(command, cwd=out_dir, capture_output=True, text=True)
    (out_dir / f"{simulator}_build.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise ModelError(f"{simulator} build failed: {first_error(result.stdout + result.stderr)}")
    stamp.write_text(digest.hexdigest())


def run(simulator, params_dir, mode, out_dir, samples=None, tone_bin=None):
    """Runs one mode and returns the path of its record, raising ModelError on any failure."""
    if simulator not in SIMULATORS:
        raise ModelError(f"unknown simulator {simulator}")
    if mode not in RECORDS:
        raise ModelError(f"unknown mode {mode}")
    out_dir = Path(out_dir).resolve()
    build(simulator, params_dir, out_dir)

    record = out_dir / RECORDS[mode]
    record.unlink(missing_ok=True)
    arguments = [f"+mode={mode}", f"+out={out_dir}"]
    if samples is not None:
        arguments.append(f"+samples={samples}")
    if tone_bin is not None:
        arguments.append(f"+bin={tone_bin}")
    result = subprocess.run(run_command(simulator, out_dir) + arguments, cwd=out_dir, capture_output=True, text=True)
    output = result.stdout + result.stderr
    (out_dir / f"{simulator}_{mode}.log").write_text(output)

    if result.returncode != 0 or "alp_stage_tb: FAIL" in output:
        raise ModelError(f"{simulator} {mode} run failed: {first_error(output)}")
    if "alp_stage_tb: PASS" not in output:
        raise ModelError(f"{simulator} {mode} run ended without a verdict: {first_error(output)}")
    if not record.is_file():
        raise ModelError(f"{simulator} {mode} run wrote no {record.name}")
    if len(record.read_text().splitlines()) < 2:
        raise ModelError(f"{simulator} {mode} run wrote an empty {record.name}")
    return record


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--simulator", choices=SIMULATORS, required=True)
    parser.add_argument("--params", required=True, type=Path, help=f"folder holding {PARAMS}")
    parser.add_argument("--mode", choices=tuple(RECORDS), required=True)
    parser.add_argument("--out", required=True, type=Path, help="build and run folder")
    parser.add_argument("--samples", type=int, help="tone samples N (1024)")
    parser.add_argument("--bin", type=int, dest="tone_bin", help="tone bin K (509)")
    args = parser.parse_args(argv)
    try:
        record = run(args.simulator, args.params, args.mode, args.out, args.samples, args.tone_bin)
    except (ModelError, OSError) as error:
        print(f"simulate.py: {error}", file=sys.stderr)
        return 1
    print(record)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
