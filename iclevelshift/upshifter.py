from iclevelshift.draw import Canvas, Strip, contact_ys

# BANDS
# NMOS sit in the outer bands, thick PMOS in the VDDH island between them. The island's pSD reaches
# 0.40 um past its gates, and the thick NMOS gates keep 0.40 um from it (pSD.i1, pSD.j1).
# Thin NMOS gates keep 0.30 um from the tap implant under the outer rails (pSD.j).
BOTTOM_THIN = (0.48, 1.56)
INVERTER_N = (0.48, 1.03)
MNO_BAND = (0.48, 1.28)
BOTTOM_THICK = (0.70, 1.50)
TOP_THIN = (6.00, 7.08)
TOP_THICK = (6.06, 6.86)
LOW = (2.31, 3.51)              # island strips below and above the middle rail
HIGH = (4.05, 5.25)
NARROW_LOW = (2.31, 2.61)       # latch gates at the foot of the lower strip
NARROW_HIGH = (4.95, 5.25)      # and at the head of the upper strip
INVERTER_P = (2.30, 3.14)
ISLAND_Y = (2.00, 5.56)
VDD_WELL = (-0.24, 1.99, 1.24, 4.17)
ISLAND_X = 3.59                 # first contact column of the island strips

NMOS_LENGTH = 0.60              # sg13_hv_nmos at its rated length
PMOS_LENGTH = 0.50              # sg13_hv_pmos at its rated length
LATCH_LENGTH = 0.70             # weak latch PMOS


class UpShifter:
    """What every up-shifter on the two-row island template draws alike: the thin input zone at the left end
    (input inverter, MNO, MN1 and MN2), the rails and taps, and the wiring of the legs, latch nodes, VDDH, X
    and the output pull-down. The cell's own code places the island strips and the thick NMOS."""

    def __init__(self, layout, cell, template, sites):
        self.c = Canvas(layout, cell)
        self.template = template
        self.r = template.rules
        self.width = sites * template.site_width
        self.row = template.row_height
        self.height = 2 * self.row
        self.cont = self.r["Cnt_a"]
        self.endcap = self.r["M1_c1"]
        self.via = self.r["V1_a"]
        self.ext = self.r["Gat_c"]

        # LEFT ZONE, THIN DEVICES
        c, r, thin = self.c, self.r, self.r["Gat_a"]
        self.inverter_nmos = Strip(c, r, 0.12, [("c", "VSS", *INVERTER_N), ("g", "A", thin, *INVERTER_N),
                                                ("c", "AN", *INVERTER_N)])
        self.inverter_pmos = Strip(c, r, 0.12, [("c", "VDD", *INVERTER_P), ("g", "A", thin, *INVERTER_P),
                                                ("c", "AN", *INVERTER_P)])
        self.pulldown = Strip(c, r, self.inverter_nmos.right + r["Act_b"],
                              [("c", "DO", *MNO_BAND), ("g", "MNO", thin, *MNO_BAND),
                               ("c", "VSS", *BOTTOM_THIN, 2), ("g", "MN1", thin, *BOTTOM_THIN),
                               ("c", "D1", *BOTTOM_THIN)])
        self.mn2 = Strip(c, r, 0.61, [("c", "VSS", *TOP_THIN), ("g", "MN2", thin, *TOP_THIN),
                                      ("c", "D2", *TOP_THIN)])

    # METAL1 AND VIA1

    def strap(self, column, y_lo, y_hi):
        self.c.rect("Metal1", column[0] - 0.02, y_lo, column[0] + self.cont + 0.02, y_hi)

    def contact_tops(self, y_lo, y_hi):
        ys = contact_ys(y_lo, y_hi, self.cont, self.r["Cnt_c"])
        return ys[0] - self.endcap, ys[-1] + self.cont + self.endcap

    def cover(self, column):
        left, y_lo, y_hi = column
        bottom, top = self.contact_tops(y_lo, y_hi)
        self.strap(column, bottom, top)
        return bottom, top

    def via1(self, x, y):
        # both metals cover the via with V1.c at the sides and an endcap above and below
        c, via, endcap = self.c, self.via, self.endcap
        c.rect("Via1", x, y, x + via, y + via)
        c.rect("Metal1", x - 0.01, y - endcap, x + via + 0.01, y + via + endcap)
        c.rect("Metal2", x - 0.01, y - endcap, x + via + 0.01, y + via + endcap)

    # INPUT ZONE

    def input_zone(self):
        """Gates, supply straps and wiring of the thin devices, AN up to MN2, and the A pin."""
        c, cont, ext, endcap, via = self.c, self.cont, self.ext, self.endcap, self.via

        # inverter gate, and the A bridge to MN1 above the pull-down strip
        a_gate = self.inverter_nmos.gate("A")
        c.rect("GatPoly", a_gate[0], INVERTER_N[0] - ext, a_gate[1], INVERTER_P[1] + ext)
        mn1 = self.pulldown.gate("MN1")
        c.rect("GatPoly", mn1[0], BOTTOM_THIN[0] - ext, mn1[1], 2.23)
        c.rect("GatPoly", 0.25, 1.93, mn1[1], 2.23)
        c.contact(0.32, 2.00, cont)

        # MNO gate, contacted left of the gate above its band
        mno = self.pulldown.gate("MNO")
        c.rect("GatPoly", mno[0], MNO_BAND[0] - ext, mno[1], MNO_BAND[1] + ext)
        c.rect("GatPoly", 1.31, 1.35, mno[1], 1.65)
        c.contact(1.38, 1.42, cont)

        # MN2 gate, contacted below its band
        mn2_gate = self.mn2.gate("MN2")
        c.rect("GatPoly", mn2_gate[0], 5.48, mn2_gate[1], TOP_THIN[1] + ext)
        mn2_contact = (mn2_gate[0] + mn2_gate[1]) / 2 - cont / 2
        c.rect("GatPoly", mn2_contact - 0.07, 5.48, mn2_contact + cont + 0.07, 5.78)
        c.contact(mn2_contact, 5.55, cont)

        # supply straps
        for strip in (self.inverter_nmos, self.pulldown):
            self.strap(strip.column("VSS"), 0, strip.contacts("VSS")[-1] + cont + endcap)
        bottom, top = self.cover(self.mn2.column("VSS"))
        self.strap(self.mn2.column("VSS"), bottom, self.height)
        bottom, top = self.cover(self.inverter_pmos.column("VDD"))
        self.strap(self.inverter_pmos.column("VDD"), bottom, self.row)

        # AN: inverter drains, MNO gate, and on Metal2 up to MN2's gate
        an_n = self.inverter_nmos.column("AN")
        an_p = self.inverter_pmos.column("AN")
        self.cover(an_n)
        an_top = self.cover(an_p)[1]
        self.strap(an_n, self.contact_tops(*an_n[1:])[0], an_top)
        c.rect("Metal1", an_n[0] - 0.02, 1.42, 1.59, 1.58)
        an_x = an_n[0] - 0.02
        self.via1(an_x + 0.005, an_top - 0.05 - via)
        c.rect("Metal2", an_x, an_top - 0.10 - via, an_x + 0.20, 5.78)
        self.via1(an_x + 0.005, 5.54)
        c.rect("Metal1", an_x, 5.50, mn2_contact + cont + endcap, 5.76)

        c.pin("A", 0.10, 1.95, 0.50, 2.21, label_at=(0.40, 2.08))

    # RAILS AND TAPS

    def rails(self):
        c, cont, width, height, mid = self.c, self.cont, self.width, self.height, self.row
        rail = self.template.rail_half_width
        tap_half = self.template.tap_half_height
        c.pin("VSS", 0, -rail, width, rail, label_at=(width / 2, 0))
        c.pin("VSS", 0, height - rail, width, height + rail, label_at=(width / 2, height))
        c.pin("VDD", 0, mid - rail, width, mid + rail, label_at=(width / 2, mid))
        c.rect("Activ", 0, -tap_half, width, tap_half)
        c.rect("Activ", 0, height - tap_half, width, height + tap_half)
        for x in self.template.tap_contact_xs(width):
            c.contact(x - cont / 2, -cont / 2, cont)
            c.contact(x - cont / 2, height - cont / 2, cont)
        well_tap = (0, mid - tap_half, 0.87, mid + tap_half)     # merges with a neighbour's tap at the edge
        c.rect("Activ", *well_tap)
        for x in self.template.tap_contact_xs(width):
            if well_tap[0] + 0.07 <= x - cont / 2 and x + cont / 2 <= well_tap[2] - 0.07:
                c.contact(x - cont / 2, mid - cont / 2, cont)

    # LEGS

    def leg_drains(self, d1_columns, d2_columns):
        """D1 from MN1 along the foot of the bottom band and D2 from MN2 along the head of the top band, to the
        sources of the NMOS protection devices in the given columns."""
        c, cont = self.c, self.cont
        d1_thin = self.pulldown.column("D1")
        self.cover(d1_thin)
        for column in d1_columns:
            self.cover(column)
            self.strap(column, 0.44, 1.40)
        c.rect("Metal1", d1_thin[0] - 0.02, 0.44, d1_columns[-1][0] + cont + 0.02, 0.62)

        d2_thin = self.mn2.column("D2")
        self.cover(d2_thin)
        self.strap(d2_thin, 6.50, 7.12)
        for column in d2_columns:
            self.cover(column)
            self.strap(column, 6.50, 7.12)
        c.rect("Metal1", d2_thin[0] - 0.02, 6.94, d2_columns[-1][0] + cont + 0.02, 7.12)

    def legs(self, pairs):
        """Each band column strapped to the island column above or below it, as L and R are."""
        for band, island in pairs:
            b_lo, b_hi = self.cover(band)
            i_lo, i_hi = self.cover(island)
            self.strap(band, min(b_lo, i_lo), max(b_hi, i_hi))

    def latch_nodes(self, lower, upper, u1_end, u2_end):
        """U1 from the lower strip to the gate contacts above the upper strip, and U2 from the upper strip to
        those below the lower strip, both on Metal2, with the Metal1 bars ending at u1_end and u2_end."""
        c, cont, via = self.c, self.cont, self.via
        u1 = lower.column("U")
        self.cover(u1)
        u1_via_x = 4.945
        c.rect("Metal1", u1[0] - 0.02, 3.05, u1_via_x + via + 0.055, 3.31)
        self.via1(u1_via_x, 3.085)
        c.rect("Metal2", u1_via_x - 0.005, 3.035, u1_via_x + via + 0.005, 5.615)
        self.via1(u1_via_x, 5.375)
        c.rect("Metal1", u1_via_x - 0.025, 5.34, u1_end, 5.60)

        u2 = upper.column("U")
        u2_bottom, u2_top = self.cover(u2)
        u2_via_x = u2[0] - 0.015
        self.via1(u2_via_x, u2_top - 0.05 - via)
        c.rect("Metal2", u2_via_x - 0.005, 1.785, u2_via_x + via + 0.005, u2_top)
        self.via1(u2_via_x, 1.835)
        c.rect("Metal1", u2_via_x - 0.025, 1.80, u2_end, 2.06)

    # VDDH

    def vddh_tap(self, x):
        tap = (x - 0.07, 5.83, x + self.cont + 0.07, 6.25)   # Act.d needs 0.122 um2
        self.c.rect("Activ", *tap)
        self.c.contact(x, 5.90, self.cont)
        return tap

    def vddh_pin(self, lower, upper):
        """Both source columns of the VDDH column and the tap, on a Metal2 pin over the column."""
        c, cont = self.c, self.cont
        vddh = lower.column("VDDH")[0]
        for strip in (lower, upper):
            bottom, top = self.cover(strip.column("VDDH"))
            self.via1(vddh - 0.015, bottom + 0.05)
        c.rect("Metal1", vddh - 0.05, 5.85, vddh + cont + 0.05, 6.20)
        self.via1(vddh - 0.015, 5.885)
        c.pin("VDDH", vddh - 0.06, LOW[0], vddh + cont + 0.06, 6.20, label_at=(vddh + cont / 2, 4.7), metal="Metal2")

    # OUTPUT

    def output(self, lower, upper, mnop):
        """X from both strips' drain columns and MNOP's, the pin in the lower half, and DO from both MNOP
        sources to MNO on Metal2 along the band."""
        c, cont, via = self.c, self.cont, self.via
        x_col = lower.column("X")[0]
        lo_bottom, lo_top = self.cover(lower.column("X"))
        up_bottom, up_top = self.cover(upper.column("X"))
        band_bottom, band_top = self.cover(mnop.column("X"))
        self.strap(lower.column("X"), band_bottom, lo_top)
        self.via1(x_col - 0.015, lo_top - 0.05 - via)
        self.via1(x_col - 0.015, up_bottom + 0.05)
        c.rect("Metal2", x_col - 0.02, lo_top - 0.10 - via, x_col + 0.18, up_bottom + 0.10 + via)
        c.pin("X", x_col - 0.02, 2.40, x_col + 0.66, 3.30, label_at=(x_col + 0.40, 2.85))

        do_thin = self.pulldown.column("DO")
        self.cover(do_thin)
        for index in (0, 1):
            column = mnop.column("DO", index)
            self.cover(column)
            self.via1(column[0] - 0.015, 0.905)
        self.via1(do_thin[0] - 0.015, 0.905)
        c.rect("Metal2", do_thin[0] - 0.02, 0.855, mnop.column("DO", 1)[0] + cont + 0.02, 1.145)

    # IMPLANTS, WELLS AND MARKERS

    def wells(self, island_right, tap, thick_right):
        """pSD, both NWells, ThickGateOx and the cell markers; island_right is the right edge of the strips."""
        c, width, height = self.c, self.width, self.height
        over = 0.07
        c.rect("pSD", -over, -0.18, width + over, 0.18)
        c.rect("pSD", -over, height - 0.18, width + over, height + 0.18)
        c.rect("pSD", -0.06, INVERTER_P[0] - 0.30, self.inverter_pmos.right + 0.18, INVERTER_P[1] + 0.30)
        c.rect("pSD", ISLAND_X - 0.18, LOW[0] - 0.40, island_right + 0.18, HIGH[1] + 0.40)
        c.rect("NWell", *VDD_WELL)
        island = (ISLAND_X - 0.31, ISLAND_Y[0], island_right + 0.31, ISLAND_Y[1])
        c.rect("NWell", *island)
        c.rect("NWell", tap[0] - 0.24, ISLAND_Y[1] - 0.01, tap[2] + 0.24, tap[3] + 0.24)
        c.rect("ThickGateOx", ISLAND_X - 0.27, self.template.thick_oxide_margin, thick_right + 0.27,
               height - self.template.thick_oxide_margin)

        c.rect("DigiBnd", 0, 0, width, height)
        c.rect("prBoundary", 0, 0, width, height)
        return {"island": island, "vdd_well": VDD_WELL, "width": width}
