from iclevelshift.draw import Canvas

NAME = "isoand_x1"
SITES = 6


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
    poly_act = r["Gat_d"]
    endcap = r["M1_c1"]
    m1_space = r["M1_b"]

    # COLUMNS
    # Diffusion columns d0 to d4 alternate with the gates A, ISO, ISO and n. Both rows run unbroken:
    # NMOS VSS A n ISO VSS ISO X n VSS, PMOS n A m ISO VDD ISO m2 n X.
    pitch = cont + 2 * cont_gate + gate
    x_act = (width - 4 * pitch - cont - 2 * cont_act) / 2
    d = [x_act + cont_act + k * pitch for k in range(5)]
    g = [column + cont + cont_gate for column in d[:4]]
    x_end = d[4] + cont + cont_act
    x_step = g[1] + gate + poly_act     # NOR2 diffusion starts clear of the first ISO gate

    # ROWS
    n2_bottom, n_top = 0.48, 1.22       # NMOS, NOR2 0.74 um and NOR1 0.55 um, tops aligned
    n1_bottom = n_top - 0.55
    p2_bottom, p_top = 2.06, 3.18       # PMOS, NOR2 1.12 um and NOR1 0.84 um
    p1_bottom = p_top - 0.84
    lower = 1.36                        # contact row of the A and ISO pads and the X crossing
    upper = 1.75                        # contact row of the n pad and the n wire

    # ACTIVE
    c.rect("Activ", x_act, n1_bottom, d[2] + cont + cont_act, n_top)
    c.rect("Activ", x_step, n2_bottom, x_end, n_top)
    c.rect("Activ", x_act, p1_bottom, d[2] + cont + cont_act, p_top)
    c.rect("Activ", x_step, p2_bottom, x_end, p_top)

    # GATES
    ext = r["Gat_c"]
    for x in g[:2]:
        c.rect("GatPoly", x, n1_bottom - ext, x + gate, p_top + ext)
    for x in g[2:]:
        c.rect("GatPoly", x, n2_bottom - ext, x + gate, p_top + ext)

    # GATE PADS
    # A lands left of its gate, ISO on a bridge that joins its two gates, n left of its gate
    a_contact = template.pin_tracks(width)[0] - cont / 2
    c.rect("GatPoly", a_contact - cont_poly, lower - cont_poly, g[0] + gate, lower + cont + cont_poly)
    c.contact(a_contact, lower, cont)
    iso_contact = d[2]
    c.rect("GatPoly", g[1], lower - cont_poly, g[2] + gate, lower + cont + cont_poly)
    c.contact(iso_contact, lower, cont)
    n_contact = g[2] + gate + r["Gat_b"] + cont_poly
    c.rect("GatPoly", n_contact - cont_poly, upper - cont_poly, g[3] + gate, upper + cont + cont_poly)
    c.contact(n_contact, upper, cont)

    # DIFFUSION CONTACTS
    n1_contact = n1_bottom + cont_act
    n2_contacts = (n2_bottom + cont_act, n2_bottom + cont_act + cont + r["Cnt_b"])
    p1_contacts = (p1_bottom + 0.09, p1_bottom + 0.09 + cont + r["Cnt_b"])
    p2_contacts = tuple(p2_bottom + cont_act + k * (cont + r["Cnt_b"]) for k in range(3))
    for x in d[:3]:
        c.contact(x, n1_contact, cont)
    for x in d[3:]:
        for y in n2_contacts:
            c.contact(x, y, cont)
    for x in (d[0], d[2]):
        for y in p1_contacts:
            c.contact(x, y, cont)
    for y in p2_contacts:
        c.contact(d[4], y, cont)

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
    c.pin("VSS", d[0], 0, d[0] + cont, n1_contact + cont + endcap, labelled=False)
    c.pin("VSS", d[2], 0, d[2] + cont, n1_contact + cont + endcap, labelled=False)
    c.pin("VSS", d[4], 0, d[4] + cont, n2_contacts[-1] + cont + endcap, labelled=False)
    c.pin("VDD", d[2], p1_contacts[0] - endcap, d[2] + cont, height, labelled=False)

    # N
    n_wire_top = upper + cont
    c.rect("Metal1", d[1], n1_contact - endcap, d[1] + cont, n_wire_top)
    c.rect("Metal1", d[0], upper, d[0] + cont, p1_contacts[-1] + cont + endcap)
    c.rect("Metal1", d[0], upper, n_contact + cont, n_wire_top)
    c.rect("Metal1", n_contact, upper - endcap, n_contact + cont, n_wire_top + endcap)

    # X
    x_top = p2_contacts[-1] + cont + endcap
    c.rect("Metal1", d[3], n2_contacts[0] - endcap, d[3] + cont, lower + cont)
    c.rect("Metal1", d[3], lower, d[4] + cont, lower + cont)
    x_pin_bottom = n_wire_top + endcap + m1_space
    c.pin("X", d[4], lower, d[4] + cont, x_top, labelled=False)
    c.pin("X", d[4] - 0.13, x_pin_bottom, d[4] + cont + 0.12, x_top,
          label_at=(d[4] + cont / 2, (x_pin_bottom + x_top) / 2))

    # PINS
    pad_low, pad_high = lower - endcap, lower + cont + endcap
    c.pin("A", 0.20, pad_low, d[1] - m1_space, pad_high, label_at=(a_contact + cont / 2, lower + cont / 2))
    c.pin("ISO", d[1] + cont + m1_space, pad_low, d[3] - m1_space, pad_high,
          label_at=(iso_contact + cont / 2, lower + cont / 2))

    # IMPLANTS AND WELLS
    over = 0.07
    c.rect("pSD", -over, -0.18, width + over, 0.18)
    c.rect("pSD", -over, 1.76, width + over, 3.60)
    well = template.nwell_one_row
    c.rect("NWell", -well.overhang, well.bottom, width + well.overhang, well.top)

    # MARKERS
    c.rect("DigiBnd", 0, 0, width, height)
    c.rect("prBoundary", 0, 0, width, height)
