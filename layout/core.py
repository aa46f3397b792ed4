#!/usr/bin/env python3
"""core: the drawn gain stage of alder-drive (the cell core's schematic), sky130A, gdstk.

Writes build/layout/core.gds (top cell "core"): the input pair cross-quaded in two rows
ABBA / BAAB with dummies, the cascodes above it, the degeneration halves RS and the loads
RL interdigitated with dummies (RL in two mirrored rows, one parallel string a side in
each), the two CC side by side (bottom plate, met3, on the output; top plate, met4, to RZ),
RZ, the starter, a substrate tap ring.

Every device is drawn here: MOS fingers with their contacts, res_high_po_1p41 units with
the kit generator's head geometry (two 0.19 x 2.0 licon slots a head), cap_mim_m3_1 as
capm over a met3 plate with a via3 array to a met4 top plate. Wiring is by hand: each
device row has its own bands of met2 tracks (one a net), met1 stubs drop onto them, and
met3 straps at fixed columns join the bands of one net. Sizes follow the schematic; CC and
RZ are set below and are redrawn from these values.
"""
import os
import sys

import gdstk

# ---- sizes that may change (redrawn from these) ----
CC_W, CC_L = 34.0, 34.0   # cap_mim_m3_1 w, l (um): XCC1, XCC2
RZ_L = 3.0                # res_high_po_1p41 unit length (um) of the nulling resistor
RZ_N = 1                  # RZ units in series a side (XRZ1, XRZ2)

# ---- sizes fixed by the schematic ----
PAIR_WF, PAIR_L, PAIR_NF = 10.0, 0.5, 8  # 8 units of 8 x 10 um: 2 x 2 instances of 160 um
CAS_WF, CAS_L, CAS_NF = 5.0, 0.5, 4      # XMC1, XMC2: w=20 nf=4
RS_L, RL_L = 1.0, 16.0                   # res_high_po_1p41 units
RS_N = 6                                 # RS units in parallel a half (XRS1..XRS1F)

LAY = dict(nwell=(64, 20), diff=(65, 20), tap=(65, 44), poly=(66, 20), licon=(66, 44),
           li=(67, 20), mcon=(67, 44), met1=(68, 20), via1=(68, 44), met2=(69, 20),
           via2=(69, 44), met3=(70, 20), via3=(70, 44), met4=(71, 20), nsdm=(93, 44),
           psdm=(94, 20), npc=(95, 20), lvtn=(125, 44), rpm=(86, 20), polyres=(66, 13),
           capm=(89, 44), bound=(235, 4))
PIN = dict(met1=(68, 16), met2=(69, 16), met3=(70, 16), met4=(71, 16))
TXT = dict(met1=(68, 5), met2=(69, 5), met3=(70, 5), met4=(71, 5))

TOP = gdstk.Cell("core")


def g(v):
    """Snap to the 5 nm grid."""
    return round(v / 0.005) * 0.005


def rect(layer, x0, y0, x1, y1):
    l, d = LAY[layer]
    TOP.add(gdstk.rectangle((g(min(x0, x1)), g(min(y0, y1))), (g(max(x0, x1)), g(max(y0, y1))),
                            layer=l, datatype=d))


def box(layer, xc, yc, w, h):
    rect(layer, xc - w / 2, yc - h / 2, xc + w / 2, yc + h / 2)


def cuts(layer, x0, y0, x1, y1, size, space):
    """Centred array of square cuts inside the rectangle (at least one)."""
    nx = max(1, int((x1 - x0 + space) / (size + space) + 1e-6))
    ny = max(1, int((y1 - y0 + space) / (size + space) + 1e-6))
    sx = (x0 + x1) / 2 - (nx * size + (nx - 1) * space) / 2
    sy = (y0 + y1) / 2 - (ny * size + (ny - 1) * space) / 2
    for i in range(nx):
        for j in range(ny):
            x, y = g(sx + i * (size + space)), g(sy + j * (size + space))
            rect(layer, x, y, x + size, y + size)


# vias with their pads: (cut, size, lower pad, upper pad)
VIA = {"met1": ("via1", 0.15, 0.32, 0.32), "met2": ("via2", 0.2, 0.38, 0.5),
       "met3": ("via3", 0.2, 0.5, 0.5)}
ORDER = ["met1", "met2", "met3", "met4"]


def via(x, y, lo, hi):
    """Stacked vias from metal lo up to metal hi at (x, y), with pads."""
    for m in ORDER[ORDER.index(lo):ORDER.index(hi)]:
        cut, s, plo, phi = VIA[m]
        box(cut, x, y, s, s)
        box(m, x, y, plo, plo)
        box(ORDER[ORDER.index(m) + 1], x, y, phi, phi)


def hwire(layer, x0, x1, y, w):
    rect(layer, x0, y - w / 2, x1, y + w / 2)


def vwire(layer, x, y0, y1, w):
    rect(layer, x - w / 2, y0, x + w / 2, y1)


def label(net, layer, x, y):
    """Port label on metal in the top cell: a pin shape over drawn metal and its text."""
    l, d = PIN[layer]
    TOP.add(gdstk.rectangle((g(x - 0.1), g(y - 0.1)), (g(x + 0.1), g(y + 0.1)), layer=l, datatype=d))
    TOP.add(gdstk.Label(net, (g(x), g(y)), layer=l, texttype=d))
    l, d = TXT[layer]
    TOP.add(gdstk.Label(net, (g(x), g(y)), layer=l, texttype=d))


# ---- devices ----
SD = 0.29    # source/drain strip: 0.06 licon-to-gate, 0.17 licon, 0.06
BAR = 0.5    # gate bar height (poly), beyond a 0.15 gap from the diffusion


def mos(x0, y0, wf, l, nf, flip=False, ptype=False, implants=True):
    """nf vertical fingers of width wf on one diffusion from (x0, y0). S at even strips,
    D at odd ones. The gate bar is on top (flip: below), gate contacts over the S strips.
    Returns the strip centres, the diffusion's y range and the gate-contact y."""
    x1 = x0 + nf * l + (nf + 1) * SD
    y1 = y0 + wf
    rect("diff", x0, y0, x1, y1)
    cx = [x0 + SD / 2 + i * (l + SD) for i in range(nf + 1)]
    ybar0, ybar1 = (y1 + 0.15, y1 + 0.15 + BAR) if not flip else (y0 - 0.15 - BAR, y0 - 0.15)
    for i in range(nf):
        gx = x0 + SD + i * (l + SD)
        if not flip:
            rect("poly", gx, y0 - 0.13, gx + l, ybar1)
        else:
            rect("poly", gx, ybar0, gx + l, y1 + 0.13)
    rect("poly", x0, ybar0, x1, ybar1)
    gy = (ybar0 + ybar1) / 2
    for i, x in enumerate(cx):
        cuts("licon", x - 0.085, y0 + 0.12, x + 0.085, y1 - 0.12, 0.17, 0.17)
        rect("li", x - 0.085, y0 + 0.04, x + 0.085, y1 - 0.04)
        cuts("mcon", x - 0.085, y0 + 0.1, x + 0.085, y1 - 0.1, 0.17, 0.19)
        rect("met1", x - 0.115, y0 + 0.04, x + 0.115, y1 - 0.04)
        if i % 2 == 0:   # gate contact over each S strip
            box("licon", x, gy, 0.17, 0.17)
            box("li", x, gy, 0.33, 0.33)
            box("mcon", x, gy, 0.17, 0.17)
            box("met1", x, gy, 0.32, 0.32)
    rect("npc", x0 - 0.1, gy - 0.2, x1 + 0.1, gy + 0.2)
    if implants:
        rect("psdm" if ptype else "nsdm", x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
    return dict(cx=cx, y0=y0, y1=y1, gy=gy, x1=x1)


def stub(dev, i, y, up):
    """met1 from strip i of a device (or its gate contact, i = 'g<k>') to a track at y."""
    if str(i).startswith("g"):
        x = dev["cx"][int(i[1:])]
        vwire("met1", x, min(dev["gy"], y), max(dev["gy"], y), 0.32)
    else:
        x = dev["cx"][i]
        y_from = dev["y1"] - 0.3 if up else dev["y0"] + 0.3
        vwire("met1", x, min(y_from, y), max(y_from, y), 0.23)
    via(x, y, "met1", "met2")


RES_W, HEAD = 1.41, 2.08


def res(xc, y0, l):
    """res_high_po_1p41 body l from y0 + HEAD; the implants are drawn per row.
    Returns the head centres (bottom, top)."""
    y1 = y0 + 2 * HEAD + l
    rect("poly", xc - RES_W / 2, y0, xc + RES_W / 2, y1)
    rect("polyres", xc - RES_W / 2, y0 + HEAD, xc + RES_W / 2, y1 - HEAD)
    heads = []
    for hy0, hy1 in ((y0 + 0.08, y0 + HEAD), (y1 - HEAD, y1 - 0.08)):
        for sx in (-0.45, 0.26):
            rect("licon", xc + sx, hy0, xc + sx + 0.19, hy1)
        rect("li", xc - RES_W / 2, hy0 - 0.08, xc + RES_W / 2, hy1 + 0.08)
        cuts("mcon", xc - 0.625, hy0 + 0.01, xc + 0.625, hy1 - 0.01, 0.17, 0.19)
        rect("met1", xc - 0.655, hy0 - 0.055, xc + 0.655, hy1 + 0.05)
        heads.append((hy0 + hy1) / 2)
    return heads


def res_row(x0, y0, l, n, pitch=2.41):
    """n units side by side; one psdm, rpm and npc over the row."""
    xs = [x0 + RES_W / 2 + i * pitch for i in range(n)]
    hs = [res(x, y0, l) for x in xs]
    xa, xb, y1 = x0, xs[-1] + RES_W / 2, y0 + 2 * HEAD + l
    for lay, e in (("psdm", 0.11), ("rpm", 0.2), ("npc", 0.095)):
        rect(lay, xa - e, y0 - e, xb + e, y1 + e)
    return xs, hs[0], y1


def mim(x0, y0, w, l):
    """cap_mim_m3_1: capm w x l at (x0, y0) on a met3 plate, met4 top plate over a via3 array."""
    rect("met3", x0 - 0.2, y0 - 0.2, x0 + w + 0.2, y0 + l + 0.2)
    rect("capm", x0, y0, x0 + w, y0 + l)
    rect("met4", x0 + 0.195, y0 + 0.195, x0 + w - 0.195, y0 + l - 0.195)
    cuts("via3", x0 + 0.4, y0 + 0.4, x0 + w - 0.4, y0 + l - 0.4, 0.2, 0.2)


def tap_rect(x0, y0, x1, y1, ntap=False):
    """Substrate (or n-well) tap strip with contacts up to met1."""
    rect("tap", x0, y0, x1, y1)
    rect("nsdm" if ntap else "psdm", x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
    cuts("licon", x0 + 0.12, y0 + 0.12, x1 - 0.12, y1 - 0.12, 0.17, 0.17)
    rect("li", x0 + 0.04, y0 + 0.04, x1 - 0.04, y1 - 0.04)
    cuts("mcon", x0 + 0.1, y0 + 0.1, x1 - 0.1, y1 - 0.1, 0.17, 0.19)
    rect("met1", x0 + 0.04, y0 + 0.04, x1 - 0.04, y1 - 0.04)


def band(nets, y0, pitch=0.8):
    """Track y for each net of a band, from y0 outwards (pitch may be negative)."""
    return {n: y0 + i * pitch for i, n in enumerate(nets)}


def track(y, x0, x1):
    hwire("met2", x0, x1, y, 0.4)


def strap(x, ys, layer="met3"):
    """Vertical strap at x joining tracks at the heights ys (met2 below it)."""
    vwire(layer, x, min(ys) - 0.25, max(ys) + 0.25, 0.5)
    for y in ys:
        via(x, y, "met2", layer)


def build():
    # ================= left column: RS, pair, cascodes, RL (x from 2) =================
    XL = 3.0
    # pair rows: D A B B A D and D B A A B D (A = XM1 side: VGP, DP, SP)
    PAIR_UW = PAIR_NF * PAIR_L + (PAIR_NF + 1) * SD
    DUM_UW = 2 * PAIR_L + 3 * SD
    GAP = 1.0
    pattern = ["A", "B", "B", "A"]
    xs_units = []
    x = XL + DUM_UW + GAP
    for _ in range(4):
        xs_units.append(x)
        x += PAIR_UW + GAP
    x_dumr = x
    pair_x1 = x_dumr + DUM_UW
    xmid = (XL + pair_x1) / 2
    col_r = pair_x1 + 2.0     # right edge of the left column, before the middle tap strip

    # -- RS row (bottom): D (A B B A) x RS_N/2 D, A = SP-CMI (XRS1..), B = CMI-SN (XRS2..),
    # CMI on the bottom heads, the top heads to the SP and SN tracks
    y = 2.0
    rs_side = ["D"] + ["A", "B", "B", "A"] * (RS_N // 2) + ["D"]
    n_rs = len(rs_side)
    rs_x0 = xmid - (n_rs * RES_W + (n_rs - 1) * 1.0) / 2
    rs_xs, (rs_hb, rs_ht), rs_y1 = res_row(rs_x0, y, RS_L, n_rs)
    rect("met1", rs_xs[1] - 0.655, rs_hb - 0.6, rs_xs[-2] + 0.655, rs_hb + 0.6)   # CMI
    label("CMI", "met1", (rs_xs[n_rs // 2 - 1] + rs_xs[n_rs // 2]) / 2, rs_hb)
    t_rs = band(["SP", "SN"], rs_y1 + 0.8)
    for xr, s in zip(rs_xs, rs_side):
        if s == "D":
            continue
        ty = t_rs["SP" if s == "A" else "SN"]
        vwire("met1", xr, rs_ht, ty, 0.4)
        via(xr, ty, "met1", "met2")
    for k in ("SP", "SN"):
        track(t_rs[k], rs_xs[1] - 0.4, rs_xs[-2] + 0.4)
    dummies_res = [(rs_xs[0], y, rs_y1), (rs_xs[-1], y, rs_y1)]

    # -- pair row 1 (flipped: gates and drains below, sources above): D A B B A D
    t1_lo = band(["VGP", "VGN", "DP", "DN"], rs_y1 + 3.2 + 2.4, -0.8)   # from the row outwards
    y_r1 = t1_lo["VGP"] + 1.2
    row1 = [mos(xs_units[i], y_r1, PAIR_WF, PAIR_L, PAIR_NF, flip=True, implants=False)
            for i in range(4)]
    t1_hi = band(["SP", "SN"], y_r1 + PAIR_WF + 0.9)
    # -- pair row 2 (gates and drains above): D B A A B D
    # track order mirrored from row 1 (XM2's nets nearest row 2), so that both sides
    # see the same stub lengths and neighbours over the two rows
    t2_lo = band(["SP", "SN"], t1_hi["SN"] + 2.0)
    y_r2 = t2_lo["SN"] + 0.9
    row2 = [mos(xs_units[i], y_r2, PAIR_WF, PAIR_L, PAIR_NF, implants=False) for i in range(4)]
    t2_hi = band(["VGN", "VGP", "DN", "DP"], y_r2 + PAIR_WF + 0.15 + BAR + 0.7)
    pat2 = ["B", "A", "A", "B"]
    for devs, pat, tg, ts, up in ((row1, pattern, t1_lo, t1_hi, False),
                                  (row2, pat2, t2_hi, t2_lo, True)):
        for d, s in zip(devs, pat):
            gnet, dnet, snet = ("VGP", "DP", "SP") if s == "A" else ("VGN", "DN", "SN")
            for i in range(PAIR_NF + 1):
                if i % 2:
                    stub(d, i, tg[dnet], up)
                else:
                    stub(d, "g%d" % i, tg[gnet], up)
                    stub(d, i, ts[snet], not up)
        for t in (tg, ts):
            for n, ty in t.items():
                track(ty, xs_units[0] - 0.3, xs_units[-1] + PAIR_UW + 0.3)
    # substrate tap across the column between the two pair rows, from the ring to the
    # middle strip (latch-up: every n-diffusion within 15 um of a tap)
    y_tap = (t1_hi["SN"] + t2_lo["SP"]) / 2
    tap_rect(0.6, y_tap - 0.3, col_r, y_tap + 0.3)
    for lay in ("li", "met1"):                         # joined to the ring and the strip
        rect(lay, 0.04, y_tap - 0.26, col_r + 0.56, y_tap + 0.26)
    # dummies at the row ends (all terminals on VSS, tied to the ring or the middle strip)
    dums = []
    for yr, flip in ((y_r1, True), (y_r2, False)):
        for xd in (XL, x_dumr):
            dums.append(mos(xd, yr, PAIR_WF, PAIR_L, 2, flip=flip, implants=False))
    for yr in (y_r1, y_r2):       # one implant and one lvtn over each row
        rect("nsdm", XL - 0.125, yr - 0.125, pair_x1 + 0.125, yr + PAIR_WF + 0.125)
        rect("lvtn", XL + SD - 0.18, yr - 0.18, pair_x1 - SD + 0.18, yr + PAIR_WF + 0.18)
    for d in dums:
        rect("met1", d["cx"][0] - 0.16, d["y0"] + 0.04, d["cx"][-1] + 0.16, d["y1"] - 0.04)
        for i in (0, 2):
            vwire("met1", d["cx"][i], min(d["gy"], d["y0"]), max(d["gy"], d["y1"]), 0.32)

    # -- cascodes above: D C1 C2 D (C1: XP, VCAS, DP)
    CAS_UW = CAS_NF * CAS_L + (CAS_NF + 1) * SD
    tc_lo = band(["DP", "DN"], t2_hi["DP"] + 2.0)
    y_tap2 = (t2_hi["DP"] + tc_lo["DP"]) / 2          # a second tap, under the cascodes
    tap_rect(0.6, y_tap2 - 0.3, col_r, y_tap2 + 0.3)
    for lay in ("li", "met1"):                         # joined to the ring and the strip
        rect(lay, 0.04, y_tap2 - 0.26, col_r + 0.56, y_tap2 + 0.26)
    y_c = tc_lo["DN"] + 0.9
    xc = [xmid - GAP / 2 - CAS_UW - GAP - DUM_UW, xmid - GAP / 2 - CAS_UW, xmid + GAP / 2,
          xmid + GAP / 2 + CAS_UW + GAP]
    cas = [mos(xc[1], y_c, CAS_WF, CAS_L, CAS_NF, implants=False),
           mos(xc[2], y_c, CAS_WF, CAS_L, CAS_NF, implants=False)]
    cdum = [mos(xc[0], y_c, CAS_WF, CAS_L, 2, implants=False),
            mos(xc[3], y_c, CAS_WF, CAS_L, 2, implants=False)]
    rect("nsdm", xc[0] - 0.125, y_c - 0.125, xc[3] + DUM_UW + 0.125, y_c + CAS_WF + 0.125)
    rect("lvtn", xc[0] + SD - 0.18, y_c - 0.18, xc[3] + DUM_UW - SD + 0.18, y_c + CAS_WF + 0.18)
    tc_hi = band(["VCAS", "XP", "XN"], y_c + CAS_WF + 0.15 + BAR + 0.7)
    for d, (snet, dnet) in zip(cas, (("DP", "XP"), ("DN", "XN"))):
        for i in range(CAS_NF + 1):
            if i % 2:
                stub(d, i, tc_hi[dnet], True)
            else:
                stub(d, i, tc_lo[snet], False)
                stub(d, "g%d" % i, tc_hi["VCAS"], True)
    for d in cdum:
        rect("met1", d["cx"][0] - 0.16, d["y0"] + 0.04, d["cx"][-1] + 0.16, d["y1"] - 0.04)
        for i in (0, 2):
            vwire("met1", d["cx"][i], d["y0"], d["gy"], 0.32)
    for n, ty in tc_lo.items():
        track(ty, xc[1] - 0.3, xc[2] + CAS_UW + 0.3)
    track(tc_hi["VCAS"], xc[1] - 0.3, xc[2] + CAS_UW + 0.3)
    label("VCAS", "met2", xmid, tc_hi["VCAS"])

    # met3 straps over the pair, mirrored about its centre: SP DP VGP | VGN DN SN
    sx = {"VGP": xmid - 1.0, "VGN": xmid + 1.0, "DP": xmid - 2.4, "DN": xmid + 2.4,
          "SP": xmid - 3.8, "SN": xmid + 3.8}
    strap(sx["SP"], [t_rs["SP"], t1_hi["SP"], t2_lo["SP"]])
    strap(sx["SN"], [t_rs["SN"], t1_hi["SN"], t2_lo["SN"]])
    strap(sx["DP"], [t1_lo["DP"], t2_hi["DP"], tc_lo["DP"]])
    strap(sx["DN"], [t1_lo["DN"], t2_hi["DN"], tc_lo["DN"]])
    strap(sx["VGP"], [t1_lo["VGP"], t2_hi["VGP"]])
    strap(sx["VGN"], [t1_lo["VGN"], t2_hi["VGN"]])
    for n in ("SP", "SN", "VGP", "VGN"):
        label(n, "met3", sx[n], (t1_hi["SN"] + t2_lo["SN"]) / 2)

    # -- RL: two rows D A B B A A B B A D (A = XP side), each one parallel string of four
    # units a side; row 2 is row 1 mirrored about the VDD track between them, so both rows
    # have VDD and the outputs on their near heads and their links on the far ones
    n_rl = 10
    rl_x0 = xmid - (n_rl * RES_W + (n_rl - 1) * 1.0) / 2
    y_rl = tc_hi["XN"] + 2.4
    rl_xs, (rl_hb, rl_ht), rl_y1 = res_row(rl_x0, y_rl, RL_L, n_rl)
    y_vdd = rl_y1 + 1.2
    y_rl2 = y_vdd + 1.2
    _, (rl2_hb, rl2_ht), rl2_y1 = res_row(rl_x0, y_rl2, RL_L, n_rl)
    for near, far in ((rl_ht, rl_hb), (rl2_hb, rl2_ht)):
        # far heads: A links 1-4 and 5-8 on met2; B links 2-3 and 6-7 by met1 jumpers
        for a, b in ((1, 4), (5, 8)):
            for c in (a, b):
                via(rl_xs[c], far, "met1", "met2")
            track(far, rl_xs[a], rl_xs[b])
        for a, b in ((2, 3), (6, 7)):
            hwire("met1", rl_xs[a], rl_xs[b], far, 1.2)
        # near heads: VDD on 1, 2 (jumper), A link 4-5 (jumper), B link 3-6 (met2),
        # XP on 8, XN on 7
        hwire("met1", rl_xs[1], rl_xs[2], near, 1.2)
        hwire("met1", rl_xs[4], rl_xs[5], near, 1.2)
        for c in (3, 6):
            via(rl_xs[c], near, "met1", "met2")
        track(near, rl_xs[3], rl_xs[6])
        vwire("met1", rl_xs[2], min(near, y_vdd), max(near, y_vdd), 0.4)
        for c in (8, 7):
            via(rl_xs[c], near, "met1", "met3")
    via(rl_xs[2], y_vdd, "met1", "met2")
    for c, n in ((8, "XP"), (7, "XN")):
        vwire("met3", rl_xs[c], tc_hi[n] - 0.25, rl2_hb + 0.25, 0.5)
        via(rl_xs[c], tc_hi[n], "met2", "met3")
    dummies_res += [(rl_xs[0], y_rl, rl_y1), (rl_xs[-1], y_rl, rl_y1),
                    (rl_xs[0], y_rl2, rl2_y1), (rl_xs[-1], y_rl2, rl2_y1)]

    # ================= middle tap strip and right column =================
    xm0 = col_r
    XR = xm0 + 0.6 + 2.0                       # right column starts here
    # -- CC1, CC2 side by side at the bottom, mirrored about xc_mid
    cgap = 2.4
    c1x = XR + 0.2
    c2x = c1x + CC_W + 0.4 + cgap
    xc_mid = (c1x + CC_W + c2x) / 2
    y_cc = 2.0
    mim(c1x, y_cc, CC_W, CC_L)
    mim(c2x, y_cc, CC_W, CC_L)
    xr_end = c2x + CC_W + 0.2
    # -- RZ row above the caps: D A..A B..B D, CZ on the outer units' bottom heads
    n_rz = 2 * RZ_N + 2
    y_rz = y_cc + CC_L + 0.2 + 2.5
    rz_x0 = xc_mid - (n_rz * RES_W + (n_rz - 1) * 1.0) / 2
    rz_xs, (rz_hb, rz_ht), rz_y1 = res_row(rz_x0, y_rz, RZ_L, n_rz)
    dummies_res += [(rz_xs[0], y_rz, rz_y1), (rz_xs[-1], y_rz, rz_y1)]
    ends = {}
    for side, cols in (("P", list(range(1, RZ_N + 1))), ("N", list(range(2 * RZ_N, RZ_N, -1)))):
        for k in range(RZ_N - 1):       # snake: links alternate top, bottom
            hy = rz_ht if k % 2 == 0 else rz_hb
            hwire("met1", rz_xs[cols[k]], rz_xs[cols[k + 1]], hy, 1.2)
        ends[side] = (rz_xs[cols[0]], rz_hb, rz_xs[cols[-1]], rz_ht if RZ_N % 2 else rz_hb)
    # CZ: met4 from each top plate to the outer unit's bottom head
    for side in ("P", "N"):
        xz, yz = ends[side][0], ends[side][1]
        via(xz, yz, "met1", "met4")
        vwire("met4", xz, y_cc + CC_L - 1.0, yz + 0.25, 0.8)

    # -- starter (right column, above RZ): XST1 XST2 XSD1 XSD2 (nfet_01v8) and XSTP
    # below band (from the row down): ENB, OUTP, OUTN, STB, XP, XN; XP, XN are the
    # cascode band's own tracks, continued to the right. ENB is XSTP's gate (a port: high
    # in power-down, so the starter draws nothing there).
    t_st = band(["STB", "OUTN", "OUTP", "ENB"], tc_hi["XN"] + 0.8)
    t_st["XP"], t_st["XN"] = tc_hi["XP"], tc_hi["XN"]
    y_st = t_st["ENB"] + 0.15 + BAR + 0.9
    # mirrored rows: gate and drain below, source above
    sx0 = XR + 1.0
    st = {}
    for nm, l in (("XST1", 0.5), ("XST2", 0.5), ("XSD1", 4.0), ("XSD2", 4.0)):
        st[nm] = mos(sx0, y_st, 1.0, l, 1, flip=True)
        sx0 = st[nm]["x1"] + 1.2
    rect("nsdm", XR + 1.0 - 0.125, y_st - 0.125, sx0 - 1.2 + 0.125, y_st + 1.125)
    # pfet in its n-well, with the n-well tap (VDD)
    xp0 = sx0 + 1.0
    st["XSTP"] = mos(xp0, y_st, 0.42, 8.0, 1, flip=True, ptype=True)
    xp1 = st["XSTP"]["x1"]
    rect("lvtn", xp0 + SD - 0.18, y_st - 0.18, xp1 - SD + 0.18, y_st + 0.42 + 0.18)
    tap_rect(xp1 + 0.8, y_st - 0.1, xp1 + 1.4, y_st + 0.52, ntap=True)
    rect("nwell", xp0 - 0.5, y_st - 0.15 - BAR - 0.6, xp1 + 1.9, y_st + 0.42 + 0.6)
    t_up = band(["VSS", "VDD"], y_st + 2.1)
    # local substrate tap under the VSS track (latch-up: every n-diffusion within 15 um of a tap)
    tap_rect(XR + 0.5, t_up["VSS"] - 0.3, st["XSD2"]["x1"] + 0.5, t_up["VSS"] + 0.3)
    conn = {"XST1": ("STB", "OUTP", "VSS"), "XST2": ("STB", "OUTN", "VSS"),
            "XSD1": ("XP", "STB", "VSS"), "XSD2": ("XN", "STB", "VSS"),
            "XSTP": ("STB", "ENB", "VDD")}
    for nm, (dn, gn, sn) in conn.items():
        d = st[nm]
        stub(d, 1, t_st[dn], False)
        stub(d, "g0", t_st[gn], False)
        stub(d, 0, t_up[sn], True)
    xt = xp1 + 1.1
    vwire("met1", xt, y_st + 0.2, t_up["VDD"], 0.4)
    via(xt, t_up["VDD"], "met1", "met2")
    x_ring_r = xr_end + 2.0
    track(t_st["STB"], XR + 0.5, xp1 + 0.3)
    for n in ("OUTP", "OUTN"):
        track(t_st[n], XR + 0.5, c2x + CC_W - 0.2)
    track(t_st["ENB"], XR + 0.5, x_ring_r - 0.4)
    label("ENB", "met2", x_ring_r - 0.8, t_st["ENB"])
    track(t_up["VSS"], XR + 0.5, x_ring_r + 0.6)
    track(t_up["VDD"], XR + 0.5, xt + 0.2)
    for n in ("XP", "XN"):
        track(t_st[n], xc[1] - 0.3, max(st["XSD2"]["x1"], ends["N"][2]) + 0.3)
    label("XP", "met2", xc[1], t_st["XP"])
    label("XN", "met2", xc[1], t_st["XN"])
    # XP, XN from RZ to their tracks; OUTP, OUTN from the plates to theirs
    for side, n in (("P", "XP"), ("N", "XN")):
        xz, yz = ends[side][2], ends[side][3]
        via(xz, yz, "met1", "met3")
        vwire("met3", xz, yz - 0.25, t_st[n] + 0.25, 0.5)
        via(xz, t_st[n], "met2", "met3")
    for n, xo in (("OUTP", c1x + 0.5), ("OUTN", c2x + CC_W - 0.5)):
        vwire("met3", xo, y_cc, t_st[n] + 0.25, 0.8)
        via(xo, t_st[n], "met2", "met3")
        label(n, "met3", xo, y_rz)
    # VDD: top track over the RL row to the starter's VDD track
    x_vdd = x_ring_r - 1.5
    track(y_vdd, rl_xs[2] - 0.3, x_vdd + 0.3)
    label("VDD", "met2", rl_xs[2], y_vdd)
    strap(x_vdd, [t_up["VDD"], y_vdd])
    track(t_up["VDD"], xt, x_vdd + 0.3)

    # ================= substrate tap ring, middle strip, dummies =================
    y_top = rl2_y1 + 1.5
    X0, Y0, X1, Y1 = 0.0, 0.0, x_ring_r, y_top
    RW = 0.6
    tap_rect(X0, Y0, X1 + RW, Y0 + RW)
    tap_rect(X0, Y1, X1 + RW, Y1 + RW)
    tap_rect(X0, Y0 + RW + 0.3, X0 + RW, Y1 - 0.3)
    tap_rect(X1, Y0 + RW + 0.3, X1 + RW, Y1 - 0.3)
    tap_rect(xm0, Y0 + RW + 0.3, xm0 + RW, Y1 - 0.3)
    for xx in (X0, X1, xm0):          # met1 and psdm over the gaps at the corners
        rect("met1", xx + 0.04, Y0 + 0.04, xx + RW - 0.04, Y1 + RW - 0.04)
        rect("psdm", xx - 0.125, Y0 - 0.125, xx + RW + 0.125, Y1 + RW + 0.125)
    label("VSS", "met1", X0 + RW / 2, (Y0 + Y1) / 2)
    # the starter's VSS track ends on the right ring
    via(X1 + RW / 2, t_up["VSS"], "met1", "met2")
    # dummies: met1 from each to the ring side or the middle strip
    for d in dums + cdum:
        left = d["cx"][0] < xmid
        xa = X0 + RW / 2 if left else xm0 + RW / 2
        hwire("met1", xa, d["cx"][0] if left else d["cx"][-1], (d["y0"] + d["y1"]) / 2, 0.6)
    for xr, ya, yb in dummies_res:
        rect("met1", xr - 0.655, ya + 0.03, xr + 0.655, yb - 0.03)
        to = X0 + RW / 2 if xr < xmid else (xm0 + RW / 2 if xr < xc_mid else X1 + RW / 2)
        hwire("met1", min(to, xr), max(to, xr), ya + 1.0, 0.6)
    return X1 + RW, Y1 + RW


def main():
    out = sys.argv[1] if len(sys.argv) > 1 else "build/layout/core.gds"
    w, h = build()
    rect("bound", 0, 0, w, h)
    lib = gdstk.Library(unit=1e-6, precision=5e-9)
    lib.add(TOP)
    os.makedirs(os.path.dirname(out), exist_ok=True)
    lib.write_gds(out)
    print("core: %.2f x %.2f um = %.0f um2 -> %s" % (w, h, w * h, out))


if __name__ == "__main__":
    main()
