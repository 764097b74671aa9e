# ------------------------------------------------------------------------------
# test_trips_model.py  trips command bench and model agreement
# ------------------------------------------------------------------------------
import math
import os
import random
import threading
import time

import numpy as np
import pytest

from meas import model_bench, model_blocks, trips_model
from meas.taps import MeasurementError, tap_voltages

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASE = os.path.join(ROOT, "tests", "cases", "model_placeholder.json")
TAPS = tap_voltages(0.7, 1.1)
LSB = 4 * (TAPS[1] - TAPS[0])
IDEAL = np.array([TAPS[8 + 4 * code] for code in range(1, 16)])


# ------------------------------------------------------------------------------
# deck assembly
# ------------------------------------------------------------------------------
def test_model_search_closes_inside_the_widest_bracket():
    search = trips_model.MODEL_SEARCH
    assert search["bracket_mv"] / 2 ** search["tests"] < 1e3 * trips_model.WIDEST_BRACKET


def test_parts_of_the_trips_deck_change_one_line_each():
    with open(trips_model.DECK) as handle:
        text = handle.read()
    probes = trips_model.part_deck(text, "probes")
    rest = trips_model.part_deck(text, "rest")
    changed = [line for line in probes.splitlines() if line not in text.splitlines()]
    assert changed == ["let probes_only  = 1"]
    changed = [line for line in rest.splitlines() if line not in text.splitlines()]
    assert changed == [".param release_phase = 8.25", "let release_phase = 8.25", "let probe_tests  = 0"]


@pytest.mark.parametrize("change", [
    ("let probes_only  = 0", ""),
    ("let probe_tests  = 56", "let probe_tests  = 56\nlet probe_tests  = 56"),
    (".param release_phase = 64.25", ".param release_phase = 64.5"),
])
def test_parts_fail_on_a_changed_deck(change):
    with open(trips_model.DECK) as handle:
        text = handle.read().replace(change[0], change[1])
    with pytest.raises(MeasurementError):
        for part in trips_model.PARTS:
            trips_model.part_deck(text, part)


def write_deck(folder, body, title="test deck"):
    (folder / "benches").mkdir()
    (folder / "spice").mkdir()
    (folder / "spice" / "engine.sp").write_text('.model e d_cosim sim_args=["$ROOT/build/rtl/engine.vvp"]\n')
    deck = folder / "benches" / "deck.sp"
    deck.write_text(title + "\n" + body)
    return str(deck)


def test_assemble_orders_header_netlist_and_inlines_includes(tmp_path):
    deck = write_deck(tmp_path, ".include ../spice/engine.sp\nxarray a b venrank_array\n.end\n")
    text, image = trips_model.assemble(deck, "/h/header.spice", "/n/cells.spice")
    lines = text.splitlines()
    assert lines[:3] == ["test deck", ".include /h/header.spice", ".include /n/cells.spice"]
    assert f'sim_args=["./{trips_model.COSIM_LINK}"]' in lines[3]
    assert lines[4] == "xarray a b venrank_array"
    assert "$ROOT" not in text
    assert image == os.path.join(trips_model.ROOT, "build/rtl/engine.vvp")


@pytest.mark.parametrize("body, title", [
    (".include ../spice/missing.sp\n.end\n", "test deck"),
    (".include ../spice/engine.sp\n.end\n", "* a comment, not a title"),
    (".include ../spice/engine.sp\n.include $ROOT/data/other.txt\n.end\n", "test deck"),
    ("xarray a b venrank_array\n.end\n", "test deck"),
])
def test_assemble_fails_on_a_broken_deck(tmp_path, body, title):
    deck = write_deck(tmp_path, body, title)
    with pytest.raises(MeasurementError):
        trips_model.assemble(deck, "/h/header.spice", "/n/cells.spice")


def test_trips_deck_places_the_array_first():
    text, image = trips_model.assemble(trips_model.DECK, "/h/header.spice", "/n/cells.spice")
    body = text.split("\n.subckt venrank ")[1].lower().splitlines()
    instances = [line.split()[0] for line in body if line.startswith("x")]
    assert instances[0] == "xarray"
    assert image.endswith("build/rtl/venrank_cosim.vvp")


def test_spiceinit_holds_one_thread_and_the_configuration_lines(tmp_path):
    text = trips_model.spiceinit()
    assert "set num_threads=1" in text.splitlines()
    assert "set xtrtol=7" in text.splitlines()
    broken = tmp_path / "broken.toml"
    broken.write_text("[spice]\ninit = 'set xtrtol=7'\n")
    with pytest.raises(MeasurementError):
        trips_model.spiceinit(config=str(broken))
    broken.write_text("[spice\n")
    with pytest.raises(MeasurementError):
        trips_model.spiceinit(config=str(broken))


def test_checked_log_fails_on_exit_or_error_line(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Circuit: trips\nNote: Simulation executed from .control section\n")
    model_blocks.checked_log("trips", str(log), 0)
    with pytest.raises(MeasurementError):
        model_blocks.checked_log("trips", str(log), 1)
    log.write_text("Circuit: trips\nerror: the pause at CLK fall 12 was passed over\n")
    with pytest.raises(MeasurementError):
        model_blocks.checked_log("trips", str(log), 0)


# ------------------------------------------------------------------------------
# model levels and agreement
# ------------------------------------------------------------------------------
# Tests of an ideal quantiser whose levels lie at the given voltages, with
# held inputs spread around each level.
def quantiser_tests(levels, spread=(-2e-3, -0.4e-3, -0.1e-3, 0.2e-3, 0.9e-3, 3e-3)):
    tests = []
    for code, level in enumerate(levels, 1):
        for delta in spread:
            held = level + delta
            tests.append((code, held, int(np.count_nonzero(np.asarray(levels) <= held))))
    return tests


def test_model_levels_known_answer():
    levels = IDEAL + np.linspace(-4e-3, 4e-3, 15)
    found = trips_model.model_levels(quantiser_tests(levels))
    # each level lies midway between -0.1 and +0.2 mV around it
    assert np.allclose(found, levels + 0.05e-3, atol=1e-9)


def test_model_levels_in_any_order():
    tests = quantiser_tests(IDEAL)
    shuffled = list(tests)
    random.Random(3).shuffle(shuffled)
    assert np.allclose(trips_model.model_levels(tests), trips_model.model_levels(shuffled))


@pytest.mark.parametrize("damage", ["drop_level", "stray_level", "all_high", "empty", "wide"])
def test_model_levels_fail_on_damaged_tests(damage):
    tests = quantiser_tests(IDEAL)
    if damage == "drop_level":
        tests = [test for test in tests if test[0] != 7]
    elif damage == "stray_level":
        tests.append((16, 1.0, 15))
    elif damage == "all_high":
        tests = [(code, held, 15) if code == 3 else (code, held, found) for code, held, found in tests]
    elif damage == "empty":
        tests = []
    elif damage == "wide":
        tests = quantiser_tests(IDEAL, spread=(-3e-3, 3e-3))
    with pytest.raises(MeasurementError):
        trips_model.model_levels(tests)


def test_level_difference_known_answer_in_both_orders():
    transistors = IDEAL + 0.003
    model = transistors.copy()
    model[2] += 1.0 * LSB
    model[8] -= 0.5 * LSB
    rms, worst = trips_model.level_difference(model, transistors, TAPS)
    assert rms == pytest.approx(math.sqrt(1.25 / 15), rel=1e-9)
    assert worst == pytest.approx(1.0, rel=1e-9)
    assert trips_model.level_difference(transistors, model, TAPS) == pytest.approx((rms, worst), rel=1e-12)


def test_level_difference_counts_a_common_shift():
    rms, worst = trips_model.level_difference(IDEAL + 0.25 * LSB, IDEAL, TAPS)
    assert rms == pytest.approx(0.25, rel=1e-9)
    assert worst == pytest.approx(0.25, rel=1e-9)


@pytest.mark.parametrize("model, transistors", [
    (IDEAL[:14], IDEAL),
    (IDEAL, np.append(IDEAL, 1.1)),
    (np.where(np.arange(15) == 4, np.nan, IDEAL), IDEAL),
    (IDEAL, np.where(np.arange(15) == 9, np.inf, IDEAL)),
])
def test_level_difference_fails_on_garbled_levels(model, transistors):
    with pytest.raises(MeasurementError):
        trips_model.level_difference(model, transistors, TAPS)


def test_model_output_with_a_garbled_level_line_fails(tmp_path):
    path = tmp_path / "codes.txt"
    path.write_text("instance 1 cal_cycles 90 cal_flag 0\nlevel 3 0.8123 x\n")
    with pytest.raises(MeasurementError):
        model_bench.read_records(str(path))
    path.write_text("instance 1 cal_cycles 90 cal_flag 0\nlevel 3 0.8123 2\nlevel 4 0.83 3\n")
    assert model_bench.read_records(str(path))[1]["levels"] == [(3, 0.8123, 2), (4, 0.83, 3)]


# ------------------------------------------------------------------------------
# model instance with given offsets
# ------------------------------------------------------------------------------
# A mode shift of 1 mV puts each comparator's recorded trip at its own tap, so
# with no offsets the nominal comparators win their windows on the lower index.
def instance_levels(tmp_path, offsets):
    model, bench = model_bench.load_parameters(CASE)
    model = dict(model, noise_rms=0.0, mode_shift=1.0)
    taps = model_bench.taps_of(model)
    records = model_bench.run(model, bench, [(1, 2, np.asarray(offsets, dtype=float))], str(tmp_path),
                              jobs=1, test_mode=True, tone=False, ramp=False, levels=trips_model.MODEL_SEARCH)
    return trips_model.model_levels(records[0]["levels"]), taps


def test_model_instance_levels_known_answer(tmp_path):
    levels, taps = instance_levels(tmp_path, np.zeros(64))
    ideal = np.array([taps[8 + 4 * code] for code in range(1, 16)])
    assert np.max(np.abs(levels - ideal)) < 0.5e-3


# Comparator 4, the nominal one of level 1, moved 3 mV up still wins its
# window on the lower index, so level 1 moves with it and no other level moves.
def test_model_instance_levels_follow_an_offset(tmp_path):
    offsets = np.zeros(64)
    offsets[4] = 0.003
    levels, taps = instance_levels(tmp_path, offsets)
    ideal = np.array([taps[8 + 4 * code] for code in range(1, 16)])
    assert levels[0] - ideal[0] == pytest.approx(0.003, abs=0.5e-3)
    assert np.max(np.abs(levels[1:] - ideal[1:])) < 0.5e-3


# ------------------------------------------------------------------------------
# side slots
# ------------------------------------------------------------------------------
def test_side_slots_bound_the_processes_at_once(tmp_path):
    slots, users = 2, 6
    lock, state, numbers = threading.Lock(), {"now": 0, "most": 0, "done": 0}, []

    def user():
        slot = trips_model.SideSlot(str(tmp_path), slots, poll_s=0.01)
        number = slot.acquire()
        with lock:
            numbers.append(number)
            state["now"] += 1
            state["most"] = max(state["most"], state["now"])
        time.sleep(0.05)
        with lock:
            state["now"] -= 1
            state["done"] += 1
        slot.release()

    threads = [threading.Thread(target=user) for _ in range(users)]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join(30)
    assert state["done"] == users
    assert state["most"] == slots
    assert sorted(set(numbers)) == list(range(slots))


def test_side_slot_is_freed_for_the_next_holder(tmp_path):
    first = trips_model.SideSlot(str(tmp_path), 1, poll_s=0.01)
    second = trips_model.SideSlot(str(tmp_path), 1, poll_s=0.01)
    assert first.acquire() == 0
    first.release()
    assert second.acquire() == 0
    second.release()


def test_side_slot_misuse_fails(tmp_path):
    slot = trips_model.SideSlot(str(tmp_path), 1, poll_s=0.01)
    with pytest.raises(MeasurementError):
        slot.release()
    slot.acquire()
    with pytest.raises(MeasurementError):
        slot.acquire()
    slot.release()
    with pytest.raises(MeasurementError):
        trips_model.SideSlot(str(tmp_path), 0)
