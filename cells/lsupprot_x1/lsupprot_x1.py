from iclevelshift.draw import Canvas, Strip, contact_ys

NAME = "lsupprot_x1"
SITES = 26


def draw(layout, cell, template):
    c = Canvas(layout, cell)
    r = template.rules
    width = SITES * template.site_width
    row = template.row_height
    height = 2 * row
    cont = r["Cnt_a"]
    endcap = r["M1_c1"]
    via = r["V1_a"]
    thin = r["Gat_a"]
    nmos_length = 0.60              # sg13_hv_nmos at its rated length
    pmos_length = 0.50              # sg13_hv_pmos at its rated length
    latch_length = 0.70             # weak latch PMOS

    # BANDS
    # The bands are those of lsup_x1. NMOS sit in the outer bands and thick PMOS in the VDDH island between them,
    # with the thick NMOS gates 0.40 um from the island's pSD (pSD.i1, pSD.j1) and the thin NMOS gates 0.30 um
    # from the rail taps.
    bottom_thin = (0.48, 1.56)
    inverter_n = (0.48, 1.03)
    mno_band = (0.48, 1.28)
    bottom_thick = (0.70, 1.50)
    top_thin = (6.00, 7.08)
    top_thick = (6.06, 6.86)
    low = (2.31, 3.51)              # island strips below and above the middle rail
    high = (4.05, 5.25)
    narrow_low = (2.31, 2.61)       # MPC1 and MPS1 at the foot of the lower strip
    narrow_high = (4.95, 5.25)      # MPC2 and MPS2 at the head of the upper strip
    inverter_p = (2.30, 3.14)
    island_y = (2.00, 5.56)
    vdd_well = (-0.24, 1.99, 1.24, 4.17)

    # LEFT ZONE, THIN DEVICES
    inverter_nmos = Strip(c, r, 0.12, [("c", "VSS", *inverter_n), ("g", "A", thin, *inverter_n),
                                       ("c", "AN", *inverter_n)])
    inverter_pmos = Strip(c, r, 0.12, [("c", "VDD", *inverter_p), ("g", "A", thin, *inverter_p),
                                       ("c", "AN", *inverter_p)])
    pulldown = Strip(c, r, inverter_nmos.right + r["Act_b"],
                     [("c", "DO", *mno_band), ("g", "MNO", thin, *mno_band),
                      ("c", "VSS", *bottom_thin, 2), ("g", "MN1", thin, *bottom_thin),
                      ("c", "D1", *bottom_thin)])
    mn2 = Strip(c, r, 0.61, [("c", "VSS", *top_thin), ("g", "MN2", thin, *top_thin), ("c", "D2", *top_thin)])

    # ISLAND, THICK PMOS
    # Each strip holds both stages, from the left: L or R, MPP (VDD), U1 or U2, MPC, VDDH, MPS, E1 or E2,
    # MPQ (VDD, MPP3 or MPP4), M1 or M2. The output stack follows on its own diffusion: VDDH, MPO (E1), MPOP
    # (VDD), X. The first VDDH column is centred on a routing track for the Metal2 pin.
    x0 = 3.59
    thick_space = r["Gat_b1"]
    strips = {}
    for name, band, narrow, leg in (("lower", low, narrow_low, "L"), ("upper", high, narrow_high, "R")):
        stages = Strip(c, r, x0, gate_space=thick_space,
                       items=[("c", leg, *band), ("g", "MPP", pmos_length, *band), ("c", "U", *band),
                              ("g", "MPC", latch_length, *narrow), ("c", "VDDH", *band),
                              ("g", "MPS", pmos_length, *narrow), ("c", "E", *band),
                              ("g", "MPQ", pmos_length, *band), ("c", "M", *band)])
        output = Strip(c, r, stages.right + r["Act_b"], gate_space=thick_space,
                       items=[("c", "VDDH", *band), ("g", "MPO", pmos_length, *band),
                              ("g", "MPOP", pmos_length, *band), ("c", "X", *band)])
        strips[name] = (stages, output)
    lower, lower_out = strips["lower"]
    upper, upper_out = strips["upper"]
    col = {name: lower.column(name)[0] for name in ("L", "U", "VDDH", "E", "M")}
    col["VDDH2"] = lower_out.column("VDDH")[0]
    col["X"] = lower_out.column("X")[0]
    gate = {name: lower.gate(name)[:2] for name in ("MPP", "MPC", "MPS", "MPQ")}
    gate.update({name: lower_out.gate(name)[:2] for name in ("MPO", "MPOP")})

    # BANDS, THICK NMOS
    # MNP1 to MNP4 sit under and over MPP and MPQ on their poly lines, gates flush left with the PMOS.
    # MNOP's first finger shares the MPOP line and its drain column lines up with X.
    mnp1 = Strip(c, r, x0, [("c", "L", *bottom_thick), ("g", "MNP", nmos_length, *bottom_thick),
                            ("c", "D1", *bottom_thick)])
    mnp2 = Strip(c, r, x0, [("c", "R", *top_thick), ("g", "MNP", nmos_length, *top_thick),
                            ("c", "D2", *top_thick)])
    mnq_left = gate["MPQ"][0] - r["Cnt_f"] - cont - r["Cnt_c"]
    mnp3 = Strip(c, r, mnq_left, [("c", "D1", *bottom_thick), ("g", "MNP", nmos_length, *bottom_thick),
                                  ("c", "M", *bottom_thick)])
    mnp4 = Strip(c, r, mnq_left, [("c", "D2", *top_thick), ("g", "MNP", nmos_length, *top_thick),
                                  ("c", "M", *top_thick)])
    mnop_gate = (gate["MPOP"][1] - nmos_length, gate["MPOP"][1])
    do_left = mnop_gate[0] - r["Cnt_f"] - cont - r["Cnt_c"]
    mnop = Strip(c, r, do_left, [("c", "DO", *bottom_thick), ("g", "MNOP", nmos_length, *bottom_thick),
                                 ("c", "X", *bottom_thick), ("g", "MNOP", nmos_length, *bottom_thick),
                                 ("c", "DO", *bottom_thick)])
    if abs(mnop.column("X")[0] - col["X"]) > 1e-6:
        raise ValueError("MNOP drain column is off the X column")
    if abs(mnp3.gate("MNP")[0] - gate["MPQ"][0]) > 1e-6:
        raise ValueError("MNP3 gate is off the MPQ line")

    # GATE POLY
    # MPP and MPQ each share one line with the NMOS under and over them, from the bottom band to the top band,
    # and so do MPOP and MNOP's first finger. The three lines are contacted to the middle rail between the strips.
    ext = r["Gat_c"]
    mid = row
    for left, right in (gate["MPP"], gate["MPQ"]):
        c.rect("GatPoly", left, bottom_thick[0] - ext, right, top_thick[1] + ext)
        c.rect("GatPoly", left, bottom_thick[0] - ext, left + nmos_length, bottom_thick[1] + ext)
        c.rect("GatPoly", left, top_thick[0] - ext, left + nmos_length, top_thick[1] + ext)
    c.rect("GatPoly", gate["MPOP"][0], bottom_thick[1] + ext, gate["MPOP"][1], high[1] + ext)
    c.rect("GatPoly", mnop_gate[0], bottom_thick[0] - ext, mnop_gate[1], bottom_thick[1] + ext)
    for left, right in (gate["MPP"], gate["MPQ"], gate["MPOP"]):
        centre = (left + right) / 2
        c.contact(centre - cont / 2, mid - cont / 2, cont)

    # MNOP's second finger reaches VDD through a poly bridge just above the band. The bridge sits lower than
    # in lsup_x1 to keep Gat.b from the MPO contact pad beside it.
    second = mnop.gate("MNOP", 1)
    c.rect("GatPoly", second[0], bottom_thick[0] - ext, second[1], 1.78)
    c.rect("GatPoly", mnop_gate[0], 1.58, second[1], 1.78)

    # MPO runs through both strips and is contacted below the lower one, beside E1
    mpo = gate["MPO"]
    mpo_contact = (mpo[0] + mpo[1]) / 2 - cont / 2
    c.rect("GatPoly", mpo[0], 1.90, mpo[1], high[1] + ext)
    c.contact(mpo_contact, 1.97, cont)

    # MPC1 and MPS1 are contacted below the lower strip, MPC2 and MPS2 above the upper one
    mpc = gate["MPC"]
    mps = gate["MPS"]
    mpc_contact = mpc[1] - 0.10 - cont
    mps_contact = (mps[0] + mps[1]) / 2 - cont / 2
    for left, right, x in ((*mpc, mpc_contact), (*mps, mps_contact)):
        c.rect("GatPoly", left, 1.78, right, narrow_low[1] + ext)
        c.contact(x, 1.85, cont)
        c.rect("GatPoly", left, narrow_high[0] - ext, right, 5.62)
        c.contact(x, 5.39, cont)

    # Inverter gate, and the A bridge to MN1 above the pull-down strip
    a_gate = inverter_nmos.gate("A")
    c.rect("GatPoly", a_gate[0], inverter_n[0] - ext, a_gate[1], inverter_p[1] + ext)
    mn1 = pulldown.gate("MN1")
    c.rect("GatPoly", mn1[0], bottom_thin[0] - ext, mn1[1], 2.23)
    c.rect("GatPoly", 0.25, 1.93, mn1[1], 2.23)
    c.contact(0.32, 2.00, cont)

    # MNO gate, contacted left of the gate above its band
    mno = pulldown.gate("MNO")
    c.rect("GatPoly", mno[0], mno_band[0] - ext, mno[1], mno_band[1] + ext)
    c.rect("GatPoly", 1.31, 1.35, mno[1], 1.65)
    c.contact(1.38, 1.42, cont)

    # MN2 gate, contacted below its band
    mn2_gate = mn2.gate("MN2")
    c.rect("GatPoly", mn2_gate[0], 5.48, mn2_gate[1], top_thin[1] + ext)
    mn2_contact = (mn2_gate[0] + mn2_gate[1]) / 2 - cont / 2
    c.rect("GatPoly", mn2_contact - 0.07, 5.48, mn2_contact + cont + 0.07, 5.78)
    c.contact(mn2_contact, 5.55, cont)

    # VDDH TAP
    tap = (col["VDDH"] - 0.07, 5.83, col["VDDH"] + cont + 0.07, 6.25)   # Act.d needs 0.122 um2
    c.rect("Activ", *tap)
    c.contact(col["VDDH"], 5.90, cont)

    # RAILS AND TAPS
    rail = template.rail_half_width
    tap_half = template.tap_half_height
    c.pin("VSS", 0, -rail, width, rail, label_at=(width / 2, 0))
    c.pin("VSS", 0, height - rail, width, height + rail, label_at=(width / 2, height))
    c.pin("VDD", 0, mid - rail, width, mid + rail, label_at=(width / 2, mid))
    c.rect("Activ", 0, -tap_half, width, tap_half)
    c.rect("Activ", 0, height - tap_half, width, height + tap_half)
    for x in template.tap_contact_xs(width):
        c.contact(x - cont / 2, -cont / 2, cont)
        c.contact(x - cont / 2, height - cont / 2, cont)
    well_tap = (0, mid - tap_half, 0.87, mid + tap_half)     # merges with a neighbour's tap at the edge
    c.rect("Activ", *well_tap)
    for x in template.tap_contact_xs(width):
        if well_tap[0] + 0.07 <= x - cont / 2 and x + cont / 2 <= well_tap[2] - 0.07:
            c.contact(x - cont / 2, mid - cont / 2, cont)

    # METAL1 HELPERS
    def strap(column, y_lo, y_hi):
        c.rect("Metal1", column[0] - 0.02, y_lo, column[0] + cont + 0.02, y_hi)

    def contact_tops(y_lo, y_hi):
        ys = contact_ys(y_lo, y_hi, cont, r["Cnt_c"])
        return ys[0] - endcap, ys[-1] + cont + endcap

    def cover(column):
        left, y_lo, y_hi = column
        bottom, top = contact_tops(y_lo, y_hi)
        strap(column, bottom, top)
        return bottom, top

    def via1(x, y):
        # both metals cover the via with V1.c at the sides and an endcap above and below
        c.rect("Via1", x, y, x + via, y + via)
        c.rect("Metal1", x - 0.01, y - endcap, x + via + 0.01, y + via + endcap)
        c.rect("Metal2", x - 0.01, y - endcap, x + via + 0.01, y + via + endcap)

    # SUPPLY STRAPS
    for strip in (inverter_nmos, pulldown):
        strap(strip.column("VSS"), 0, strip.contacts("VSS")[-1] + cont + endcap)
    bottom, top = cover(mn2.column("VSS"))
    strap(mn2.column("VSS"), bottom, height)
    bottom, top = cover(inverter_pmos.column("VDD"))
    strap(inverter_pmos.column("VDD"), bottom, mid)

    # AN: inverter drains, MNO gate, and on Metal2 up to MN2's gate
    an_n = inverter_nmos.column("AN")
    an_p = inverter_pmos.column("AN")
    cover(an_n)
    an_top = cover(an_p)[1]
    strap(an_n, contact_tops(*an_n[1:])[0], an_top)
    c.rect("Metal1", an_n[0] - 0.02, 1.42, 1.59, 1.58)
    an_x = an_n[0] - 0.02
    via1(an_x + 0.005, an_top - 0.05 - via)
    c.rect("Metal2", an_x, an_top - 0.10 - via, an_x + 0.20, 5.78)
    via1(an_x + 0.005, 5.54)
    c.rect("Metal1", an_x, 5.50, mn2_contact + cont + endcap, 5.76)

    # A PIN
    c.pin("A", 0.10, 1.95, 0.50, 2.21, label_at=(0.40, 2.08))

    # D1: MN1 drain to MNP1 and MNP3 along the foot of the bottom band
    d1_thin = pulldown.column("D1")
    cover(d1_thin)
    d1_columns = (mnp1.column("D1"), mnp3.column("D1"))
    for column in d1_columns:
        cover(column)
        strap(column, 0.44, 1.40)
    c.rect("Metal1", d1_thin[0] - 0.02, 0.44, d1_columns[-1][0] + cont + 0.02, 0.62)

    # D2: MN2 drain to MNP2 and MNP4 along the head of the top band
    d2_thin = mn2.column("D2")
    cover(d2_thin)
    strap(d2_thin, 6.50, 7.12)
    d2_columns = (mnp2.column("D2"), mnp4.column("D2"))
    for column in d2_columns:
        cover(column)
        strap(column, 6.50, 7.12)
    c.rect("Metal1", d2_thin[0] - 0.02, 6.94, d2_columns[-1][0] + cont + 0.02, 7.12)

    # L AND R
    for band, island in ((mnp1.column("L"), lower.column("L")), (mnp2.column("R"), upper.column("R"))):
        b_lo, b_hi = cover(band)
        i_lo, i_hi = cover(island)
        strap(band, min(b_lo, i_lo), max(b_hi, i_hi))

    # M1 AND M2
    # The band columns sit 0.10 um right of the island columns, so each strap jogs in the gap between them.
    m1_band, m1_island = mnp3.column("M"), lower.column("M")
    strap(m1_band, cover(m1_band)[0], 2.00)
    strap(m1_island, 1.80, cover(m1_island)[1])
    m2_band, m2_island = mnp4.column("M"), upper.column("M")
    strap(m2_band, 5.50, cover(m2_band)[1])
    strap(m2_island, cover(m2_island)[0], 5.70)

    # U1: lower column, across to MPC2 and MPS2 above the upper strip on Metal2
    u1 = lower.column("U")
    cover(u1)
    u1_via_x = 4.945
    c.rect("Metal1", u1[0] - 0.02, 3.05, u1_via_x + via + 0.055, 3.31)
    via1(u1_via_x, 3.085)
    c.rect("Metal2", u1_via_x - 0.005, 3.035, u1_via_x + via + 0.005, 5.615)
    via1(u1_via_x, 5.375)
    c.rect("Metal1", u1_via_x - 0.025, 5.34, mps_contact + cont + endcap, 5.60)

    # U2: upper column, down to MPC1 and MPS1 below the lower strip on Metal2
    u2 = upper.column("U")
    u2_bottom, u2_top = cover(u2)
    u2_via_x = u2[0] - 0.015
    via1(u2_via_x, u2_top - 0.05 - via)
    c.rect("Metal2", u2_via_x - 0.005, 1.785, u2_via_x + via + 0.005, u2_top)
    via1(u2_via_x, 1.835)
    c.rect("Metal1", u2_via_x - 0.025, 1.80, mps_contact + cont + endcap, 2.06)

    # E1: lower column, down and along below the strip on Metal2 to the MPO contact. E2 joins only MPS2 and
    # MPQ in the upper strip.
    e1 = col["E"]
    e1_bottom, e1_top = cover(lower.column("E"))
    cover(upper.column("E"))
    e1_via_y = e1_bottom + 0.05
    via1(e1 - 0.015, e1_via_y)
    mpo_via_x = mpo_contact - 0.015
    mpo_via_y = 1.945
    via1(mpo_via_x, mpo_via_y)
    c.rect("Metal1", mpo_via_x - 0.10, mpo_via_y - endcap, mpo_via_x + via + 0.10, mpo_via_y + via + endcap)  # M1.d
    c.rect("Metal2", e1 - 0.025, mpo_via_y - endcap, e1 + cont + 0.025, e1_via_y + via + endcap)
    c.rect("Metal2", e1 - 0.025, mpo_via_y - endcap, mpo_via_x + via + 0.01, mpo_via_y + via + endcap)

    # VDDH pin over the first source columns and the tap
    vddh = col["VDDH"]
    for strip in (lower, upper):
        column = strip.column("VDDH")
        bottom, top = cover(column)
        via1(vddh - 0.015, bottom + 0.05)
    c.rect("Metal1", vddh - 0.05, 5.85, vddh + cont + 0.05, 6.20)
    via1(vddh - 0.015, 5.885)
    c.pin("VDDH", vddh - 0.06, low[0], vddh + cont + 0.06, 6.20, label_at=(vddh + cont / 2, 4.7), metal="Metal2")

    # The output stack's source columns join the pin on Metal2 above the upper strip. The branch stays off the
    # pin layer because the block's VDDH stripe takes every Metal2 pin box as one track.
    vddh2 = col["VDDH2"]
    lo_bottom, lo_top = cover(lower_out.column("VDDH"))
    up_bottom, up_top = cover(upper_out.column("VDDH"))
    via1(vddh2 - 0.015, lo_top - 0.05 - via)
    via1(vddh2 - 0.015, up_bottom + 0.05)
    c.rect("Metal2", vddh2 - 0.02, lo_top - 0.10 - via, vddh2 + 0.18, 6.20)
    c.rect("Metal2", vddh + cont + 0.06, 5.85, vddh2 + 0.18, 6.20)

    # X: both drain columns and MNOP, the pin in the lower half
    x_col = col["X"]
    lo_bottom, lo_top = cover(lower_out.column("X"))
    up_bottom, up_top = cover(upper_out.column("X"))
    band_bottom, band_top = cover(mnop.column("X"))
    strap(lower_out.column("X"), band_bottom, lo_top)
    via1(x_col - 0.015, lo_top - 0.05 - via)
    via1(x_col - 0.015, up_bottom + 0.05)
    c.rect("Metal2", x_col - 0.02, lo_top - 0.10 - via, x_col + 0.18, up_bottom + 0.10 + via)
    c.pin("X", x_col - 0.02, 2.40, x_col + 0.66, 3.30, label_at=(x_col + 0.40, 2.85))

    # DO: both MNOP sources to MNO on Metal2 along the band
    do_thin = pulldown.column("DO")
    cover(do_thin)
    for index in (0, 1):
        column = mnop.column("DO", index)
        cover(column)
        via1(column[0] - 0.015, 0.905)
    via1(do_thin[0] - 0.015, 0.905)
    c.rect("Metal2", do_thin[0] - 0.02, 0.855, mnop.column("DO", 1)[0] + cont + 0.02, 1.145)

    # IMPLANTS AND WELLS
    over = 0.07
    c.rect("pSD", -over, -0.18, width + over, 0.18)
    c.rect("pSD", -over, height - 0.18, width + over, height + 0.18)
    c.rect("pSD", -0.06, inverter_p[0] - 0.30, inverter_pmos.right + 0.18, inverter_p[1] + 0.30)
    c.rect("pSD", x0 - 0.18, low[0] - 0.40, lower_out.right + 0.18, high[1] + 0.40)
    c.rect("NWell", *vdd_well)
    island = (x0 - 0.31, island_y[0], lower_out.right + 0.31, island_y[1])
    c.rect("NWell", *island)
    c.rect("NWell", tap[0] - 0.24, island_y[1] - 0.01, tap[2] + 0.24, tap[3] + 0.24)
    c.rect("ThickGateOx", x0 - 0.27, template.thick_oxide_margin, mnop.right + 0.27,
           height - template.thick_oxide_margin)

    # MARKERS
    c.rect("DigiBnd", 0, 0, width, height)
    c.rect("prBoundary", 0, 0, width, height)
    return {"island": island, "vdd_well": vdd_well, "width": width}
