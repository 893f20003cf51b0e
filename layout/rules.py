import argparse
import math
import re
import sys

import klayout.db as db

# Layers as in the kit's tech/drc/rule_decks/layers_def.drc (drawing datatypes).
ACTIV, NSD_BLOCK, PSD, NWELL, PWELL_BLOCK, DIGISUB, IND = (1, 0), (7, 21), (14, 0), (31, 0), (46, 21), (60, 0), (27, 0)
METALS = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0), "TopMetal2": (134, 0)}

# (rule, layer, space, wider than, run above) in um, the values of the kit's
# sg13g2_tech_default.json: M1_e/_w/_cr, M1_f..., Mn_e..., Mn_f..., TM2_bR....
RULES = [("M1.e", "Metal1", 0.22, 0.3, 1.0), ("M1.f", "Metal1", 0.6, 10.0, 10.0)]
RULES += [(f"M{n}.{r}", f"Metal{n}", s, w, c) for n in (2, 3, 4, 5) for r, s, w, c in (("e", 0.24, 0.39, 1.0), ("f", 0.6, 10.0, 10.0))]
RULES += [("TM2.bR", "TopMetal2", 5.0, 5.0, 50.0)]
REACH_UM = 1.0      # spaces are measured up to the rule plus this much
CIRCLE = 360        # sides of the disc that grows the ties


def fail(message):
    sys.exit(f"rules.py: error: {message}")


def where(box, dbu, digits=3):
    return f"({box.center().x * dbu:.{digits}f}, {box.center().y * dbu:.{digits}f}) um"


def tie_distance(get, dbu):
    # The kit's ihp-sg13g2.drc: pwell = extent - PWell:block - NWell - the rim of
    # DigiSub; nactiv = Activ - (pSD + nSD:block); nact_fet = nactiv & pwell
    # ("N+ area outside a well"); ptap = Activ & pSD & pwell (the tie; the deck
    # asks no contact). Its LU.b (7_2_latchup.drc) flags an N+ polygon that no
    # tie grown by 20 um touches; its wording is "any portion of N+Activ", so
    # here the figure is from the farthest point, which is stricter.
    digisub = get(DIGISUB)
    wells = get(NWELL) + get(PWELL_BLOCK) + (digisub - digisub.sized(-round(0.001 / dbu)))
    nact = get(ACTIV) - get(PSD) - get(NSD_BLOCK) - wells
    ptap = (get(ACTIV) & get(PSD)) - wells
    if nact.is_empty():
        fail("no N+ area outside a well (Activ not pSD, outside NWell), so there is no tie distance to measure")
    if ptap.is_empty():
        fail("N+ area outside a well but no substrate tie (Activ and pSD outside NWell): the distance is unbounded")

    def uncovered(d):       # the N+ farther than d (dbu) from every tie
        disc = db.Polygon([db.Point(round(d * math.cos(2 * math.pi * i / CIRCLE)), round(d * math.sin(2 * math.pi * i / CIRCLE)))
                           for i in range(CIRCLE)])
        return nact - ptap.minkowski_sum(disc)

    # Bisect on the distance in dbu: lo leaves some N+ uncovered, hi covers it all.
    box, tie = nact.bbox(), next(ptap.each()).point_hull(0)
    lo, hi = 0, 1 + math.ceil(max(math.hypot(x - tie.x, y - tie.y) for x in (box.left, box.right) for y in (box.bottom, box.top)))
    while hi - lo > 1:
        mid = (lo + hi) // 2
        lo, hi = (mid, hi) if not uncovered(mid).is_empty() else (lo, mid)
    return hi, next(uncovered(lo).each()).bbox() if lo else nact.bbox()


def wide_space(get, dbu):
    # Each rule as the kit's deck writes it (5_16_metal1.drc M1.e/f,
    # 5_17_metaln.drc Mn.e/f, 5_25_topmetal2.drc TM2.bR):
    #   wide = metal.sized(-w/2).sized(w/2)   (lines wider than w)
    #   metal.sep(wide, space, projection_limits(run + 0.001, nil))
    # sep is a Euclidian separation check; the run is the projection of the
    # whole edges onto each other. Here the check reaches REACH_UM farther,
    # so every space below space + REACH_UM gives its margin.
    if all(get(layer).is_empty() for layer in METALS.values()):
        fail("no metal on Metal1 to Metal5 or TopMetal2, so there is no wide-line space to measure")
    worst, wide_lines = None, 0
    for rule, layer, space, width, run in RULES:
        metal = get(METALS[layer])
        if layer == "TopMetal2":
            metal -= get(IND)   # TM2.bR leaves out inductors
        half = round(width / 2 / dbu)
        wide = metal.sized(-half).sized(half)
        wide_lines += wide.count()
        pairs = metal.separation_check(wide, round((space + REACH_UM) / dbu), False, db.Region.Euclidian,
                                       None, round(run / dbu) + 1, None)
        for pair in pairs.each():
            margin = pair.distance() * dbu - space
            if worst is None or margin < worst[0] - 1e-9:
                worst = (margin, f"{layer} {rule} ({space:g} um beside wider than {width:g} um, run above {run:g} um)"
                                 f" at {where(pair.bbox(), dbu)}, space {pair.distance() * dbu:.3f} um")
    if worst is None:
        what = "no line is wide" if wide_lines == 0 else f"no wide line has a neighbour within its rule plus {REACH_UM:g} um"
        return REACH_UM, f"note: {what} on Metal1 to Metal5 or TopMetal2; the margin {REACH_UM:g} is a lower bound"
    return worst


def main():
    parser = argparse.ArgumentParser(description="Measure LU.b and the wide-line spacing of an IHP SG13G2 layout.")
    parser.add_argument("gds")
    parser.add_argument("--cell")
    parser.add_argument("--only", choices=["tie", "space"])
    parser.add_argument("--netlist")
    args = parser.parse_args()
    try:
        with open(args.gds, "rb") as handle:
            if handle.read(4) != b"\x00\x06\x00\x02":    # every GDSII stream opens with a HEADER record
                fail(f"{args.gds} is not a GDS file")
    except OSError as error:
        fail(f"cannot read {args.gds}: {error.strerror}")
    # signoff refuses a command bench that never reads $SIGNOFF_NETLIST, so the
    # bench hands it over and it must hold the measured cell.
    if args.netlist:
        if not args.cell:
            fail("--netlist needs --cell")
        with open(args.netlist, errors="replace") as handle:
            if not re.search(rf"(?im)^\.subckt\s+{re.escape(args.cell)}\b", handle.read()):
                fail(f"{args.netlist} holds no .subckt {args.cell}")
    layout = db.Layout()
    try:
        layout.read(args.gds)
    except RuntimeError as error:
        fail(f"{args.gds} cannot be read as GDS: {error}")
    if args.cell:
        if not layout.has_cell(args.cell):
            fail(f"{args.gds} has no cell {args.cell}")
        cell = layout.cell(args.cell)
    elif len(layout.top_cells()) == 1:
        cell = layout.top_cell()
    else:
        fail(f"{args.gds} has {len(layout.top_cells())} top cells; name one with --cell")
    dbu = layout.dbu

    def get(spec):
        index = layout.find_layer(*spec)
        return db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))

    if args.only != "space":
        distance, spot = tie_distance(get, dbu)
        print(f"tie_distance_um = {distance * dbu:.3f}")
        print(f"worst tie distance: N+ at {where(spot, dbu, 2)}, {distance * dbu:.3f} um from the nearest tie")
    if args.only != "tie":
        margin, spot = wide_space(get, dbu)
        print(f"wide_space_margin_um = {margin:.3f}")
        print(spot if spot.startswith("note:") else f"worst wide space: {spot}")

if __name__ == "__main__":
    main()
