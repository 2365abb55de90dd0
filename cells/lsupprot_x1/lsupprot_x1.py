from iclevelshift.draw import Strip
from iclevelshift.upshifter import (BOTTOM_THICK, HIGH, ISLAND_X, LATCH_LENGTH, LOW, NARROW_HIGH, NARROW_LOW,
                                    NMOS_LENGTH, PMOS_LENGTH, TOP_THICK, UpShifter)

NAME = "lsupprot_x1"
SITES = 26


def draw(layout, cell, template):
    shifter = UpShifter(layout, cell, template, SITES)
    c, r = shifter.c, shifter.r
    cont, ext, endcap, via = shifter.cont, shifter.ext, shifter.endcap, shifter.via

    # ISLAND, THICK PMOS
    # Each strip holds both stages, from the left: L or R, MPP (VDD), U1 or U2, MPC, VDDH, MPS, E1 or E2,
    # MPQ (VDD, MPP3 or MPP4), M1 or M2. The output stack follows on its own diffusion: VDDH, MPO (E1), MPOP
    # (VDD), X. The first VDDH column is centred on a routing track for the Metal2 pin.
    x0 = ISLAND_X
    thick_space = r["Gat_b1"]
    strips = []
    for band, narrow, leg in ((LOW, NARROW_LOW, "L"), (HIGH, NARROW_HIGH, "R")):
        stages = Strip(c, r, x0, gate_space=thick_space,
                       items=[("c", leg, *band), ("g", "MPP", PMOS_LENGTH, *band), ("c", "U", *band),
                              ("g", "MPC", LATCH_LENGTH, *narrow), ("c", "VDDH", *band),
                              ("g", "MPS", PMOS_LENGTH, *narrow), ("c", "E", *band),
                              ("g", "MPQ", PMOS_LENGTH, *band), ("c", "M", *band)])
        output = Strip(c, r, stages.right + r["Act_b"], gate_space=thick_space,
                       items=[("c", "VDDH", *band), ("g", "MPO", PMOS_LENGTH, *band),
                              ("g", "MPOP", PMOS_LENGTH, *band), ("c", "X", *band)])
        strips.append((stages, output))
    (lower, lower_out), (upper, upper_out) = strips
    gate = {name: lower.gate(name)[:2] for name in ("MPP", "MPC", "MPS", "MPQ")}
    gate.update({name: lower_out.gate(name)[:2] for name in ("MPO", "MPOP")})

    # BANDS, THICK NMOS
    # MNP1 to MNP4 sit under and over MPP and MPQ on their poly lines, gates flush left with the PMOS.
    # MNOP's first finger shares the MPOP line and its drain column lines up with X.
    mnp1 = Strip(c, r, x0, [("c", "L", *BOTTOM_THICK), ("g", "MNP", NMOS_LENGTH, *BOTTOM_THICK),
                            ("c", "D1", *BOTTOM_THICK)])
    mnp2 = Strip(c, r, x0, [("c", "R", *TOP_THICK), ("g", "MNP", NMOS_LENGTH, *TOP_THICK),
                            ("c", "D2", *TOP_THICK)])
    mnq_left = gate["MPQ"][0] - r["Cnt_f"] - cont - r["Cnt_c"]
    mnp3 = Strip(c, r, mnq_left, [("c", "D1", *BOTTOM_THICK), ("g", "MNP", NMOS_LENGTH, *BOTTOM_THICK),
                                  ("c", "M", *BOTTOM_THICK)])
    mnp4 = Strip(c, r, mnq_left, [("c", "D2", *TOP_THICK), ("g", "MNP", NMOS_LENGTH, *TOP_THICK),
                                  ("c", "M", *TOP_THICK)])
    mnop_gate = (gate["MPOP"][1] - NMOS_LENGTH, gate["MPOP"][1])
    do_left = mnop_gate[0] - r["Cnt_f"] - cont - r["Cnt_c"]
    mnop = Strip(c, r, do_left, [("c", "DO", *BOTTOM_THICK), ("g", "MNOP", NMOS_LENGTH, *BOTTOM_THICK),
                                 ("c", "X", *BOTTOM_THICK), ("g", "MNOP", NMOS_LENGTH, *BOTTOM_THICK),
                                 ("c", "DO", *BOTTOM_THICK)])
    if abs(mnop.column("X")[0] - lower_out.column("X")[0]) > 1e-6:
        raise ValueError("MNOP drain column is off the X column")
    if abs(mnp3.gate("MNP")[0] - gate["MPQ"][0]) > 1e-6:
        raise ValueError("MNP3 gate is off the MPQ line")

    # GATE POLY
    # MPP and MPQ each share one line with the NMOS under and over them, from the bottom band to the top band,
    # and so do MPOP and MNOP's first finger. The three lines are contacted to the middle rail between the strips.
    mid = shifter.row
    for left, right in (gate["MPP"], gate["MPQ"]):
        c.rect("GatPoly", left, BOTTOM_THICK[0] - ext, right, TOP_THICK[1] + ext)
        c.rect("GatPoly", left, BOTTOM_THICK[0] - ext, left + NMOS_LENGTH, BOTTOM_THICK[1] + ext)
        c.rect("GatPoly", left, TOP_THICK[0] - ext, left + NMOS_LENGTH, TOP_THICK[1] + ext)
    c.rect("GatPoly", gate["MPOP"][0], BOTTOM_THICK[1] + ext, gate["MPOP"][1], HIGH[1] + ext)
    c.rect("GatPoly", mnop_gate[0], BOTTOM_THICK[0] - ext, mnop_gate[1], BOTTOM_THICK[1] + ext)
    for left, right in (gate["MPP"], gate["MPQ"], gate["MPOP"]):
        centre = (left + right) / 2
        c.contact(centre - cont / 2, mid - cont / 2, cont)

    # MNOP's second finger reaches VDD through a poly bridge just above the band. The bridge sits lower than
    # in lsup_x1 to keep Gat.b from the MPO contact pad beside it.
    second = mnop.gate("MNOP", 1)
    c.rect("GatPoly", second[0], BOTTOM_THICK[0] - ext, second[1], 1.78)
    c.rect("GatPoly", mnop_gate[0], 1.58, second[1], 1.78)

    # MPO runs through both strips and is contacted below the lower one, beside E1
    mpo = gate["MPO"]
    mpo_contact = (mpo[0] + mpo[1]) / 2 - cont / 2
    c.rect("GatPoly", mpo[0], 1.90, mpo[1], HIGH[1] + ext)
    c.contact(mpo_contact, 1.97, cont)

    # MPC1 and MPS1 are contacted below the lower strip, MPC2 and MPS2 above the upper one
    mpc = gate["MPC"]
    mps = gate["MPS"]
    mpc_contact = mpc[1] - 0.10 - cont
    mps_contact = (mps[0] + mps[1]) / 2 - cont / 2
    for left, right, x in ((*mpc, mpc_contact), (*mps, mps_contact)):
        c.rect("GatPoly", left, 1.78, right, NARROW_LOW[1] + ext)
        c.contact(x, 1.85, cont)
        c.rect("GatPoly", left, NARROW_HIGH[0] - ext, right, 5.62)
        c.contact(x, 5.39, cont)

    # WIRING
    # U1 reaches MPC2 and MPS2 above the upper strip, U2 reaches MPC1 and MPS1 below the lower one.
    shifter.input_zone()
    tap = shifter.vddh_tap(lower.column("VDDH")[0])
    shifter.rails()
    shifter.leg_drains([mnp1.column("D1"), mnp3.column("D1")], [mnp2.column("D2"), mnp4.column("D2")])
    shifter.legs([(mnp1.column("L"), lower.column("L")), (mnp2.column("R"), upper.column("R"))])
    shifter.latch_nodes(lower, upper, mps_contact + cont + endcap, mps_contact + cont + endcap)
    shifter.vddh_pin(lower, upper)
    shifter.output(lower_out, upper_out, mnop)

    # M1 AND M2
    # The band columns sit 0.10 um right of the island columns, so each strap jogs in the gap between them.
    strap, cover = shifter.strap, shifter.cover
    m1_band, m1_island = mnp3.column("M"), lower.column("M")
    strap(m1_band, cover(m1_band)[0], 2.00)
    strap(m1_island, 1.80, cover(m1_island)[1])
    m2_band, m2_island = mnp4.column("M"), upper.column("M")
    strap(m2_band, 5.50, cover(m2_band)[1])
    strap(m2_island, cover(m2_island)[0], 5.70)

    # E1: lower column, down and along below the strip on Metal2 to the MPO contact. E2 joins only MPS2 and
    # MPQ in the upper strip.
    e1 = lower.column("E")[0]
    e1_bottom, e1_top = cover(lower.column("E"))
    cover(upper.column("E"))
    e1_via_y = e1_bottom + 0.05
    shifter.via1(e1 - 0.015, e1_via_y)
    mpo_via_x = mpo_contact - 0.015
    mpo_via_y = 1.945
    shifter.via1(mpo_via_x, mpo_via_y)
    c.rect("Metal1", mpo_via_x - 0.10, mpo_via_y - endcap, mpo_via_x + via + 0.10, mpo_via_y + via + endcap)  # M1.d
    c.rect("Metal2", e1 - 0.025, mpo_via_y - endcap, e1 + cont + 0.025, e1_via_y + via + endcap)
    c.rect("Metal2", e1 - 0.025, mpo_via_y - endcap, mpo_via_x + via + 0.01, mpo_via_y + via + endcap)

    # The output stack's source columns join the pin on Metal2 above the upper strip. The branch stays off the
    # pin layer because the block's VDDH stripe takes every Metal2 pin box as one track.
    vddh = lower.column("VDDH")[0]
    vddh2 = lower_out.column("VDDH")[0]
    lo_bottom, lo_top = cover(lower_out.column("VDDH"))
    up_bottom, up_top = cover(upper_out.column("VDDH"))
    shifter.via1(vddh2 - 0.015, lo_top - 0.05 - via)
    shifter.via1(vddh2 - 0.015, up_bottom + 0.05)
    c.rect("Metal2", vddh2 - 0.02, lo_top - 0.10 - via, vddh2 + 0.18, 6.20)
    c.rect("Metal2", vddh + cont + 0.06, 5.85, vddh2 + 0.18, 6.20)

    return shifter.wells(lower_out.right, tap, mnop.right)
