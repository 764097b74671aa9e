# ------------------------------------------------------------------------------
# model_blocks.py  block simulations that give the model's parameters
# ------------------------------------------------------------------------------
import hashlib
import json
import math
import os
import resource
import shutil
import subprocess
import tempfile

import numpy as np

from .taps import MeasurementError
from .wave import crossings, read_wrdata

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
COMPARATORS = 64
FIRST_TAP = 8
SEGMENTS = 80
NOMINAL_STEP = 0.005
MODE_COMPARATOR = 32

# bisection and timing
OFFSET_STEPS = 10
OFFSET_BRACKET = 0.100
MODE_STEPS = 8
MODE_BELOW = 0.040
MODE_ABOVE = 0.024
OVERDRIVES = (0.040, 0.004)
NOISE_LEVELS = (0.74, 0.90, 1.055)
BANDWIDTH_LEVELS = (0.74, 0.90, 1.06)
NOISE_LOW_HZ = 1e6
NOISE_TIME_FLOOR = 50e-12

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""

# ==============================================================================
# Netlist pieces
# ==============================================================================

def _wrap(prefix, names, per_line=12):
    lines = []
    for start in range(0, len(names), per_line):
        lines.append(prefix + " ".join(names[start:start + per_line]))
    return lines


def _taps(first, last):
    return [f"t{j}" for j in range(first, last + 1)]


def ladder_lines():
    lines = ["xladder refhi reflo"]
    lines += _wrap("+ ", _taps(0, SEGMENTS))
    lines += ["+ 0 venrank_ladder",
              "vrefhi refhi_s 0 {vrefhi}",
              "rrefhi refhi_s refhi 5",
              "vreflo reflo_s 0 {vreflo}",
              "rreflo reflo_s reflo 5"]
    return lines


def clock_lines():
    return ["xclkbuf clk stb clks clkc vpwr 0 venrank_clkbuf",
            "vclk    clk_s 0 pulse(0 {vdd} 0.5n 50p 50p 2.45n 5n)",
            "rclk    clk_s clk 50",
            "vstb    stb 0 {vdd}",
            "vpwr    vpwr 0 {vdd}"]


def capture_loads():
    return [f"cq{c} q{c} 0 2f" for c in range(COMPARATORS)]


def deck(title, header, netlist, body):
    return "\n".join([title, f".include {header}", f".include {netlist}"] + body + [".end", ""])


# ==============================================================================
# Offsets and ladder
# ==============================================================================

# The split array is placed first so that a seed gives it the mismatch draws of
# the whole-circuit decks. Each input is its 1/64 share of the held node.
def offsets_deck(header, netlist):
    body = [f".include {ROOT}/benches/venrank_array_split.sp", "xarray"]
    body += _wrap("+ ", [f"inp{c}" for c in range(COMPARATORS)])
    body += _wrap("+ ", _taps(FIRST_TAP, FIRST_TAP + COMPARATORS - 1))
    body += ["+ clkc"]
    body += _wrap("+ ", ["vpwr"] * COMPARATORS)
    body += _wrap("+ ", [f"q{c}" for c in range(COMPARATORS)])
    body += ["+ vpwr 0 venrank_array_split", ""]
    body += ladder_lines() + clock_lines()
    body += ["cwclkc clkc 0 8f",
             "xsampn clksb clks 0    0    sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58",
             "xsampp clksb clks vpwr vpwr sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58",
             "cwclks clks 0 10f", ""]
    for c in range(COMPARATORS):
        body += [f"vin{c} inps{c} 0 dc 0.9",
                 f"rin{c} inps{c} inp{c} 3.2k",
                 f"xhold{c} inp{c} 0 sky130_fd_pr__cap_mim_m3_1 w=4.7 l=4.7"]
    body += capture_loads()
    saves = [f"q{c}" for c in range(COMPARATORS)] + _taps(0, SEGMENTS) + ["vpwr"]
    body += [".control"] + _wrap("save ", saves, 16)
    body += f"""
let count = {COMPARATORS}
let steps = {OFFSET_STEPS}
let lo = {0.70 + NOMINAL_STEP * FIRST_TAP - OFFSET_BRACKET} + {NOMINAL_STEP}*vector(count)
let hi = lo + {2 * OFFSET_BRACKET}
let lo_start = lo
let hi_start = hi
let unresolved = 0
let step = 0
while step < steps
  let pause = (5*step + 3)*1e-9
  stop when time = $&pause
  let step = step + 1
end
let mid = (lo + hi)/2
let c = 0
while c < count
  let level = mid[c]
  alter vin$&c dc = level
  let c = c + 1
end
let stop_time = 5*steps*1e-9
tran 50p $&stop_time
let step = 0
while step < steps
  let last = length(time) - 1
  let pause = (5*step + 3)*1e-9
  if abs(time[last] - pause) > 1e-12
    echo "error: the transient passed over the pause at $&pause s"
    quit 1
  end
  let rail = v(vpwr)[last]
  let c = 0
  while c < count
    let q = v(q$&c)[last]
    if q > 0.8*rail
      let hi[c] = mid[c]
    else
      if q < 0.2*rail
        let lo[c] = mid[c]
      else
        let lo[c] = mid[c]
        let hi[c] = mid[c]
        let unresolved = unresolved + 1
      end
    end
    let c = c + 1
  end
  let mid = (lo + hi)/2
  let c = 0
  while c < count
    let level = mid[c]
    alter vin$&c dc = level
    let c = c + 1
  end
  resume
  let step = step + 1
end
let stuck = count*mean((hi ge hi_start) + (lo le lo_start))
echo "stuck $&stuck"
echo "unresolved $&unresolved"
let c = 0
while c < count
  let tap = {FIRST_TAP} + c
  let level = v(t$&tap)[0]
  let trip = (lo[c] + hi[c])/2
  echo "trip $&c $&trip $&level"
  let c = c + 1
end
let level = v(t0)[0]
echo "tap_low $&level"
let level = v(t{SEGMENTS})[0]
echo "tap_high $&level"
rusage totcputime
.endc""".split("\n")
    return deck("model: comparator offsets and ladder ends", header, netlist, body)


def read_offsets(log_text):
    """Trips, taps, offsets and ladder ends from the offsets deck's log."""
    trips, taps = {}, {}
    ends = {}
    stuck = unresolved = None
    for line in log_text.splitlines():
        fields = line.split()
        if not fields:
            continue
        try:
            if fields[0] == "trip" and len(fields) == 4:
                c = int(float(fields[1]))
                trips[c], taps[c] = float(fields[2]), float(fields[3])
            elif fields[0] in ("tap_low", "tap_high") and len(fields) == 2:
                ends[fields[0]] = float(fields[1])
            elif fields[0] == "stuck" and len(fields) == 2:
                stuck = float(fields[1])
            elif fields[0] == "unresolved" and len(fields) == 2:
                unresolved = float(fields[1])
        except ValueError:
            raise MeasurementError(f"offsets log holds an unreadable line: {line[:60]!r}") from None
    if stuck is None or unresolved is None:
        raise MeasurementError("offsets log lacks the bisection summary")
    if stuck > 0:
        raise MeasurementError(f"{stuck:.0f} bisection bounds never moved, a trip lies outside the bracket")
    if sorted(trips) != list(range(COMPARATORS)):
        raise MeasurementError(f"offsets log holds trips of {len(trips)} comparators, not {COMPARATORS}")
    if set(ends) != {"tap_low", "tap_high"}:
        raise MeasurementError("offsets log lacks a ladder end tap")
    trip = np.array([trips[c] for c in range(COMPARATORS)])
    tap = np.array([taps[c] for c in range(COMPARATORS)])
    if not np.isfinite(trip).all() or not np.isfinite(tap).all() or not ends["tap_low"] < ends["tap_high"]:
        raise MeasurementError("offsets log holds a value that is not a number, or a falling ladder")
    return {"trips": trip, "taps": tap, "offsets": trip - tap,
            "tap_low": ends["tap_low"], "tap_high": ends["tap_high"], "unresolved": unresolved}


def offset_sigma(offsets):
    """Sample standard deviation of the offsets, and their mean."""
    offsets = np.asarray(offsets, dtype=float)
    if offsets.ndim != 1 or len(offsets) < 2 or not np.isfinite(offsets).all():
        raise MeasurementError("an offset sigma needs two or more finite offsets")
    return float(np.std(offsets, ddof=1)), float(np.mean(offsets))


# ==============================================================================
# Mode shift, strobe delay and decision time
# ==============================================================================

def hold_deck(header, netlist, centre):
    """Sampler bandwidth, then comparator 32 bisected on the VIN path with 64 and with 15 strobed, then timed.

    The bandwidth is taken through 50 ohm with CLK low at the operating point,
    at the bottom, middle and top of the span. Even cycles strobe all 64 comparators and odd cycles the 15 nominal ones,
    so both searches share one transient. The four timed cycles follow with
    15 strobed at two overdrives of either sign.
    """
    enables = ["vpwr" if c % 4 == 0 and 4 <= c <= 60 else "enrest" for c in range(COMPARATORS)]
    body = [f".include {ROOT}/spice/venrank_array.sp", "xarray vs"]
    body += _wrap("+ ", _taps(FIRST_TAP, FIRST_TAP + COMPARATORS - 1))
    body += ["+ clkc"]
    body += _wrap("+ ", enables)
    body += _wrap("+ ", [f"q{c}" for c in range(COMPARATORS)])
    body += ["+ vpwr 0 venrank_array", ""]
    body += capture_loads()
    body += ["xsampler vin vdac vs cal clks vpwr 0 venrank_sampler", "vcal cal 0 dc 0"]
    body += ladder_lines()
    body += ["xtapdec"] + _wrap("+ ", _taps(0, SEGMENTS)) + ["+ vdac"]
    body += ["+ " + " ".join(["0"] * 9), "+ " + " ".join(["0"] * 9), "+ vpwr 0 venrank_tapdec"]
    body += clock_lines()
    body += ["vin     vin_s 0 dc 0.9 ac 1",
             "rin     vin_s vin 50",
             # Enables of the 49 change 1 ns after the CLK fall, while the array resets.
             "vpattern pattern 0 pulse({vdd} 0 4n 50p 50p 4.95n 10n)",
             "vgate   gate 0 dc 1",
             "benrest enrest 0 v = v(pattern)*v(gate)", ""]
    cycles = 2 * MODE_STEPS + 2 * len(OVERDRIVES)
    timed = []
    for overdrive in OVERDRIVES:
        timed += [overdrive, -overdrive]
    body += [".control",
             "save clk vs vpwr q32 xarray.op32 xarray.on32 xarray.xc32.clk vin_s",
             # The search vectors are made before any analysis, in the constant
             # plot, because vectors made in the AC plot are not seen later.
             f"let lo = vector(2)*0 + {centre - MODE_BELOW}",
             f"let hi = vector(2)*0 + {centre + MODE_ABOVE}",
             "let lo_start = lo",
             "let hi_start = hi",
             "let mid = (lo + hi)/2",
             "let trip15 = 0",
             "let unresolved = 0",
             "set wr_singlescale",
             "set wr_vecnames"]
    for index, level in enumerate(BANDWIDTH_LEVELS):
        body += [f"alter vin dc = {level}",
                 "ac dec 40 10meg 5g",
                 f"wrdata bandwidth_{index}.dat mag(v(vs))"]
    body += [
             "let cycle = 0",
             f"while cycle < {cycles - 1}",
             "  let pause = (5*cycle + 3)*1e-9",
             "  stop when time = $&pause",
             "  let cycle = cycle + 1",
             "end",
             "let level = mid[0]",
             "alter vin dc = level",
             f"tran 50p {5 * cycles}n",
             "let cycle = 0",
             f"while cycle < {2 * MODE_STEPS}",
             "  let last = length(time) - 1",
             "  let pause = (5*cycle + 3)*1e-9",
             "  if abs(time[last] - pause) > 1e-12",
             "    echo \"error: the transient passed over the pause at $&pause s\"",
             "    quit 1",
             "  end",
             "  let rail = v(vpwr)[last]",
             "  let q = v(q32)[last]",
             "  let mode = cycle - 2*floor(cycle/2)",
             "  if q > 0.8*rail",
             "    let hi[mode] = mid[mode]",
             "  else",
             "    if q < 0.2*rail",
             "      let lo[mode] = mid[mode]",
             "    else",
             "      let lo[mode] = mid[mode]",
             "      let hi[mode] = mid[mode]",
             "      let unresolved = unresolved + 1",
             "    end",
             "  end",
             "  let mid[mode] = (lo[mode] + hi[mode])/2",
             "  let next = 1 - mode",
             "  let level = mid[next]",
             f"  if cycle = {2 * MODE_STEPS - 1}",
             "    let trip15 = mid[1]",
             f"    let level = trip15 + {timed[0]}",
             "    alter vgate dc = 0",
             "  end",
             "  alter vin dc = level",
             "  resume",
             "  let cycle = cycle + 1",
             "end"]
    for index, overdrive in enumerate(timed[1:], start=1):
        body += ["let last = length(time) - 1",
                 f"let pause = {5 * (2 * MODE_STEPS + index - 1) + 3}e-9",
                 "if abs(time[last] - pause) > 1e-12",
                 "  echo \"error: the transient passed over a timed pause\"",
                 "  quit 1",
                 "end",
                 f"let level = trip15 + {overdrive}",
                 "alter vin dc = level",
                 "resume"]
    body += ["let stuck = 2*mean((hi ge hi_start) + (lo le lo_start))",
             "echo \"stuck $&stuck\"",
             "echo \"unresolved $&unresolved\"",
             "let trip64 = mid[0]",
             "echo \"trip64 $&trip64\"",
             "echo \"trip15 $&trip15\"",
             "wrdata hold.dat v(clk) v(xarray.xc32.clk) v(xarray.op32) v(xarray.on32) v(vpwr)",
             "rusage totcputime",
             ".endc"]
    first_timed = 2 * MODE_STEPS
    return deck("model: mode shift, strobe delay and decision time", header, netlist, body), first_timed, timed


def read_hold(log_text):
    values = {}
    for line in log_text.splitlines():
        fields = line.split()
        if len(fields) == 2 and fields[0] in ("stuck", "unresolved", "trip64", "trip15"):
            try:
                values[fields[0]] = float(fields[1])
            except ValueError:
                raise MeasurementError(f"hold log holds an unreadable line: {line[:60]!r}") from None
    if set(values) != {"stuck", "unresolved", "trip64", "trip15"}:
        raise MeasurementError(f"hold log lacks {sorted({'stuck', 'unresolved', 'trip64', 'trip15'} - set(values))}")
    if values["stuck"] > 0:
        raise MeasurementError("a mode-shift bisection bound never moved, so a trip lies outside its bracket")
    return values


def decision_times(wave, vdd, first_cycle, overdrives, period=5e-9, rise_at=0.5e-9):
    """Strobe delay and decision times of the timed cycles.

    The strobe delay runs from the CLK rise to the comparator's tail gate, and
    the decision time from the tail gate to its output on the side of the
    overdrive, each at half the supply.
    """
    time = wave["time"]
    half = vdd / 2
    strobes, decisions = [], []
    for index, overdrive in enumerate(overdrives):
        start = (first_cycle + index) * period + rise_at - 0.2e-9
        end = start + period
        window = (time >= start) & (time <= end)
        clk = crossings(time[window], wave["v(clk)"][window], half)
        tail = crossings(time[window], wave["v(xarray.xc32.clk)"][window], half)
        side = "v(xarray.op32)" if overdrive > 0 else "v(xarray.on32)"
        output = crossings(time[window], wave[side][window], half)
        if len(clk) == 0 or len(tail) == 0:
            raise MeasurementError(f"timed cycle {index} has no CLK rise or strobe")
        tail = tail[tail > clk[0]]
        if len(tail) == 0:
            raise MeasurementError(f"timed cycle {index} has no strobe after its CLK rise")
        output = output[output > tail[0]]
        if len(output) == 0:
            raise MeasurementError(f"timed cycle {index} has no decision at {1e3 * overdrive:+.1f} mV")
        strobes.append(tail[0] - clk[0])
        decisions.append(output[0] - tail[0])
    return float(max(strobes)), np.array(decisions)


def regeneration(overdrives, decisions, swing):
    """t0 and tau of t = t0 + tau ln(swing / |V|) through the slower sign at two overdrives."""
    overdrives = np.asarray(overdrives, dtype=float)
    decisions = np.asarray(decisions, dtype=float)
    if overdrives.shape != decisions.shape or not np.isfinite(decisions).all() or np.any(decisions <= 0):
        raise MeasurementError("decision times are missing or not positive")
    sizes = sorted(set(np.abs(overdrives)))
    if len(sizes) != 2 or sizes[0] <= 0 or swing <= sizes[1]:
        raise MeasurementError("a regeneration fit needs two overdrives above zero and below the swing")
    slowest = [float(np.max(decisions[np.abs(overdrives) == size])) for size in sizes]
    tau = (slowest[0] - slowest[1]) / math.log(sizes[1] / sizes[0])
    if tau <= 0:
        raise MeasurementError(f"the smaller overdrive decided no later ({1e9 * slowest[0]:.3f} against {1e9 * slowest[1]:.3f} ns)")
    t0 = slowest[1] - tau * math.log(swing / sizes[1])
    return t0, tau


# ==============================================================================
# Sampler bandwidth
# ==============================================================================

def f3db(frequency, gain):
    """-3 dB frequency of a low-pass magnitude, interpolated in dB against log frequency."""
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=float)
    if len(frequency) < 2 or frequency.shape != gain.shape or np.any(np.diff(frequency) <= 0) or gain[0] <= 0:
        raise MeasurementError("a bandwidth needs a rising frequency axis and a gain at its start")
    relative = gain / gain[0]
    below = np.nonzero(relative < 1 / math.sqrt(2))[0]
    if len(below) == 0 or below[0] == 0:
        raise MeasurementError("the gain never falls 3 dB inside the sweep")
    k = below[0]
    decibels = 20 * np.log10(relative[k - 1:k + 1])
    share = (decibels[0] + 10 * math.log10(2)) / (decibels[0] - decibels[1])
    return float(frequency[k - 1] * math.exp(share * math.log(frequency[k] / frequency[k - 1])))


# ==============================================================================
# Comparator noise
# ==============================================================================

def pair_subcircuit(netlist_text):
    """The comparator's input pair and tail, copied from its netlist, as venrank_cmp_pair."""
    inside = False
    devices = {}
    for line in netlist_text.splitlines():
        fields = line.split()
        if not fields:
            continue
        if fields[0].lower() == ".subckt" and len(fields) > 1 and fields[1].lower() == "venrank_cmp":
            inside = True
        elif inside and fields[0].lower().startswith(".ends"):
            break
        elif inside and fields[0].upper() in ("XM1", "XM2", "XMT"):
            devices[fields[0].upper()] = line
    if sorted(devices) != ["XM1", "XM2", "XMT"]:
        raise MeasurementError(f"the netlist's venrank_cmp lacks {sorted({'XM1', 'XM2', 'XMT'} - set(devices))}")
    return "\n".join([".subckt venrank_cmp_pair INP INN dp dn clk VSS",
                      devices["XM1"], devices["XM2"], devices["XMT"], ".ends venrank_cmp_pair"])


# The pair integrates onto dp and dn with the tail on and the drains near the
# supply, as at the start of a decision. Inductors hold the drains at the
# supply in DC and leave them open in AC, so the input-referred noise is that
# of the pair alone. KLU breaks .noise, so this deck runs on Sparse.
def noise_deck(header, netlist_path):
    with open(netlist_path) as handle:
        pair = pair_subcircuit(handle.read())
    body = [".option sparse", pair,
            "vpwr vpwr 0 {vdd}",
            "xpair inp inn dp dn vpwr 0 venrank_cmp_pair",
            "ldp vpwr dp 1",
            "ldn vpwr dn 1",
            f"vinp inp 0 dc {NOISE_LEVELS[0]} ac 1",
            f"vinn inn 0 dc {NOISE_LEVELS[0]}",
            ".control"]
    for index, level in enumerate(NOISE_LEVELS):
        body += [f"alter vinp dc = {level}",
                 f"alter vinn dc = {level}",
                 "noise v(dp,dn) vinp dec 20 1meg 100g",
                 f"setplot noise{2 * index + 1}",
                 "set wr_singlescale",
                 "set wr_vecnames",
                 f"wrdata noise_{index}.dat inoise_spectrum"]
    body += ["rusage totcputime", ".endc"]
    return deck("model: comparator input pair noise (.noise estimate)", header, netlist_path, body)


def integrated_noise(frequency, density, low, high):
    """rms of an input-referred density (V/sqrt(Hz)) from low to high, trapezoidal in frequency."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if len(frequency) < 2 or frequency.shape != density.shape or np.any(np.diff(frequency) <= 0):
        raise MeasurementError("a noise spectrum needs a rising frequency axis")
    if not np.isfinite(density).all() or np.any(density < 0):
        raise MeasurementError("a noise spectrum holds a value that is not a finite density")
    if not frequency[0] <= low < high <= frequency[-1]:
        raise MeasurementError(f"the band {low:.3g} to {high:.3g} Hz lies outside the spectrum")
    grid = np.geomspace(low, high, 2000)
    power = np.interp(np.log(grid), np.log(frequency), density ** 2)
    return float(math.sqrt(np.trapezoid(power, grid)))


# ==============================================================================
# Runs
# ==============================================================================

def simulate(name, text, workdir):
    """Runs one deck with ngspice in workdir and returns its log and CPU seconds."""
    path = os.path.join(workdir, f"{name}.sp")
    log_path = os.path.join(workdir, f"{name}.log")
    with open(path, "w") as handle:
        handle.write(text)
    with open(os.path.join(workdir, ".spiceinit"), "w") as handle:
        handle.write(SPICEINIT)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(log_path, "w") as log:
        status = subprocess.run(["ngspice", "-b", path], cwd=workdir, stdout=log, stderr=subprocess.STDOUT).returncode
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    return checked_log(name, log_path, status), cpu


def checked_log(name, log_path, status):
    """The text of an ngspice log, or an error if the run failed or reported one."""
    with open(log_path) as handle:
        log_text = handle.read()
    if status != 0:
        raise MeasurementError(f"the {name} simulation failed (exit {status}), see {log_path}")
    for line in log_text.splitlines():
        lowered = line.strip().lower()
        if lowered.startswith("error") or "aborted" in lowered:
            raise MeasurementError(f"the {name} simulation reported: {line.strip()[:100]} (see {log_path})")
    return log_text


def measure(workdir, header, netlist, vdd):
    """Every model parameter at this corner and seed, with the CPU seconds of each simulation."""
    os.makedirs(workdir, exist_ok=True)
    cpu = {}
    swing = vdd / 2

    log, cpu["offsets"] = simulate("offsets", offsets_deck(header, netlist), workdir)
    offsets = read_offsets(log)
    sigma, mean = offset_sigma(offsets["offsets"])

    text, first_timed, timed = hold_deck(header, netlist, float(offsets["trips"][MODE_COMPARATOR]))
    log, cpu["hold"] = simulate("hold", text, workdir)
    hold = read_hold(log)
    wave = read_wrdata(os.path.join(workdir, "hold.dat"),
                       ["time", "v(clk)", "v(xarray.xc32.clk)", "v(xarray.op32)", "v(xarray.on32)"])
    strobe, decisions = decision_times(wave, vdd, first_timed, timed)
    t0, tau = regeneration(timed, decisions, swing)

    bandwidth = math.inf
    for index in range(len(BANDWIDTH_LEVELS)):
        wave = read_wrdata(os.path.join(workdir, f"bandwidth_{index}.dat"), ["frequency", "mag(v(vs))"])
        bandwidth = min(bandwidth, f3db(wave["frequency"], wave["mag(v(vs))"]))

    log, cpu["noise"] = simulate("noise", noise_deck(header, netlist), workdir)
    integration = max(t0, NOISE_TIME_FLOOR)
    noise = 0.0
    for index in range(len(NOISE_LEVELS)):
        spectrum = read_wrdata(os.path.join(workdir, f"noise_{index}.dat"), ["frequency", "inoise_spectrum"])
        noise = max(noise, integrated_noise(spectrum["frequency"], spectrum["inoise_spectrum"],
                                            NOISE_LOW_HZ, 1 / (2 * integration)))

    model = {
        "tap_low":        offsets["tap_low"],
        "tap_high":       offsets["tap_high"],
        "noise_rms":      1e3 * noise,
        "decision_t0":    1e9 * t0,
        "decision_tau":   1e9 * tau,
        "decision_swing": swing,
        "strobe_delay":   1e9 * strobe,
        "sampler_f3db":   1e-9 * bandwidth,
        "mode_shift":     1e3 * (hold["trip15"] - hold["trip64"]),
    }
    extra = {
        "offset_sigma_mv":      1e3 * sigma,
        "offset_mean_mv":       1e3 * mean,
        "unresolved_decisions": int(offsets["unresolved"] + hold["unresolved"]),
        "trip64_mv":            1e3 * hold["trip64"],
        "trip15_mv":            1e3 * hold["trip15"],
        "noise_band_ghz":       1e-9 / (2 * integration),
    }
    for overdrive, decision in zip(timed, decisions):
        extra[f"decision_{'above' if overdrive > 0 else 'below'}_{1e3 * abs(overdrive):.0f}mv_ns"] = 1e9 * decision
    return model, extra, cpu


# ==============================================================================
# Results shared between the benches of one corner and seed
# ==============================================================================
# The trips bench and the model bench both need every block simulation of their
# corner and seed. The first run to finish them files its results under a digest
# of all that they read, and a later run with the same digest takes those
# results in place of simulating again.
SHARED = os.path.join(ROOT, "build", "model_blocks")
SHARED_INPUTS = [os.path.join(ROOT, "spice", "venrank_array.sp"),
                 os.path.join(ROOT, "benches", "venrank_array_split.sp"),
                 os.path.join(ROOT, "meas", "model_blocks.py"),
                 os.path.join(ROOT, "meas", "wave.py")]


def inputs_digest(header, netlist, inputs=None):
    """Digest of the corner's header, the cells without the netlist's title comment, and the files the decks read."""
    digest = hashlib.sha256()
    try:
        for path in [header, netlist] + list(SHARED_INPUTS if inputs is None else inputs):
            with open(path) as handle:
                lines = handle.read().splitlines()
            if path == netlist and lines and lines[0].startswith("* The cells of bench"):
                lines = lines[1:]
            digest.update(os.path.basename(path).encode() + b"\0" + "\n".join(lines).encode() + b"\0")
    except OSError as error:
        raise MeasurementError(f"an input of the block simulations can't be read: {error}") from None
    return digest.hexdigest()[:24]


def measure_shared(workdir, header, netlist, vdd, shared=SHARED):
    """measure(), or the filed results of an earlier run with the same inputs.

    Returns the model parameters, the other figures, the CPU seconds of this
    run's simulations (none where the results were taken) and the folder of the
    run that made them.
    """
    entry = os.path.join(shared, inputs_digest(header, netlist))
    filed = os.path.join(entry, "result.json")
    if os.path.isfile(filed):
        try:
            with open(filed) as handle:
                result = json.load(handle)
            model, extra, made_in = result["model"], result["extra"], result["made_in"]
        except (OSError, ValueError, KeyError, TypeError) as error:
            raise MeasurementError(f"filed block results {filed} can't be read: {error}") from None
        shutil.copytree(os.path.join(entry, "blocks"), workdir, dirs_exist_ok=True)
        return model, extra, {}, made_in
    model, extra, cpu = measure(workdir, header, netlist, vdd)
    os.makedirs(shared, exist_ok=True)
    staging = tempfile.mkdtemp(prefix="filing-", dir=shared)
    shutil.copytree(workdir, os.path.join(staging, "blocks"))
    made_in = os.path.dirname(os.path.abspath(workdir))
    with open(os.path.join(staging, "result.json"), "w") as handle:
        json.dump({"model": model, "extra": extra, "made_in": made_in}, handle, indent=1)
    try:
        os.rename(staging, entry)
    except OSError:
        shutil.rmtree(staging, ignore_errors=True)  # another run filed the same results first
    return model, extra, cpu, made_in
