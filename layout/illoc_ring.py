# Illoc ring core layout in SG13G2: klayout -zz -r layout/illoc_ring.py -rd gds=OUT.gds [-rd png=OUT.png]
import pya

POLY, CONT, M1, VIA1, M2, VIA2, M3, NWELL = (5, 0), (6, 0), (8, 0), (19, 0), (10, 0), (29, 0), (30, 0), (31, 0)
# Magic takes a label on the pin purpose (x/2) as a port; the kit's KLayout LVS reads x/25
PIN = {M1: (8, 2), M2: (10, 2), M3: (30, 2)}
TEXT = {M1: (8, 25), M2: (10, 25), M3: (30, 25)}

ly = pya.Layout()
ly.technology_name = "sg13g2"
ly.dbu = 0.001
top = ly.create_cell("illoc_ring")


def rect(layer, x1, y1, x2, y2):
    top.shapes(ly.layer(*layer)).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def label(layer, name, x, y, w=0.2, h=0.2, pin=True):
    if pin:
        rect(PIN[layer], x - w / 2, y - h / 2, x + w / 2, y + h / 2)
        top.shapes(ly.layer(*PIN[layer])).insert(pya.DText(name, x, y))
    top.shapes(ly.layer(*TEXT[layer])).insert(pya.DText(name, x, y))


def via1(x, y):
    rect(M1, x - 0.15, y - 0.15, x + 0.15, y + 0.15)
    rect(VIA1, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    rect(M2, x - 0.1, y - 0.15, x + 0.1, y + 0.15)


def via2(x, y):
    rect(M2, x - 0.1, y - 0.15, x + 0.1, y + 0.15)
    rect(VIA2, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    rect(M3, x - 0.15, y - 0.1, x + 0.15, y + 0.1)


def m2(x, y1, y2):
    rect(M2, x - 0.1, y1, x + 0.1, y2)


def strip(x, y1, y2):
    rect(M1, x, y1, x + 0.16, y2)


class Device:
    """One kit PCell, its active's lower left corner at (x, y), gates joined by a poly bar on one side."""

    def __init__(self, kind, x, y, w, l, ng, gate_side):
        cell = ly.create_cell(kind, "SG13_dev", {"w": f"{w:g}u", "l": f"{l:g}u", "ng": str(ng)})
        top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x, y)))
        pitch = 0.38 + l
        self.x = x
        self.height = w / ng
        self.bottom, self.top = y, y + self.height
        strips = [x + 0.07 + k * pitch for k in range(ng + 1)]
        self.source, self.drain = strips[0::2], strips[1::2]
        last_gate = x + 0.34 + (ng - 1) * pitch + l

        # poly bar, contact and pad at the left end
        if gate_side == "bottom":
            y1, y2 = y - 0.48, y - 0.18
        else:
            y1, y2 = self.top + 0.18, self.top + 0.48
        rect(POLY, x - 0.55, y1, last_gate, y2)
        yc = (y1 + y2) / 2
        rect(CONT, x - 0.48, yc - 0.08, x - 0.32, yc + 0.08)
        rect(M1, x - 0.55, y1, x - 0.25, y2)
        self.gate = (x - 0.4, yc)
        rect(VIA1, x - 0.495, yc - 0.095, x - 0.305, yc + 0.095)
        rect(M2, x - 0.5, yc - 0.15, x - 0.3, yc + 0.15)

    def width(self):
        return max(self.source + self.drain) + 0.23 - self.x


# Leg sizes (um): header and footer (width, fingers, length), switches at L min
SWITCH = ((12, 2), (4, 2))   # PMOS, NMOS (width, fingers)
LEGS = {"A": ((20, 4, 0.5), (32.4, 6, 0.5)),
        "B": ((8, 1, 0.26), (4.8, 1, 0.26)),
        "AA": ((7, 1, 0.5), (5, 1, 0.5)),
        "BB": ((4, 1, 0.26), (2.4, 1, 0.26))}
HEAD_HEIGHT = max(w / ng for (w, ng, _), _ in LEGS.values())
FOOT_HEIGHT = max(w / ng for _, (w, ng, _) in LEGS.values())

# Floor plan (um): vss rail, footers, NMOS switches, tracks, PMOS switches, headers, vdd rail
GAP = 1.0                  # between stacked devices, so each poly bar clears the next device's gate ends
Y_VSS = (0.0, 1.2)
Y_FOOT = Y_VSS[1] + 0.5 + FOOT_HEIGHT   # footer tops; the nA, nB, nF tracks run over the footers
Y_NMOS = Y_FOOT + GAP + SWITCH[1][0] / SWITCH[1][1]
PITCH = 1.0
Y_PMOS = Y_NMOS + 4.0 + 4 * PITCH  # PMOS bottoms; the tracks run between
Y_HEAD = Y_PMOS + SWITCH[0][0] / SWITCH[0][1] + GAP
Y_VDD = (Y_HEAD + HEAD_HEIGHT + 1.6, Y_HEAD + HEAD_HEIGHT + 2.8)
COLUMN_GAP = 0.9

TRACKS = {"pd": Y_NMOS + 1.2, "pdb": Y_PMOS - 1.2}
TRACKS.update({name: Y_NMOS + 2.0 + PITCH * k for k, name in enumerate(["n4", "n2", "n5", "n3", "n1"])})
TRACKS.update({name: Y_HEAD + 0.8 + 0.6 * k for k, name in enumerate(["pA", "pB", "pF"])})
TRACKS.update({name: Y_FOOT - 0.4 - 0.5 * k for k, name in enumerate(["nA", "nB", "nF"])})


def pmos(x, w, ng=1, l=0.13):
    return Device("pmos", x, Y_PMOS, w, l, ng, "bottom")


def nmos(x, w, ng=1, l=0.13):
    return Device("nmos", x, Y_NMOS - w / ng, w, l, ng, "top")


def to_rail(device, up):
    for s in device.source:
        if up:
            strip(s, device.top, Y_VDD[0] + 0.1)
        else:
            strip(s, Y_VSS[1] - 0.1, device.bottom)


def inputs(p, n, net):
    """Join the gate pads of a PMOS above and an NMOS below the tracks, and drop onto net's track."""
    ends = [d.gate for d in (p, n) if d]
    x = ends[0][0]
    ys = [y for _, y in ends] + ([TRACKS[net]] if net else [])
    m2(x, min(ys) - 0.15, max(ys) + 0.15)
    if net:
        via2(x, TRACKS[net])
    return x


def outputs(p, n, net):
    """Join the drains of a PMOS above and an NMOS below the tracks through M2, onto net's track."""
    x = (p or n).drain[0]
    ys = []
    if p:
        for d in p.drain:
            strip(d, Y_PMOS - 0.9, p.bottom)
        bar(Y_PMOS - 0.8, p.drain)
        via1(x + 0.08, Y_PMOS - 0.75)
        ys.append(Y_PMOS - 0.75)
    if n:
        for d in n.drain:
            strip(d, n.top, Y_NMOS + 0.9)
        bar(Y_NMOS + 0.8, n.drain)
        via1(x + 0.08, Y_NMOS + 0.75)
        ys.append(Y_NMOS + 0.75)
    if net:
        ys.append(TRACKS[net])
        via2(x + 0.08, TRACKS[net])
    m2(x + 0.08, min(ys) - 0.15, max(ys) + 0.15)
    return x + 0.08


def bar(y, xs):
    rect(M1, min(xs), y - 0.1, max(xs) + 0.16, y + 0.1)


def leg(x, head, foot, slow, out, pbias, nbias):
    """One current-starved inverter: header, PMOS and NMOS switches, footer, as one column."""
    h = Device("pmos", x, Y_HEAD, head[0], head[2], head[1], "bottom")
    p = pmos(x, *SWITCH[0])
    n = nmos(x, *SWITCH[1])
    f = Device("nmos", x, Y_FOOT - foot[0] / foot[1], foot[0], foot[2], foot[1], "top")

    # header to vdd and to the PMOS switch
    to_rail(h, up=True)
    y_h = Y_HEAD - 0.5
    for d in h.drain:
        strip(d, y_h, h.bottom)
    for src in p.source:
        strip(src, p.top, y_h)
    bar(y_h, h.drain + p.source)

    # footer to vss and to the NMOS switch
    to_rail(f, up=False)
    y_f = Y_FOOT + 0.5
    for d in f.drain:
        strip(d, f.top, y_f)
    for src in n.source:
        strip(src, y_f, n.bottom)
    bar(y_f, f.drain + n.source)

    # bias gates
    gx, gy = h.gate
    m2(gx, gy - 0.15, TRACKS[pbias] + 0.15)
    via2(gx, TRACKS[pbias])
    gx, gy = f.gate
    m2(gx, TRACKS[nbias] - 0.15, gy + 0.15)
    via2(gx, TRACKS[nbias])

    inputs(p, n, slow)
    outputs(p, n, out)
    return max(h.width(), f.width(), p.width())


def inverter(x, wp, wn, net_in, net_out):
    p, n = pmos(x, wp), nmos(x, wn)
    to_rail(p, up=True)
    to_rail(n, up=False)
    return p, n, inputs(p, n, net_in), outputs(p, n, net_out)


def stage(x, k):
    """Stage k (1 to 5): legs A, B, AA, BB, the tap buffer and the pd holder, left to right."""
    out, slow, fast = f"n{k}", f"n{(k - 2) % 5 + 1}", f"n{(k + 1) % 5 + 1}"
    legs = [(*LEGS["A"], slow, "pA", "nA"),
            (*LEGS["B"], slow, "pB", "nB"),
            (*LEGS["AA"], fast, "pF", "nF"),
            (*LEGS["BB"], fast, "pB", "nB")]
    for head, foot, net_in, pbias, nbias in legs:
        x += leg(x, head, foot, net_in, out, pbias, nbias) + COLUMN_GAP

    # tap buffer: stage 1 drives ckd, stage 4 ckb, the others are open dummies
    _, _, _, tap = inverter(x, 1.2, 0.5, out, None)
    x += 0.81 + COLUMN_GAP
    _, _, buffer_in, buffer_out = inverter(x, 2, 1, None, None)
    rect(M2, tap - 0.1, Y_NMOS + 1.5, buffer_in + 0.1, Y_NMOS + 1.7)
    if k in (1, 4):
        label(M2, "ckd" if k == 1 else "ckb", buffer_out, Y_NMOS + 1.6)
    x += 0.81 + COLUMN_GAP

    # pd holder: n1, n2 and n4 pulled low, n3 and n5 high
    if k in (1, 2, 4):
        n = nmos(x, 0.3)
        to_rail(n, up=False)
        inputs(None, n, "pd")
        outputs(None, n, out)
    else:
        p = pmos(x, 0.3)
        to_rail(p, up=True)
        inputs(p, None, "pdb")
        outputs(p, None, out)
    return x + 0.81 + COLUMN_GAP


x0, x = 0.0, 0.6
for k in range(1, 6):
    x = stage(x, k)
x1 = x - COLUMN_GAP + 0.3

# rails, taps and well
rect(M1, x0, Y_VSS[0], x1, Y_VSS[1])
rect(M1, x0, Y_VDD[0], x1, Y_VDD[1])
tap_length = f"{x1 - x0 - 0.4:.2f}u"
for kind, y in (("ptap1", Y_VSS[0] + 0.1), ("ntap1", Y_VDD[0] + 0.1)):
    cell = ly.create_cell(kind, "SG13_dev", {"w": tap_length, "l": "1u"})
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x0 + 0.2, y)))
rect(NWELL, x0 - 0.3, Y_PMOS - 1.1, x1 + 0.3, Y_VDD[1] + 0.3)
label(M1, "vss", x0 + 1, sum(Y_VSS) / 2)
label(M1, "vdd", x0 + 1, sum(Y_VDD) / 2)

# tracks
for name, y in TRACKS.items():
    rect(M3, x0 + 0.2, y - 0.1, x1 - 0.2, y + 0.1)
    label(M3, name, x0 + 0.4, y, pin=not name.startswith("n") or name in ("nA", "nB", "nF"))

top.flatten(True)
ly.write(gds)
print(f"illoc_ring: {top.dbbox().width():.2f} x {top.dbbox().height():.2f} um")

if "png" in globals():
    view = pya.LayoutView()
    view.load_layout(gds)
    view.load_layer_props(pya.Technology.technology_by_name("sg13g2").eff_layer_properties_file())
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, 1200, 340)
