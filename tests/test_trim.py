"""Tests of the trim search's code choice (benches/trim.py) on tap tables with known
answers (tests/cases/trim_codes.json), and of its refusals."""

import importlib.util
import json
import math
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
_spec = importlib.util.spec_from_file_location("trim_bench", ROOT / "benches" / "trim.py")
trim = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(trim)
CASES = json.loads((ROOT / "tests" / "cases" / "trim_codes.json").read_text())["cases"]


@pytest.mark.parametrize("case", CASES, ids=[c["name"] for c in CASES])
def test_code_choice(case):
    assert trim.choose_code(case["taps"], case["err_mv"] * 1e-3) == case["code"]


def test_chosen_tap_cancels_within_half_a_step():
    for case in CASES:
        taps = case["taps"]
        target = taps[8] - case["err_mv"] * 1e-3
        if min(taps) <= target <= max(taps):
            step = max(abs(s) for s in trim.steps(taps))
            assert abs(taps[trim.choose_code(taps, case["err_mv"] * 1e-3)] - target) <= step / 2 + 1e-12


def test_steps_show_a_swapped_bit_order():
    swapped = next(c for c in CASES if "swapped" in c["name"])["taps"]
    assert min(trim.steps(swapped)) < 0
    ideal = CASES[0]["taps"]
    assert min(trim.steps(ideal)) > 0


@pytest.mark.parametrize("taps, err", [
    ([0.9] * 15, 0.0),
    ([0.9] * 17, 0.0),
    ([0.9] * 15 + [math.nan], 0.0),
    ([0.9] * 16, math.inf),
])
def test_refuses_a_bad_table(taps, err):
    with pytest.raises(trim.BenchError):
        trim.choose_code(taps, err)
