# ------------------------------------------------------------------------------
# test_model_blocks.py  measurements that give the model's parameters
# ------------------------------------------------------------------------------
import json
import math
import os

import numpy as np
import pytest

from meas import model_bench, model_blocks
from meas.taps import MeasurementError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


# ------------------------------------------------------------------------------
# offsets and ladder ends
# ------------------------------------------------------------------------------
def offsets_log(offsets, stuck=0, unresolved=0, taps=True):
    lines = ["Circuit: model", f"stuck {stuck}", f"unresolved {unresolved}"]
    for c, offset in enumerate(offsets):
        tap = 0.74 + 0.005 * c
        lines.append(f"trip {c} {tap + offset:.9f} {tap:.9f}")
    if taps:
        lines += ["tap_low 0.7022", "tap_high 1.0978"]
    return "\n".join(lines)


def test_offsets_known_answer():
    offsets = np.where(np.arange(64) % 2 == 0, 0.012, -0.008)
    result = model_blocks.read_offsets(offsets_log(offsets))
    assert np.allclose(result["offsets"], offsets, atol=1e-9)
    assert result["tap_low"] == pytest.approx(0.7022)
    assert result["tap_high"] == pytest.approx(1.0978)
    sigma, mean = model_blocks.offset_sigma(result["offsets"])
    assert mean == pytest.approx(0.002, abs=1e-9)
    assert sigma == pytest.approx(0.010 * math.sqrt(64 / 63), rel=1e-6)


def test_offsets_sign_follows_trip_above_tap():
    result = model_blocks.read_offsets(offsets_log(np.full(64, 0.005)))
    assert np.all(result["offsets"] > 0)


@pytest.mark.parametrize("text", [
    offsets_log(np.zeros(64), stuck=2),
    offsets_log(np.zeros(63)),
    offsets_log(np.zeros(64), taps=False),
    offsets_log(np.zeros(64)).replace("trip 5 ", "trip 5 x"),
    "\n".join(line for line in offsets_log(np.zeros(64)).splitlines() if not line.startswith("stuck")),
])
def test_offsets_garbled_log_fails(text):
    with pytest.raises(MeasurementError):
        model_blocks.read_offsets(text)


def test_offset_sigma_needs_finite_values():
    with pytest.raises(MeasurementError):
        model_blocks.offset_sigma([0.01, float("nan"), 0.0])
    with pytest.raises(MeasurementError):
        model_blocks.offset_sigma([0.01])


# ------------------------------------------------------------------------------
# mode shift bisection
# ------------------------------------------------------------------------------
def test_hold_log_known_answer():
    values = model_blocks.read_hold("stuck 0\nunresolved 1\ntrip64 0.9012\ntrip15 0.9082\n")
    assert (values["trip15"] - values["trip64"]) * 1e3 == pytest.approx(7.0)


@pytest.mark.parametrize("text", [
    "stuck 1\nunresolved 0\ntrip64 0.9\ntrip15 0.91\n",
    "stuck 0\nunresolved 0\ntrip64 0.9\n",
    "stuck 0\nunresolved 0\ntrip64 0.9\ntrip15 abc\n",
])
def test_hold_log_garbled_fails(text):
    with pytest.raises(MeasurementError):
        model_blocks.read_hold(text)


# ------------------------------------------------------------------------------
# strobe delay and decision time
# ------------------------------------------------------------------------------
def edge(time, at, vdd, rising=True, width=20e-12):
    level = np.clip((time - at) / width + 0.5, 0, 1)
    return vdd * (level if rising else 1 - level)


def timed_wave(strobe, decisions, signs, vdd=1.8, first_cycle=2, period=5e-9):
    time = np.arange(0, (first_cycle + len(decisions) + 1) * period, 5e-12)
    clk = np.zeros_like(time)
    tail = np.zeros_like(time)
    above = np.zeros_like(time)
    below = np.zeros_like(time)
    for cycle in range(first_cycle + len(decisions) + 1):
        rise = cycle * period + 0.5e-9
        fall = rise + 2.5e-9
        clk += edge(time, rise, vdd) - edge(time, fall, vdd)
        tail += edge(time, rise + strobe, vdd) - edge(time, fall + strobe, vdd)
        index = cycle - first_cycle
        if 0 <= index < len(decisions):
            output = edge(time, rise + strobe + decisions[index], vdd) - edge(time, fall + strobe, vdd)
            if signs[index] > 0:
                above += output
            else:
                below += output
    return {"time": time, "v(clk)": clk, "v(xarray.xc32.clk)": tail,
            "v(xarray.op32)": above, "v(xarray.on32)": below}


def test_decision_times_known_answer():
    decisions = [0.40e-9, 0.45e-9, 0.70e-9, 0.80e-9]
    overdrives = [0.04, -0.04, 0.004, -0.004]
    wave = timed_wave(0.5e-9, decisions, overdrives)
    strobe, measured = model_blocks.decision_times(wave, 1.8, 2, overdrives)
    assert strobe == pytest.approx(0.5e-9, abs=2e-12)
    assert np.allclose(measured, decisions, atol=2e-12)


def test_decision_times_read_the_side_of_the_overdrive():
    overdrives = [0.04, -0.04]
    wave = timed_wave(0.5e-9, [0.4e-9, 0.6e-9], overdrives)
    with pytest.raises(MeasurementError):
        model_blocks.decision_times(wave, 1.8, 2, [-0.04, 0.04])


def test_decision_times_missing_edge_fails():
    overdrives = [0.04, -0.04]
    wave = timed_wave(0.5e-9, [0.4e-9, 0.6e-9], overdrives)
    wave["v(xarray.on32)"][:] = 0.0
    with pytest.raises(MeasurementError):
        model_blocks.decision_times(wave, 1.8, 2, overdrives)


def law(t0, tau, swing, overdrive):
    return t0 + tau * math.log(swing / abs(overdrive))


def test_regeneration_known_answer():
    swing = 0.9
    overdrives = [0.04, -0.04, 0.004, -0.004]
    decisions = [law(0.2e-9, 0.1e-9, swing, v) for v in overdrives]
    t0, tau = model_blocks.regeneration(overdrives, decisions, swing)
    assert t0 == pytest.approx(0.2e-9, rel=1e-9)
    assert tau == pytest.approx(0.1e-9, rel=1e-9)


def test_regeneration_takes_the_slower_sign_in_either_order():
    swing = 0.9
    overdrives = [0.04, -0.04, 0.004, -0.004]
    slow = [law(0.2e-9, 0.1e-9, swing, v) for v in overdrives]
    fast = [value - 0.05e-9 for value in slow]
    first = [slow[0], fast[1], slow[2], fast[3]]
    second = [fast[0], slow[1], fast[2], slow[3]]
    for decisions in (first, second):
        t0, tau = model_blocks.regeneration(overdrives, decisions, swing)
        assert t0 == pytest.approx(0.2e-9, rel=1e-9)
        assert tau == pytest.approx(0.1e-9, rel=1e-9)
    reordered = model_blocks.regeneration(overdrives[::-1], first[::-1], swing)
    assert reordered[1] == pytest.approx(0.1e-9, rel=1e-9)


@pytest.mark.parametrize("overdrives, decisions", [
    ([0.04, 0.004], [0.8e-9, 0.4e-9]),
    ([0.04, 0.04], [0.4e-9, 0.4e-9]),
    ([0.04, 0.004], [0.4e-9, float("nan")]),
    ([0.04, 0.004], [0.4e-9]),
])
def test_regeneration_garbled_fails(overdrives, decisions):
    with pytest.raises(MeasurementError):
        model_blocks.regeneration(overdrives, decisions, 0.9)


# ------------------------------------------------------------------------------
# sampler bandwidth
# ------------------------------------------------------------------------------
def test_f3db_of_a_first_order_pole():
    frequency = np.geomspace(10e6, 5e9, 109)
    gain = 1 / np.sqrt(1 + (frequency / 0.4e9) ** 2)
    assert model_blocks.f3db(frequency, gain) == pytest.approx(0.4e9, rel=0.01)
    assert model_blocks.f3db(frequency, 0.5 * gain) == pytest.approx(0.4e9, rel=0.01)


def test_f3db_without_a_crossing_fails():
    frequency = np.geomspace(10e6, 5e9, 109)
    with pytest.raises(MeasurementError):
        model_blocks.f3db(frequency, 1 / np.sqrt(1 + (frequency / 20e9) ** 2))
    with pytest.raises(MeasurementError):
        model_blocks.f3db(frequency[::-1], np.ones(109))


# ------------------------------------------------------------------------------
# noise
# ------------------------------------------------------------------------------
def test_integrated_white_noise():
    frequency = np.geomspace(1e6, 100e9, 101)
    density = np.full(101, 20e-9)
    rms = model_blocks.integrated_noise(frequency, density, 1e6, 2.5e9)
    assert rms == pytest.approx(20e-9 * math.sqrt(2.5e9 - 1e6), rel=1e-3)


def test_integrated_noise_outside_the_spectrum_fails():
    frequency = np.geomspace(1e6, 1e9, 31)
    with pytest.raises(MeasurementError):
        model_blocks.integrated_noise(frequency, np.full(31, 1e-8), 1e6, 2e9)
    with pytest.raises(MeasurementError):
        model_blocks.integrated_noise(frequency, np.full(31, -1e-8), 1e6, 1e8)


def test_pair_copied_from_the_comparator():
    with open(os.path.join(ROOT, "spice", "venrank_cmp.sp")) as handle:
        pair = model_blocks.pair_subcircuit(handle.read())
    lines = pair.splitlines()
    assert lines[0].startswith(".subckt venrank_cmp_pair")
    assert [line.split()[0] for line in lines[1:4]] == ["XM1", "XM2", "XMT"]
    assert "W=1.26 L=0.35" in lines[1]


def test_pair_missing_from_the_netlist_fails():
    with pytest.raises(MeasurementError):
        model_blocks.pair_subcircuit(".subckt venrank_srl S R Q VDD VSS\nXM1 a b c d e\n.ends\n")


# ------------------------------------------------------------------------------
# measured case file
# ------------------------------------------------------------------------------
MEASURED = {"tap_low": 0.7022, "tap_high": 1.0978, "noise_rms": 0.6, "decision_t0": 0.3,
            "decision_tau": 0.08, "decision_swing": 0.9, "strobe_delay": 0.5,
            "sampler_f3db": 0.4, "mode_shift": 6.0}


def test_measured_case_reads_back(tmp_path):
    path = model_bench.measured_case(os.path.join(ROOT, "benches", "model_settings.json"), MEASURED, 12.5,
                                     str(tmp_path / "case.json"))
    model, bench = model_bench.load_parameters(path)
    assert model == MEASURED
    assert bench["offset_sigma"] == 12.5
    assert bench["instances"] == 500


def test_settings_may_not_fix_the_sigma(tmp_path):
    settings = tmp_path / "settings.json"
    with open(os.path.join(ROOT, "benches", "model_settings.json")) as handle:
        data = json.load(handle)
    data["bench"]["offset_sigma"] = {"value": 1.0, "unit": "mV"}
    settings.write_text(json.dumps(data))
    with pytest.raises(MeasurementError):
        model_bench.measured_case(str(settings), MEASURED, 12.5, str(tmp_path / "case.json"))


def test_measure_without_the_signoff_run_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    assert model_bench.main(["--measure", os.path.join(ROOT, "benches", "model_settings.json")]) == 1
    assert "SIGNOFF_HEADER" in capsys.readouterr().err


# ------------------------------------------------------------------------------
# block results shared between the benches of one corner and seed
# ------------------------------------------------------------------------------
def shared_inputs(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* tt sample 1\n.option seed=1\n.temp 27\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* The cells of bench trips\n.subckt a x\n.ends a\n")
    extra = tmp_path / "array.sp"
    extra.write_text(".subckt array y\n.ends array\n")
    return header, netlist, [str(extra)]


def test_digest_ignores_the_bench_title_and_sees_every_input(tmp_path):
    header, netlist, inputs = shared_inputs(tmp_path)
    first = model_blocks.inputs_digest(str(header), str(netlist), inputs)
    netlist.write_text(netlist.read_text().replace("bench trips", "bench model"))
    assert model_blocks.inputs_digest(str(header), str(netlist), inputs) == first
    for path, old, new in ((header, "seed=1", "seed=2"), (netlist, ".ends a", ".ends  a"),
                           (tmp_path / "array.sp", "y", "z")):
        text = path.read_text()
        path.write_text(text.replace(old, new))
        assert model_blocks.inputs_digest(str(header), str(netlist), inputs) != first
        path.write_text(text)


def test_digest_of_a_missing_input_fails(tmp_path):
    header, netlist, inputs = shared_inputs(tmp_path)
    with pytest.raises(MeasurementError):
        model_blocks.inputs_digest(str(header), str(tmp_path / "absent.spice"), inputs)


def test_shared_results_are_filed_once_and_taken_by_a_later_run(tmp_path, monkeypatch):
    header, netlist, inputs = shared_inputs(tmp_path)
    monkeypatch.setattr(model_blocks, "SHARED_INPUTS", inputs)
    calls = []

    def measure(workdir, header_path, netlist_path, vdd):
        calls.append(workdir)
        os.makedirs(workdir, exist_ok=True)
        (tmp_path / os.path.relpath(workdir, tmp_path) / "offsets.log").write_text("trip 0 0.74 0.74\n")
        return {"tap_low": 0.7022}, {"offset_sigma_mv": 12.5, "unresolved_decisions": 0}, {"offsets": 3.0}

    monkeypatch.setattr(model_blocks, "measure", measure)
    shared = str(tmp_path / "shared")
    first = model_blocks.measure_shared(str(tmp_path / "trips" / "blocks"), str(header), str(netlist), 1.8, shared)
    assert first == ({"tap_low": 0.7022}, {"offset_sigma_mv": 12.5, "unresolved_decisions": 0}, {"offsets": 3.0},
                     str(tmp_path / "trips"))
    later = model_blocks.measure_shared(str(tmp_path / "model" / "blocks"), str(header), str(netlist), 1.8, shared)
    assert len(calls) == 1
    assert later == ({"tap_low": 0.7022}, {"offset_sigma_mv": 12.5, "unresolved_decisions": 0}, {},
                     str(tmp_path / "trips"))
    assert (tmp_path / "model" / "blocks" / "offsets.log").read_text() == "trip 0 0.74 0.74\n"
    header.write_text(header.read_text().replace("seed=1", "seed=2"))
    model_blocks.measure_shared(str(tmp_path / "other" / "blocks"), str(header), str(netlist), 1.8, shared)
    assert len(calls) == 2


def test_garbled_shared_results_fail(tmp_path, monkeypatch):
    header, netlist, inputs = shared_inputs(tmp_path)
    monkeypatch.setattr(model_blocks, "SHARED_INPUTS", inputs)
    entry = tmp_path / "shared" / model_blocks.inputs_digest(str(header), str(netlist), inputs)
    (entry / "blocks").mkdir(parents=True)
    (entry / "result.json").write_text('{"model": {}, "extra": ')
    with pytest.raises(MeasurementError):
        model_blocks.measure_shared(str(tmp_path / "model" / "blocks"), str(header), str(netlist), 1.8,
                                    str(tmp_path / "shared"))
