# ------------------------------------------------------------------------------
# test_synth_check.py  slack and area parsing of the synthesis check
# ------------------------------------------------------------------------------
import pytest

from flow.synth_check import SynthesisError, cell_area, worst_slacks

REPORT = """Startpoint: _1_
worst slack max -10.874
repair_design
worst slack max -0.213
worst slack min 0.412
"""


def test_slacks_in_order():
    assert worst_slacks(REPORT) == (-10.874, -0.213, 0.412)


def test_sign_kept():
    unbuffered, setup, hold = worst_slacks(REPORT.replace("-0.213", "0.213"))
    assert setup == 0.213 and unbuffered == -10.874


def test_setup_and_hold_not_swapped():
    swapped = "worst slack max -1.0\nworst slack min 2.0\nworst slack max 3.0\n"
    with pytest.raises(SynthesisError):
        worst_slacks(swapped)


def test_missing_slack_fails():
    with pytest.raises(SynthesisError):
        worst_slacks("worst slack max -1.0\nworst slack max\n")


def test_area_takes_the_last_report():
    log = "Chip area for module '\\\\venrank_logic': 100.5\nChip area for module '\\\\venrank_logic': 63455.9\n"
    assert cell_area(log) == 63455.9


def test_missing_area_fails():
    with pytest.raises(SynthesisError):
        cell_area("no area here")
