# ------------------------------------------------------------------------------
# trips_model.py  trips run beside the model with its own draw
# ------------------------------------------------------------------------------
import argparse
import concurrent.futures
import fcntl
import os
import re
import resource
import shutil
import subprocess
import sys
import time
import tomllib

import numpy as np

from . import model_bench, model_blocks, trips_bench
from .search import placed_level
from .taps import MeasurementError, lsb, tap_voltages

ROOT           = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DECK           = os.path.join(ROOT, "benches", "trips.sp")
CONFIG         = os.path.join(ROOT, "signoff", "venrank.toml")
SETTINGS       = os.path.join(ROOT, "benches", "model_settings.json")
COSIM_LINK     = "cosim_engine"
LEVELS         = 15
WIDEST_BRACKET = trips_bench.WIDEST_BRACKET

# ==============================================================================
# Deck
# ==============================================================================

# The model instance bisects each level on DOUT over 60 mV either side of V_k,
# eight rounds, to 0.47 mV. The agreement compares the levels found, not the
# searches that found them.
MODEL_SEARCH = {"tests": 8, "start_v": 0.700, "pitch_mv": 20.0, "bracket_mv": 120.0}


# The deck runs as two parts side by side, on the same netlist and so the same
# mismatch draw: the probes alone in reset, and the rest with no probes and an
# early reset release. Each part is the deck with these lines changed.
PARTS = {
    "probes": [("let probes_only  = 0", "let probes_only  = 1")],
    "rest":   [("let probe_tests  = 56", "let probe_tests  = 0"),
               (".param release_phase = 64.25", ".param release_phase = 8.25"),
               ("let release_phase = 64.25", "let release_phase = 8.25")],
}
PROBES_FOLDER = "probes"


def part_deck(text, part):
    """The run deck of one part: the deck's text with that part's lines changed, each found once."""
    for old, new in PARTS[part]:
        found = len(re.findall(rf"^{re.escape(old)}$", text, re.MULTILINE))
        if found != 1:
            raise MeasurementError(f"the trips deck holds the line {old!r} {found} times, not once")
        text = re.sub(rf"^{re.escape(old)}$", new, text, flags=re.MULTILINE)
    return text


def _inline(path, seen):
    if path in seen:
        raise MeasurementError(f"{path} includes itself")
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise MeasurementError(f"the trips deck's include {path} can't be read: {error}") from None
    out = []
    for line in lines:
        match = re.match(r"^\s*\.include\s+(\S+)\s*$", line, re.IGNORECASE)
        if match:
            target = os.path.normpath(os.path.join(os.path.dirname(path), match.group(1).strip("'\"")))
            out += _inline(target, seen | {path})
        else:
            out.append(line)
    return out


def assemble(deck_path, header, netlist):
    """The run deck: the deck's title, the corner's header and netlist, then its body with includes inlined.

    The engine's image path is given as the run folder's link, as the deck
    bench's run deck has it.
    """
    body = _inline(deck_path, frozenset())
    if not body or body[0].lstrip().startswith((".", "*")):
        raise MeasurementError(f"{deck_path} has no title line")
    text = "\n".join([body[0], f".include {header}", f".include {netlist}"] + body[1:]) + "\n"
    images = set(re.findall(r"\$ROOT/([^\"\s\]]+)", text))
    if len(images) != 1:
        raise MeasurementError(f"the trips deck names {len(images)} project files through $ROOT, not the engine's image alone")
    image = images.pop()
    text = text.replace(f"$ROOT/{image}", f"./{COSIM_LINK}")
    return text, os.path.join(ROOT, image)


def spiceinit(root=ROOT, config=CONFIG):
    """The .spiceinit that signoff writes for a deck bench, with the configuration's own lines."""
    try:
        with open(config, "rb") as handle:
            spice = tomllib.load(handle).get("spice", {})
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise MeasurementError(f"configuration {config} can't be read: {error}") from None
    init = spice.get("init", [])
    if not isinstance(init, list) or not all(isinstance(line, str) for line in init):
        raise MeasurementError(f"configuration {config} has a [spice] init that is not a list of lines")
    return model_blocks.SPICEINIT + f"setcs sourcepath = ( $sourcepath '{root}' )\n" + "".join(f"{line}\n" for line in init)


def start_deck(folder, text, image):
    """Writes the run deck, .spiceinit and engine link into folder and starts ngspice on it."""
    if not os.path.isfile(image):
        raise MeasurementError(f"the engine's image {image} is missing (make rtl)")
    with open(os.path.join(folder, "run.sp"), "w") as handle:
        handle.write(text)
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write(spiceinit())
    link = os.path.join(folder, COSIM_LINK)
    if os.path.lexists(link):
        os.remove(link)
    os.symlink(image, link)
    command = ["ngspice", "-b", os.path.join(folder, "run.sp")]
    if shutil.which("stdbuf"):
        command = ["stdbuf", "-oL"] + command
    log = open(os.path.join(folder, "run.log"), "w")
    return subprocess.Popen(command, cwd=folder, stdout=log, stderr=subprocess.STDOUT), log


# ==============================================================================
# Agreement
# ==============================================================================

def model_levels(tests):
    """The 15 transition levels of a model instance from its (level, held, code) tests."""
    tests = list(tests)
    if not tests:
        raise MeasurementError("the model instance wrote no level tests")
    levels = []
    for code in range(1, LEVELS + 1):
        mine = [(held, found) for level, held, found in tests if level == code]
        if not mine:
            raise MeasurementError(f"the model instance wrote no test of level {code}")
        held = np.array([held for held, _ in mine])
        high = np.array([found >= code for _, found in mine])
        levels.append(placed_level(held, high, WIDEST_BRACKET)[0])
    if stray := sorted({level for level, _, _ in tests} - set(range(1, LEVELS + 1))):
        raise MeasurementError(f"the model instance wrote tests of levels {stray}")
    return np.array(levels)


def level_difference(model, transistors, taps):
    """rms and largest magnitude of model less transistor levels, in LSB of the span."""
    model = np.asarray(model, dtype=float)
    transistors = np.asarray(transistors, dtype=float)
    for name, levels in (("model", model), ("transistor", transistors)):
        if levels.shape != (LEVELS,) or not np.isfinite(levels).all():
            raise MeasurementError(f"{LEVELS} finite {name} levels are needed, got {levels.tolist()}")
    difference = (model - transistors) / lsb(taps)
    return float(np.sqrt(np.mean(difference ** 2))), float(np.max(np.abs(difference)))


def run_model(folder, measured, sigma_mv, offsets, seed, search):
    """One model instance with this draw's offsets, calibrated in test mode, then its levels bisected."""
    case = model_bench.measured_case(SETTINGS, measured, sigma_mv, os.path.join(folder, "model_case.json"))
    model, bench = model_bench.load_parameters(case)
    offsets = np.asarray(offsets, dtype=float)
    if offsets.shape != (model_blocks.COMPARATORS,) or not np.isfinite(offsets).all():
        raise MeasurementError(f"{model_blocks.COMPARATORS} finite offsets are needed for the model instance")
    records = model_bench.run(model, bench, [(seed, seed + 1, offsets)], os.path.join(folder, "agreement"),
                              jobs=1, test_mode=True, tone=False, ramp=False, levels=search)
    record = records[0]
    if record["cal_cycles"] is None:
        raise MeasurementError("the model instance never finished calibrating")
    return model_levels(record.get("levels", [])), record


# ==============================================================================
# Command
# ==============================================================================

def environment():
    header, netlist, folder, vdd = model_bench.corner_environment()
    seed = os.environ.get("SIGNOFF_SEED", "")
    if not seed.isdigit():
        raise MeasurementError(f"SIGNOFF_SEED must name the mismatch seed, got {seed!r}")
    return header, netlist, folder, vdd, int(seed)


def agreement(folder, blocks_folder, measured, sigma_mv, seed, search, figures):
    """Figures of the model instance beside the transistors' figures of the same draw."""
    with open(os.path.join(blocks_folder, "offsets.log")) as handle:
        offsets = model_blocks.read_offsets(handle.read())["offsets"]
    levels, record = run_model(folder, measured, sigma_mv, offsets, seed, search)
    found = {f"model_level{code}_mv": 1e3 * value for code, value in enumerate(levels, 1)}
    found["model_cal_flag"] = int(record["cal_flag"])
    found["model_cal_cycles"] = record["cal_cycles"]
    transistors = [figures.get(f"level{code}_mv") for code in range(1, LEVELS + 1)]
    if None in transistors or "t0_v" not in figures or "t80_v" not in figures:
        raise MeasurementError("the transistors' calibrated levels or ladder ends were not measured")
    taps = tap_voltages(figures["t0_v"], figures["t80_v"])
    found["model_rms_lsb"], found["model_worst_lsb"] = level_difference(levels, 1e-3 * np.array(transistors), taps)
    return found


def header_vdd(path):
    with open(path) as handle:
        values = re.findall(r"^\.param\s+vdd\s*=\s*([0-9.eE+-]+)\s*$", handle.read(), re.MULTILINE | re.IGNORECASE)
    if len(values) != 1:
        raise MeasurementError(f"{path} sets vdd {len(values)} times, not once")
    return float(values[0])


def recorded(trips_folder, model_folder, seed, out):
    """The model side against a recorded trips run and the block simulations of the model bench's run."""
    os.makedirs(out, exist_ok=True)
    vdd = header_vdd(os.path.join(model_folder, "header.spice"))
    search = MODEL_SEARCH
    probes_folder = os.path.join(trips_folder, PROBES_FOLDER)
    figures, notes = trips_bench.report(trips_folder, vdd, probes_folder if os.path.isdir(probes_folder) else None)
    model, bench = model_bench.load_parameters(os.path.join(model_folder, "model_case.json"))
    found = agreement(out, os.path.join(model_folder, "blocks"), model, bench["offset_sigma"], seed, search, figures)
    return figures, notes, found


# Memory bounds the simulations that run at once. An ngspice process of the whole
# circuit or of the array holds 1.7 to 1.9 GB once its netlist of about 2,000 kit
# transistors is read (a deck of one kit transistor holds 21 MB). make check starts
# six trips runs, one other bench of the whole circuit and one run of the array,
# eight processes, so at most three trips runs have their second process (the
# probes, then the model's block simulations) at once: eleven in all, about 21 GB
# of the machine's 24 GB. The others wait for a slot. A slot is a lock on a file
# under the build folder, which the kernel frees if its holder dies.
SIDE_SLOTS  = 3
SLOT_FOLDER = os.path.join(ROOT, "build", "trips_side")
SLOT_POLL_S = 5.0


class SideSlot:
    """One of a fixed number of slots shared by every process of the project."""

    def __init__(self, folder=SLOT_FOLDER, slots=SIDE_SLOTS, poll_s=SLOT_POLL_S):
        if slots < 1:
            raise MeasurementError(f"the number of side slots must be at least 1, got {slots}")
        self.folder, self.slots, self.poll_s = folder, slots, poll_s
        self.handle = None

    def acquire(self):
        """Blocks until a slot is free and returns its number."""
        if self.handle is not None:
            raise MeasurementError("this side slot is already held")
        os.makedirs(self.folder, exist_ok=True)
        while True:
            for number in range(self.slots):
                handle = open(os.path.join(self.folder, f"slot{number}.lock"), "a")
                try:
                    fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
                except BlockingIOError:
                    handle.close()
                    continue
                self.handle = handle
                return number
            time.sleep(self.poll_s)

    def release(self):
        if self.handle is None:
            raise MeasurementError("no side slot is held")
        fcntl.flock(self.handle, fcntl.LOCK_UN)
        self.handle.close()
        self.handle = None


def run_part(folder, text, image):
    """Runs one part of the deck in its own folder and returns its checked log."""
    os.makedirs(folder, exist_ok=True)
    process, log = start_deck(folder, text, image)
    status = process.wait()
    log.close()
    return model_blocks.checked_log(f"trips part in {folder}", os.path.join(folder, "run.log"), status)


def live():
    """The trips deck's two parts on ngspice, then the post and the model.

    The rest of the deck runs in the run folder. Beside it, one after the other
    in a second process, run the probes (in the folder probes) and the model's
    block simulations (in the folder blocks), once a side slot is free.
    """
    header, netlist, folder, vdd, seed = environment()
    search = MODEL_SEARCH
    text, image = assemble(DECK, header, netlist)
    rest, probes = part_deck(text, "rest"), part_deck(text, "probes")
    process, log = start_deck(folder, rest, image)

    probes_folder = os.path.join(folder, PROBES_FOLDER)
    blocks_folder = os.path.join(folder, "blocks")
    slot = SideSlot()
    pool = concurrent.futures.ThreadPoolExecutor(max_workers=1)
    held = pool.submit(slot.acquire)
    probed = pool.submit(run_part, probes_folder, probes, image)
    blocks = pool.submit(model_blocks.measure_shared, blocks_folder, header, netlist, vdd)
    freed = pool.submit(slot.release)
    status = process.wait()
    log.close()

    figures, notes, found, failed = {}, [], {}, []
    for step, future in (("taking", held), ("freeing", freed)):
        try:
            future.result()
        except (MeasurementError, OSError) as error:
            failed.append(f"side slot, {step}: {error}")
    try:
        probed.result()
    except (MeasurementError, OSError) as error:
        failed.append(f"trips probes: {error}")
    try:
        model_blocks.checked_log("trips", os.path.join(folder, "run.log"), status)
        figures, notes = trips_bench.report(folder, vdd, probes_folder)
    except (MeasurementError, OSError) as error:
        failed.append(f"trips: {error}")
    try:
        measured, extra, cpu, _ = blocks.result()
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        found = agreement(folder, blocks_folder, measured, extra["offset_sigma_mv"], seed, search, figures)
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        cpu["instance"] = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
        for name, value in measured.items():
            found[model_bench.plusarg_name(name, model_bench.MODEL_UNITS[name])] = value
        found["offset_sigma_mv"] = extra["offset_sigma_mv"]
        found["offset_mean_mv"] = extra["offset_mean_mv"]
        found.update({f"cpu_model_{name}_s": value for name, value in cpu.items()})
    except (MeasurementError, OSError) as error:
        failed.append(f"model: {error}")
    pool.shutdown()
    return figures, notes, found, failed


def main(argv=None):
    parser = argparse.ArgumentParser(description="trips bench on transistors beside the model with the same draw")
    parser.add_argument("--recorded", nargs=2, metavar=("TRIPS", "MODEL"),
                        help="take the figures from a recorded trips run and model bench run instead of simulating")
    parser.add_argument("--seed", type=int, default=1, help="mismatch seed of the recorded runs")
    parser.add_argument("--out", default="build/agreement", help="work folder of the model instance with --recorded")
    arguments = parser.parse_args(argv)
    started = time.time()
    try:
        if arguments.recorded:
            figures, notes, found = recorded(*arguments.recorded, arguments.seed, arguments.out)
            failed = []
        else:
            figures, notes, found, failed = live()
    except (MeasurementError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    for note in notes:
        print(f"note: {note}")
    for name, value in {**figures, **found}.items():
        print(f"{name} = {value:.6g}")
    print(f"wall_seconds = {time.time() - started:.1f}")
    for reason in failed + [f"trips: {note}" for note in notes]:
        print(f"error: {reason}", file=sys.stderr)
    return 1 if failed or notes else 0


if __name__ == "__main__":
    sys.exit(main())
