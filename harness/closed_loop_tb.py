"""cocotb: the calibration logic closed around the loop model, one case a run."""

import dataclasses
import json
import math
import os
from collections import deque
from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge, Timer

from model.params import load
from model.timedomain import Loop

TREF_NS = 20.0
PULSE_NS = 1.0
RESET_CYCLES = 4
LOCKED = 7


async def pause(ns):
    """A wait of ns, to the simulator's 1 ps; nothing below half of that."""
    if ns >= 0.0005:
        await Timer(ns, unit="ns", round_mode="round")


def controls(dut):
    """The logic's outputs as the model's controls. The model runs its own modulator on the word in
    force while the logic's run is high; in between, s is m - 8. While the fb side still selects the
    modulator (the cycles after run falls), m is the logic's integer modulus instead."""
    modulus = int(dut.integer_m.value) if int(dut.fraction.fractional.value) else int(dut.m.value)
    return {"pd": int(dut.pd.value), "cal": int(dut.cal.value), "cs": int(dut.cs.value),
            "band": int(dut.band.value), "k": int(dut.ic.value), "rt": int(dut.rt.value),
            "s": min(max(modulus - 8, 0), 4)}


def word(dut):
    """The fractional word for the model while the logic's modulator runs, else None."""
    if not int(dut.run.value):
        return None
    return int(dut.word_int.value), int(dut.word_fraction.value)


def edit(params, edits):
    """Case edits on a loaded parameter set: scaled or replaced ring curves, a slow bias."""
    data = json.loads(Path(params).read_text())
    for band, scale in edits.get("band_scale", {}).items():
        data["vco"]["freq_hz"][int(band)] = [f * scale for f in data["vco"]["freq_hz"][int(band)]]
    for band, curve in edits.get("band_curve", {}).items():
        data["vco"]["freq_hz"][int(band)] = curve
    if "freq_scale" in edits:
        data["vco"]["freq_hz"] = [[f * edits["freq_scale"] for f in row] for row in data["vco"]["freq_hz"]]
    if "bias_start_s" in edits:
        data["bias"]["start_s"] = edits["bias_start_s"]
        data["cal"]["settle_pd_s"] += edits["bias_start_s"]
    path = Path(os.environ["ILLOC_OUT"]).with_suffix(".params.json")
    path.write_text(json.dumps(data))
    return load(path)


class Bench:
    def __init__(self, dut, case):
        self.dut = dut
        self.case = case
        self.loop = Loop(edit(case["params"], case.get("edits", {})))
        self.loop.window.offsets = tuple(case.get("window_offset_v", self.loop.window.offsets))
        self.forced = {"lo": 0, "hi": 0}     # cycles left for which each level is held high
        self.dead = case.get("dead_ring", False)
        self.edges = deque()
        self.cycle = 0
        self.trace = {"lock_up": [], "lock_up_cycle": [], "lock_down": [], "cal_fail_up": None, "restarts": 0, "warn_up": []}
        self.gate = {"up": [], "down": [], "high": 0, "wrong": 0, "first_wrong": None, "with_cal_or_pd": 0,
                     "pd_high": 0}
        self.state = None
        self.oe_last = 0
        self.reads = {}
        self.samples = [] if case.get("record") else None
        self.fb_record = [] if case.get("record_fb") else None     # (m, ph, fractional, cycle) after each fb edge

    async def fb_driver(self):
        dut = self.dut
        while True:
            while not self.edges:
                await Timer(TREF_NS / 4, unit="ns")
            when = self.edges.popleft()
            now = cocotb.utils.get_sim_time(unit="ns")
            await pause(when - now)
            dut.fb.value = 1
            gap = (self.edges[0] - when) if self.edges else 2 * PULSE_NS
            await pause(min(PULSE_NS, gap / 2))
            dut.fb.value = 0
            record = self.fb_record
            if record is not None and len(record) < self.case["record_fb"] and \
                    (record or int(dut.fraction.fractional.value)):
                record.append((int(dut.m.value), int(dut.ph.value), int(dut.fraction.fractional.value), self.cycle))

    async def write(self, addr, data):
        dut = self.dut
        await FallingEdge(dut.clk_ref)
        dut.addr.value, dut.wdata.value, dut.we.value = addr, data, 1
        await FallingEdge(dut.clk_ref)
        dut.we.value = 0

    async def read(self, addr):
        dut = self.dut
        await FallingEdge(dut.clk_ref)
        dut.addr.value = addr
        await ReadOnly()
        value = int(dut.rdata.value)
        await FallingEdge(dut.clk_ref)
        return value

    def act(self, event):
        """Disturbances applied to the model at a reference edge."""
        if event["do"] == "kick":
            self.loop.vctrl += event["volts"]
            self.loop.vc1 += event["volts"]
        elif event["do"] == "drift":
            target = load(event["params"])
            if "freq_scale" in event:
                target = dataclasses.replace(target, vco_freq=target.vco_freq * event["freq_scale"])
            cocotb.start_soon(self.drift(target, event["cycles"]))
        elif event["do"] == "force":
            self.forced[event["level"]] = event["cycles"]
        else:
            raise ValueError(f"unknown event {event['do']!r}")

    async def drift(self, target, cycles):
        """The model's parameter set moved to target in equal steps, one a reference edge. Each step
        lands before that edge's model period, and vctrl, C1 and the ring's phase carry over."""
        from model.params import blend

        start = self.loop.params
        self.trace["drift"] = {"from_cycle": self.cycle, "controls": controls(self.dut)}
        for step in range(1, cycles + 1):
            await RisingEdge(self.dut.clk_ref)
            self.loop.params = blend(start, target, step / cycles)
        self.trace["drift"]["to_cycle"] = self.cycle

    async def run(self):
        dut, case = self.dut, self.case
        cocotb.start_soon(Clock(dut.clk_ref, TREF_NS, unit="ns").start())
        dut.rst_n.value, dut.fb.value, dut.we.value = 0, 0, 0
        dut.lo.value, dut.hi.value = 0, 0
        dut.addr.value, dut.wdata.value = 0, 0
        for _ in range(RESET_CYCLES):
            await RisingEdge(dut.clk_ref)
        dut.rst_n.value = 1
        released = cocotb.utils.get_sim_time(unit="ns")
        cocotb.start_soon(self.fb_driver())
        cocotb.start_soon(self.stepper(released))
        for addr, data in case.get("writes", []):
            await self.write(addr, data)
        script = sorted(case.get("script", []), key=lambda e: e["cycle"])
        after_lock = list(case.get("after_lock", []))
        last_lock, last_fail, last_warn = 0, 0, 0
        while self.cycle < case["cycles"]:
            await RisingEdge(dut.clk_ref)
            await ReadOnly()
            lock, fail, warn = int(dut.lock.value), int(dut.cal_fail.value), int(dut.warn.value)
            now = (cocotb.utils.get_sim_time(unit="ns") - released) / 1e3
            if warn and not last_warn:
                self.trace["warn_up"].append(now)
            last_warn = warn
            if lock and not last_lock:
                self.trace["lock_up"].append(now)
                self.trace["lock_up_cycle"].append(self.cycle)
                locked_at = self.cycle
                if after_lock:
                    events = after_lock.pop(0)
                    for event in events if isinstance(events, list) else [events]:
                        event = dict(event)
                        event["cycle"] = self.cycle + event.pop("delay")
                        script = sorted(script + [event], key=lambda e: e["cycle"])
            if last_lock and not lock:
                self.trace["lock_down"].append(now)
            if fail and not last_fail and self.trace["cal_fail_up"] is None:
                self.trace["cal_fail_up"] = now
            last_lock, last_fail = lock, fail
            while script and script[0]["cycle"] <= self.cycle:
                event = script.pop(0)
                if event["do"] == "write":
                    await Timer(1, unit="ns")
                    await self.write(event["addr"], event["data"])
                elif event["do"] == "read":
                    await Timer(1, unit="ns")
                    self.reads.setdefault(str(event["addr"]), []).append(await self.read(event["addr"]))
                else:
                    self.act(event)
            if case.get("stop_at_lock") and self.trace["lock_up"] and \
                    self.cycle >= locked_at + case.get("hold_after_lock", 0):
                break
            if case.get("stop_at_fail") and self.trace["cal_fail_up"] is not None:
                break
            if case.get("stop_at_record") and len(self.fb_record) >= case["record_fb"]:
                break
            drift = self.trace.get("drift", {})
            if "stop_after_drift" in case and "to_cycle" in drift and \
                    self.cycle >= drift["to_cycle"] + case["stop_after_drift"]:
                break
        await Timer(1, unit="ns")
        for addr in case.get("read_at_end", []):
            self.reads.setdefault(str(addr), []).append(await self.read(addr))
        await ReadOnly()
        counts = int(dut.band_count.value)
        return {
            "lock": int(dut.lock.value), "lol": int(dut.lol.value), "cal_fail": int(dut.cal_fail.value),
            "oe": int(dut.oe.value), "gate": self.gate, "band_counts": [(counts >> (12 * b)) & 0xFFF for b in range(4)],
            "warn": int(dut.warn.value), "retries": int(dut.retries.value),
            "final": dict(controls(dut), m=int(dut.m.value), ph=int(dut.ph.value)), "cycles": self.cycle, "trace": self.trace, "reads": self.reads,
            "vctrl": self.loop.vctrl, "skew_ps": self.loop.skew * 1e12 if math.isfinite(self.loop.skew) else None,
            "samples": self.samples, "fb_record": self.fb_record,
        }

    def watch_gate(self, now, state, oe, when):
        """oe is high only from a LOCKED state to a LOCKED state, since a loss, a restart and pd all
        leave LOCKED on the edge that closes the gate."""
        gate = self.gate
        expected = int(self.state == LOCKED and state == LOCKED)
        if oe != expected:
            gate["wrong"] += 1
            if gate["first_wrong"] is None:
                gate["first_wrong"] = {"cycle": self.cycle, "oe": oe, "from": self.state, "to": state}
        gate["pd_high"] += now["pd"]
        if oe:
            gate["high"] += 1
            if now["cal"] or now["pd"]:
                gate["with_cal_or_pd"] += 1
        if oe and not self.oe_last:
            gate["up"].append(when)
        if self.oe_last and not oe:
            gate["down"].append(when)
        self.state, self.oe_last = state, oe

    async def stepper(self, released):
        """At each reference edge: the logic's controls for this cycle drive one model period."""
        dut = self.dut
        while True:
            await RisingEdge(dut.clk_ref)
            start = cocotb.utils.get_sim_time(unit="ns")
            await ReadOnly()
            now = controls(dut)
            state = int(dut.state.value)
            self.watch_gate(now, state, int(dut.oe.value), (start - released) / 1e3)
            edges = self.loop.advance(**now, fractional=word(dut))
            self.cycle += 1
            # cycle's end from reset (us), state, vctrl, band, pd
            if self.samples is not None:
                self.samples.append([(start - released + TREF_NS) / 1e3, state, self.loop.vctrl, now["band"],
                                     now["pd"]])
            if not self.dead:
                self.edges.extend(start + t * 1e9 for t in edges)

            # The comparators' levels from this period's vctrl, half a period on
            await FallingEdge(dut.clk_ref)
            levels = {"lo": self.loop.window.lo, "hi": self.loop.window.hi}
            for name, level in levels.items():
                if self.forced[name]:
                    self.forced[name] -= 1
                    level = 1
                getattr(dut, name).value = level


@cocotb.test()
async def case(dut):
    spec = json.loads(os.environ["ILLOC_CASE"])
    result = await Bench(dut, spec).run()
    Path(os.environ["ILLOC_OUT"]).write_text(json.dumps(result))
