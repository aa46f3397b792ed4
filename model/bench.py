#!/usr/bin/env python3
"""The command bench "model" (signoff/alder_drive.toml): simulates the driver's blocks at
one corner, feeds the model (model/alder_model.py) and prints its figures beside the
transistors' settling, as `name = number` lines.

signoff runs it from the project's root with SIGNOFF_DIR (the run folder), SIGNOFF_HEADER
(models, corner, temperature, seed, vdd), SIGNOFF_NETLIST (the cells of cell = [...], the
core extracted), SIGNOFF_CORNER and SIGNOFF_TEMP set. Every deck is written into the run
folder: its title, the header, the netlist, then the deck's text with the project's
.include files inlined and $ROOT written as the project's root (tools/decks.py, shared
with benches/trim.py). Simulations, one ngspice
thread each (signoff's start-up file), two at a time:
    loops     benches/loops.sp as it is: fc_dm_hz, pm_dm_deg, t_dm_10k_db, tau_f_ns, ...
    settle    benches/settle.sp as it is, measured by tools/settle.py: the transistors
    op        benches/model_op.sp: the slew currents, CC, the SAR capacitor, offset, noise
    idd, ipd  benches/idd.sp and benches/ipd.sp as they are: enabled and power-down current
              (ipd holds the routed sequencer's kit cells in reset, so its share is in it;
              the kit cells that the netlist lacks are added from the kit's SPICE)
    seq       benches/model_seq.sp: the sequencer's kit cells (spice/seq_cells.spice),
              enabled (its share of the enabled current) and in reset (printed alone)
    loops_g1, settle_g1, op_g1   the same in the gain-1 range (the plan, section 7.1):
              benches/loops_g1.sp and benches/settle_g1.sp as they are, model_op.sp with
              GSEL = 1; the model's settling against the transistors' (agree_g1_pct) and
              the noise into the SAR (vn_out_g1_uv) in gain 1
Exits non-zero, printing no model figure, when a simulation fails, a figure is missing or
unparsed, or ngspice fell back to a transient operating point.
"""

import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import alder_model as m  # noqa: E402
from decks import BenchError, env, inline, kit_cells, run_deck  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]

# The main bench's duty cycle (benches/main.sp): EN rises, 1 us later the SAR switch tracks
# for 150 ns and opens; the driver is on from EN to the end of the track.
T_WAKE = 1.0e-6
T_TRACK = 150e-9
RATES = (1e6, 100e3, 10e3, 1e3)              # conversion rates for the average current
STEP = 1.0                                   # settle bench: 1.0 V differential output step
SETTLE_ARGS = ["--edges", "2000e-9,2400e-9", "--window", "400e-9", "--expect", "1.0"]
# SNR into the SAR: a 1.2 Vpp differential sine, against a 10-bit converter whose full
# scale is that same 1.2 Vpp differential, and kT/C of the 2 pF a side that the op deck
# measures.
SIGNAL_PP = 1.2
FULL_SCALE_PP = 1.2
BITS = 10
A_VT = 5.46e-3                               # V um, nfet_01v8_lvt (Pelgrom's A_VT)
NOISE_OVER_SIGNAL = 1.5                      # noise gain 3 over signal gain 2

LOOPS = ["fc_dm_hz", "pm_dm_deg", "t_dm_10k_db", "tau_in_ns", "tau_f_ns", "rf_kohm",
         "rin_kohm", "cf_pf", "c_sum_pf", "op_outp_v", "op_outn_v"]
OP = ["i_tail_p_a", "i_tail_n_a", "i_inj_a", "i_outstage_a", "vod0_v", "voc0_v", "c_cc_f",
      "c_sar_f", "onoise_total_v", "onoise_1m_vrthz", "inoise_1m_vrthz",
      "rnoise_on_vrthz", "rnoise_in_arthz"]
SEQ = ["iseq_on_a", "iseq_off_a"]


def deck_text(deck, header, netlist, params=(), netlist_too=True, kit=None):
    """A deck for ngspice: title, header, netlist (and kit cells), parameters, then the
    deck's body."""
    body = inline(ROOT / deck).split("\n", 1)
    title, rest = body[0], body[1] if len(body) > 1 else ""
    lines = [title, f".include {header}"]
    if netlist_too:
        lines.append(f".include {netlist}")
    if kit is not None:
        lines.append(f".include {kit}")
    lines += [f".param {k}={v}" for k, v in params]
    return "\n".join(lines) + "\n" + rest + "\n"


def subckt_lines(text, name):
    """Lines of subcircuit NAME in a netlist (continuation lines joined)."""
    joined = re.sub(r"\n\+", " ", text)
    mm = re.search(rf"^\.subckt\s+{name}\s.*?^\.ends", joined, re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if not mm:
        raise BenchError(f"no .subckt {name} in the netlist")
    return mm.group(0).splitlines()


def params_of(line):
    return {k.lower(): v for k, v in re.findall(r"(\w+)\s*=\s*(\S+)", line)}


def read_netlist(netlist):
    """From the core's netlist: CC (the cap_mim from OUTP or OUTN to the drain side) and the
    pair's gate area a side (the nfet_01v8_lvt devices with gate VGP)."""
    core = subckt_lines(Path(netlist).read_text(), "core")
    ccs, wl = [], 0.0
    for line in core[1:-1]:
        tok = line.split()
        if not tok or tok[0].startswith("*"):
            continue
        nodes = [t for t in tok[1:] if "=" not in t]
        p = params_of(line)
        if "cap_mim_m3_1" in line and any(n.upper() in ("OUTP", "OUTN") for n in nodes[:2]):
            ccs.append((float(p["w"]), float(p["l"])))
        if "nfet_01v8_lvt" in line and len(nodes) >= 4 and nodes[1].upper() == "VGP":
            wl += float(p["w"]) * float(p["l"])
    if len(ccs) != 2 or ccs[0] != ccs[1]:
        raise BenchError(f"the core's netlist has no pair of equal CC on OUTP/OUTN: {ccs}")
    if wl <= 0:
        raise BenchError("the core's netlist has no pair device with its gate on VGP")
    return ccs[0], wl


def read_sar_cap():
    for line in (ROOT / "benches/sarload.spice").read_text().splitlines():
        if line.upper().startswith("XC1 ") and "cap_mim_m3_1" in line:
            p = params_of(line)
            return float(p["w"]), float(p["l"])
    raise BenchError("benches/sarload.spice: no XC1 cap_mim_m3_1")


def with_gsel_1(text, deck):
    """A deck's text with its range pin's parameter set to 1 (the gain-1 range) in place of 0."""
    line = "\n.param gsel=0\n"
    if text.count(line) != 1:
        raise BenchError(f"{deck}: no single '.param gsel=0' line to set the gain-1 range")
    return text.replace(line, "\n.param gsel=1\n")


def measure_settle(wrdata, rundir):
    """tools/settle.py on a settle deck's record in the run folder: t_settle in s."""
    p = subprocess.run([sys.executable, str(ROOT / "tools/settle.py"), wrdata, *SETTLE_ARGS],
                       cwd=ROOT, capture_output=True, text=True,
                       env={**os.environ, "SIGNOFF_DIR": str(rundir)})
    sys.stderr.write(p.stderr)
    if p.returncode != 0:
        raise BenchError(f"tools/settle.py could not measure {wrdata}")
    return m.parse_figures(p.stdout, ["t_settle_ns"], "settle.py")["t_settle_ns"] * 1e-9


def range_model(lp, op):
    """The model in one range, from that range's loops and op figures: G0 = (Rf + Ron_r) /
    (Rs + Rin + Ron) (Rin1 in gain 1), the slew rate and the settling of a 1.0 V step.
    Returns (g0, sr, c_load, settle dict)."""
    g0 = lp["rf_kohm"] / lp["rin_kohm"]
    # slew: the pair's current a side = the tail less half the injector's current (it enters
    # between the degeneration halves); the sink = half the output stage's supply current
    i_pair = 0.5 * (op["i_tail_p_a"] + op["i_tail_n_a"] - op["i_inj_a"])
    i_sink = 0.5 * op["i_outstage_a"]
    # the falling output: its SAR cap and the feedback capacitors (Cf, and Cf1 in gain 1)
    c_load = op["c_sar_f"] + lp["cf_pf"] * 1e-12
    sr = m.slew_rate(i_pair, op["c_cc_f"], i_sink, c_load)
    st = m.settle(lp["fc_dm_hz"], lp["pm_dm_deg"], lp["tau_f_ns"] * 1e-9,
                  lp["tau_in_ns"] * 1e-9, g0, STEP, sr)
    return g0, sr, c_load, st


def main():
    rundir = Path(env("SIGNOFF_DIR"))
    header, netlist = env("SIGNOFF_HEADER"), env("SIGNOFF_NETLIST")
    temp = float(env("SIGNOFF_TEMP"))
    seq_cells = ROOT / "spice/seq_cells.spice"
    if not seq_cells.is_file():
        raise BenchError("spice/seq_cells.spice is missing (the sequencer's kit cells)")
    seq_text = seq_cells.read_text()
    kit_seq = kit_cells(seq_text, rundir / "kit_cells.spice", need_some=True)
    # the ipd deck holds the sequencer's cells too (XSEQC): the kit cells that the
    # sign-off's netlist does not carry already
    kit_more = kit_cells(seq_text, rundir / "kit_cells_ipd.spice", Path(netlist).read_text(),
                         need_some=True)
    (wcc, lcc), wl_pair = read_netlist(netlist)
    wcs, lcs = read_sar_cap()
    decks = {
        "loops": deck_text("benches/loops.sp", header, netlist),
        "settle": deck_text("benches/settle.sp", header, netlist),
        "idd": deck_text("benches/idd.sp", header, netlist),
        "ipd": deck_text("benches/ipd.sp", header, netlist, kit=kit_more),
        "seq": deck_text("benches/model_seq.sp", header, netlist, netlist_too=False)
               .replace("$KIT_CELLS", str(kit_seq)),
        "loops_g1": deck_text("benches/loops_g1.sp", header, netlist),
        "settle_g1": deck_text("benches/settle_g1.sp", header, netlist),
    }
    op_params = [("wcc", wcc), ("lcc", lcc), ("wcs", wcs), ("lcs", lcs)]
    decks["op"] = deck_text("benches/model_op.sp", header, netlist, op_params)
    decks["op_g1"] = with_gsel_1(decks["op"], "benches/model_op.sp")
    with ThreadPoolExecutor(max_workers=2) as pool:
        jobs = {k: pool.submit(run_deck, k, v, rundir, k in ("loops", "op", "loops_g1", "op_g1"))
                for k, v in decks.items()}
        logs = {k: j.result() for k, j in jobs.items()}

    lp = m.parse_figures(logs["loops"], LOOPS, "loops")
    op = m.parse_figures(logs["op"], OP, "op")
    idd = m.parse_figures(logs["idd"], ["idd_ma"], "idd")["idd_ma"] * 1e-3
    ipd = m.parse_figures(logs["ipd"], ["ipd_ua"], "ipd")["ipd_ua"] * 1e-6
    sq = m.parse_figures(logs["seq"], SEQ, "seq")
    t_tr = measure_settle("settle.txt", rundir)

    # gain: G0 = (Rf + Ron_r) / (Rs + Rin + Ron), T from the loop gain at 10 kHz
    g0, sr, c_load, st = range_model(lp, op)
    i_pair = 0.5 * (op["i_tail_p_a"] + op["i_tail_n_a"] - op["i_inj_a"])
    i_sink = 0.5 * op["i_outstage_a"]
    t0 = 10 ** (lp["t_dm_10k_db"] / 20)
    gain = m.closed_loop_gain(g0, t0)
    agree = 100 * abs(st["t_settle"] - t_tr) / t_tr
    # the gain-1 range: the same model on its own loops, op and settle decks
    lp1 = m.parse_figures(logs["loops_g1"], LOOPS, "loops_g1")
    op1 = m.parse_figures(logs["op_g1"], OP, "op_g1")
    t_tr1 = measure_settle("settle_g1.txt", rundir)
    g01, sr1, c_load1, st1 = range_model(lp1, op1)
    gain1 = m.closed_loop_gain(g01, 10 ** (lp1["t_dm_10k_db"] / 20))
    agree1 = 100 * abs(st1["t_settle"] - t_tr1) / t_tr1
    # offset: the systematic part at zero input, input-referred; the pair's sigma (Pelgrom)
    vos_sys = op["vod0_v"] / gain
    vos_pair = m.offset_pair_sigma(A_VT, wl_pair, NOISE_OVER_SIGNAL)
    # noise: .noise at this corner (an estimate: ngspice has no periodic noise analysis and
    # its devices are silent in transient); output over 1 kHz..1 GHz, the band the sample
    # sees (the track's RC, 0.6 ns, passes all of the driver's closed-loop band)
    r_unit = op["rnoise_on_vrthz"] / op["rnoise_in_arthz"]         # |Z| of the unit
    r_ratio = op["rnoise_on_vrthz"] ** 2 / (4 * m.K_BOLTZMANN * (temp + 273.15) * r_unit)
    if not 0.8 < r_ratio < 1.25:
        raise BenchError(f"a res_high_po unit's noise is {r_ratio:.3f} x 4kTR: poly resistors "
                         "do not make noise in this .noise")
    vn_out2 = op["onoise_total_v"] ** 2
    n_q = m.quantisation(FULL_SCALE_PP, BITS)
    n_ktc = m.ktc_diff(temp, op["c_sar_f"])
    snr = m.snr_db(SIGNAL_PP, n_q + n_ktc + vn_out2)
    vn_out2_g1 = op1["onoise_total_v"] ** 2
    snr_g1 = m.snr_db(SIGNAL_PP, n_q + m.ktc_diff(temp, op1["c_sar_f"]) + vn_out2_g1)
    # average current: on from EN to the end of the track, the sequencer's share added
    t_on = T_WAKE + T_TRACK
    # (the ipd deck already holds the sequencer's cells in reset: its share is in ipd)
    i_on = idd + sq["iseq_on_a"]
    i_off = ipd

    figures = [
        ("t_settle_model_ns", st["t_settle"] * 1e9),
        ("t_settle_ns", t_tr * 1e9),
        ("agree_pct", agree),
        ("t_linear_model_ns", st["t_linear"] * 1e9),
        ("t_slew_model_ns", st["t_slew"] * 1e9),
        ("tau_slow_model_ns", st["tau_slow"] * 1e9),
        ("slew_v_per_us", sr * 1e-6),
        ("gain_model", gain),
        ("gain_ideal", g0),
        ("gain_err_loop_pct", 100 * (gain / g0 - 1)),
        ("vos_sys_mv", vos_sys * 1e3),
        ("vos_pair_sigma_mv", vos_pair * 1e3),
        ("vn_out_uv", math.sqrt(vn_out2) * 1e6),
        ("vn_in_uv", math.sqrt(vn_out2) / gain * 1e6),
        ("vn_in_1mhz_nv_rthz", op["inoise_1m_vrthz"] * 1e9),
        ("rnoise_ratio", r_ratio),
        ("ktc_uv", math.sqrt(n_ktc) * 1e6),
        ("quant_uv", math.sqrt(n_q) * 1e6),
        ("snr_db", snr),
        ("i_on_ua", i_on * 1e6),
        ("i_off_ua", i_off * 1e6),
        ("iseq_on_ua", sq["iseq_on_a"] * 1e6),
        ("iseq_off_na", sq["iseq_off_a"] * 1e9),
        ("t_on_ns", t_on * 1e9),
    ]
    for rate in RATES:
        figures.append((f"iavg_{int(rate / 1e3)}k_ua", m.average_current(rate, t_on, i_on, i_off) * 1e6))
    figures += [
        ("fc_dm_hz", lp["fc_dm_hz"]), ("pm_dm_deg", lp["pm_dm_deg"]),
        ("t_dm_10k_db", lp["t_dm_10k_db"]), ("tau_in_ns", lp["tau_in_ns"]),
        ("tau_f_ns", lp["tau_f_ns"]), ("i_pair_ua", i_pair * 1e6), ("i_sink_ua", i_sink * 1e6),
        ("cc_pf", op["c_cc_f"] * 1e12), ("c_load_pf", c_load * 1e12),
        ("c_sar_pf", op["c_sar_f"] * 1e12), ("idd_ua", idd * 1e6), ("ipd_ua", ipd * 1e6),
        ("t_settle_g1_model_ns", st1["t_settle"] * 1e9),
        ("t_settle_g1_ns", t_tr1 * 1e9),
        ("agree_g1_pct", agree1),
        ("t_linear_g1_model_ns", st1["t_linear"] * 1e9),
        ("t_slew_g1_model_ns", st1["t_slew"] * 1e9),
        ("tau_slow_g1_model_ns", st1["tau_slow"] * 1e9),
        ("slew_g1_v_per_us", sr1 * 1e-6),
        ("gain_g1_model", gain1),
        ("gain_g1_ideal", g01),
        ("vn_out_g1_uv", math.sqrt(vn_out2_g1) * 1e6),
        ("snr_g1_db", snr_g1),
        ("fc_dm_g1_hz", lp1["fc_dm_hz"]), ("pm_dm_g1_deg", lp1["pm_dm_deg"]),
        ("tau_in_g1_ns", lp1["tau_in_ns"]), ("tau_f_g1_ns", lp1["tau_f_ns"]),
        ("c_load_g1_pf", c_load1 * 1e12),
    ]
    for name, value in figures:
        if not math.isfinite(value):
            raise BenchError(f"{name} is not finite")
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, m.ModelError, subprocess.TimeoutExpired, OSError) as exc:
        print(f"model/bench.py: {exc}", file=sys.stderr)
        sys.exit(1)
