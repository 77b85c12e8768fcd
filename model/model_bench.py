#!/usr/bin/env python3
"""Model bench: block runs at the corner, the stage model's parameters, both simulators, and the model against the transistors."""

import math
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))

import measure
import simulate

CONFIG = ROOT / "signoff" / "alpfold.toml"
SC_NETLIST = ROOT / "spice" / "alp_sc.spice"
STEP_INPUT = ROOT / "benches" / "stage_step_input.inc"
DRAWN_CELL = "alp_ota"
SIMULATORS = ("icarus", "verilator")

BLOCK_DECKS = ("ota_open", "ota_swing", "ota_iv", "tgate_ron", "clkgen", "capacitors", "stage_step")
SWING_GAINS = ("gain_db_zero", "gain_db_pos_half", "gain_db_neg_half", "gain_db_pos", "gain_db_neg")
CLOCK_DELAYS = {
    "D_CLK_P1E_FALL": "delay_clk_p1e_fall_ns",
    "D_CLK_P1_FALL": "delay_clk_p1_fall_ns",
    "D_CLK_P0_RISE": "delay_clk_p0_rise_ns",
    "P0_WIDTH": "p0_width_ns",
    "D_CLK_P2_RISE": "delay_clk_p2_rise_ns",
    "D_CLK_P2E_RISE": "delay_clk_p2e_rise_ns",
    "D_CLK_P2E_FALL": "delay_clk_p2e_fall_ns",
    "D_CLK_P2_FALL": "delay_clk_p2_fall_ns",
    "D_CLK_P1_RISE": "delay_clk_p1_rise_ns",
    "D_CLK_P1E_RISE": "delay_clk_p1e_rise_ns",
}
CAPACITORS = {"C1": "xc1p", "C2": "xc2p", "C3": "xc3p", "CL": "xclp"}
X_WIRING = ("xwxp", "xwtp", "xwlp")  # x, C1's top and C2's left plates, all on x in p2
T_CLK = 100e-9
TONE_SAMPLES = 1024
TONE_BIN = 509
HARMONICS = range(2, 10)

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE_LINE = re.compile(rf"^\s*(\w+)\s*=\s*({NUMBER})\s*$")
NGSPICE_ERROR = re.compile(r"^\s*(error|fatal)\b(?!\s*=)|interrupted due to error|simulation\(s\) aborted|timestep too small|unable to open", re.IGNORECASE)
SPICE_SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


class BenchError(Exception):
    pass


# Numbers and printed figures

def spice_number(text):
    match = re.fullmatch(rf"({NUMBER})(meg|[fpnumkg])?\w*", text.strip().lower())
    if not match:
        raise BenchError(f"not a SPICE number: '{text}'")
    return float(match.group(1)) * SPICE_SCALE.get(match.group(2) or "", 1.0)


def printed_figures(log):
    figures = {}
    for line in log.splitlines():
        match = FIGURE_LINE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def figure(figures, name, source):
    if name not in figures:
        raise BenchError(f"{source} printed no {name}")
    value = figures[name]
    if not math.isfinite(value):
        raise BenchError(f"{source}: {name} is not finite")
    return value


# Parameters from block runs

def pole_time_constant(ugf_hz, ugf_phase_deg):
    """One pole beyond the dominant one, from the open-loop phase at unity gain."""
    if ugf_hz <= 0:
        raise BenchError(f"unity-gain frequency {ugf_hz} Hz is not positive")
    excess = -90.0 - ugf_phase_deg
    if not 0.0 < excess < 90.0:
        raise BenchError(f"phase at unity gain {ugf_phase_deg:.1f} deg leaves no pole to fit between -90 and -180 deg")
    pole_hz = ugf_hz / math.tan(math.radians(excess))
    return 1.0 / (2 * math.pi * pole_hz)


def output_capacitance(gm, ugf_hz, tau_p, load):
    """OTA output capacitance per side: unity gain of gm / (s C (1 + s tau_p)) at ugf_hz, less the bench's load."""
    omega = 2 * math.pi * ugf_hz
    total = gm / (omega * math.hypot(1.0, omega * tau_p))
    if total <= load:
        raise BenchError(f"gm {gm * 1e6:.0f} uS and unity gain at {ugf_hz / 1e6:.1f} MHz leave no output capacitance beyond the {load * 1e12:.2f} pF load")
    return total - load


def gain_table(swing_log):
    figures = printed_figures(swing_log)
    gains = [figure(figures, name, "ota_swing") for name in SWING_GAINS]
    match = re.search(r"differential output \(mV\):\s*(.*)", swing_log)
    if not match:
        raise BenchError("ota_swing printed no differential outputs")
    try:
        outputs = [float(field) * 1e-3 for field in match.group(1).replace("\"", " ").split()]
    except ValueError:
        raise BenchError(f"ota_swing: garbled differential outputs '{match.group(1).strip()}'") from None
    if len(outputs) != len(SWING_GAINS):
        raise BenchError(f"ota_swing printed {len(outputs)} differential outputs, need {len(SWING_GAINS)}")
    order = np.argsort(outputs)
    vod = np.array(outputs)[order]
    if np.any(np.diff(vod) <= 0):
        raise BenchError("ota_swing: differential outputs are not distinct")
    return vod, np.array(gains)[order]


def instance_fields(path, instance):
    for line in path.read_text().splitlines():
        fields = line.split()
        if fields and fields[0].lower() == instance:
            return fields
    raise BenchError(f"{path.name}: no instance {instance}")


def load_capacitance(deck):
    for line in flattened(deck):
        fields = line.split()
        if fields and fields[0].lower() == "clp":
            return spice_number(fields[3])
    raise BenchError(f"{deck.name}: no instance clp")


def capacitor_sizes(netlist):
    """w and l of each stage capacitor, read from the switched-capacitor netlist."""
    sizes = {}
    for line in netlist.read_text().splitlines():
        fields = line.split()
        if not fields:
            continue
        for name, instance in CAPACITORS.items():
            if fields[0].lower() == instance:
                values = dict(field.split("=", 1) for field in fields[1:] if "=" in field)
                sizes[name] = (values["w"], values["l"])
    missing = sorted(set(CAPACITORS) - set(sizes))
    if missing:
        raise BenchError(f"{netlist.name}: no instance for {', '.join(missing)}")
    return sizes


def wiring_capacitance(netlist, instance):
    for field in instance_fields(netlist, instance)[1:]:
        if field.lower().startswith("c="):
            return spice_number(field[2:])
    raise BenchError(f"{netlist.name}: {instance} has no c=")


def source_resistance(stage_input):
    return spice_number(instance_fields(stage_input, "rsp")[3])


def settle_error_pct(model_ns, transistor_ns):
    if transistor_ns <= 0:
        raise BenchError(f"transistor settling {transistor_ns} ns is not positive")
    return 100.0 * abs(model_ns - transistor_ns) / transistor_ns


def harmonic_bin(order, tone_bin, samples):
    folded = (order * tone_bin) % samples
    return min(folded, samples - folded)


def harmonics_dbc(held, tone_bin, harmonics=HARMONICS):
    """Level of each harmonic of a coherent record, folded into the first Nyquist zone, against the tone."""
    held = np.asarray(held, dtype=float)
    samples = held.size
    if samples < 16:
        raise BenchError(f"{samples} samples are too few for a spectrum")
    if not 0 < tone_bin < samples / 2 or math.gcd(tone_bin, samples) != 1:
        raise BenchError(f"tone bin {tone_bin} is not coherent with {samples} samples")
    if not np.all(np.isfinite(held)):
        raise BenchError("record holds a value that is not finite")
    power = np.abs(np.fft.rfft(held - held.mean())) ** 2
    tone = power[tone_bin]
    if tone <= 0:
        raise BenchError("no tone in the record")
    bins = {order: harmonic_bin(order, tone_bin, samples) for order in harmonics}
    if tone_bin in bins.values() or 0 in bins.values():
        raise BenchError(f"a harmonic folds onto the tone or DC for bin {tone_bin} of {samples}")
    if len(set(bins.values())) != len(bins):
        raise BenchError(f"two harmonics fold onto one bin for bin {tone_bin} of {samples}")
    return {order: 10 * math.log10(max(power[index], 1e-30 * tone) / tone) for order, index in bins.items()}


def thd_dbc(held, tone_bin, harmonics=HARMONICS):
    levels = harmonics_dbc(held, tone_bin, harmonics)
    return 10 * math.log10(sum(10 ** (level / 10) for level in levels.values()))


def read_tone(path):
    data = measure.read_wrdata(path, "sample", "vid_sampled", "vod_held")
    return data["vid_sampled"], data["vod_held"]


# Decks through the configured netlists

def flattened(deck, seen=()):
    """Deck lines with every .include read in place, relative to the including file."""
    if deck in seen:
        raise BenchError(f"{deck.name} includes itself")
    try:
        text = deck.read_text()
    except OSError as error:
        raise BenchError(f"cannot read {deck}: {error.strerror}") from None
    lines = []
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0].lower() == ".include":
            lines += flattened((deck.parent / fields[1].strip("'\"")).resolve(), (*seen, deck))
        else:
            lines.append(line)
    return lines


def schematic_cells():
    config = tomllib.loads(CONFIG.read_text())
    library = config["library"]
    cells = [ROOT / library["schematic"].format(cell=cell) for cell in library["cells"] if cell != DRAWN_CELL]
    shared = [Path(os.path.expandvars(path)) for path in config.get("spice", {}).get("include", [])]
    unresolved = [str(path) for path in shared if "$" in str(path)]
    if unresolved:
        raise BenchError(f"unset variable in the configuration's spice include: {', '.join(unresolved)}")
    return shared + cells


def assembled(deck_lines, title, header, netlist):
    includes = [f".include {header}", f".include {netlist}"] + [f".include {path}" for path in schematic_cells()]
    return "\n".join([title, *includes, *deck_lines, ""])


def capacitor_deck():
    lines = ["Vac a 0 dc 0 ac 1"]
    for name, (width, length) in capacitor_sizes(SC_NETLIST).items():
        lines += [f"V{name} a n{name} 0", f"X{name} n{name} 0 cap_cmim w={width} l={length}"]
    lines += [".control", "set num_threads=1", "ac lin 1 1meg 1meg"]
    for name in CAPACITORS:
        lines += [f"let c_{name.lower()}_ff = 1e15*abs(imag(i(V{name})))/(2*pi*1e6)", f"echo \"c_{name.lower()}_ff = $&c_{name.lower()}_ff\""]
    lines += [".endc", ".end"]
    return lines


def run_deck(name, text, folder):
    work = folder / name
    work.mkdir(parents=True, exist_ok=True)
    (work / "run.sp").write_text(text)
    try:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=work, capture_output=True, text=True)
    except OSError as error:
        raise BenchError(f"{name}: ngspice did not run: {error}") from None
    log = result.stdout + result.stderr
    (work / "run.log").write_text(log)
    errors = [line for line in log.splitlines() if NGSPICE_ERROR.search(line)]
    if result.returncode != 0 or errors:
        reason = errors[0].strip() if errors else f"exit code {result.returncode}"
        raise BenchError(f"{name}: {reason}; see {work / 'run.log'}")
    return work, log


def block_runs(folder, header, netlist, names=BLOCK_DECKS):
    runs = {}
    for name in names:
        if name == "capacitors":
            lines, title = capacitor_deck(), "capacitors: the stage's MIM capacitors at the corner"
        else:
            deck = ROOT / "benches" / f"{name}.sp"
            lines = flattened(deck)
            title, lines = lines[0], lines[1:]
        runs[name] = run_deck(name, assembled(lines, title, header, netlist), folder)
    return runs


# Parameters

def stage_parameters(runs, vdd):
    open_figures = printed_figures(runs["ota_open"][1])
    iv_figures = printed_figures(runs["ota_iv"][1])
    clock_figures = printed_figures(runs["clkgen"][1])
    cap_figures = printed_figures(runs["capacitors"][1])

    iv = measure.read_wrdata(runs["ota_iv"][0] / "ota_iv.dat", "v-sweep", "id")
    ron = measure.read_wrdata(runs["tgate_ron"][0] / "tgate_ron.dat", "v-sweep", "ron_track")
    gain_vod, gain_db = gain_table(runs["ota_swing"][1])

    gm = figure(iv_figures, "gm_us", "ota_iv") * 1e-6
    if gm <= 0:
        raise BenchError(f"ota_iv: gm {gm} S is not positive")
    ugf = figure(open_figures, "ugf_hz", "ota_open")
    tau_p = pole_time_constant(ugf, figure(open_figures, "ugf_phase_deg", "ota_open"))

    scalars = {
        "VDD": vdd,
        "T_CLK": T_CLK,
        **{name: figure(cap_figures, f"c_{name.lower()}_ff", "capacitors") * 1e-15 for name in CAPACITORS},
        "CX": figure(iv_figures, "cx_ff", "ota_iv") * 1e-15 + sum(wiring_capacitance(SC_NETLIST, name) for name in X_WIRING),
        "CO": output_capacitance(gm, ugf, tau_p, load_capacitance(ROOT / "benches" / "ota_open.sp")),
        "CB": wiring_capacitance(SC_NETLIST, "xwbp"),
        "R_SOURCE": source_resistance(STEP_INPUT),
        "VCM_IN": vdd / 2,
        "VOS": figure(open_figures, "vos_mv", "ota_open") * 1e-3,
        "TAU_P": tau_p,
        "GM": gm,
        **{name: figure(clock_figures, printed, "clkgen") * 1e-9 for name, printed in CLOCK_DELAYS.items()},
    }
    tables = {
        "OTA": (("OTA_VID", iv["v-sweep"]), ("OTA_ID", iv["id"])),
        "GAIN": (("GAIN_VOD", gain_vod), ("GAIN_DB", gain_db)),
        "RON": (("RON_LEVEL", ron["v-sweep"]), ("RON_S1", ron["ron_track"])),
    }
    return scalars, tables


def parameter_file(scalars, tables):
    lines = ["// Generated by model/model_bench.py from the block runs of one corner, do not edit"]
    lines += [f"localparam real {name} = {value:.9e};" for name, value in scalars.items()]
    for table, columns in tables.items():
        lines.append(f"localparam int {table}_POINTS = {len(columns[0][1])};")
    for table, columns in tables.items():
        for name, _ in columns:
            lines.append(f"real {name} [0:{table}_POINTS-1];")
    lines.append("initial begin")
    for table, columns in tables.items():
        for name, values in columns:
            lines += [f"  {name}[{index}] = {value:.9e};" for index, value in enumerate(values)]
    lines.append("end")
    return "\n".join(lines) + "\n"


# Bench

def model_figures(folder, vdd, transistor_ns):
    results = {}
    for simulator in SIMULATORS:
        step = simulate.run(simulator, folder, "step", folder / simulator)
        data = measure.read_wrdata(step, "time", "vod", "vid", "p2", "p2e", "p1e")
        settle = measure.settle_ns(data["time"], data["vod"], data["p2"], data["p2e"], vdd)
        slew = measure.slew_vus(data["time"], data["vod"], data["p2"], data["p2e"], vdd)
        tone = simulate.run(simulator, folder, "tone", folder / simulator, samples=TONE_SAMPLES, tone_bin=TONE_BIN)
        _, held = read_tone(tone)
        results[simulator] = (settle, settle_error_pct(settle, transistor_ns), thd_dbc(held, TONE_BIN), slew)
    return results


def command_environment():
    """Run folder, header, configured netlist and supply that signoff gives a command bench."""
    paths = [Path(measure.environment(name)) for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")]
    return (*paths, measure.supply_voltage())


def main():
    try:
        folder, header, netlist, vdd = command_environment()
        runs = block_runs(folder, header, netlist)
        transistor = measure.bench_stage_step(runs["stage_step"][0], vdd)
        scalars, tables = stage_parameters(runs, vdd)
        (folder / "alp_stage_params.svh").write_text(parameter_file(scalars, tables))
        results = model_figures(folder, vdd, transistor["settle_ns"])
    except (BenchError, measure.MeasureError, simulate.ModelError) as error:
        print(f"model_bench.py: {error}", file=sys.stderr)
        return 1

    print(f"settle_error_pct = {max(result[1] for result in results.values()):.4g}")
    print(f"thd_dbc = {max(result[2] for result in results.values()):.4g}")
    print(f"settle_ns_transistor = {transistor['settle_ns']:.4g}")
    print(f"slew_vus_transistor = {transistor['slew_vus']:.4g}")
    for simulator, (settle, error, thd, slew) in results.items():
        print(f"settle_ns_{simulator} = {settle:.4g}")
        print(f"slew_vus_{simulator} = {slew:.4g}")
        print(f"thd_dbc_{simulator} = {thd:.4g}")
    (_, ota_vid), (_, ota_id) = tables["OTA"]
    (_, gain_vod), (_, gain_db) = tables["GAIN"]
    (_, ron_level), (_, ron_s1) = tables["RON"]
    print(f"gm_us = {scalars['GM'] * 1e6:.4g}")
    print(f"pole_mhz = {1e-6 / (2 * math.pi * scalars['TAU_P']):.4g}")
    print(f"vos_mv = {scalars['VOS'] * 1e3:.4g}")
    print(f"cx_ff = {scalars['CX'] * 1e15:.4g}")
    print(f"co_ff = {scalars['CO'] * 1e15:.4g}")
    print(f"gain_db_zero = {float(np.interp(0.0, gain_vod, gain_db)):.4g}")
    print(f"id_at_0v4_ua = {float(np.interp(0.4, ota_vid, ota_id)) * 1e6:.4g}")
    print(f"ron_s1_mid_ohm = {float(np.interp(scalars['VCM_IN'], ron_level, ron_s1)):.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
