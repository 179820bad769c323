"""Loop-side noise: the pump and filter by .noise, the PFD's and divider's edges from their devices."""

from dataclasses import dataclass
from pathlib import Path

import numpy as np

from benches import pump
from harness import fits, measure
from harness import ngspice as ng
from model import noise

NOISE_SWEEP = "dec 20 1k 10g"
R_HOLD = 1e12            # holds vctrl's DC level in the filter's .noise run
KIT_DEVICES = {"sg13_lv_nmos": 1, "sg13_lv_pmos": -1}
LEAVE = 0.1              # a node has left its rail at 10% of the supply
WINDOW_POINTS = 400

# the pump and PFD near lock
EDGE_PERIOD = 10e-9
EDGE_CAL_OFF = 10e-9
EDGE_FIRST = 20e-9
EDGE_CYCLES = 6
EDGE_STEP = 2e-12

# the divider at 600 MHz, N = 12
DIV_CLOCK = 600e6
DIV_STOP = 70e-9         # three fb edges after DIV_SETTLE, the fewest the bench takes, wherever the first falls
DIV_SETTLE = 10e-9

# Each path lists the nodes that carry one edge to the pump, in order, with the direction of the
# node's own edge. The reset that ends both pulses together moves no charge, so it is left out.
PFD_REF_PATH = (("xpfd.yup", False), ("xpfd.qup", True), ("upb", False), ("xcp.nupb", True), ("xcp.gsup", False))
PFD_FB_PATH = (("xpfd.ydn", False), ("xpfd.td", False), ("dn", True), ("xcp.ndn", False), ("xcp.gsdn", True))
DIV_PATH = (("xdiv.ckn", False), ("xdiv.cki", True), ("xdiv.rq", False), ("fb", True))


@dataclass(frozen=True)
class Device:
    name: str            # ngspice's name of the kit's inner device
    polarity: int        # 1 for NMOS, -1 for PMOS
    drain: str
    gate: str
    source: str

    def vector(self, quantity):
        return f"@{self.name}[{quantity}]"


# netlist

def subcircuits(text):
    """{name: (ports, [instance words])} of every .subckt in a netlist's text."""
    lines, bodies, name = [], {}, None
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        key = words[0].lower()
        if key == ".subckt":
            name = words[1].lower()
            bodies[name] = ([w.lower() for w in words[2:] if "=" not in w], [])
        elif key == ".ends":
            name = None
        elif name and key[0] == "x":
            bodies[name][1].append([w.lower() for w in words if "=" not in w])
    return bodies


def devices(text, cell, instance, nets):
    """The kit transistors of a cell placed as `instance` on the deck's nets, flattened."""
    bodies = subcircuits(text)
    if cell not in bodies:
        raise ng.SimulationFailed(f"{cell} is not in the netlist")
    found = []

    def walk(cell, path, mapping):
        ports, body = bodies[cell]
        for words in body:
            name, pins, model = words[0], words[1:-1], words[-1]
            here = [mapping.get(pin, f"{path}.{pin}") for pin in pins]
            if model in KIT_DEVICES:
                drain, gate, source = here[:3]
                found.append(Device(f"n.{path}.{name}.n{model}", KIT_DEVICES[model], drain, gate, source))
            elif model in bodies:
                walk(model, f"{path}.{name}", dict(zip(bodies[model][0], here)))

    ports = bodies[cell][0]
    if len(ports) != len(nets):
        raise ng.SimulationFailed(f"{cell} has {len(ports)} ports, {len(nets)} nets were given")
    walk(cell, instance, dict(zip(ports, nets)))
    return found


def on_node(found, node):
    """Devices whose channel reaches the node, directly or through a series stack.

    A stack's inner net lies inside the cell, has two channel ends and no gate on it. Its devices
    are counted in full, which overstates the noise of the device further from the node.
    """
    def ends(net):
        return [d for d in found if net in (d.drain, d.source) and d.drain != d.source]

    def inner(net):
        return "." in net and len(ends(net)) == 2 and not any(d.gate == net for d in found)

    chosen, frontier, seen = [], [node], {node}
    while frontier:
        net = frontier.pop()
        for device in ends(net):
            if device in chosen:
                continue
            chosen.append(device)
            far = device.source if device.drain == net else device.drain
            if far not in seen and inner(far):
                seen.add(far)
                frontier.append(far)
    return chosen


def current_into(node, found, ids):
    """Net channel current into the node (A) from each device's ids (PSP's, source to drain
    positive for PMOS), devices that touch it only through a stack left out."""
    total = 0.0
    for device in found:
        if device.drain == node:
            total = total - device.polarity * ids[device.name]
        elif device.source == node:
            total = total + device.polarity * ids[device.name]
    return total


# one edge

def edge_noise(time, volts, into, thermal, flicker, crossing, vdd, rising):
    """Timing noise of one crossing of vdd/2 from the noise of the devices that drive the node.

    Noise charge collected from the moment the node leaves its rail until the crossing moves the
    crossing by charge / I, I the net current into the node there. thermal and flicker are arrays
    (device, time) of each device's sid (A^2/Hz) and sfl (A^2 at 1 Hz). Returns the variance of
    the thermal part (s^2, once an edge) and the flicker coefficient (s^2, so that S_t = it / f).
    """
    time, volts, into = (np.asarray(a, float) for a in (time, volts, into))
    thermal, flicker = np.atleast_2d(thermal), np.atleast_2d(flicker)
    level = LEAVE * vdd if rising else (1 - LEAVE) * vdd
    left = measure.edges(time, volts, level, rising)
    left = left[left < crossing]
    if not len(left):
        raise measure.MeasureError(f"the node does not leave its rail before its crossing at {crossing:.4e} s")
    start = left[-1]
    current = float(np.interp(crossing, time, into))
    if current == 0 or (current > 0) != rising:
        raise measure.MeasureError(f"the current into the node at its crossing ({current:.3e} A) does not "
                                   f"{'charge' if rising else 'discharge'} it")
    window = np.linspace(start, crossing, WINDOW_POINTS)
    sid = np.array([np.interp(window, time, row) for row in thermal])
    sfl = np.array([np.interp(window, time, row) for row in flicker])
    if np.any(sid < 0) or np.any(sfl < 0) or not (np.all(np.isfinite(sid)) and np.all(np.isfinite(sfl))):
        raise measure.MeasureError("a device's noise is negative or not finite")
    # sid is one-sided: the charge over a window t long has variance sid t / 2.
    variance = float(np.sum(np.trapezoid(sid / 2, window, axis=1))) / current ** 2
    coefficient = float(np.sum(np.trapezoid(np.sqrt(sfl), window, axis=1) ** 2)) / current ** 2
    return variance, coefficient


def path_noise(wave, found, path, anchors, vdd, before, after):
    """Mean thermal variance and flicker coefficient of a path's edges, summed over its nodes.

    For each anchor time, each node's crossing in its direction between anchor - before and
    anchor + after is taken. Returns ({node: (variance, coefficient)}, edges used).
    """
    time = wave["time"]
    per_node = {}
    for node, rising in path:
        drivers = on_node(found, node)
        if not drivers:
            raise ng.SimulationFailed(f"no device drives {node}")
        ids = {d.name: wave[d.vector("ids").lower()] for d in drivers}
        into = current_into(node, drivers, ids)
        thermal = [wave[d.vector("sid").lower()] for d in drivers]
        flicker = [wave[d.vector("sfl").lower()] for d in drivers]
        crossings = measure.edges(time, wave[f"v({node})"], vdd / 2, rising)
        results = []
        for anchor in anchors:
            near = crossings[(crossings > anchor - before) & (crossings < anchor + after)]
            if len(near) != 1:
                raise ng.SimulationFailed(f"{node}: {len(near)} crossings near the edge at {anchor:.4e} s")
            results.append(edge_noise(time, wave[f"v({node})"], into, thermal, flicker, near[0], vdd, rising))
        per_node[node] = tuple(np.mean(results, axis=0))
    return per_node, len(anchors)


def timing_spectrum(f, variance, coefficient, fref):
    """One-sided PSD (s^2/Hz) of an edge time sampled once a reference period: white over the
    Nyquist band plus flicker."""
    f = np.asarray(f, float)
    return 2 * variance / fref + coefficient / f


def saves(found, nodes):
    vectors = [f"v({node})" for node in nodes]
    for device in found:
        vectors += [device.vector(q) for q in ("ids", "sid", "sfl")]
    return vectors


# PFD

def placed(netlist, vdd, instance):
    """The kit transistors of one of the pump bench's cells, on the nets that its deck gives them."""
    for line in pump.cells(vdd).splitlines():
        words = line.split()
        if words[0] == instance:
            return devices(netlist, words[-1], instance, words[1:-1])
    raise ng.SimulationFailed(f"the pump bench places no {instance}")


def pfd_edges(vdd, netlist):
    """The PFD driving the pump near lock: the timing noise of its two paths to the switches' gates."""
    found = placed(netlist, vdd, "xpfd") + placed(netlist, vdd, "xcp")
    nodes = [node for node, _ in PFD_REF_PATH + PFD_FB_PATH]
    used = {d for node in nodes for d in on_node(found, node)}
    vectors = ["v(ref)", "v(fb)"] + saves(sorted(used, key=lambda d: d.name), nodes)
    starts = [EDGE_FIRST + i * EDGE_PERIOD for i in range(EDGE_CYCLES)]
    stop = starts[-1] + EDGE_PERIOD
    body = pump.skew_deck(vdd, starts, starts, EDGE_CAL_OFF, EDGE_PERIOD / 2, ng.control(
        "save " + " ".join(vectors),
        f"tran {EDGE_STEP:g} {stop:.6e} 0 {EDGE_STEP:g}",
        "wrdata pfd_edges.txt " + " ".join(vectors)))
    ng.run("pfd_edges", body)
    wave = ng.wrdata(ng.folder() / "pfd_edges.txt")
    ref = measure.edges(wave["time"], wave["v(ref)"], vdd / 2)
    fb = measure.edges(wave["time"], wave["v(fb)"], vdd / 2)
    ref, fb = ref[ref > EDGE_FIRST], fb[fb > EDGE_FIRST]
    if len(ref) < EDGE_CYCLES - 1 or len(fb) < EDGE_CYCLES - 1:
        raise ng.SimulationFailed(f"the PFD run has {len(ref)} ref and {len(fb)} fb edges")
    ref_nodes, count = path_noise(wave, found, PFD_REF_PATH, ref, vdd, 0.0, 1e-9)
    fb_nodes, _ = path_noise(wave, found, PFD_FB_PATH, fb, vdd, 0.0, 1e-9)
    return {**ref_nodes, **fb_nodes}, count


# divider

def divider_edges(vdd, netlist):
    """The divider clocked at 600 MHz through a kit driver, N = 12: fb's timing noise."""
    found = devices(netlist, "illoc_div", "xdiv", ["vdd", "0", "ck", "m0", "m1", "m2", "m3", "pd", "fb"])
    nodes = [node for node, _ in DIV_PATH]
    used = {d for node in nodes for d in on_node(found, node)}
    vectors = ["v(ck)"] + saves(sorted(used, key=lambda d: d.name), nodes)
    period = 1 / DIV_CLOCK
    starts = 0.5e-9 + period * np.arange(int(DIV_STOP / period))
    points = [(0.0, 0.0)]
    for t in starts:
        points += [(t, 0.0), (t + fits.EDGE, vdd), (t + period / 2, vdd), (t + period / 2 + fits.EDGE, 0.0)]
    body = "\n".join([
        fits.clock_driver(),
        f"vsup vdd 0 {vdd:g}",
        f"vck ck_s 0 {fits.pwl(points)}",
        "xdrv ck_s ck vdd 0 fitdrv",
        fits.logic("m0", 0, vdd), fits.logic("m1", 0, vdd), fits.logic("m2", 1, vdd), fits.logic("m3", 1, vdd),
        fits.logic("pd", 0, vdd),
        "xdiv vdd 0 ck m0 m1 m2 m3 pd fb illoc_div",
        "xfn fbl fb 0 0 sg13_lv_nmos w=1u l=0.13u",
        "xfp fbl fb vdd vdd sg13_lv_pmos w=2u l=0.13u",
        "cw fb 0 30f",
        ng.control("save " + " ".join(vectors), f"tran {EDGE_STEP:g} {DIV_STOP:g} 0 {EDGE_STEP:g}",
                   "wrdata div_edges.txt " + " ".join(vectors))])
    ng.run("div_edges", body)
    wave = ng.wrdata(ng.folder() / "div_edges.txt")
    fb = measure.edges(wave["time"], wave["v(fb)"], vdd / 2)
    fb = fb[fb > DIV_SETTLE]
    if len(fb) < 3:
        raise ng.SimulationFailed(f"the divider gave {len(fb)} fb edges after {DIV_SETTLE * 1e9:.0f} ns")
    return path_noise(wave, found, DIV_PATH, fb, vdd, 0.5 / DIV_CLOCK, 1e-12)


# pump

def pump_on(vdd, k, vctrl):
    """Output current noise of the pump (A/sqrt(Hz)) with up and dn both on, as in the reset
    overlap, into vctrl held at its lock level. A unity transresistance reads the current."""
    lines = [
        pump.drivers(vdd),
        "xbias vddb 0 pd cs0 cs1 cs2 vcal ib_cp ib_buf vlo vhi illoc_bias",
        "xcp vddc 0 up upb dn dnb ic0 ic1 ic2 cal vcal ib_cp ib_buf out illoc_cp",
        pump.level("cs0", 0, vdd), pump.level("cs1", 0, vdd), pump.level("cs2", 1, vdd),
        pump.level("pd", 0, vdd), pump.level("cal", 0, vdd),
        pump.level("up", 1, vdd), pump.level("upb", 0, vdd), pump.level("dn", 1, vdd), pump.level("dnb", 0, vdd),
    ]
    lines += [pump.level(f"ic{bit}", (k >> bit) & 1, vdd) for bit in range(3)]
    lines += [
        "vsense out vctrl 0",
        f"vctl vctrl 0 {vctrl:.6g} ac 1",
        "hread current 0 vsense 1",
        ng.control(f"noise v(current) vctl {NOISE_SWEEP}", "setplot noise1",
                   "wrdata pump_noise.txt onoise_spectrum")]
    ng.run("pump_noise", "\n".join(lines))
    return noise.read_spectrum(ng.folder() / "pump_noise.txt", "onoise_spectrum")


# filter

def filter_at_vctrl(vdd, rt, vctrl):
    """Voltage noise at vctrl (V/sqrt(Hz)) of the filter alone at trim rt, cal = 0."""
    body = "\n".join([
        f"vsup vdd 0 {vdd:g}",
        fits.logic("rt0", rt & 1, vdd), fits.logic("rt1", rt >> 1, vdd), fits.logic("cal", 0, vdd),
        "xlf vdd 0 vctrl cal rt0 rt1 illoc_lf",
        f"vhold hold 0 {vctrl:.6g} ac 1",
        f"rhold hold vctrl {R_HOLD:g}",
        ng.control(f"noise v(vctrl) vhold {NOISE_SWEEP}", "setplot noise1",
                   "wrdata filter_noise.txt onoise_spectrum")])
    ng.run("filter_noise", body)
    return noise.read_spectrum(ng.folder() / "filter_noise.txt", "onoise_spectrum")


def netlist_text():
    return Path(ng._need("SIGNOFF_NETLIST")).read_text()
