"""Tests of tools/mismatch_table.py on values files with known statistics."""

import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "tools" / "mismatch_table.py"
HEADER = "row,where,value,unit,netlist\n"


def run(tmp_path, text, *extra):
    path = tmp_path / "values.csv"
    path.write_text(text)
    return subprocess.run([sys.executable, str(SCRIPT), str(path), "--run", "a test"] + list(extra),
                          capture_output=True, text=True)


def cells(out, row, corner="ss_cold"):
    line = next(x for x in out.splitlines() if x.startswith(f"| {row} | {corner} |"))
    return [c.strip() for c in line.strip("|").split("|")]


def test_known_statistics_both_orders(tmp_path):
    # values 1, 2, 3, 6: mean 3, sample sigma sqrt(14/3) = 2.160; worst 6 (upper limit)
    for order in ([1, 2, 3, 6], [6, 3, 2, 1]):
        text = HEADER + "".join(f"settle,ss_cold sample {i + 1},{v},ns,schematic\n"
                                for i, v in enumerate(order))
        res = run(tmp_path, text)
        assert res.returncode == 0, res.stderr
        c = cells(res.stdout, "settle")
        assert c[2:] == ["4", "6", "3", "2.16", "ns"]


def test_lower_limit_worst_is_least(tmp_path):
    text = HEADER + "".join(f"pm_dm,ss_cold sample {i + 1},{v},deg,schematic\n"
                            for i, v in enumerate([70, 62, 66]))
    res = run(tmp_path, text)
    assert res.returncode == 0, res.stderr
    assert cells(res.stdout, "pm_dm")[3] == "62"


def test_corners_apart(tmp_path):
    # the same row at two corners: one line each, with that corner's samples alone
    text = HEADER + "".join(f"selftest_gain_g1,{corner} sample {i + 1},{v},%,schematic\n"
                            for corner, vals in (("tt", [1, 3]), ("ss_cold", [2, 6, 7]))
                            for i, v in enumerate(vals))
    res = run(tmp_path, text)
    assert res.returncode == 0, res.stderr
    assert cells(res.stdout, "selftest_gain_g1", "tt")[2:5] == ["2", "3", "2"]
    assert cells(res.stdout, "selftest_gain_g1", "ss_cold")[2:5] == ["3", "7", "5"]


def test_single_sample_at_one_corner_fails(tmp_path):
    res = run(tmp_path, HEADER + "wake,ss_cold sample 1,12,ns,schematic\n"
                                 "wake,ss_cold sample 2,13,ns,schematic\n"
                                 "wake,tt sample 1,12,ns,schematic\n")
    assert res.returncode == 1 and "fewer than two" in res.stderr


def test_missing_file_fails(tmp_path):
    res = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "none.csv"), "--run", "x"],
                         capture_output=True, text=True)
    assert res.returncode == 1 and res.stdout == ""


def test_garbled_value_fails(tmp_path):
    res = run(tmp_path, HEADER + "wake,ss_cold sample 1,12,ns,schematic\n"
                                 "wake,ss_cold sample 2,1.2.3,ns,schematic\n")
    assert res.returncode == 1 and "unparsed" in res.stderr


def test_not_a_sample_fails(tmp_path):
    res = run(tmp_path, HEADER + "wake,ss_cold,12,ns,schematic\nwake,ss_cold,13,ns,schematic\n")
    assert res.returncode == 1


def test_single_sample_fails(tmp_path):
    res = run(tmp_path, HEADER + "wake,ss_cold sample 1,12,ns,schematic\n")
    assert res.returncode == 1


def test_listed_row_gives_every_sample_in_order(tmp_path):
    text = HEADER + "".join(f"cm_trim_err,tt sample {n},{v},mV,schematic\n"
                            for n, v in [(2, 1.5), (1, 0.25), (3, 2.75)])
    res = run(tmp_path, text, "--list", "cm_trim_err")
    assert res.returncode == 0, res.stderr
    assert cells(res.stdout, "cm_trim_err", "tt")[2:] == ["3", "2.75", "1.5", "1.25", "mV"]
    assert "| 0.25 | 1.5 | 2.75 |" in res.stdout


def test_repeated_sample_fails(tmp_path):
    text = HEADER + "settle,ss_cold sample 1,1,ns,schematic\nsettle,ss_cold sample 1,2,ns,schematic\n"
    res = run(tmp_path, text)
    assert res.returncode != 0
