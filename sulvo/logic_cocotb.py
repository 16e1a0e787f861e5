"""cocotb test of the loop logic (sulvo_logic in Icarus) closed around the model's blocks: each case of
sulvo/logic_cases.py runs on the RTL with model/loop.py's Plant, and model/loop.py's Logic runs in step
on the same detector outputs as a bit-true check. Results go to the JSON file named by LOGIC_RESULTS."""

import dataclasses
import json
import os

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, RisingEdge, Timer

from model import loop
from sulvo import logic_cases

PORTS = {"fcw": "fcw", "preset_coarse": "preset_coarse", "preset_fine": "preset_fine", "preset_acc": "preset_acc",
         "gain_taps": "gain_taps", "fine_per_tap": "fine_per_tap", "alpha_acq": "alpha_acq", "beta_acq": "beta_acq",
         "alpha_trk": "alpha_trk", "beta_trk": "beta_trk", "beta_trk_frac": "beta_trk_frac", "gear_cycles": "gear_cycles",
         "lam": "lambda",
         "fa_enable": "fa_enable", "preset_start": "preset_start", "lms_enable": "lms_enable",
         "relock_enable": "relock_enable", "carry_enable": "carry_enable", "search_wait": "search_wait",
         "mu_g": "mu_g", "mu_w": "mu_w", "lms_hp": "lms_hp", "stage_weights": "stage_weights"}
COMPARED = ("coarse", "fine", "p", "dc", "df", "locked", "lol", "error", "cal_error", "state", "restart")


def pack(weights):
    """Stage weights as the RTL's packed [4:0][15:0] port: stage k at bits 16k + 15 .. 16k."""
    return sum(int(w) << 16 * k for k, w in enumerate(weights))


def write_settings(dut, values):
    for name, value in values.items():
        getattr(dut, PORTS[name]).value = pack(value) if name == "stage_weights" else int(value)


def read(dut):
    out = {name: int(getattr(dut, name).value) for name in COMPARED}
    out["gain"] = int(dut.gain_now.value)
    packed = int(dut.weights_now.value)
    out["weights"] = tuple(packed >> 16 * k & 0xFFFF for k in range(5))
    return out


async def run_case(dut, case):
    plant_blocks, settings, writes = case.setup()
    write_settings(dut, {name: getattr(settings, name) for name in PORTS})
    dut.rst_n.value = 0
    for name in ("early", "dz_out", "dz_sign", "phase_add", "phase_add_strobe", "clear_error"):
        getattr(dut, name).value = 0
    for _ in range(4):   # four edges in reset: the presets, then the DTC map's stages
        await RisingEdge(dut.clk)
    await Timer(1, "ns")
    model_settings = dataclasses.replace(settings)
    model = loop.Logic(model_settings)
    codes = read(dut)
    mismatch = None
    if any(codes[f] != int(getattr(model, f)) for f in ("coarse", "fine", "p", "dc", "df", "state")):
        mismatch = f"presets: RTL {codes}"
    plant = loop.Plant(plant_blocks, codes["coarse"], codes["fine"], codes["p"], codes["dc"], codes["df"])
    rows = []
    for k in range(case.cycles):
        await FallingEdge(dut.clk)
        early, dz_out, dz_sign = plant.compare()
        if k in writes:
            write_settings(dut, writes[k])
            for name, value in writes[k].items():
                setattr(model_settings, name, value)
        dut.rst_n.value = 1
        dut.early.value, dut.dz_out.value, dut.dz_sign.value = int(early), int(dz_out), int(dz_sign)
        await RisingEdge(dut.clk)
        await Timer(1, "ns")
        out = read(dut)
        model.step(early, dz_out, dz_sign)
        if mismatch is None:
            diff = [f"{f} RTL {out[f]} model {int(getattr(model, f))}" for f in COMPARED
                    if out[f] != int(getattr(model, f))]
            if out["weights"] != tuple(model.weights_now):
                diff.append(f"weights RTL {out['weights']} model {model.weights_now}")
            if diff:
                mismatch = f"cycle {k}: " + ", ".join(diff)
        plant.update(out["coarse"], out["fine"], out["p"], out["dc"], out["df"], out["restart"])
        rows.append({"t_fb": plant.t_fb, **out})
    failed, figures = logic_cases.judge(case, rows)
    if mismatch:
        failed.append("RTL and model differ: " + mismatch)
    return {"name": case.name, "cycles": len(rows), "failed": failed, "figures": figures}


@cocotb.test()
async def logic_cases_on_rtl(dut):
    cocotb.start_soon(Clock(dut.clk, 20, unit="ns").start())
    chosen = os.environ.get("LOGIC_CASES", "")
    results = []
    for case in logic_cases.CASES:
        if chosen and case.name not in chosen.split(","):
            continue
        results.append(await run_case(dut, case))
        dut._log.info("%s: %s", case.name, results[-1]["failed"] or "passed")
    with open(os.environ["LOGIC_RESULTS"], "w") as f:
        json.dump(results, f, indent=1)
