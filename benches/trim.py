#!/usr/bin/env python3
"""The command bench "trim" (signoff/alder_drive.toml): the trim search of the on-chip CM
reference cmref, as a tester would make it (the plan, section 7.2; the design review, R27).

At the corner (and mismatch sample) that signoff runs it at, for VREF12 = 1.176, 1.200 and
1.224 V (the reference's +-2%):
  1. one operating point of the whole driver with CMSEL = 1 at code 8 gives the output CM
     error and the string's 16 taps; the tap table by code is those taps in the order the
     decoder selects them, its map taken from a cheap deck of cmref alone (an operating
     point at each code: which tap VOCMI equals), so a decoder fault shows in the table;
  2. the code is chosen from the tap table: the tap nearest to tap 8 less the error, so
     that the output CM, which follows its reference, lands on 0.900 V (choose_code);
  3. a transient of the driver at that code, from power-down through EN's rise, confirms
     it: the output CM averaged once settled.
Decks are written into $SIGNOFF_DIR (tools/decks.py inlines, runs and reads them)
from $SIGNOFF_HEADER, $SIGNOFF_NETLIST and
benches/trim_front.inc (the whole driver, its sequencer's outputs static in normal mode):
the map deck and the op deck first, then the three transients two at a time, one ngspice
thread each (about 40 CPU-s a corner).
Prints `name = number`:
  cm_trim_err_mv       worst |output CM - 0.900 V| of the three transients, at the codes chosen
  cm_trim_step_min_mv  least step between adjacent codes' taps, over the three tap tables
  cm_trim_step_max_mv  greatest step (a non-monotonic table gives a negative least step)
  cm_trim_code_<case>, cm_err8_<case>_mv, cm_trim_err_<case>_mv for each case
    (lo, nom, hi: VREF12 = 1.176, 1.200, 1.224 V)
Exits non-zero, printing no figure, when a simulation fails, a figure is missing or
unparsed, ngspice fell back to a transient operating point, the transient has not settled,
or the transient's tap steps differ from the operating point's (the decks would not hold
the same sample). vocmi_tap_<case>_mv: the transient's reference against its tap.
Writes the record trim_table.txt into $SIGNOFF_DIR (record_text; the datasheet's curve of
the output CM against code is drawn from it) before it prints, so a record that cannot be
written prints no figure.
"""

import math
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
from decks import BenchError, env, figures, inline, kit_cells, run_deck  # noqa: E402,F401
FRONT = "benches/trim_front.inc"
CASES = (("lo", 1.176), ("nom", 1.200), ("hi", 1.224))
VOCM = 0.900
CODES = 16
# the decoder's map: VOCMI at a code equals one tap (it carries no DC current), and the
# next tap is a step (3.8 mV) away
MAP_MATCH_MV = 0.05
MAP_APART_MV = 1.0
NOMINAL = 8
# transient: power-down, EN rises at 100 ns; the output CM is averaged over the last 200 ns
# of 2 us, and must agree within SETTLED_MV with the 200 ns before
T_EN = 100e-9
T_STOP = 2.0e-6
WINDOW = 200e-9
SETTLED_MV = 0.2
# the transient's steps against the operating point's: the string sees only VREF12, so the
# same sample gives the same steps, within a microvolt (the solutions' tolerance shifts a
# whole table by up to 0.1 mV, but not its steps); another draw of the units moves each
# step by 0.024 mV sigma (two draws of a step array's 0.44%), so that some of a table's
# 15 steps move by more than 0.02 mV
SAME_SAMPLE_MV = 0.02


def choose_code(taps, err_v, nominal=NOMINAL):
    """The code whose tap is nearest to tap[nominal] - err_v: the output CM follows its
    reference, so moving the reference by -err_v cancels the error measured at the nominal
    code. taps: the 16 tap voltages by code. Ties go to the lower code. A target beyond the
    table gives the end code (the confirming transient then shows the residual)."""
    if len(taps) != CODES:
        raise BenchError(f"a tap table has {len(taps)} taps, not {CODES}")
    if not all(math.isfinite(t) for t in taps) or not math.isfinite(err_v):
        raise BenchError("a tap or the error is not finite")
    target = taps[nominal] - err_v
    return min(range(CODES), key=lambda c: (abs(taps[c] - target), c))


def steps(taps):
    """Steps between adjacent codes' taps, in order (negative where the table falls)."""
    return [b - a for a, b in zip(taps, taps[1:])]


RECORD = "trim_table.txt"
RECORD_COLUMNS = ("case", "vref12_v", "code", "tap_v", "est_cm_v", "tr_cm_v")


def record_text(where, taps, op_cm, codes, tr_cm):
    """The record trim_table.txt: for each VREF12 case and code, the tap the code selects
    (from the operating point at code 8) and the output CM that tap is estimated to give;
    tr_cm_v only on the chosen code's row ("-" on the others). where: the corner (and
    sample) it ran at; taps: case -> the 16 tap voltages by code; op_cm: case -> output CM
    at code 8; codes: case -> chosen code; tr_cm: case -> its transient's output CM (V)."""
    lines = [
        f"# alder-drive trim search (benches/trim.py), {where}: output CM against code",
        "# tap_v: the tap the code selects, from the operating point of the whole driver at",
        f"#   code {NOMINAL} (CMSEL = 1) in that VREF12 case",
        "# est_cm_v: an estimate, not simulated at that code: the tap plus the output-CM",
        f"#   offset (output CM - tap {NOMINAL}) measured in that same operating point",
        "# tr_cm_v: the chosen code's output CM from its confirming transient; - elsewhere",
        " ".join(RECORD_COLUMNS)]
    for name, vref in CASES:
        offset = op_cm[name] - taps[name][NOMINAL]
        for c in range(CODES):
            tr = f"{tr_cm[name]:.7f}" if c == codes[name] else "-"
            lines.append(f"{name} {vref:.3f} {c} {taps[name][c]:.7f} "
                         f"{taps[name][c] + offset:.7f} {tr}")
    return "\n".join(lines) + "\n"


def deck(title, header, netlist, kit, params, control):
    front = inline(ROOT / FRONT)
    lines = [title, f".include {header}", f".include {netlist}", f".include {kit}", front,
             ".param " + " ".join(f"{k}={v}" for k, v in params), control, ".end"]
    return "\n".join(lines) + "\n"


def op_control():
    """For each VREF12 case (alter of the source only), the operating point at code 8: the
    output CM and the string's 16 taps."""
    lines = ["VEN en0 0 {vdd}", ".control", "set noaskquit"]
    for name, vref in CASES:
        lines += [f"alter vref dc={vref}", "op",
                  "let vcm = (v(outp)+v(outn))/2",
                  f'echo "op_{name}_cm_v = $&vcm"',
                  "let vi = v(xdut.vocmi)",
                  f'echo "op_{name}_vocmi_v = $&vi"']
        for c in range(CODES):
            lines += [f"let t = v(xdut.xcr.tp{c})", f'echo "op_{name}_tap{c}_v = $&t"']
    lines += [".endc"]
    return "\n".join(lines)


def map_deck(title, header, netlist, kit):
    """The cheap deck: cmref alone, enabled with CMSEL = 1, one operating point at each code
    (the trim pins' sources altered); prints VOCMI at each code and the string's taps."""
    lines = [title, f".include {header}", f".include {netlist}", f".include {kit}",
             "VDD vdd 0 {vdd}", "VREF vref12 0 1.2", "VOCM vocm 0 0.9", "VEN en 0 {vdd}",
             "VENB enb 0 0", "VCMSEL cmsel 0 {vdd}"]
    lines += [f"VTRIM{b} trim{b} 0 0" for b in range(4)]
    lines += ["XCR vdd 0 vref12 vocm trim0 trim1 trim2 trim3 cmsel en enb vocmi cmref",
              ".control", "set noaskquit", "op", "let vh = v(vdd)", 'set vhs = "$&vh"']
    for c in range(CODES):
        lines += [f"let t = v(xcr.tp{c})", f'echo "map_tap{c}_v = $&t"']
    for c in range(CODES):
        lines += [f"alter vtrim{b} dc=" + ("$vhs" if (c >> b) & 1 else "0") for b in range(4)]
        lines += ["op", "let t = v(vocmi)", f'echo "map_code{c}_v = $&t"']
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def decoder_map(taps, by_code):
    """Which tap each code selects: the tap that VOCMI equals at that code (within
    MAP_MATCH_MV, and no other tap within MAP_APART_MV)."""
    out = []
    for c, v in enumerate(by_code):
        dist = sorted((abs(v - t), k) for k, t in enumerate(taps))
        if dist[0][0] > MAP_MATCH_MV * 1e-3 or dist[1][0] < MAP_APART_MV * 1e-3:
            raise BenchError(f"trim_map: VOCMI at code {c} ({v:.6f} V) is no single tap")
        out.append(dist[0][1])
    return out


def tran_control(name):
    t1, t0 = T_STOP - WINDOW, T_STOP - 2 * WINDOW
    return "\n".join([
        f"VEN en0 0 pwl(0 0 {T_EN:g} 0 {T_EN + 1e-9:g} {{vdd}})",
        ".save v(outp) v(outn) v(xdut.vocmi) "
        + " ".join(f"v(xdut.xcr.tp{c})" for c in range(CODES)),
        ".control", "set noaskquit",
        f"tran 0.5n {T_STOP:g}",
        "let vcm = (v(outp)+v(outn))/2",
        f"meas tran cm_end avg vcm from={t1:g} to={T_STOP:g}",
        f"meas tran cm_before avg vcm from={t0:g} to={t1:g}",
        f"meas tran vi_end avg v(xdut.vocmi) from={t1:g} to={T_STOP:g}",
        f'echo "tr_{name}_cm_v = $&cm_end"',
        f'echo "tr_{name}_cm_before_v = $&cm_before"',
        f'echo "tr_{name}_vocmi_v = $&vi_end"']
        + [f"meas tran tap{c} avg v(xdut.xcr.tp{c}) from={t1:g} to={T_STOP:g}\n"
           f'echo "tr_{name}_tap{c}_v = $&tap{c}"' for c in range(CODES)]
        + [".endc"])


def main():
    rundir = Path(env("SIGNOFF_DIR"))
    header, netlist = env("SIGNOFF_HEADER"), env("SIGNOFF_NETLIST")
    kit = kit_cells(inline(ROOT / FRONT), rundir / "trim_kit_cells.spice",
                    Path(netlist).read_text())
    title = "alder-drive trim search"

    map_log = run_deck("trim_map", map_deck(title + ": the decoder's map, cmref alone", header,
                                            netlist, kit), rundir, need_op=True)
    mp = figures(map_log, [f"map_tap{c}_v" for c in range(CODES)]
                 + [f"map_code{c}_v" for c in range(CODES)], "trim_map")
    dmap = decoder_map([mp[f"map_tap{c}_v"] for c in range(CODES)],
                       [mp[f"map_code{c}_v"] for c in range(CODES)])
    op_log = run_deck("trim_op", deck(title + ": operating points at code 8", header,
                                      netlist, kit, [("trim", NOMINAL)], op_control()),
                      rundir, need_op=True)
    names = []
    for name, _ in CASES:
        names += [f"op_{name}_cm_v", f"op_{name}_vocmi_v"]
        names += [f"op_{name}_tap{c}_v" for c in range(CODES)]
    op = figures(op_log, names, "trim_op")

    result, step_all, codes, taps = [], [], {}, {}
    for name, vref in CASES:
        # the tap table by code: the string's taps at this operating point, through the
        # decoder's map
        phys = [op[f"op_{name}_tap{c}_v"] for c in range(CODES)]
        taps[name] = [phys[k] for k in dmap]
        if abs(op[f"op_{name}_vocmi_v"] - taps[name][NOMINAL]) > MAP_MATCH_MV * 1e-3:
            raise BenchError(f"trim_op ({name}): VOCMI at code {NOMINAL} is not the tap the "
                             "decoder's map gives")
        err8 = op[f"op_{name}_cm_v"] - VOCM
        codes[name] = choose_code(taps[name], err8)
        step_all += steps(taps[name])
        result.append((f"cm_err8_{name}_mv", err8 * 1e3))

    decks = {name: deck(f"{title}: transient at code {codes[name]}, VREF12 = {vref} V",
                        header, netlist, kit, [("trim", codes[name]), ("vref", vref)],
                        tran_control(name))
             for name, vref in CASES}
    with ThreadPoolExecutor(max_workers=2) as pool:
        jobs = {n: pool.submit(run_deck, f"trim_tran_{n}", t, rundir) for n, t in decks.items()}
        logs = {n: j.result() for n, j in jobs.items()}

    worst, tr_cm = 0.0, {}
    for name, _ in CASES:
        tr = figures(logs[name], [f"tr_{name}_cm_v", f"tr_{name}_cm_before_v",
                                  f"tr_{name}_vocmi_v"]
                     + [f"tr_{name}_tap{c}_v" for c in range(CODES)], f"trim_tran_{name}")
        cm, before = tr[f"tr_{name}_cm_v"], tr[f"tr_{name}_cm_before_v"]
        if abs(cm - before) > SETTLED_MV * 1e-3:
            raise BenchError(f"trim_tran_{name}: the output CM has not settled "
                             f"({before:.6f} then {cm:.6f} V)")
        tr_steps = steps([tr[f"tr_{name}_tap{c}_v"] for c in range(CODES)])
        op_steps = steps([op[f"op_{name}_tap{c}_v"] for c in range(CODES)])
        diff = max(abs(a - b) for a, b in zip(tr_steps, op_steps))
        if diff > SAME_SAMPLE_MV * 1e-3:
            raise BenchError(f"trim_tran_{name}: a step of its tap table is {diff * 1e3:.3f} mV "
                             "from the operating point's: the decks do not hold the same sample")
        tr_cm[name] = cm
        err = abs(cm - VOCM) * 1e3
        worst = max(worst, err)
        result += [(f"cm_trim_code_{name}", codes[name]), (f"cm_trim_err_{name}_mv", err),
                   (f"vocmi_tap_{name}_mv", (tr[f"tr_{name}_vocmi_v"] - taps[name][codes[name]]) * 1e3)]

    out = [("cm_trim_err_mv", worst),
           ("cm_trim_step_min_mv", min(step_all) * 1e3),
           ("cm_trim_step_max_mv", max(step_all) * 1e3)] + result
    for name, value in out:
        if not math.isfinite(value):
            raise BenchError(f"{name} is not finite")
    op_cm = {name: op[f"op_{name}_cm_v"] for name, _ in CASES}
    where = f"corner {os.environ.get('SIGNOFF_CORNER', '(not set)')}"
    if os.environ.get("SIGNOFF_SEED"):
        where += f", seed {os.environ['SIGNOFF_SEED']}"
    (rundir / RECORD).write_text(record_text(where, taps, op_cm, codes, tr_cm))
    for name, value in out:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, subprocess.TimeoutExpired, OSError) as exc:
        print(f"benches/trim.py: {exc}", file=sys.stderr)
        sys.exit(1)
