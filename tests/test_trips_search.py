# ------------------------------------------------------------------------------
# test_trips_search.py  bench search controller in Icarus
# ------------------------------------------------------------------------------
import pathlib
import re
import subprocess

ROOT = pathlib.Path(__file__).resolve().parents[1]


def _run(tmp_path, source):
    binary = tmp_path / "search.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(source), str(ROOT / "tests/cases/trips_search_tb.sv")],
                   check=True, capture_output=True, text=True)
    done = subprocess.run(["vvp", "-n", str(binary)], check=True, capture_output=True, text=True, timeout=120)
    found = re.findall(r"(?m)^failures = (\d+)$", done.stdout)
    assert found, f"the testbench printed no failure count:\n{done.stdout}"
    return int(found[-1]), done.stdout


def test_searches_bracket_every_trip_and_level(tmp_path):
    failures, text = _run(tmp_path, ROOT / "benches/trips_search.sv")
    assert failures == 0, text


def test_a_wrong_dout_latency_is_caught(tmp_path):
    source = (ROOT / "benches/trips_search.sv").read_text()
    late = tmp_path / "late.sv"
    late.write_text(source.replace("parameter int LATENCY     = 4,", "parameter int LATENCY     = 3,"))
    assert late.read_text() != source
    failures, _ = _run(tmp_path, late)
    assert failures > 0
