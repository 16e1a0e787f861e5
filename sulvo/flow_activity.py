"""cocotb run of sulvo_top (the RTL, or the flow's gate netlist) from its register reset values, a cold start at
812.5 MHz closed around the model's blocks at tt, into tracking: the flow bench's switching activity. Runs in
flow/activity_top.sv, which writes the VCD of the last ACTIVITY_WINDOW cycles; each cycle's outputs go to the JSON
file named by ACTIVITY_RESULTS."""

import json
import os

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, RisingEdge, Timer

from model import loop
from sulvo import logic_cases

PERIOD_NS = 20
RESET_CYCLES = 8    # rst_pin_n low these clk edges (the DTC map's stages fill); reset_sync releases six edges after
INPUTS = ("rst_pin_n", "psel", "penable", "pwrite", "paddr", "pwdata", "early", "dz_out", "dz_sign")
OUTPUTS = ("coarse", "fine", "p", "dc", "df", "restart", "locked", "error", "postdiv_sel")


def read(dut):
    return {name: int(getattr(dut, name).value) for name in OUTPUTS}


@cocotb.test()
async def tracking_from_reset(dut):
    """The APB stays idle: every register keeps its reset value (the shipped state)."""
    cycles = int(os.environ["ACTIVITY_CYCLES"])
    window = int(os.environ["ACTIVITY_WINDOW"])
    dut.dump_on.value = 0
    for name in INPUTS:
        getattr(dut, name).value = 0
    cocotb.start_soon(Clock(dut.clk, PERIOD_NS, unit="ns").start())
    for _ in range(RESET_CYCLES):
        await RisingEdge(dut.clk)
    await Timer(1, "ns")
    codes = read(dut)
    plant = loop.Plant(logic_cases.blocks(logic_cases.corner("tt")), codes["coarse"], codes["fine"], codes["p"],
                       codes["dc"], codes["df"])
    rows = []
    for k in range(cycles):
        if k == cycles - window:   # the VCD spans the last window cycles, each from 1 ns after the clk edge
            dut.dump_on.value = 1
        await FallingEdge(dut.clk)
        early, dz_out, dz_sign = plant.compare()
        dut.rst_pin_n.value = 1
        dut.early.value, dut.dz_out.value, dut.dz_sign.value = int(early), int(dz_out), int(dz_sign)
        await RisingEdge(dut.clk)
        await Timer(1, "ns")
        out = read(dut)
        plant.update(out["coarse"], out["fine"], out["p"], out["dc"], out["df"], out["restart"])
        rows.append(out)
    with open(os.environ["ACTIVITY_RESULTS"], "w") as f:
        json.dump(rows, f)
