# ------------------------------------------------------------------------------
# model_bench.py  500-instance statistical bench of the real-number model
# ------------------------------------------------------------------------------
import argparse
import json
import math
import os
import resource
import subprocess
import sys
import time

import numpy as np

from . import model_blocks, sine_fit
from .taps import MeasurementError, lsb, tap_voltages
from .trips import dnl_from_levels

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SOURCES = ["benches/venrank_dac_pkg.sv", "model/model_tb.sv", "model/venrank_model.sv", "rtl/venrank_logic.sv"]
COMPARATORS = 64
FIRST_TAP = 8
LAST_TAP = 72
CODES = 16
ENOB_BAR = 3.5
DNL_BAR = 0.6

# ==============================================================================
# Parameters
# ==============================================================================

MODEL_UNITS = {
    "tap_low":        "V",
    "tap_high":       "V",
    "noise_rms":      "mV",
    "decision_t0":    "ns",
    "decision_tau":   "ns",
    "decision_swing": "V",
    "strobe_delay":   "ns",
    "sampler_f3db":   "GHz",
    "mode_shift":     "mV",
}

BENCH_UNITS = {
    "offset_sigma": "mV",
    "instances":    "count",
    "first_seed":   "count",
    "clock":        "MHz",
    "tone_samples": "count",
    "tone_cycles":  "count",
    "amplitude":    "dBFS",
    "source_step":  "ps",
    "ramp_start":   "V",
    "ramp_stop":    "V",
    "ramp_step":    "mV",
}


def _group(data, group, units, where):
    entries = data.get(group)
    if not isinstance(entries, dict):
        raise MeasurementError(f"{where} has no '{group}' table")
    if extra := sorted(set(entries) - set(units)):
        raise MeasurementError(f"{where}: unknown {group} parameters {extra}")
    values = {}
    for name, unit in units.items():
        entry = entries.get(name)
        if not isinstance(entry, dict) or "value" not in entry or "unit" not in entry:
            raise MeasurementError(f"{where}: {group} parameter '{name}' is missing or has no value and unit")
        value = entry["value"]
        if entry["unit"] != unit:
            raise MeasurementError(f"{where}: {group} parameter '{name}' is in {entry['unit']!r}, expected {unit!r}")
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise MeasurementError(f"{where}: {group} parameter '{name}' is not a finite number: {value!r}")
        if unit == "count" and (not isinstance(value, int) or value < 0):
            raise MeasurementError(f"{where}: {group} parameter '{name}' must be a whole number, got {value!r}")
        values[name] = value
    return values


def load_parameters(path):
    """The model's and the bench's parameters from a JSON case file, each checked for its unit."""
    try:
        with open(path) as handle:
            data = json.load(handle)
    except OSError as error:
        raise MeasurementError(f"parameter file {path} can't be read: {error}") from None
    except json.JSONDecodeError as error:
        raise MeasurementError(f"parameter file {path} is not JSON: {error}") from None
    if not isinstance(data, dict):
        raise MeasurementError(f"parameter file {path} does not hold a table")
    model = _group(data, "model", MODEL_UNITS, path)
    bench = _group(data, "bench", BENCH_UNITS, path)
    if model["tap_high"] <= model["tap_low"]:
        raise MeasurementError(f"{path}: tap_high {model['tap_high']} V is not above tap_low {model['tap_low']} V")
    if math.gcd(bench["tone_cycles"], bench["tone_samples"]) != 1:
        raise MeasurementError(f"{path}: {bench['tone_cycles']} cycles in {bench['tone_samples']} samples is not coherent")
    if bench["ramp_stop"] <= bench["ramp_start"] or bench["ramp_step"] <= 0:
        raise MeasurementError(f"{path}: the ramp does not rise")
    return model, bench


def plusarg_name(name, unit):
    return f"{name}_{unit.lower()}"


def _number(value):
    return repr(float(value))


def model_plusargs(model):
    return [f"+{plusarg_name(name, MODEL_UNITS[name])}={_number(value)}" for name, value in model.items()]


# ==============================================================================
# Instances
# ==============================================================================

def draw_instances(bench):
    """(seed, noise seed, offsets in V) of every instance, fixed by first_seed."""
    instances = []
    for index in range(bench["instances"]):
        seed = bench["first_seed"] + index
        rng = np.random.default_rng(seed)
        offsets = rng.normal(0.0, 1e-3 * bench["offset_sigma"], COMPARATORS)
        instances.append((seed, int(rng.integers(1, 2**31 - 1)), offsets))
    return instances


def taps_of(model):
    return tap_voltages(model["tap_low"], model["tap_high"])


def stimulus(model, bench):
    """Tone centre and amplitude, and ramp length, on the measured taps."""
    taps = taps_of(model)
    center = (taps[FIRST_TAP] + taps[LAST_TAP]) / 2
    amplitude = (taps[LAST_TAP] - taps[FIRST_TAP]) / 2 * 10 ** (bench["amplitude"] / 20)
    ramp_samples = int(round((bench["ramp_stop"] - bench["ramp_start"]) / (1e-3 * bench["ramp_step"]))) + 1
    return center, amplitude, ramp_samples


# ==============================================================================
# Simulation
# ==============================================================================

def compile_model(workdir):
    os.makedirs(workdir, exist_ok=True)
    image = os.path.join(workdir, "model_tb.vvp")
    command = ["iverilog", "-g2012", "-o", image] + [os.path.join(ROOT, source) for source in SOURCES]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise MeasurementError(f"the model did not compile:\n{result.stderr}")
    return image


def run(model, bench, instances, workdir, jobs=2, test_mode=False, tone=True, ramp=True, levels=None):
    """Simulates the instances in up to `jobs` Icarus processes and returns their records.

    levels, when given, holds tests, start_v, pitch_mv and bracket_mv of a
    bisection of the 15 transition levels on DOUT after the ramp.
    """
    image = compile_model(workdir)
    center, amplitude, ramp_samples = stimulus(model, bench)
    settings = [
        f"+clock_mhz={_number(bench['clock'])}",
        f"+tone_center_v={_number(center)}",
        f"+tone_amplitude_v={_number(amplitude)}",
        f"+tone_samples={bench['tone_samples'] if tone else 0}",
        f"+tone_cycles={bench['tone_cycles']}",
        f"+source_step_ps={_number(bench['source_step'])}",
        f"+ramp_start_v={_number(bench['ramp_start'])}",
        f"+ramp_step_mv={_number(bench['ramp_step'])}",
        f"+ramp_samples={ramp_samples if ramp else 0}",
        f"+test_mode={1 if test_mode else 0}",
    ]
    if levels is not None:
        settings += [f"+level_tests={int(levels['tests'])}",
                     f"+level_start_v={_number(levels['start_v'])}",
                     f"+level_pitch_mv={_number(levels['pitch_mv'])}",
                     f"+level_bracket_mv={_number(levels['bracket_mv'])}"]

    # one share of the instances a process
    jobs = max(1, min(jobs, len(instances)))
    processes = []
    for job in range(jobs):
        share = instances[job::jobs]
        listing = os.path.join(workdir, f"instances_{job}.txt")
        output = os.path.join(workdir, f"codes_{job}.txt")
        with open(listing, "w") as handle:
            for seed, noise_seed, offsets in share:
                handle.write(f"{seed} {noise_seed} " + " ".join(f"{offset:.9e}" for offset in offsets) + "\n")
        log = open(os.path.join(workdir, f"vvp_{job}.log"), "w")
        command = ["vvp", "-n", image] + model_plusargs(model) + settings
        command += [f"+instances_file={listing}", f"+out={output}"]
        processes.append((subprocess.Popen(command, stdout=log, stderr=subprocess.STDOUT), output, log))

    records = {}
    failed = []
    for process, output, log in processes:
        status = process.wait()
        log.close()
        if status != 0:
            failed.append(log.name)
            continue
        records.update(read_records(output))
    if failed:
        raise MeasurementError(f"the model simulation failed, see {', '.join(failed)}")
    missing = [seed for seed, _, _ in instances if seed not in records]
    if missing:
        raise MeasurementError(f"the model wrote no record for instances {missing[:10]}")
    return [records[seed] for seed, _, _ in instances]


def _codes(text):
    return np.array([int(digit, 16) if digit in "0123456789abcdef" else -1 for digit in text])


def read_records(path):
    """Records of one output file, keyed by instance seed."""
    records = {}
    current = None
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise MeasurementError(f"model output {path} can't be read: {error}") from None
    for line in lines:
        fields = line.split()
        if len(fields) == 6 and fields[0] == "instance":
            cycles = None if fields[3] == "none" else int(fields[3])
            current = {"seed": int(fields[1]), "cal_cycles": cycles, "cal_flag": fields[5] == "1"}
            records[current["seed"]] = current
        elif len(fields) == 2 and fields[0] in ("tone", "ramp") and current is not None:
            current[fields[0]] = _codes(fields[1])
        elif len(fields) == 4 and fields[0] == "level" and current is not None:
            try:
                test = (int(fields[1]), float(fields[2]), int(fields[3]))
            except ValueError:
                raise MeasurementError(f"model output {path} holds an unreadable level test: {line[:60]!r}") from None
            current.setdefault("levels", []).append(test)
        else:
            raise MeasurementError(f"model output {path} holds an unreadable line: {line[:60]!r}")
    return records


# ==============================================================================
# Figures
# ==============================================================================

# An instance whose figure can't be taken counts as a miss, and the bench
# prints how many there were.
def instance_enob(codes, cycles):
    if len(codes) == 0 or np.any(codes < 0):
        return float("nan")
    try:
        return sine_fit.enob(sine_fit.sinad_db(sine_fit.fit(codes, cycles)))
    except MeasurementError:
        return float("nan")


def ramp_levels(codes, start, step):
    """Transition levels from a rising ramp's code histogram.

    Level k lies half a step below the first ramp level that the count of
    codes below k reaches.
    """
    codes = np.asarray(codes)
    if len(codes) == 0 or np.any(codes < 0):
        raise MeasurementError("the ramp record is empty or holds an unknown code")
    if codes[0] != 0 or codes[-1] != CODES - 1:
        raise MeasurementError(f"the ramp runs from code {codes[0]} to {codes[-1]}, not from 0 to {CODES - 1}")
    return np.array([start + (np.count_nonzero(codes < k) - 0.5) * step for k in range(1, CODES)])


def instance_dnl(codes, model, bench):
    if len(codes) == 0 or np.any(codes < 0):
        return float("nan")
    try:
        levels = ramp_levels(codes, bench["ramp_start"], 1e-3 * bench["ramp_step"])
        worst, _ = dnl_from_levels(levels, taps_of(model))
    except MeasurementError:
        return float("nan")
    return worst


def figures(records, model, bench):
    enobs = np.array([instance_enob(record.get("tone", np.array([])), bench["tone_cycles"]) for record in records])
    dnls = np.array([instance_dnl(record.get("ramp", np.array([])), model, bench) for record in records])
    unfinished = sum(record["cal_cycles"] is None for record in records)
    enobs[[record["cal_cycles"] is None for record in records]] = np.nan
    return {
        "enob_yield_pct": sine_fit.yield_pct(enobs, ENOB_BAR, above=True),
        "dnl06_yield_pct": sine_fit.yield_pct(dnls, DNL_BAR, above=False),
        "enob_median_bits": float(np.nanmedian(enobs)) if np.isfinite(enobs).any() else float("nan"),
        "enob_worst_bits": float(np.nanmin(enobs)) if np.isfinite(enobs).any() else float("nan"),
        "dnl_median_lsb": float(np.nanmedian(dnls)) if np.isfinite(dnls).any() else float("nan"),
        "dnl_worst_lsb": float(np.nanmax(dnls)) if np.isfinite(dnls).any() else float("nan"),
        "cal_flag_pct": 100.0 * sum(record["cal_flag"] for record in records) / len(records),
        "cal_cycles_max": max((record["cal_cycles"] or 0) for record in records),
        "unfinished_instances": unfinished,
        "missing_figures": int(np.count_nonzero(~np.isfinite(enobs)) + np.count_nonzero(~np.isfinite(dnls))),
    }


# ==============================================================================
# Command
# ==============================================================================

def measured_case(settings_path, model, sigma_mv, path):
    """A case file of measured model parameters, the measured sigma and the bench settings."""
    try:
        with open(settings_path) as handle:
            settings = json.load(handle)
    except (OSError, json.JSONDecodeError) as error:
        raise MeasurementError(f"bench settings {settings_path} can't be read: {error}") from None
    if not isinstance(settings, dict) or not isinstance(settings.get("bench"), dict):
        raise MeasurementError(f"bench settings {settings_path} have no 'bench' table")
    bench = dict(settings["bench"])
    if "offset_sigma" in bench:
        raise MeasurementError(f"bench settings {settings_path} must not fix the offset sigma")
    bench["offset_sigma"] = {"value": sigma_mv, "unit": BENCH_UNITS["offset_sigma"]}
    case = {"about": "Model parameters measured by the block simulations of this run.",
            "model": {name: {"value": value, "unit": MODEL_UNITS[name]} for name, value in model.items()},
            "bench": bench}
    with open(path, "w") as handle:
        json.dump(case, handle, indent=1)
    return path


def corner_environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD")
    values = {name: os.environ.get(name) for name in names}
    if absent := [name for name, value in values.items() if not value]:
        raise MeasurementError(f"block simulations need {', '.join(absent)} from the signoff run")
    try:
        vdd = float(values["SIGNOFF_VDD"])
    except ValueError:
        raise MeasurementError(f"SIGNOFF_VDD is not a number: {values['SIGNOFF_VDD']!r}") from None
    return values["SIGNOFF_HEADER"], values["SIGNOFF_NETLIST"], values["SIGNOFF_DIR"], vdd


def main(argv=None):
    parser = argparse.ArgumentParser(description="statistical bench of the venrank model")
    parser.add_argument("parameters", nargs="?", help="JSON case file of model and bench parameters")
    parser.add_argument("--measure", metavar="SETTINGS",
                        help="take the model parameters from block simulations at the signoff corner, with these bench settings")
    parser.add_argument("--jobs", type=int, default=2, help="Icarus processes side by side")
    parser.add_argument("--out", default="build/model", help="work folder, unless SIGNOFF_DIR is set")
    arguments = parser.parse_args(argv)
    if (arguments.parameters is None) == (arguments.measure is None):
        parser.error("give either a case file or --measure SETTINGS")
    workdir = os.environ.get("SIGNOFF_DIR") or arguments.out

    cpu_parts = {}
    extra = {}
    started = time.time()
    try:
        if arguments.measure:
            header, netlist, workdir, vdd = corner_environment()
            measured, extra, cpu_parts, made_in = model_blocks.measure_shared(os.path.join(workdir, "blocks"),
                                                                             header, netlist, vdd)
            if made_in != os.path.abspath(workdir):
                print(f"note: the block simulations of this corner and seed are those of the run in {made_in}")
            case = measured_case(arguments.measure, measured, extra["offset_sigma_mv"],
                                 os.path.join(workdir, "model_case.json"))
        else:
            case = arguments.parameters
        model, bench = load_parameters(case)
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        records = run(model, bench, draw_instances(bench), os.path.join(workdir, "instances"), jobs=arguments.jobs)
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        cpu_parts["instances"] = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
        results = figures(records, model, bench)
        if not all(math.isfinite(results[name]) for name in ("enob_yield_pct", "dnl06_yield_pct")):
            raise MeasurementError("a yield could not be taken")
    except MeasurementError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    # parameters used
    center, amplitude, ramp_samples = stimulus(model, bench)
    for name, value in model.items():
        print(f"{plusarg_name(name, MODEL_UNITS[name])} = {value:.6g}")
    print(f"offset_sigma_mv = {bench['offset_sigma']:.6g}")
    for name, value in extra.items():
        if name != "offset_sigma_mv":
            print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    print(f"instances = {bench['instances']}")
    print(f"first_seed = {bench['first_seed']}")
    print(f"clock_mhz = {bench['clock']}")
    print(f"tone_mhz = {bench['clock'] * bench['tone_cycles'] / bench['tone_samples']:.4f}")
    print(f"tone_samples = {bench['tone_samples']}")
    print(f"amplitude_dbfs = {bench['amplitude']}")
    print(f"tone_amplitude_mv = {1e3 * amplitude:.3f}")
    print(f"source_step_ps = {bench['source_step']}")
    print(f"ramp_step_mv = {bench['ramp_step']}")
    print(f"ramp_samples = {ramp_samples}")

    # figures
    for name, value in results.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")
    for name, value in cpu_parts.items():
        print(f"cpu_{name}_s = {value:.1f}")
    print(f"cpu_seconds = {sum(cpu_parts.values()):.1f}")
    print(f"wall_seconds = {time.time() - started:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
