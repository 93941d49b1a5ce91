import math
import sys
from pathlib import Path

import gdstk

DEVICES = Path("build/layout/devices")
OUTPUT = Path("build/gds")

LAYERS = {
    "Activ": 1, "GatPoly": 5, "Cont": 6, "Metal1": 8, "Metal2": 10, "pSD": 14, "Via1": 19,
    "Via2": 29, "Metal3": 30, "NWell": 31, "Via3": 49, "Metal4": 50, "Via4": 66, "Metal5": 67,
    "TopVia1": 125, "TopMetal1": 126,
}
PIN, TEXT = 2, 25

# VIA RULES
# Pads enclose their cuts by 0.1 um on every side, which covers the end-of-line rules of every
# metal and lifts a single-cut pad above the minimum metal area.
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
CUTS = {  # lower metal: (cut, size, space, lower enclosure, upper enclosure)
    "Metal1": ("Via1", 0.19, 0.22, 0.1, 0.1),
    "Metal2": ("Via2", 0.19, 0.22, 0.1, 0.1),
    "Metal3": ("Via3", 0.19, 0.22, 0.1, 0.1),
    "Metal4": ("Via4", 0.19, 0.22, 0.1, 0.1),
    "Metal5": ("TopVia1", 0.42, 0.42, 0.1, 0.42),
}
PAD = {"Metal1": 0.3, "Metal2": 0.39, "Metal3": 0.39, "Metal4": 0.39, "Metal5": 0.62, "TopMetal1": 1.64}

# MOS WIRING RULES
STRIP_PAD = 0.25        # Metal1 widening under a Via1 on a 0.16 um source or drain strip
BAR = 0.7               # Metal2 source and drain bars, two Via1 rows
GATE_GAP = 0.13         # GatPoly bar to Activ
GATE_HEIGHT = 0.42


def snap(value):
    return round(value / 0.005) * 0.005


def centre(box):
    return (box[0] + box[2]) / 2, (box[1] + box[3]) / 2


def rect(cell, layer, x0, y0, x1, y1, datatype=0):
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=LAYERS[layer], datatype=datatype))
    return (x0, y0, x1, y1)


def wire(cell, layer, points, width):
    # Each segment runs half a width past its ends, so corners fill
    half = width / 2
    for (xa, ya), (xb, yb) in zip(points, points[1:]):
        if xa != xb and ya != yb:
            raise ValueError(f"{layer} segment {xa},{ya} to {xb},{yb} is not straight")
        rect(cell, layer, min(xa, xb) - half, min(ya, yb) - half, max(xa, xb) + half, max(ya, yb) + half)


def cuts(cell, layer, size, space, x, y, columns, rows):
    pitch = size + space
    for column in range(columns):
        for row in range(rows):
            cx = x + (column - (columns - 1) / 2) * pitch
            cy = y + (row - (rows - 1) / 2) * pitch
            rect(cell, layer, cx - size / 2, cy - size / 2, cx + size / 2, cy + size / 2)


def via_stack(cell, x, y, bottom, top, columns=1, rows=1, bottom_pad=True):
    first, last = METALS.index(bottom), METALS.index(top)
    for level in range(first, last):
        lower, upper = METALS[level], METALS[level + 1]
        cut, size, space, enclose_lower, enclose_upper = CUTS[lower]
        span_x = columns * size + (columns - 1) * space
        span_y = rows * size + (rows - 1) * space
        cuts(cell, cut, size, space, x, y, columns, rows)
        for metal, enclosure in ((lower, enclose_lower), (upper, enclose_upper)):
            if metal == bottom and not bottom_pad:
                continue
            half_x = max(span_x + 2 * enclosure, PAD[metal]) / 2
            half_y = max(span_y + 2 * enclosure, PAD[metal]) / 2
            rect(cell, metal, x - half_x, y - half_y, x + half_x, y + half_y)


def pin(cell, layer, box, name):
    x0, y0, x1, y1 = box
    rect(cell, layer, x0, y0, x1, y1, datatype=PIN)
    cell.add(gdstk.Label(name, ((x0 + x1) / 2, (y0 + y1) / 2), layer=LAYERS[layer], texttype=TEXT))


class Device:
    def __init__(self, library, top, name, origin, rotation=0):
        known = {cell.name: cell for cell in library.cells}
        if name in known:
            self.cell = known[name]
        else:
            source = gdstk.read_gds(DEVICES / f"{name}.gds")
            self.cell = next(cell for cell in source.cells if cell.name == name)
            library.add(self.cell)
        self.origin = origin
        self.rotation = rotation
        top.add(gdstk.Reference(self.cell, origin, rotation=math.radians(rotation)))

    def point(self, x, y):
        turns = round(self.rotation / 90) % 4
        for _ in range(turns):
            x, y = -y, x
        return snap(x + self.origin[0]), snap(y + self.origin[1])

    def boxes(self, layer, datatype=0):
        found = set()
        for polygon in self.cell.polygons:
            if (polygon.layer, polygon.datatype) == (LAYERS[layer], datatype):
                (x0, y0), (x1, y1) = polygon.bounding_box()
                (ax, ay), (bx, by) = self.point(x0, y0), self.point(x1, y1)
                found.add((min(ax, bx), min(ay, by), max(ax, bx), max(ay, by)))
        return sorted(found)


def place(library, top, name, origin, rotation=0):
    return Device(library, top, name, origin, rotation)


def mos(cell, device, drain_low, gate_reach=None, draw_bars=True):
    # The PCell's strips alternate source and drain from the left, and its fingers are not joined.
    # The drain bar runs low in the device when drain_low is set, and the gate's Metal1 bar is
    # stretched to gate_reach for a via stack beside the device. Fingers under 2.2 um have no room
    # for two bars, so draw_bars=False leaves the strips to the caller (returned as strips).
    if device.rotation:
        raise ValueError(f"{device.cell.name}: MOS wiring expects an unrotated device")
    active = max(device.boxes("Activ"), key=lambda box: (box[2] - box[0]) * (box[3] - box[1]))
    x0, y0, x1, y1 = active
    strips = [box for box in device.boxes("Metal1") if box[1] <= y0 + 0.2 and box[3] >= y1 - 0.2]
    centres = sorted({snap((box[0] + box[2]) / 2) for box in strips})
    fingers = sorted({(box[0], box[2]) for box in device.boxes("GatPoly") if box[1] < y0 and box[3] > y1})
    if len(centres) != len(fingers) + 1:
        raise ValueError(f"{device.cell.name}: {len(centres)} strips for {len(fingers)} fingers")

    # SOURCE AND DRAIN BARS
    low, high = y0 + 0.25, y1 - 0.25 - BAR
    bars = {"strips": centres}
    for role, parity in (("source", 0), ("drain", 1)) if draw_bars else ():
        bottom = low if (role == "drain") == drain_low else high
        chosen = centres[parity::2]
        for centre in chosen:
            rect(cell, "Metal1", centre - STRIP_PAD / 2, bottom - 0.01, centre + STRIP_PAD / 2, bottom + BAR + 0.01)
            for row in (bottom + 0.05, bottom + BAR - 0.24):
                rect(cell, "Via1", centre - 0.095, row, centre + 0.095, row + 0.19)
        bars[role] = rect(cell, "Metal2", chosen[0] - 0.15, bottom, chosen[-1] + 0.15, bottom + BAR)

    # GATE BAR
    gate_bottom = y1 + GATE_GAP
    rect(cell, "GatPoly", fingers[0][0] - 0.1, gate_bottom, fingers[-1][1] + 0.1, gate_bottom + GATE_HEIGHT)
    centre_y = gate_bottom + GATE_HEIGHT / 2
    for left, right in fingers:
        cuts(cell, "Cont", 0.16, 0.18, (left + right) / 2, centre_y, 1, 1)
    reach_left = min(fingers[0][0], gate_reach) if gate_reach is not None else fingers[0][0]
    reach_right = max(fingers[-1][1], gate_reach) if gate_reach is not None else fingers[-1][1]
    bars["gate"] = rect(cell, "Metal1", reach_left - 0.05, centre_y - 0.13, reach_right + 0.05, centre_y + 0.13)
    bars["gate_y"] = snap(centre_y)
    bars["active"] = active
    return bars


def balun(library):
    top = library.new_cell("balun")

    # DEVICES
    # The MIM's bottom plate (Metal5) is on the PMOS gate node. There its 14 fF or so to substrate
    # trims the coupling ratio by about 1%, where on rfin it would load the input match directly.
    cc = place(library, top, "balun_xcc", (0, 0))
    mn = place(library, top, "balun_xmn", (38, 4))
    tap_mn = place(library, top, "balun_tap_mn", (45.1, 4))
    mp = place(library, top, "balun_xmp", (38, 18))
    tap_mp = place(library, top, "balun_tap_mp", (47.4, 18))
    rf = place(library, top, "balun_xrf", (50, 11))
    sw = place(library, top, "balun_xsw", (56, 18))
    tap_sw = place(library, top, "balun_tap_sw", (59, 18))
    rb = place(library, top, "balun_xrb", (56.5, 14))
    hold = place(library, top, "balun_xhold", (0.5, -2.5), rotation=-90)
    foot = place(library, top, "balun_xfoot", (64, 4))
    tap_foot = place(library, top, "balun_tap_foot", (75.2, 4))

    n = mos(top, mn, drain_low=False, gate_reach=37.4)
    f = mos(top, foot, drain_low=True, gate_reach=63.2)
    p = mos(top, mp, drain_low=True, gate_reach=37.4)
    s = mos(top, sw, drain_low=True, gate_reach=55.4)

    # WELL AROUND THE PMOS AND ITS TAP
    well_pmos = mp.boxes("NWell")[0]
    well_tap = tap_mp.boxes("NWell")[0]
    rect(top, "NWell", well_pmos[0], well_pmos[1], well_tap[2], well_pmos[3])

    # IN: NMOS GATE TO THE MIM TOP PLATE
    via_stack(top, 37.4, n["gate_y"], "Metal1", "TopMetal1")
    plate = cc.boxes("TopMetal1")[0]
    wire(top, "TopMetal1", [(plate[2] - 1, n["gate_y"]), (37.4, n["gate_y"])], 1.64)
    pin(top, "Metal3", (37.205, n["gate_y"] - 0.195, 37.595, n["gate_y"] + 0.195), "in")

    # GATE: MIM BOTTOM PLATE, PMOS GATE, FEED AND HOLD RESISTORS
    bottom_plate = cc.boxes("Metal5")[0]
    via_stack(top, 37.4, p["gate_y"], "Metal1", "Metal5")
    wire(top, "Metal5", [(bottom_plate[2] - 1, p["gate_y"]), (37.4, p["gate_y"])], 0.5)
    feed_end, gate_end = sorted(rb.boxes("Metal1", PIN), key=lambda box: -box[1])
    gate_x, gate_y = centre(gate_end)
    via_stack(top, gate_x, gate_y, "Metal1", "Metal5", columns=2, bottom_pad=False)
    wire(top, "Metal5", [(bottom_plate[2] - 1, gate_y), (gate_x, gate_y)], 0.5)
    hold_gate, hold_bias = sorted(hold.boxes("Metal1", PIN))
    hold_x, hold_y = centre(hold_gate)
    via_stack(top, hold_x, hold_y, "Metal1", "Metal5", bottom_pad=False)
    wire(top, "Metal5", [(hold_x, hold_y), (hold_x, bottom_plate[1] + 1)], 0.5)

    # OUT: DRAINS TO THE FEEDBACK RESISTOR
    out_x = 42.0
    for bar in (n["drain"], p["drain"]):
        via_stack(top, out_x, centre(bar)[1], "Metal2", "Metal3", columns=2, rows=2)
    wire(top, "Metal3", [(out_x, n["drain"][1] + 0.3), (out_x, p["drain"][3] - 0.3)], 0.8)
    out_end, fb_end = sorted(rf.boxes("Metal1", PIN), key=lambda box: box[1])
    end_x, out_y = centre(out_end)
    via_stack(top, out_x, out_y, "Metal2", "Metal3", columns=2)
    via_stack(top, end_x, out_y, "Metal1", "Metal2", columns=6, bottom_pad=False)
    wire(top, "Metal2", [(out_x, out_y), (end_x, out_y)], 0.39)
    pin(top, "Metal3", (out_x - 0.4, out_y + 1, out_x + 0.4, out_y + 3), "out")

    # FB
    fb_x, fb_y = centre(fb_end)
    via_stack(top, fb_x, fb_y, "Metal1", "Metal2", columns=6, bottom_pad=False)
    pin(top, "Metal2", (fb_x - 1, fb_y - 0.195, fb_x + 1, fb_y + 0.195), "fb")

    # FOOT: NMOS SOURCES TO THE FOOT SWITCH DRAINS
    foot_y = centre(n["source"])[1]
    if abs(centre(f["drain"])[1] - foot_y) > 0.01:
        raise ValueError("the foot switch's drain bar is off the NMOS source bar")
    wire(top, "Metal2", [(n["source"][0] + 0.35, foot_y), (f["drain"][0] + 0.35, foot_y)], BAR)

    # VSS: FOOT SWITCH SOURCES, SUBSTRATE TAPS
    # The NMOS tap meets vss above the foot wire, on Metal3.
    tap_x = centre(tap_mn.boxes("Activ")[0])[0]
    tap_y = tap_mn.boxes("Activ")[0][3] - 0.7
    via_stack(top, tap_x, tap_y, "Metal1", "Metal3", columns=2, bottom_pad=False)
    wire(top, "Metal3", [(tap_x, tap_y), (59.5, tap_y)], 0.5)
    sw_tap_y = 20.5
    via_stack(top, 59.5, sw_tap_y, "Metal1", "Metal3", columns=2, rows=2, bottom_pad=False)
    wire(top, "Metal3", [(59.5, tap_y), (59.5, sw_tap_y)], 0.6)
    pin(top, "Metal3", (59.2, tap_y + 1, 59.8, tap_y + 3), "vss")
    source = f["source"]
    vss_y = centre(source)[1]
    foot_tap_x = centre(tap_foot.boxes("Activ")[0])[0]
    wire(top, "Metal2", [(source[0] + 0.35, vss_y), (foot_tap_x, vss_y)], BAR)
    via_stack(top, foot_tap_x, vss_y, "Metal1", "Metal2", columns=2, rows=2, bottom_pad=False)
    via_stack(top, source[0] + 0.5, vss_y, "Metal2", "Metal4", columns=2, rows=2)
    via_stack(top, 59.5, vss_y, "Metal3", "Metal4", columns=2, rows=2)
    wire(top, "Metal4", [(59.5, vss_y), (source[0] + 0.5, vss_y)], 0.7)

    # HG_ENB: FOOT SWITCH GATE
    via_stack(top, 63.2, f["gate_y"], "Metal1", "Metal2")
    pin(top, "Metal2", (63.005, f["gate_y"] - 0.195, 63.395, f["gate_y"] + 0.195), "hg_enb")

    # VDD: PMOS SOURCES, WELL TAP, SWITCH GATE
    source = p["source"]
    vdd_y = centre(source)[1]
    well_x = centre(tap_mp.boxes("Activ")[0])[0]
    wire(top, "Metal2", [(source[0] + 0.35, vdd_y), (55.4, vdd_y)], BAR)
    via_stack(top, well_x, vdd_y, "Metal1", "Metal2", columns=2, rows=2, bottom_pad=False)
    via_stack(top, 55.4, s["gate_y"], "Metal1", "Metal2")
    pin(top, "Metal2", (50, vdd_y - 0.35, 53, vdd_y + 0.35), "vdd")

    # FEED: SWITCH DRAIN TO THE FEED RESISTOR
    drain = s["drain"]
    feed_x, feed_y = centre(feed_end)
    via_stack(top, feed_x, feed_y, "Metal1", "Metal2", columns=2, bottom_pad=False)
    wire(top, "Metal2", [(feed_x, feed_y), (feed_x, centre(drain)[1])], 0.6)

    # VB_BAL: SWITCH SOURCE TO THE HOLD RESISTOR
    source = s["source"]
    bias_y = centre(source)[1]
    bias_x = 61.7
    wire(top, "Metal2", [(source[0] + 0.35, bias_y), (bias_x, bias_y)], BAR)
    via_stack(top, bias_x, bias_y, "Metal2", "Metal3", columns=2, rows=2)
    end_x, end_y = centre(hold_bias)
    via_stack(top, end_x, end_y, "Metal1", "Metal3", bottom_pad=False)
    wire(top, "Metal3", [(bias_x, bias_y), (bias_x, end_y), (end_x, end_y)], 0.5)
    pin(top, "Metal3", (bias_x - 0.25, 10, bias_x + 0.25, 12), "vb_bal")
    return top


def bias(library):
    top = library.new_cell("bias")
    ports = ["iref", "hg_en", "hg_enb", "lg_en", "lg_enb", "vb_cg", "vb_fb", "vb_cs", "vb_bal",
             "vb_mhg", "vb_mlg", "vb_lo", "vdd", "vss"]
    channels = []       # per band: (track base y, drops as (net, x, y, layer))

    # DEVICE TABLE
    # MOS rows as (PCell, drain, gate, source). Every LNA mirror unit is one w=40u ng=5 PCell on
    # pmir_lna, and the units alternate about the two masters xmp0 and xlna_mp. The mixer lines
    # left this row for their own long mirror, and dummies hold their places.
    def unit(drain):
        return ("plna", drain, "pmir_lna", "vdd")

    p_dummy = ("plna", "vdd", "vdd", "vdd")
    mirror = [unit("lna_cs_sw"), p_dummy, unit("lna_cs_sw"), p_dummy,
              unit("lna_cs_sw"), unit("lna_cg_sw"), unit("lna_cs_sw"),
              ("punit", "pmir", "pmir", "vdd"),                      # xmp0
              ("plna", "pmir_lna", "pmir_lna", "vdd"),               # xlna_mp
              unit("lna_cs_sw"), unit("lna_fb_sw"), unit("lna_cs_sw"), p_dummy,
              unit("lna_cs_sw"), p_dummy, unit("lna_cs_sw"), unit("lna_cs_sw")]
    pmos_row = ([p_dummy] + mirror + [p_dummy,
                ("psw1", "pmir", "hg_en", "pu"),                     # xpu_hg
                ("psw1", "pu", "lg_en", "vdd"),                      # xpu_lg
                ("psw1", "pmir_lna", "hg_en", "vdd"),                # xlna_pu
                ("psw8", "lna_div", "hg_enb", "vdd"),                # xlna_div_sw
                ("pweak", "lna_start", "hg_enb", "vdd"),             # xlna_start_pu
                ("psw16", "lna_cg_ref", "hg_enb", "lna_cg_sw"),      # xlna_cg_sw
                ("psw4", "lna_fb_ref", "hg_enb", "lna_fb_sw"),       # xlna_fb_sw
                ("pcs_sw", "vb_cs", "hg_enb", "lna_cs_sw"),          # xlna_cs_sw
                ("psw16", "mix_hg_ref", "hg_enb", "mix_hg_sw"),      # xmix_hg_sw
                ("psw16", "mix_lg_ref", "lg_enb", "mix_lg_sw"),      # xmix_lg_sw
                ("psw4", "mix_lo_top", "hg_enb", "vdd"),             # xmix_lo_on1
                ("psw4", "mix_lo_top", "lg_enb", "vdd"),             # xmix_lo_on2
                ("prt_unit", "mix_rt_mc", "pmir", "vdd"),            # xmix_rt_mir
                ("prt_unit", "mix_rt_g", "pmir", "mix_rt_mc"),       # xmix_rt_mc
                ("plong", "mix_hg_sw", "mix_rt_d", "vdd"),           # xmix_hg_mir
                ("plong", "mix_rt_d", "mix_rt_d", "vdd"),            # xmix_rt_pd
                ("plong", "mix_lg_sw", "mix_rt_d", "vdd"),           # xmix_lg_mir
                ("pbal_rep", "vb_bal", "vb_bal", "vdd"),             # xbal_rep
                ("psw1", "vb_bal", "lg_en", "vdd")])                 # xbal_pu

    n_dummy = ("nref", "vss", "vss", "vss")
    nmos_row = ["ptap", n_dummy,
                ("nref", "iref", "iref", "vss"),                     # xref
                ("nmn0", "master_x", "nmir", "vss"),                 # xmn0
                ("nmn0", "vss", "vss", "vss"), "ptap",
                ("nsw2", "vss", "vss", "vss"),
                ("ncg_rep", "lna_cg_ref", "lna_cg_ref", "lna_cg_src"),  # xlna_cg_rep
                ("nin_rep", "pmir_lna", "vb_cg", "lna_in_src"), "ptap",  # xlna_in_rep
                ("nstart", "pmir_lna", "lna_start", "vss"),          # xlna_start
                ("nsw1", "lna_start", "vb_cg", "vss"),               # xlna_start_sense
                ("nsw1", "lna_start", "hg_enb", "vss"), "ptap",      # xlna_start_off
                ("nfb_rep", "lna_fb_ref", "lna_fb_ref", "vss"),      # xlna_fb_rep
                ("ncs_rep", "vb_cs", "vb_cs", "vss"), "ptap",        # xlna_cs_rep
                ("nsw2", "mix_hg_x", "mix_hg_ref", "vss"),           # xmix_hg_rep
                ("nlg_rep", "mix_lg_x", "mix_lg_ref", "vss"),        # xmix_lg_rep
                ("nbal_mir", "bal_sw", "nmir", "vss"),               # xbal_mir
                ("nsw2", "vss", "vss", "vss"), "ptap",
                ("nsw2", "iref", "hg_en", "nmir"),                   # xon_hg
                ("nsw2", "iref", "lg_en", "nmir"),                   # xon_lg
                ("nsw1", "nmir", "hg_enb", "noff"), "ptap",          # xoff_hg
                ("nsw1", "noff", "lg_enb", "vss"),                   # xoff_lg
                ("ncas", "pmir", "nmir", "master_x"),                # xmn0_cas
                ("nsw1", "vb_cg", "hg_enb", "vss"), "ptap",          # xlna_cg_off
                ("nsw1", "vb_fb", "hg_enb", "vss"),                  # xlna_fb_off
                ("nsw1", "vb_cs", "hg_enb", "vss"),                  # xlna_cs_off
                ("ncas", "mix_hg_ref", "mix_hg_ref", "mix_hg_x"), "ptap",  # xmix_hg_cas
                ("nsw1", "vb_mhg", "hg_enb", "vss"),                 # xmix_hg_off
                ("ncas", "mix_lg_ref", "mix_lg_ref", "mix_lg_x"),    # xmix_lg_cas
                ("nsw1", "vb_mlg", "lg_enb", "vss"), "ptap",         # xmix_lg_off
                ("nlo_sw", "vb_lo", "vb_lo", "mix_lo_foot"),         # xmix_lo_sw
                ("nlo_off", "mix_lo_ghg", "hg_en", "vss"),           # xmix_lo_off1
                ("nlo_off", "mix_lo_glg", "lg_en", "vss"), "ptap",   # xmix_lo_off2
                ("nbal_sw", "vb_bal", "lg_en", "bal_sw"), "ptap",    # xbal_sw
                ("nrt_dio", "mix_rt_g", "mix_rt_g", "mix_rt_p"),     # xmix_rt_dio
                ("nrt_fol", "mix_rt_d", "mix_rt_g", "mix_rt_s")]     # xmix_rt_fol

    resistors = [("rdiv_lo", "lna_cg_src", "vss"),                   # xlna_div_lo
                 ("rfoot", "mix_lo_foot", "mix_lo_glg"),             # xmix_lo_foot_lg
                 ("rdiv_hi", "lna_div", "lna_cg_src"),               # xlna_div_hi
                 ("rin", "lna_in_src", "vss"),                       # xlna_in_rs
                 ("r95", "lna_cg_ref", "vb_cg"),                     # xlna_cg_rf
                 ("r95", "lna_fb_ref", "vb_fb"),                     # xlna_fb_rf
                 ("r47", "mix_hg_ref", "vb_mhg"),                    # xmix_hg_rf
                 ("r47", "mix_lg_ref", "vb_mlg"),                    # xmix_lg_rf
                 ("rrt_p", "mix_rt_p", "vss"),                       # xmix_rt_rp
                 ("rrt_s", "mix_rt_s", "vss"),                       # xmix_rt_rs
                 ("r190", "vdd", "vb_lo"),                           # xmix_lo_park_hi
                 ("r190", "vb_lo", "vss"),                           # xmix_lo_park_lo
                 ("rload", "mix_lo_top", "vb_lo"),                   # xmix_lo_load
                 ("rfoot_hg", "mix_lo_foot", "mix_lo_ghg")]          # xmix_lo_foot_hg

    # Every bottom plate (Metal5) sits on vss or vdd, where its capacitance to substrate is supply
    # decoupling and loads no bias line.
    capacitors = [("c10", "nmir", "vss"), ("c10", "pmir", "vdd"), ("c10", "pmir_lna", "vdd"),
                  ("c10", "vb_bal", "vdd"),
                  ("c20", "vb_cg", "vss"), ("c20", "vb_cs", "vss"), ("c36", "vb_fb", "vss"),
                  ("c10", "mix_rt_d", "vdd"),
                  ("c51", "vb_mhg", "vss"), ("c51", "vb_mlg", "vss"), ("c30", "vb_lo", "vss")]

    def drop(drops, net, x, y, layer, bottom_pad=True):
        if layer in ("Metal1", "Metal2"):
            via_stack(top, x, y, layer, "Metal3", bottom_pad=bottom_pad)
        drops.append((net, snap(x), snap(y), layer))

    # CAPACITOR ROW
    drops, x, band_top = [], 2.0, 0.0
    for name, plate, bottom in capacitors:
        cap = place(library, top, f"bias_{name}", (x + 0.6, 0.6))
        upper, lower = cap.boxes("TopMetal1")[0], cap.boxes("Metal5")[0]
        drops.append((plate, snap(upper[2] - 1.5), snap(upper[3] - 1.0), "TopMetal1"))
        drops.append((bottom, snap(lower[0] + 0.6), snap(lower[3] - 0.4), "Metal5"))
        x, band_top = lower[2] + 5.0, max(band_top, lower[3])
    channels.append((band_top + 2.0, drops))
    right_edge = x

    # RESISTOR ROW
    # The resistors lie along x, one above the other, and each end jogs out on Metal2 by its own
    # step so the risers of the band never share a column.
    drops = []
    base = channels[-1][0] + 2.0 * len({net for net, *_ in channels[-1][1]}) + 7.0
    start = 12.0
    for index, (name, first, second) in enumerate(resistors):
        y = base + 3.0 * index
        resistor = place(library, top, f"bias_{name}", (start, y + 0.25), rotation=-90)
        left, right = sorted(resistor.boxes("Metal1", PIN))
        for net, end, step in ((first, left, -1.5 - index), (second, right, 1.5 + index)):
            end_x, end_y = centre(end)
            via_stack(top, end_x, end_y, "Metal1", "Metal2", bottom_pad=False)
            target = end_x + step
            wire(top, "Metal2", [(end_x, end_y), (target, end_y)], 0.39)
            drop(drops, net, target, end_y, "Metal2")
            right_edge = max(right_edge, target + 2.0)
    channels.append((base + 3.0 * len(resistors) + 1.0, drops))

    # MOS ROWS
    # Source and drain jog out to either side of each device and the gate runs past the drain, so
    # each device sends three risers up to the channel above its row.
    # Taps keep every diffusion within the 20 um of LU.a and LU.b. The NMOS row lists its own, and
    # the PMOS row has one between each pair of neighbours, which also gives every mirror unit the
    # same surroundings.
    def mos_row(devices, base, tap, every):
        row = [tap]
        for index, device in enumerate(devices):
            row += [device, tap] if (index + 1) % every == 0 or index == len(devices) - 1 else [device]
        row = [entry for index, entry in enumerate(row) if not (index and entry == tap == row[index - 1])]
        drops, x, height, wells = [], 2.0, 0.0, []
        for entry in row:
            if isinstance(entry, str):
                tie = place(library, top, f"bias_{entry}", (x + 0.5, base))
                box = tie.boxes("Activ")[0]
                net = "vdd" if entry == "ntap" else "vss"
                drop(drops, net, *centre(box), "Metal1", bottom_pad=False)
                wells += tie.boxes("NWell")
                x = box[2] + 1.5
                continue
            name, drain, gate, source = entry
            device = place(library, top, f"bias_{name}", (x + 1.6, base))
            x0, y0, x1, y1 = max(device.boxes("Activ"), key=lambda box: (box[2] - box[0]) * (box[3] - box[1]))
            source_x, drain_x = x0 + 0.15, x1 - 0.15
            small = y1 - y0 < 2.2
            bars = mos(top, device, drain_low=True, gate_reach=drain_x + 2.2, draw_bars=not small)
            if small:
                # no room for two bars, so one Via1 a strip
                middle = (y0 + y1) / 2
                for strip in (source_x, drain_x):
                    rect(top, "Metal1", strip - STRIP_PAD / 2, middle - 0.145, strip + STRIP_PAD / 2, middle + 0.145)
                    rect(top, "Via1", strip - 0.095, middle - 0.095, strip + 0.095, middle + 0.095)
                rect(top, "Metal2", source_x - 1.195, middle - 0.195, source_x + 0.1, middle + 0.195)
                rect(top, "Metal2", drain_x - 0.1, middle - 0.195, drain_x + 1.195, middle + 0.195)
                source_y = drain_y = middle
            else:
                low, high = bars["drain"], bars["source"]
                rect(top, "Metal2", source_x - 1.195, high[1], high[0] + 0.1, high[3])
                rect(top, "Metal2", low[2] - 0.1, low[1], drain_x + 1.195, low[3])
                source_y, drain_y = centre(high)[1], centre(low)[1]
            gate_y = bars["gate_y"]
            drop(drops, source, source_x - 1.0, source_y, "Metal2")
            drop(drops, drain, drain_x + 1.0, drain_y, "Metal2")
            drop(drops, gate, drain_x + 2.2, gate_y, "Metal1")
            wells += device.boxes("NWell")
            height = max(height, gate_y + 0.3 - base)
            x = drain_x + 2.9
        if wells:
            rect(top, "NWell", min(box[0] for box in wells) - 1.0, min(box[1] for box in wells),
                 max(box[2] for box in wells) + 1.0, max(box[3] for box in wells))
        channels.append((base + height + 1.5, drops))
        return x

    base = channels[-1][0] + 2.0 * len({net for net, *_ in channels[-1][1]}) + 7.0
    right_edge = max(right_edge, mos_row(nmos_row, base, "ptap", len(nmos_row)))
    base = channels[-1][0] + 2.0 * len({net for net, *_ in channels[-1][1]}) + 7.0
    right_edge = max(right_edge, mos_row(pmos_row, base, "ntap", 1))

    # TRUNKS
    # A net seen in two bands, or a port, gets a vertical Metal5 trunk right of every band. Nets
    # that follow vdd in some mode (noisy) and the quiet bias nets lie on either side of a vss track
    # and trunk, because a noisy track beside a bias line put up to 40 fF of supply ripple on it.
    noisy = ["vdd", "pmir", "pmir_lna", "mix_rt_d", "mix_rt_mc", "lna_div", "lna_start", "vb_bal",
             "pu", "mix_lo_top", "vb_lo", "mix_lo_foot", "hg_en", "hg_enb", "lg_en", "lg_enb"]

    def group(net):
        return (noisy.index(net), net) if net in noisy else (len(noisy) + (net != "vss"), net)

    seen = {"vss": {0}}
    for index, (_, drops) in enumerate(channels):
        for net, *_ in drops:
            seen.setdefault(net, set()).add(index)
    trunks, x = {}, right_edge + 3.0
    for net in sorted(seen, key=group, reverse=True):
        if len(seen[net]) > 1 or net in ports:
            width = 2.0 if net in ("vdd", "vss") else 0.62
            x += 1.5 if net == "vss" else 0.0
            trunks[net] = (snap(x + width / 2), width)
            x += width + (3.0 if net == "vss" else 1.5)
    missing = set(ports) - set(trunks)
    if missing:
        raise RuntimeError(f"bias: ports with no device {sorted(missing)}")

    # CHANNELS
    # One Metal4 track a net at a 2 um pitch, risers on Metal3 (TopMetal1 and Metal5 from the
    # capacitor plates). Every channel has a vss track, if only as a shield.
    spans = {}
    for base, drops in channels:
        nets = sorted({net for net, *_ in drops} | {"vss"}, key=group)
        columns = sorted(x for _, x, _, _ in drops)
        for left, right in zip(columns, columns[1:]):
            if right - left < 0.6:
                raise RuntimeError(f"bias: risers at x = {left} and {right} are closer than 0.6 um")
        for track, net in enumerate(nets):
            track_y = base + 2.0 * track
            xs = [x for name, x, _, _ in drops if name == net] or columns[:1]
            for name, x, y, layer in drops:
                if name != net:
                    continue
                riser = layer if layer in ("Metal5", "TopMetal1") else "Metal3"
                wire(top, riser, [(x, y), (x, track_y)], PAD[riser] if riser != "Metal3" else 0.39)
                if riser == "Metal3":
                    via_stack(top, x, track_y, "Metal3", "Metal4")
                else:
                    via_stack(top, x, track_y, "Metal4", riser)
            if net in trunks:
                xs.append(trunks[net][0])
                via_stack(top, trunks[net][0], track_y, "Metal4", "Metal5")
                spans.setdefault(net, []).append(track_y)
            elif len(xs) < 2:
                raise RuntimeError(f"bias: net {net} has one terminal")
            wire(top, "Metal4", [(min(xs), track_y), (max(xs), track_y)], 0.39)

    for net, (x, width) in trunks.items():
        low, high = min(spans[net]), max(spans[net]) + 2.0
        wire(top, "Metal5", [(x, low), (x, high)], width)
        if net in ports:
            pin(top, "Metal5", (x - width / 2, high - 1.5, x + width / 2, high), net)
    return top


def lna(library):
    top = library.new_cell("lna")

    # LOAD AND COUPLING ARRAY
    # Twenty-one identical rppd units in one row with a dummy at each end, on a 5 um pitch. From
    # the left: dummy, r1p6 to r1p1, rlcg, rlcs6 to rlcs8, rlcs1 to rlcs5, r1n1 to r1n6, dummy.
    # Indices run from -2, so the units from r1p4 to r1n4 keep their places.
    pitch, low_y, high_y = 5.0, -0.28, 6.88
    units = {index: place(library, top, "lna_unit", (pitch * index, 0)) for index in range(-2, 21)}
    column = {index: centre(unit.boxes("Metal1", PIN)[0])[0] for index, unit in units.items()}

    def join(first, second, y):
        wire(top, "Metal1", [(column[first], y), (column[second], y)], 0.3)

    for first, second, y in ((-2, -1, high_y), (-1, 0, low_y), (0, 1, high_y), (1, 2, low_y), (2, 3, high_y),
                             (3, 4, low_y), (6, 7, high_y), (7, 8, low_y), (14, 15, low_y), (15, 16, high_y),
                             (16, 17, low_y), (17, 18, high_y), (18, 19, low_y), (19, 20, high_y)):
        join(first, second, y)
    join(8, 13, high_y)
    # Each dummy has both ends and its body on vss, so LVS drops it as a shorted device
    for index, side in ((-2, pitch * -2 - 0.8), (20, pitch * 20 + 3.8)):
        wire(top, "Metal1", [(column[index], high_y), (side, high_y), (side, low_y), (column[index], low_y)], 0.3)

    # CORE DEVICES
    # CG, FB and CS sit in one row right over their loads, so the two drain wires stay short.
    cg = place(library, top, "lna_xcg", (22.7, 11))
    fb = place(library, top, "lna_xfb", (15, 14))
    place(library, top, "lna_tap_fb", (13, 13.5))
    tap_sw = place(library, top, "lna_tap_sw", (37.7, 13.3))
    rp = place(library, top, "lna_xrp", (34, 11))
    rpsw = place(library, top, "lna_xrpsw", (39, 11))
    cs = place(library, top, "lna_xcs", (46, 11))
    tap_cs = place(library, top, "lna_tap_cs", (62, 11))

    # Every bottom plate (Metal5) is on a node where its capacitance to substrate costs least:
    # vss or vdd for the gate and CS drain decaps, the CS gate for xccs, the FB gates for the
    # feedback couplers, and the outputs for the first coupling capacitors, where the mixer's
    # gate capacitance dwarfs it.
    place(library, top, "lna_xccs", (34, 24))
    place(library, top, "lna_xcgc", (0, 24))
    place(library, top, "lna_xcgt", (19.5, -21))
    place(library, top, "lna_xccsd", (46, -24))
    place(library, top, "lna_xc1", (-40, -12))
    place(library, top, "lna_xc1", (111, -12))
    place(library, top, "lna_xcfb", (-30, 16))
    place(library, top, "lna_xcfb", (114.6, 16))
    rfb = place(library, top, "lna_xrfb", (-19, 16))
    rfbd = place(library, top, "lna_xrfb", (112, 16))
    rcs = place(library, top, "lna_xrcs", (-25, 86), rotation=-90)

    g = mos(top, cg, drain_low=True, gate_reach=21.7)
    s = mos(top, cs, drain_low=True, gate_reach=44.5)
    w = mos(top, rpsw, drain_low=True, gate_reach=42.5)
    f = mos(top, fb, drain_low=True, gate_reach=19.7, draw_bars=False)

    # FB DEVICE WIRING
    # Its 1.14 um fingers leave no room for two Metal2 bars. Sources join in Metal1 below the
    # device, and drains rise through one Via1 each to a thin Metal2 bar.
    strips = f["strips"]
    fb_y = centre(f["active"])[1]
    for x in strips[0::2]:
        rect(top, "Metal1", x - 0.08, 13.0, x + 0.08, f["active"][1] + 0.01)
    wire(top, "Metal1", [(13.5, 13.0), (strips[-1], 13.0)], 0.3)
    wire(top, "Metal1", [(13.5, 13.0), (13.5, 13.7)], 0.3)
    for x in strips[1::2]:
        rect(top, "Metal1", x - STRIP_PAD / 2, fb_y - 0.15, x + STRIP_PAD / 2, fb_y + 0.15)
        cuts(top, "Via1", 0.19, 0.22, x, fb_y, 1, 1)
    fb_bar = rect(top, "Metal2", strips[1] - 0.15, fb_y - 0.195, strips[-2] + 0.15, fb_y + 0.195)
    pin(top, "Metal2", fb_bar, "fb")

    # IN: CG SOURCE, RP AND THE CS COUPLING CAPACITOR
    rp_low, rp_high = sorted(rp.boxes("Metal1", PIN), key=lambda box: box[1])
    rp_x, rp_top = centre(rp_high)
    in_y = centre(g["source"])[1]
    via_stack(top, rp_x, rp_top, "Metal1", "Metal2", columns=6, bottom_pad=False)
    wire(top, "Metal2", [(g["source"][2] - 0.2, in_y), (rp_x, in_y), (rp_x, 20.5)], 0.5)
    wire(top, "Metal2", [(rp_x, rp_top), (rp_x, in_y)], 0.5)
    via_stack(top, rp_x, 20.5, "Metal2", "TopMetal1")
    wire(top, "TopMetal1", [(rp_x, 20.5), (rp_x, 26)], 1.64)
    pin(top, "Metal2", (32.5, in_y - 0.25, 34.5, in_y + 0.25), "in")

    # RPB: RP TO THE BLEED SWITCH
    rp_bottom = centre(rp_low)[1]
    switch_x = centre(w["drain"])[0]
    via_stack(top, rp_x, rp_bottom, "Metal1", "Metal2", columns=6, bottom_pad=False)
    wire(top, "Metal2", [(rp_x, rp_bottom), (switch_x, rp_bottom), (switch_x, centre(w["drain"])[1])], 0.39)

    # HG_EN
    via_stack(top, 42.5, w["gate_y"], "Metal1", "Metal2")
    pin(top, "Metal2", (42.305, w["gate_y"] - 0.195, 42.695, w["gate_y"] + 0.195), "hg_en")

    # CGD: CG DRAIN, RLCG AND C1P
    drain_y = centre(g["drain"])[1]
    cgd_x = column[5]
    via_stack(top, cgd_x, drain_y, "Metal2", "Metal3", columns=2, rows=2)
    via_stack(top, cgd_x, high_y, "Metal1", "Metal3", columns=6, bottom_pad=False)
    wire(top, "Metal3", [(cgd_x, drain_y), (cgd_x, high_y)], 0.5)
    via_stack(top, cgd_x, 8.5, "Metal3", "TopMetal1")
    wire(top, "TopMetal1", [(cgd_x, 8.5), (-20, 8.5)], 1.64)

    # CSD: CS DRAIN, RLCS, CCSD AND C1N
    drain_y = centre(s["drain"])[1]
    for x in (48, 53, 58):
        via_stack(top, x, drain_y, "Metal2", "Metal3", columns=2, rows=2)
        via_stack(top, x, high_y, "Metal1", "Metal3", columns=2, bottom_pad=False)
        wire(top, "Metal3", [(x, drain_y), (x, high_y)], 0.5)
    via_stack(top, 53, 8.5, "Metal3", "TopMetal1")
    wire(top, "TopMetal1", [(113, 8.5), (53, 8.5), (53, -12)], 1.64)

    # OUTP AND OUTN: COUPLING CAPACITORS, FIRST RESISTORS, FB COUPLERS
    for index, plate_x, riser_x, name in ((4, -18, -26, "outp"), (14, 112, 119, "outn")):
        x = column[index]
        via_stack(top, x, high_y, "Metal1", "Metal2", columns=6, bottom_pad=False)
        via_stack(top, x, high_y, "Metal2", "Metal5")
        wire(top, "Metal5", [(plate_x, high_y), (x, high_y)], 0.5)
        pin(top, "Metal3", (x - 0.195, high_y - 0.195, x + 0.195, high_y + 0.195), name)
        via_stack(top, riser_x, 12.5, "Metal5", "TopMetal1")
        wire(top, "Metal5", [(riser_x, 10), (riser_x, 12.5)], 0.5)
        wire(top, "TopMetal1", [(riser_x, 12.5), (riser_x, 17.5)], 1.64)

    # FBG AND FBD: FB COUPLERS TO THEIR RESISTORS
    for resistor, plate_x in ((rfb, -21.5), (rfbd, 114.6)):
        end_x, end_y = centre(min(resistor.boxes("Metal1", PIN), key=lambda box: box[1]))
        via_stack(top, end_x, end_y, "Metal1", "Metal5", bottom_pad=False)
        wire(top, "Metal5", [(end_x, end_y), (plate_x, end_y)], 0.5)
    via_stack(top, 19.7, f["gate_y"], "Metal1", "Metal5")
    wire(top, "Metal5", [(-21.5, 20), (19.7, 20), (19.7, f["gate_y"])], 0.5)
    wire(top, "Metal5", [(-18.75, 15.72), (-18.75, 20)], 0.5)

    # VB_FB
    tops = [centre(max(resistor.boxes("Metal1", PIN), key=lambda box: box[1])) for resistor in (rfb, rfbd)]
    for x, y in tops:
        via_stack(top, x, y, "Metal1", "Metal3", bottom_pad=False)
    (left_x, left_y), (right_x, right_y) = tops
    wire(top, "Metal3", [(left_x, left_y), (left_x, 80), (right_x, 80), (right_x, right_y)], 0.5)
    pin(top, "Metal3", (49, 79.75, 51, 80.25), "vb_fb")

    # VB_CG: CG GATE, GATE DECAP AND SUPPLY COUPLER
    # The gate stack sits left of the wider CG device, and the Metal4 line jogs back to x = 23
    # to pass the outp stack at column 4
    gate_y = g["gate_y"]
    via_stack(top, 21.7, gate_y, "Metal1", "TopMetal1")
    wire(top, "TopMetal1", [(21.7, gate_y), (21.7, 26)], 1.64)
    wire(top, "Metal4", [(21.7, gate_y), (23, gate_y), (23, -10)], 0.5)
    via_stack(top, 23, -10, "Metal4", "TopMetal1")
    wire(top, "TopMetal1", [(23, -10), (23, -15)], 1.64)
    pin(top, "Metal3", (21.505, gate_y - 0.195, 21.895, gate_y + 0.195), "vb_cg")

    # CSG: CS GATE, COUPLING CAPACITOR AND RCS
    via_stack(top, 44.5, s["gate_y"], "Metal1", "Metal5")
    wire(top, "Metal5", [(44.5, s["gate_y"]), (44.5, 25)], 0.5)
    csg_end, bias_end = sorted(rcs.boxes("Metal1", PIN))
    end_x, end_y = centre(csg_end)
    via_stack(top, end_x, end_y, "Metal1", "Metal5", bottom_pad=False)
    wire(top, "Metal5", [(end_x, end_y), (end_x, 82), (40, 82), (40, 76)], 0.5)

    # VB_CS
    end_x, end_y = centre(bias_end)
    via_stack(top, end_x, end_y, "Metal1", "Metal2", bottom_pad=False)
    wire(top, "Metal2", [(end_x, end_y), (end_x - 14, end_y)], 0.39)
    pin(top, "Metal2", (end_x - 14, end_y - 0.195, end_x - 12, end_y + 0.195), "vb_cs")

    # VDD: LOAD RAIL AND SUPPLY COUPLER
    for index in (5, 6, 9, 10, 11, 12, 13):
        via_stack(top, column[index], low_y, "Metal1", "Metal2", columns=6, bottom_pad=False)
    wire(top, "Metal2", [(column[5], low_y), (column[13], low_y)], 0.39)
    wire(top, "Metal2", [(column[5], low_y), (column[5], -11)], 0.39)
    via_stack(top, column[5], -11, "Metal2", "Metal5")
    wire(top, "Metal5", [(column[5], -11), (column[5], -13.5)], 0.5)
    pin(top, "Metal2", (44, low_y - 0.195, 46, low_y + 0.195), "vdd")

    # VSS: ARRAY ENDS, SOURCES, TAPS AND DECAP BOTTOM PLATES
    for index in (-2, 20):
        via_stack(top, column[index], low_y, "Metal1", "Metal3", columns=6, bottom_pad=False)
    wire(top, "Metal3", [(column[-2], low_y), (column[-2], -3.5), (column[20], -3.5), (column[20], low_y)], 0.5)
    pin(top, "Metal3", (30, -3.75, 32, -3.25), "vss")

    via_stack(top, 13.5, 14.5, "Metal1", "Metal3", columns=2, rows=2, bottom_pad=False)
    wire(top, "Metal3", [(13.5, -3.5), (13.5, 21.5)], 0.5)
    via_stack(top, 13.5, 21.5, "Metal3", "Metal5")
    wire(top, "Metal5", [(13.5, 21.5), (13.5, 24)], 0.5)

    source_y = centre(w["source"])[1]
    via_stack(top, switch_x, source_y, "Metal2", "Metal3")
    tap_x = centre(tap_sw.boxes("Activ")[0])[0]
    via_stack(top, tap_x, 14.5, "Metal1", "Metal2", bottom_pad=False)
    wire(top, "Metal2", [(tap_x, 14.5), (tap_x, source_y), (w["source"][0] + 0.3, source_y)], 0.39)
    for x in (48, 53, 58):
        via_stack(top, x, centre(s["source"])[1], "Metal2", "Metal3", columns=2, rows=2)
    tap_x, tap_y = centre(tap_cs.boxes("Activ")[0])
    via_stack(top, tap_x, tap_y, "Metal1", "Metal3", columns=2, rows=2, bottom_pad=False)
    wire(top, "Metal3", [(switch_x, source_y), (switch_x, 16.4), (tap_x, 16.4), (tap_x, -3.5)], 0.5)

    via_stack(top, 57, -6.5, "Metal3", "Metal5")
    wire(top, "Metal3", [(57, -3.5), (57, -6.5)], 0.5)
    wire(top, "Metal5", [(57, -6.5), (57, -10)], 0.5)
    return top


BLOCKS = {"balun": balun, "bias": bias, "lna": lna}


def main(names):
    OUTPUT.mkdir(parents=True, exist_ok=True)
    for name in names or BLOCKS:
        library = gdstk.Library(name, unit=1e-6, precision=5e-9)
        BLOCKS[name](library)
        library.write_gds(OUTPUT / f"{name}.gds")
        print(f"{OUTPUT / name}.gds")


if __name__ == "__main__":
    main(sys.argv[1:])
