#!/usr/bin/env python3
"""Illoc sizing tables: gm/ID and inverter FO4 delay of the kit's sg13_lv devices.

Generates, in build/tables/ (run as `make tables`, i.e. `.venv/bin/python tools/gmid.py`):
  gmid_<nmos|pmos>_L<l>_<corner>.csv  DC sweep of VGS (W = 2 um, |VDS| = vdd/2): VGS, ID, gm,
                                      gds, Cgg, gm/ID, ID/W, gm/gds, fT = gm / (2 pi Cgg)
  fo4_L<l>_<corner>.csv               inverter FO4 delay (falling, rising, mean) against Wn
  summary.md                          ID/W, gm/gds, fT and VGS at gm/ID = 5 ... 20 V^-1
  fo4.md                              FO4 delay in ps against Wn
All of these are generated files: never edit them, rerun the script. The decks, logs and the
.spiceinit it runs with stay in build/tables/ as well.

Corners: tt 1.2 V 27 C (mos_tt), ss 1.14 V 125 C (mos_ss), ff 1.26 V -40 C (mos_ff), from the
kit's cornerMOSlv.lib. The operating point comes from the PSP instance inside the kit's
subcircuit (@n.xm1.nsg13_lv_nmos[...]): ids, gm, gds, and Cgg = cgg + cgsol + cgdol (intrinsic
plus both overlaps; the script checks that gm / (2 pi Cgg) equals the model's own fug).
Any ngspice error, failed measure or missing result makes the script exit non-zero.
"""

import csv
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "build" / "tables"

CORNERS = {"tt": (1.2, 27.0), "ss": (1.14, 125.0), "ff": (1.26, -40.0)}
DEVICES = ("nmos", "pmos")
LENGTHS = (0.13, 0.26, 0.5)        # um, gm/ID sweeps
WIDTH = 2.0                        # um, gm/ID sweeps
VGS_STEP = 0.005                   # V
GMID_ROWS = (5, 8, 10, 12, 15, 18, 20)
FO4_LENGTHS = (0.13, 0.26)         # um
FO4_WIDTHS = (0.5, 0.75, 1.0, 1.5, 2.0, 3.0, 4.0)   # Wn in um; Wp = 2 Wn
WORKERS = 2                        # ngspice runs at once, one thread each

PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"
OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")

# Log lines that make a run worthless.
BAD = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|doanalyses:|"
                 r"no such (command|vector)|could not find|unable to open|too (few|many) parameters|"
                 r"^\s*\S+\s*=?\s*failed\s*$|meas(ure)? .* failed|can't find|unknown (parameter|model)",
                 re.I | re.M)


class TableFailed(RuntimeError):
    """A sweep did not run, or a figure of a table could not be made."""


# ----------------------------------------------------------------------------- pure Python

def monotone_branch(gmid):
    """Indices of the sweep from the gm/ID peak upwards in VGS, where gm/ID falls monotonically.

    Below the peak, leakage currents bend gm/ID down again; the tables use only the branch
    above it. Raises when that branch does not fall strictly (a broken sweep).
    """
    gmid = np.asarray(gmid, dtype=float)
    if gmid.size < 3 or not np.all(np.isfinite(gmid)):
        raise TableFailed("gm/ID sweep is too short or not finite")
    start = int(np.argmax(gmid))
    branch = np.arange(start, gmid.size)
    if branch.size < 3 or np.any(np.diff(gmid[branch]) >= 0):
        raise TableFailed("gm/ID does not fall monotonically above its peak")
    return branch


def at_gmid(gmid, values, targets):
    """Linear interpolation of values at the given gm/ID on a strictly falling gm/ID curve.

    Returns NaN for a target outside the curve's range (never an extrapolation).
    """
    gmid = np.asarray(gmid, dtype=float)
    values = np.asarray(values, dtype=float)
    targets = np.asarray(targets, dtype=float)
    x, y = gmid[::-1], values[::-1]            # np.interp wants a rising x
    out = np.interp(targets, x, y)
    out[(targets < x[0]) | (targets > x[-1])] = np.nan
    return out


def derive(vgs, ids, gm, gds, cgg, width_um):
    """Table columns from the raw operating point (SI units in, table units out)."""
    ids = np.abs(np.asarray(ids, dtype=float))
    gm = np.abs(np.asarray(gm, dtype=float))
    gds = np.abs(np.asarray(gds, dtype=float))
    cgg = np.asarray(cgg, dtype=float)
    return {
        "vgs": np.asarray(vgs, dtype=float),
        "id": ids,
        "gm": gm,
        "gds": gds,
        "cgg": cgg,
        "gm_id": gm / ids,
        "id_w_ua_um": ids / width_um * 1e6,
        "gm_gds": gm / gds,
        "ft_ghz": gm / (2 * math.pi * cgg) / 1e9,
    }


def table_rows(columns, targets=GMID_ROWS):
    """{target gm/ID: (ID/W, gm/gds, fT, VGS)} on the monotone branch of one sweep."""
    branch = monotone_branch(columns["gm_id"])
    gmid = columns["gm_id"][branch]
    picked = [at_gmid(gmid, columns[name][branch], targets)
              for name in ("id_w_ua_um", "gm_gds", "ft_ghz", "vgs")]
    return {target: tuple(float(column[i]) for column in picked)
            for i, target in enumerate(targets)}


def fmt(value, digits=3):
    """A number for a Markdown cell; an unreachable point shows as 'n/r'."""
    if value is None or not np.isfinite(value):
        return "n/r"
    return f"{value:.{digits}g}"


# ----------------------------------------------------------------------------- ngspice

def write_spiceinit():
    OUT.mkdir(parents=True, exist_ok=True)
    lines = ["* generated by tools/gmid.py", "set num_threads=1"]
    for name in OSDI:
        path = PDK / "osdi" / name
        if not path.is_file():
            raise TableFailed(f"no OSDI file {path}")
        lines.append(f"osdi '{path}'")
    (OUT / ".spiceinit").write_text("\n".join(lines) + "\n")


def run(name, deck):
    """Write build/tables/NAME.sp, run it in that folder, check its log; return the log."""
    (OUT / f"{name}.sp").write_text(deck)
    env = dict(os.environ, SPICE_USERINIT_DIR=str(OUT))
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=OUT, env=env,
                          capture_output=True, text=True)
    log = done.stdout + done.stderr
    (OUT / f"{name}.log").write_text(log)
    bad = [line.strip() for line in log.splitlines() if BAD.search(line)]
    if done.returncode != 0 or bad:
        raise TableFailed(f"ngspice run {name} failed (exit {done.returncode}): "
                          + "; ".join(bad[:3]) + f" -- see {OUT / (name + '.log')}")
    return log


def header(corner):
    vdd, temp = CORNERS[corner]
    return (f"* {corner}: {vdd} V {temp} C -- generated by tools/gmid.py\n"
            f".lib {PDK / 'models' / 'cornerMOSlv.lib'} mos_{corner}\n"
            f".temp {temp}\n.param vdd={vdd}\n.options method=trap\n")


def instance(device, index):
    return f"@n.xm{index}.nsg13_lv_{device}"


def sweep_deck(corner):
    """One DC sweep of |VGS| from 0 to vdd for every device and length at one corner."""
    vdd, _ = CORNERS[corner]
    lines = [header(corner),
             "vdd vdd 0 {vdd}", "vd dn 0 {vdd/2}", "vdp dp 0 {vdd/2}",
             "vg g 0 0", "egp gp 0 vdd g 1   ; pmos gate at vdd - v(g): |VGS| = v(g)"]
    saves, index = [], 0
    for device in DEVICES:
        for length in LENGTHS:
            index += 1
            if device == "nmos":
                lines.append(f"xm{index} dn g 0 0 sg13_lv_nmos w={WIDTH}u l={length}u")
            else:
                lines.append(f"xm{index} dp gp vdd vdd sg13_lv_pmos w={WIDTH}u l={length}u")
            for param in ("ids", "gm", "gds", "cgg", "cgsol", "cgdol", "fug"):
                saves.append(f"{instance(device, index)}[{param}]")
    lines += [".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=8",
              "save " + " ".join(saves),
              f"dc vg 0 {vdd + VGS_STEP / 2:.4f} {VGS_STEP}",
              f"wrdata sweep_{corner}.txt " + " ".join(saves),
              "quit", ".endc", ".end", ""]
    return "\n".join(lines), saves


def read_columns(path, count):
    path = Path(path)
    if not path.is_file() or path.stat().st_size == 0:
        raise TableFailed(f"no result file {path}")
    with open(path) as stream:
        names = stream.readline().split()
        data = np.loadtxt(stream, ndmin=2)
    if data.shape[0] < count or data.shape[1] != len(names):
        raise TableFailed(f"{path} holds {data.shape} for {len(names)} names, expected {count} rows")
    return {name.lower(): data[:, i] for i, name in enumerate(names)}


def sweep(corner):
    """{(device, length): derived columns} at one corner."""
    vdd, _ = CORNERS[corner]
    deck, _ = sweep_deck(corner)
    run(f"sweep_{corner}", deck)
    points = int(round(vdd / VGS_STEP)) + 1
    raw = read_columns(OUT / f"sweep_{corner}.txt", points)
    result, index = {}, 0
    for device in DEVICES:
        for length in LENGTHS:
            index += 1
            name = instance(device, index)
            get = lambda p: raw[f"{name}[{p}]".lower()]
            cgg = get("cgg") + get("cgsol") + get("cgdol")
            columns = derive(raw["v-sweep"], get("ids"), get("gm"), get("gds"), cgg, WIDTH)
            # fT here must be the model's own unity-gain frequency: Cgg holds all of the gate.
            fug = get("fug") / 1e9
            live = columns["id"] > 1e-9
            mismatch = np.max(np.abs(columns["ft_ghz"][live] / fug[live] - 1))
            if mismatch > 0.02:
                raise TableFailed(f"{device} L={length} {corner}: gm/(2 pi Cgg) differs from "
                                  f"the model's fug by {mismatch:.1%}")
            result[(device, length)] = columns
    return result


def fo4_deck(corner, length):
    """FO4 chains, one per Wn: pulse -> S0 -> S1 (FO4) -> n1 -> DUT -> n2 -> four loads.

    Every inverter is Wn / 2 Wn at the same L; each fan-out inverter besides the chain drives an
    inverter four times its size, so that its own output moves as in a chain (Miller charge).
    """
    lines = [header(corner),
             ".subckt inv a y vdd wn=1u l=0.13u",
             "xp y a vdd vdd sg13_lv_pmos w={2*wn} l={l}",
             "xn y a 0 0 sg13_lv_nmos w={wn} l={l}",
             ".ends inv",
             "vdd vdd 0 {vdd}",
             "vin in 0 pulse(0 {vdd} 100p 50p 50p 1.2n 2.5n)"]
    measures = []
    for k, wn in enumerate(FO4_WIDTHS):
        p = f"wn={wn}u l={length}u"
        p4 = f"wn={4 * wn}u l={length}u"
        lines += [f"xs0_{k} in n0_{k} vdd inv {p}",
                  f"xs1_{k} n0_{k} n1_{k} vdd inv {p}",
                  f"xdut_{k} n1_{k} n2_{k} vdd inv {p}"]
        for j in range(3):
            lines += [f"xd{j}_{k} n1_{k} d{j}_{k} vdd inv {p}", f"xdd{j}_{k} d{j}_{k} dd{j}_{k} vdd inv {p4}"]
        for j in range(4):
            lines += [f"xl{j}_{k} n2_{k} l{j}_{k} vdd inv {p}", f"xll{j}_{k} l{j}_{k} ll{j}_{k} vdd inv {p4}"]
        half = f"{CORNERS[corner][0] / 2:g}"
        measures += [f"meas tran tf_{k} trig v(n1_{k}) val={half} rise=1 targ v(n2_{k}) val={half} fall=1",
                     f"meas tran tr_{k} trig v(n1_{k}) val={half} fall=1 targ v(n2_{k}) val={half} rise=1"]
    # 1 ps maximum step: over 50 steps per FO4 delay, 2500 over the run (0.5 ps and 2 ps steps
    # gave the same delays to 0.01 ps at tt, L = 0.13 um).
    lines += [".control", "option numdgt=8", "tran 1p 2.5n 0 1p", *measures,
              "quit", ".endc", ".end", ""]
    return "\n".join(lines)


def fo4(corner, length):
    """[(Wn, falling delay, rising delay)] in ps at one corner and length."""
    name = f"fo4_L{length}_{corner}"
    log = run(name, fo4_deck(corner, length))
    rows = []
    for k, wn in enumerate(FO4_WIDTHS):
        found = []
        for edge in ("tf", "tr"):
            match = re.search(rf"(?mi)^\s*{edge}_{k}\s*=\s*([-+0-9.eE]+)", log)
            if not match:
                raise TableFailed(f"{name}: measure {edge}_{k} is not in the log")
            value = float(match[1]) * 1e12
            if not 0 < value < 1000:
                raise TableFailed(f"{name}: {edge}_{k} = {value} ps is not a delay")
            found.append(value)
        rows.append((wn, *found))
    return rows


# ----------------------------------------------------------------------------- outputs

def write_sweep_csv(corner, device, length, columns):
    names = ("vgs", "id", "gm", "gds", "cgg", "gm_id", "id_w_ua_um", "gm_gds", "ft_ghz")
    path = OUT / f"gmid_{device}_L{length}_{corner}.csv"
    with open(path, "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(names)
        for i in range(columns["vgs"].size):
            writer.writerow([f"{columns[n][i]:.6g}" for n in names])


def write_fo4_csv(corner, length, rows):
    with open(OUT / f"fo4_L{length}_{corner}.csv", "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(("wn_um", "wp_um", "tpd_fall_ps", "tpd_rise_ps", "tpd_mean_ps"))
        for wn, tf, tr in rows:
            writer.writerow((wn, 2 * wn, f"{tf:.4g}", f"{tr:.4g}", f"{(tf + tr) / 2:.4g}"))


def corner_text():
    return "; ".join(f"{c} {v} V {t:g} C (mos_{c})" for c, (v, t) in CORNERS.items())


def write_summary(tables):
    out = ["# gm/ID sizing table (generated by tools/gmid.py; do not edit)", "",
           f"sg13_lv devices, W = {WIDTH} um, |VDS| = vdd/2, |VGS| swept 0 to vdd in "
           f"{VGS_STEP * 1e3:g} mV steps. Corners: {corner_text()}.",
           "fT = gm / (2 pi Cgg), Cgg intrinsic plus overlaps. Values are interpolated on the "
           "branch above the gm/ID peak; 'n/r' = not reached with |VGS| <= vdd.", ""]
    missing = []
    for device in DEVICES:
        for length in LENGTHS:
            out += [f"## {device}, L = {length} um", "",
                    "| gm/ID (1/V) | corner | ID/W (uA/um) | gm/gds | fT (GHz) | VGS (V) |",
                    "|---:|:---|---:|---:|---:|---:|"]
            for target in GMID_ROWS:
                for corner in CORNERS:
                    idw, av, ft, vgs = tables[corner][(device, length)][target]
                    if not np.isfinite(idw):
                        missing.append(f"{device} L={length} {corner} gm/ID={target}")
                    out.append(f"| {target} | {corner} | {fmt(idw)} | {fmt(av)} | {fmt(ft)} | "
                               f"{fmt(vgs, 3)} |")
            out.append("")
    (OUT / "summary.md").write_text("\n".join(out))
    return missing


def write_fo4(results):
    out = ["# Inverter FO4 delay (generated by tools/gmid.py; do not edit)", "",
           "sg13_lv inverter, Wp = 2 Wn, driven by an equal inverter at fan-out 4 and loaded by "
           "four equal inverters (each loaded by a 4x inverter); delay at vdd/2. "
           f"Corners: {corner_text()}. Cells: mean (falling / rising output) in ps.", ""]
    for length in FO4_LENGTHS:
        out += [f"## L = {length} um", "",
                "| Wn (um) | Wp (um) | " + " | ".join(CORNERS) + " |",
                "|---:|---:|" + "---:|" * len(CORNERS)]
        for k, wn in enumerate(FO4_WIDTHS):
            cells = []
            for corner in CORNERS:
                _, tf, tr = results[(corner, length)][k]
                cells.append(f"{(tf + tr) / 2:.1f} ({tf:.1f} / {tr:.1f})")
            out.append(f"| {wn:g} | {2 * wn:g} | " + " | ".join(cells) + " |")
        out.append("")
    (OUT / "fo4.md").write_text("\n".join(out))


def main():
    write_spiceinit()
    jobs = [("sweep", corner, None) for corner in CORNERS]
    jobs += [("fo4", corner, length) for corner in CORNERS for length in FO4_LENGTHS]

    def work(job):
        kind, corner, length = job
        return job, (sweep(corner) if kind == "sweep" else fo4(corner, length))

    sweeps, delays = {}, {}
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        for (kind, corner, length), result in pool.map(work, jobs):
            if kind == "sweep":
                sweeps[corner] = result
            else:
                delays[(corner, length)] = result

    tables = {}
    for corner, by_device in sweeps.items():
        tables[corner] = {}
        for (device, length), columns in by_device.items():
            write_sweep_csv(corner, device, length, columns)
            tables[corner][(device, length)] = table_rows(columns)
    for (corner, length), rows in delays.items():
        write_fo4_csv(corner, length, rows)
    missing = write_summary(tables)
    write_fo4(delays)
    if missing:
        raise TableFailed("gm/ID rows not reached: " + ", ".join(missing))
    print(f"wrote {OUT / 'summary.md'} and {OUT / 'fo4.md'}")


if __name__ == "__main__":
    try:
        main()
    except TableFailed as error:
        print(f"gmid: {error}", file=sys.stderr)
        sys.exit(1)
