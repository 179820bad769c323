"""cocotb: the lock detector fed a synthetic fb count at a given frequency offset."""

import json
import os

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import ReadOnly, RisingEdge, Timer


@cocotb.test()
async def stream(dut):
    offset = float(os.environ["LOCK_OFFSET"])
    cycles = int(os.environ["LOCK_CYCLES"])
    cocotb.start_soon(Clock(dut.clk_ref, 20, unit="ns").start())
    dut.rst_n.value, dut.armed.value, dut.locked.value, dut.fb_count.value = 0, 0, 0, 0
    await Timer(50, unit="ns")
    dut.rst_n.value = 1
    found, lost, locked = [], [], 0
    for cycle in range(cycles):
        await RisingEdge(dut.clk_ref)
        dut.fb_count.value = int(cycle * (1 + offset)) % 4096
        dut.armed.value = 0 if locked else 1
        dut.locked.value = locked
        await ReadOnly()
        if int(dut.found.value):
            found.append(cycle)
            locked = 1
        if int(dut.lost.value):
            lost.append(cycle)
            locked = 0
        await Timer(1, unit="ns")
    with open(os.environ["LOCK_OUT"], "w") as out:
        json.dump({"found": found, "lost": lost}, out)
