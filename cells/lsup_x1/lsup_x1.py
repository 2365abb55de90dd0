from iclevelshift.draw import Strip
from iclevelshift.upshifter import (BOTTOM_THICK, HIGH, ISLAND_X, LATCH_LENGTH, LOW, NARROW_HIGH, NARROW_LOW,
                                    NMOS_LENGTH, PMOS_LENGTH, TOP_THICK, UpShifter)

NAME = "lsup_x1"
SITES = 21


def draw(layout, cell, template):
    shifter = UpShifter(layout, cell, template, SITES)
    c, r = shifter.c, shifter.r
    cont, ext = shifter.cont, shifter.ext

    # ISLAND, THICK PMOS
    # Columns from the left: L or R, MPP (VDD), U1 or U2, MPC, VDDH, MPO (U1), MPOP (VDD), X. The VDDH
    # column is centred on a routing track for the Metal2 pin.
    x0 = ISLAND_X
    thick_space = r["Gat_b1"]
    strips = []
    for band, narrow, leg in ((LOW, NARROW_LOW, "L"), (HIGH, NARROW_HIGH, "R")):
        strips.append(Strip(c, r, x0, gate_space=thick_space,
                            items=[("c", leg, *band), ("g", "MPP", PMOS_LENGTH, *band), ("c", "U", *band),
                                   ("g", "MPC", LATCH_LENGTH, *narrow), ("c", "VDDH", *band),
                                   ("g", "MPO", PMOS_LENGTH, *band), ("g", "MPOP", PMOS_LENGTH, *band),
                                   ("c", "X", *band)]))
    lower, upper = strips
    gate = {name: lower.gate(name)[:2] for name in ("MPP", "MPC", "MPO", "MPOP")}

    # BANDS, THICK NMOS
    # MNP1 and MNP2 sit under and over MPP1 and MPP2 on one poly line; MNOP's first finger shares the
    # MPOP line and its drain column lines up with X.
    mnp1 = Strip(c, r, x0, [("c", "L", *BOTTOM_THICK), ("g", "MNP", NMOS_LENGTH, *BOTTOM_THICK),
                            ("c", "D1", *BOTTOM_THICK)])
    mnp2 = Strip(c, r, x0, [("c", "R", *TOP_THICK), ("g", "MNP", NMOS_LENGTH, *TOP_THICK),
                            ("c", "D2", *TOP_THICK)])
    mnop_gate = (gate["MPOP"][1] - NMOS_LENGTH, gate["MPOP"][1])
    do_left = mnop_gate[0] - r["Cnt_f"] - cont - r["Cnt_c"]
    mnop = Strip(c, r, do_left, [("c", "DO", *BOTTOM_THICK), ("g", "MNOP", NMOS_LENGTH, *BOTTOM_THICK),
                                 ("c", "X", *BOTTOM_THICK), ("g", "MNOP", NMOS_LENGTH, *BOTTOM_THICK),
                                 ("c", "DO", *BOTTOM_THICK)])
    if abs(mnop.column("X")[0] - lower.column("X")[0]) > 1e-6:
        raise ValueError("MNOP drain column is off the X column")

    # GATE POLY
    # MPP and MNP share one line from the bottom band to the top band, and so do MPOP and MNOP's first
    # finger. Both lines are contacted to the middle rail between the strips.
    mid = shifter.row
    c.rect("GatPoly", gate["MPP"][0], BOTTOM_THICK[0] - ext, gate["MPP"][1], TOP_THICK[1] + ext)
    c.rect("GatPoly", gate["MPP"][0], BOTTOM_THICK[0] - ext, gate["MPP"][0] + NMOS_LENGTH, BOTTOM_THICK[1] + ext)
    c.rect("GatPoly", gate["MPP"][0], TOP_THICK[0] - ext, gate["MPP"][0] + NMOS_LENGTH, TOP_THICK[1] + ext)
    c.rect("GatPoly", gate["MPOP"][0], BOTTOM_THICK[1] + ext, gate["MPOP"][1], HIGH[1] + ext)
    c.rect("GatPoly", mnop_gate[0], BOTTOM_THICK[0] - ext, mnop_gate[1], BOTTOM_THICK[1] + ext)
    for left, right in (gate["MPP"], gate["MPOP"]):
        centre = (left + right) / 2
        c.contact(centre - cont / 2, mid - cont / 2, cont)

    # MNOP's second finger reaches VDD through a poly bridge above the band
    second = mnop.gate("MNOP", 1)
    c.rect("GatPoly", second[0], BOTTOM_THICK[0] - ext, second[1], 1.90)
    c.rect("GatPoly", mnop_gate[0], 1.60, second[1], 1.90)

    # MPO runs through both strips and is contacted above the upper one
    mpo = gate["MPO"]
    c.rect("GatPoly", mpo[0], LOW[0] - ext, mpo[1], 5.62)
    c.contact((mpo[0] + mpo[1]) / 2 - cont / 2, 5.39, cont)

    # MPC1 is contacted below the lower strip, MPC2 above the upper one
    mpc = gate["MPC"]
    mpc_contact = mpc[1] - 0.10 - cont
    c.rect("GatPoly", mpc[0], 1.78, mpc[1], NARROW_LOW[1] + ext)
    c.contact(mpc_contact, 1.85, cont)
    c.rect("GatPoly", mpc[0], NARROW_HIGH[0] - ext, mpc[1], 5.62)
    c.contact(mpc_contact, 5.39, cont)

    # WIRING
    # U1 reaches MPC2 and MPO above the upper strip, U2 reaches MPC1 below the lower one.
    shifter.input_zone()
    tap = shifter.vddh_tap(lower.column("VDDH")[0])
    shifter.rails()
    shifter.leg_drains([mnp1.column("D1")], [mnp2.column("D2")])
    shifter.legs([(mnp1.column("L"), lower.column("L")), (mnp2.column("R"), upper.column("R"))])
    shifter.latch_nodes(lower, upper, (mpo[0] + mpo[1]) / 2 + cont / 2 + shifter.endcap,
                        mpc_contact + cont + shifter.endcap)
    shifter.vddh_pin(lower, upper)
    shifter.output(lower, upper, mnop)
    return shifter.wells(lower.right, tap, mnop.right)
