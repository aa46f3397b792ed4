"""Tests of flow/run_flow.py's reading of the final OpenSTA log and the router's reports.

Each case hands the functions text shaped like OpenROAD's output, with a known answer.
"""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("run_flow", ROOT / "flow" / "run_flow.py")
run_flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(run_flow)

ANT = "[INFO ANT-0002] Found {n} net violations.\n[INFO ANT-0001] Found {p} pin violations.\n"


def sta(slow=(46.9, 0.64), fast=(48.6, 0.16), nets=0, pins=0):
    return (f"alder_slack slow setup {slow[0]} hold {slow[1]}\n"
            f"alder_slack fast setup {fast[0]} hold {fast[1]}\n"
            + ANT.format(n=nets, p=pins) + f"alder_antenna_nets {nets}\n")


def test_worst_of_four_slacks_either_corner():
    assert run_flow.sta_figures(sta())[0] == pytest.approx(0.16)
    assert run_flow.sta_figures(sta(slow=(46.9, 0.16), fast=(48.6, 0.64)))[0] == pytest.approx(0.16)
    assert run_flow.sta_figures(sta(slow=(-2.5, 0.64)))[0] == pytest.approx(-2.5)
    assert run_flow.sta_figures(sta(fast=(48.6, -0.3)))[0] == pytest.approx(-0.3)


def test_antennas_nets_and_pins_add():
    assert run_flow.sta_figures(sta(nets=2, pins=3))[1] == 5


@pytest.mark.parametrize("text", [
    "",                                                         # nothing ran
    sta().replace("alder_slack fast", "alder_slock fast"),      # a corner missing
    sta(fast=(1e30, 0.16)),                                     # no timed path
    sta().replace("alder_antenna_nets 0\n", ""),                # no antenna count
    "Error: final_sta.tcl, 4 cannot open file\n" + sta(),       # OpenROAD error
])
def test_sta_log_garbled_fails(text):
    with pytest.raises(ValueError):
        run_flow.sta_figures(text)


def test_router_count_is_the_last_iteration():
    log = ("[INFO DRT-0199]   Number of violations = 3.\n"
           "[INFO DRT-0199]   Number of violations = 0.\n")
    assert run_flow.router_drc(log, "") == 0
    assert run_flow.router_drc(log.replace("= 0.", "= 7."), "violation type: Short\n") == 7


@pytest.mark.parametrize("log,rpt", [
    ("", ""),                                                   # no count in the log
    ("[INFO DRT-0199]   Number of violations = 0.\n", None),    # report missing
    ("[INFO DRT-0199]   Number of violations = 0.\n", "violation type: Short\n"),  # disagree
])
def test_router_reports_garbled_fail(log, rpt):
    with pytest.raises(ValueError):
        run_flow.router_drc(log, rpt)
