from iclevelshift.draw import Canvas

NAME = "isoand_x1"
SITES = 8


def draw(layout, cell, template):
    c = Canvas(layout, cell)
    r = template.rules
    width = SITES * template.site_width
    height = template.row_height

    cont = r["Cnt_a"]
    cont_gate = r["Cnt_f"]
    cont_act = r["Cnt_c"]
    cont_poly = r["Cnt_d"]
    gate = r["Gat_a"]
    endcap = r["M1_c1"]
    m1_space = r["M1_b"]

    # ROWS OF DEVICES
    n_bottom, n_top = 0.76, 1.40        # ISO inverter and NAND
    no_bottom, no_top = 0.70, 1.44      # output NMOS
    p_bottom, p_top = 2.34, 3.18        # ISO inverter and NAND
    po_bottom = 2.06                    # output PMOS

    # COLUMNS
    x_act = 0.48
    c0 = x_act + cont_act
    g1 = c0 + cont + cont_gate
    c1 = g1 + gate + 0.13
    g2 = g1 + gate + 0.42
    g3 = g2 + gate + 0.48
    c2 = (g2 + gate + g3) / 2 - cont / 2
    c3 = g3 + gate + 0.13
    n_end = c3 + cont + cont_act
    no_start = n_end + r["Act_b"]
    c3o = no_start + cont_act
    g4 = c3o + cont + cont_gate
    c4 = g4 + gate + cont_gate
    x_end = c4 + cont + cont_act
    jog = g4 - 0.32

    # ACTIVE
    c.rect("Activ", x_act, n_bottom, n_end, n_top)
    c.rect("Activ", no_start, no_bottom, x_end, no_top)
    c.rect("Activ", x_act, p_bottom, x_end, p_top)
    c.rect("Activ", jog, po_bottom, x_end, p_top)

    # GATES
    ext = r["Gat_c"]
    for x in (g1, g2, g3):
        c.rect("GatPoly", x, n_bottom - ext, x + gate, p_top + ext)
    c.rect("GatPoly", g4, no_bottom - ext, g4 + gate, p_top + ext)

    # GATE PADS
    # ISO lands below the NMOS row, the other gates in the middle band, each pad pulled
    # left of its gate so the diffusion column on its right can pass
    pad_shift = 0.15
    y_shift = 0.20                      # clears the output column
    iso_cy = 0.45
    band_cy = 1.58
    y_cy = 1.70
    pads = [(g1, iso_cy, pad_shift), (g2, band_cy, pad_shift), (g3, band_cy, pad_shift), (g4, y_cy, y_shift)]
    for x, y, shift in pads:
        cx = x - shift
        c.rect("GatPoly", cx - cont_poly, y - cont_poly, x + gate, y + cont + cont_poly)
        c.contact(cx, y, cont)

    # DIFFUSION CONTACTS
    n_lo, n_hi = n_bottom + cont_act + 0.0, n_top - cont_act - cont
    c.contact(c0, n_hi, cont)
    c.contact(c1, n_lo, cont)
    for y in (n_lo, n_hi):
        c.contact(c3, y, cont)
    no_lo, no_hi = no_bottom + 0.09, no_top - 0.09 - cont
    for y in (no_lo, no_hi):
        c.contact(c3o, y, cont)
        c.contact(c4, y, cont)
    p_lo, p_hi = p_bottom + 0.09, p_top - 0.09 - cont
    for x in (c0, c1, c2, c3):
        for y in (p_lo, p_hi):
            c.contact(x, y, cont)
    po_ys = (po_bottom + 0.09, (po_bottom + p_top - cont) / 2, p_top - 0.09 - cont)
    for y in po_ys:
        c.contact(c4, y, cont)

    # RAILS AND TAPS
    rail = template.rail_half_width
    tap = template.tap_half_height
    c.pin("VSS", 0, -rail, width, rail, label_at=(width / 2, 0))
    c.pin("VDD", 0, height - rail, width, height + rail, label_at=(width / 2, height))
    c.rect("Activ", 0, -tap, width, tap)
    c.rect("Activ", 0, height - tap, width, height + tap)
    for x in template.tap_contact_xs(width):
        c.contact(x - cont / 2, -cont / 2, cont)
        c.contact(x - cont / 2, height - cont / 2, cont)

    # METAL1 SUPPLY STRAPS
    c.pin("VSS", c1, 0, c1 + cont, n_lo + cont + endcap, labelled=False)
    c.pin("VSS", c3o, 0, c3o + cont, no_hi + cont + endcap, labelled=False)
    for x in (c1, c3):
        c.pin("VDD", x, p_lo - endcap, x + cont, height, labelled=False)

    # ISOB
    band_lo = band_cy - endcap
    band_hi = band_cy + cont + endcap
    c.rect("Metal1", c0, n_hi - endcap, c0 + cont, p_hi + cont + endcap)
    c.rect("Metal1", c0, band_lo, g2 - pad_shift + cont + endcap, band_hi)

    # Y
    y_lo = band_hi + 0.20
    y_hi = y_lo + cont
    c.rect("Metal1", c2, y_lo, c2 + cont, p_hi + cont + endcap)
    c.rect("Metal1", c3, n_lo - endcap, c3 + cont, y_hi)
    pad_x = g4 - y_shift
    c.rect("Metal1", c2, y_lo, pad_x + cont + endcap, y_hi)
    c.rect("Metal1", pad_x - endcap, y_cy - endcap, pad_x + cont + endcap, y_hi)

    # PINS
    a_x = g3 - pad_shift
    c.pin("A", a_x - 0.06, rail + m1_space + 0.05, a_x + cont + endcap, band_hi,
          label_at=(a_x + cont / 2, band_cy + cont / 2))
    iso_x = g1 - pad_shift
    c.pin("ISO", 0.30, iso_cy - endcap, iso_x + cont + endcap, iso_cy + cont + endcap,
          label_at=(0.48, iso_cy + cont / 2))
    x_lo = no_lo - endcap
    c.pin("X", c4 - 0.02, x_lo, c4 + cont + 0.08, po_ys[-1] + cont + endcap,
          label_at=(c4 + cont / 2, 1.80))

    # IMPLANTS AND WELLS
    over = 0.07
    c.rect("pSD", -over, -0.18, width + over, 0.18)
    c.rect("pSD", -over, 1.76, width + over, 3.60)
    well = template.nwell_one_row
    c.rect("NWell", -well.overhang, well.bottom, width + well.overhang, well.top)

    # MARKERS
    c.rect("DigiBnd", 0, 0, width, height)
    c.rect("prBoundary", 0, 0, width, height)
