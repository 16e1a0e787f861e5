"""The blocks' supply transfers at a corner, on transistors through the sign-off's cells: in each deck two (or three)
instances of a block, one on the nominal supply and one with a supply DV above, driven by the same real edges and
each loaded by its next stage; and the regulator's .ac transfer vdd -> vdd_dco. The loop model's
model.supply.Transfers from them."""

import re
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from model import supply as model_supply
from sulvo import measure, spice
from sulvo.characterise import dco, dtc

DV = 10e-3            # supply step between the instances (V)
RAIL_NOMINAL = 1.50   # the regulated ring's rail, vdd_dco (V)
F_LOOP = 812.5e6      # the loop's DCO frequency in the scenarios
# DTC codes: zero, near the lock's mean (half a DCO period at 812.5 MHz: 6 taps of 106 ps at tt) and the largest
DTC_CODES = [(0, 0), (6, 0), (31, 127)]
RETIME_N = 16
RETIME_SKIP = 12e-9    # the divider's first output edge from its operating point is not read
RETIME_EDGES = 3       # output edges read
RETIME_STEPS = 30      # time steps a clock period
RING_STEPS = 50        # time steps a ring period (the tool note's figure for frequency)
REF_PERIODS = 4        # reference edges read, after the first
RING_PERIODS = 10      # ring periods in the measured window, after dco.START and 1.5 periods
RING_NODE = "n3"       # the ring's node inside the DCO (its edges resolve the period better than ckv's)
RAMP = 5e-9


def _bench_drivers(sources, vdd, driver):
    """One source and one inverter a bit: {bit: level after the inverter (0/1)} on vdd."""
    return "\n".join(f"v{b}_src {b}_src 0 {vdd * (1 - level):g}\nx{b}_drv {b}_src {b} vdd 0 {driver}"
                     for b, level in sources.items())


def dtc_deck(name):
    """The DTC deck: DTC_CODES one a 50 MHz period (first period on the power-up code), both DTCs."""
    vdd = spice.vdd()
    n = len(DTC_CODES)
    drivers = []
    for bit in dtc.BITS:
        drivers.append(f"v{bit} {bit}_src 0 pwl({dtc._pwl(dtc.code_levels(DTC_CODES, bit), vdd)})\n"
                       f"x{bit}_drv {bit}_src {bit} vdd 0 code_driver")
    return spice.template("supply_dtc", header=spice.env("SIGNOFF_HEADER"), cells=spice.env("SIGNOFF_NETLIST"),
                          vdd=vdd, vdd_b=f"{vdd + DV:g}", high=f"{dtc.HIGH:.4e}", period=f"{dtc.PERIOD:.4e}",
                          ck_delay=f"{dtc.FIRST_EDGE - 30e-12:.4e}",
                          ref_delay=f"{dtc.FIRST_EDGE + dtc.REF_RISE:.4e}",
                          ref_high=f"{dtc.PERIOD + dtc.CODE_AFTER - dtc.REF_RISE:.4e}",
                          drivers="\n".join(drivers), stop=f"{dtc.FIRST_EDGE + n * dtc.PERIOD + 8e-9:.4e}",
                          max_step=f"{dtc.TMAX:.1e}", wave=f"{name}.dat")


def edge_delays(t_in, t_out, span):
    """For each input edge, the first output edge after it within span: their delays (an input edge with no such
    output edge, or two, fails)."""
    found = []
    for a in t_in:
        out = t_out[(t_out > a) & (t_out < a + span)]
        if len(out) != 1:
            raise spice.SimError(f"{len(out)} output edges within {span:.3g} s of the input edge at {a:.6g} s")
        found.append(out[0] - a)
    return np.array(found)


def dtc_transfer(name="supply_dtc"):
    """(delays above the zero code at nominal supply, delay per volt) at DTC_CODES (s, s/V)."""
    spice.run(name, dtc_deck(name))
    t, v = spice.waves(spice.folder() / f"{name}.dat", ["rt_a", "fb_a", "rt_b", "fb_b"])
    return dtc_delays_of(t, v, spice.vdd())


def dtc_delays_of(t, v, vdd):
    half = vdd / 2   # the detectors' threshold on vdd
    result = []
    for side in "ab":
        rise_in = measure.crossings(t, v[f"rt_{side}"], half, "rise")
        rise_out = measure.crossings(t, v[f"fb_{side}"], half, "rise")
        if len(rise_in) != len(DTC_CODES) + 1:
            raise spice.SimError(f"DTC {side}: {len(rise_in)} ckdiv_rt edges, expected {len(DTC_CODES) + 1}")
        result.append(edge_delays(rise_in[1:], rise_out, dtc.PERIOD))
    nominal, raised = result
    return nominal - nominal[0], (raised - nominal) / DV


def retime_deck(name):
    """The divider deck: both MMD + retime pairs on one 812.5 MHz ckv, N = RETIME_N held."""
    vdd = spice.vdd()
    period = 1 / F_LOOP
    levels = {f"p{b}": 1 - ((RETIME_N >> b) & 1) for b in range(5)}   # p: the complement of N's bits
    return spice.template("supply_retime", header=spice.env("SIGNOFF_HEADER"), cells=spice.env("SIGNOFF_NETLIST"),
                          vdd=vdd, vdd_b=f"{vdd + DV:g}", high=f"{period / 2 - 60e-12:.4e}",
                          period=f"{period:.4e}", drivers=_bench_drivers(levels, vdd, "bench_inv"),
                          step=f"{period / RETIME_STEPS:.3e}",
                          stop=f"{RETIME_SKIP + (RETIME_EDGES + 1.5) * RETIME_N * period:.4e}", wave=f"{name}.dat")


def retime_transfer(name="supply_retime"):
    """(ckv to ckdiv per volt, ckv to ckdiv_rt per volt) of the MMD and the retime flop (s/V)."""
    spice.run(name, retime_deck(name))
    t, v = spice.waves(spice.folder() / f"{name}.dat", ["ckv", "div_a", "rt_a", "div_b", "rt_b"])
    return retime_lags_of(t, v, spice.vdd())


def retime_lags_of(t, v, vdd):
    half = vdd / 2
    ck = measure.crossings(t, v["ckv"], half, "rise")
    period = float(np.median(np.diff(ck)))
    lags = {}
    for side in "ab":
        div = measure.crossings(t, v[f"div_{side}"], half, "rise")
        rt = measure.crossings(t, v[f"rt_{side}"], half, "rise")
        div = div[div > RETIME_SKIP]
        if len(div) < 2:
            raise spice.SimError(f"divider {side}: {len(div)} output edges after {RETIME_SKIP:.3g} s")
        # ckdiv from the ckv edge before it; ckdiv_rt from the ckv edge that retimes it (the first after ckdiv)
        before = np.array([ck[ck < d][-1] for d in div])
        after = np.array([ck[ck > d][0] for d in div])
        lags[side] = (float(np.mean(div - before)), float(np.mean(edge_delays(after, rt, period))))
    return tuple((b - a) / DV for a, b in zip(lags["a"], lags["b"]))


def refbuf_deck(name):
    vdd = spice.vdd()
    period, first = 1 / model_supply.F_REF, 2e-9
    return spice.template("supply_refbuf", header=spice.env("SIGNOFF_HEADER"), cells=spice.env("SIGNOFF_NETLIST"),
                          vdd=vdd, vdd_b=f"{vdd + DV:g}", first=f"{first:.4e}", high=f"{period / 2 - 1e-9:.4e}",
                          period=f"{period:.4e}", fb_delay=f"{first + 1.2e-9:.4e}", fb_high=f"{period / 2:.4e}",
                          stop=f"{first + (REF_PERIODS + 1) * period:.4e}", max_step="4.0e-10", wave=f"{name}.dat")


def refbuf_transfer(name="supply_refbuf"):
    """ref_in to ckref rise, per volt of the buffer's supply (s/V)."""
    spice.run(name, refbuf_deck(name))
    t, v = spice.waves(spice.folder() / f"{name}.dat", ["ref_in", "ckref_a", "ckref_b"])
    return refbuf_lag_of(t, v, spice.vdd())


def refbuf_lag_of(t, v, vdd):
    half = vdd / 2
    rise_in = measure.crossings(t, v["ref_in"], half, "rise")[1:]   # the first edge from the operating point
    if len(rise_in) < 2:
        raise spice.SimError(f"reference buffer: {len(rise_in)} input edges")
    a, b = (edge_delays(rise_in, measure.crossings(t, v[f"ckref_{s}"], half, "rise"), 5e-9) for s in "ab")
    return float(np.mean(b - a)) / DV


def dco_ports(netlist):
    """The dco subcircuit's ports in a netlist's text (continuation lines joined; params: left out)."""
    text = re.sub(r"\n\+", " ", netlist)
    found = re.search(r"(?im)^\.subckt\s+dco\s+(.*)$", text)
    if not found:
        raise spice.SimError("no .subckt dco in the netlist")
    return found.group(1).split("params:")[0].split()


def ring_instances(ports):
    """(name, rail offset, vdd offset) of each DCO instance: today's DCO (ring on vdd) a and b; a DCO with its ring
    on vdd_dco a, b (rail raised) and c (vdd raised)."""
    if "vdd_dco" in ports:
        return [("a", 0.0, 0.0), ("b", DV, 0.0), ("c", 0.0, DV)]
    if ports[-2:] != ["vdd", "vss"]:
        raise spice.SimError(f"the dco's ports end {ports[-2:]}, not vdd vss")
    return [("a", 0.0, 0.0), ("b", DV, DV)]


def ring_deck(name, ports, coarse, fine):
    vdd = spice.vdd()
    regulated = "vdd_dco" in ports
    rail0 = RAIL_NOMINAL if regulated else vdd
    supplies, blocks, probes = [], [], []
    for tag, d_rail, d_vdd in ring_instances(ports):
        supplies.append(f"vrail_{tag} rail_{tag} 0 PWL(0 0 {RAMP:.1e} {rail0 + d_rail:g})")
        if regulated:
            supplies.append(f"vdd_{tag} vdd_{tag} 0 PWL(0 0 {RAMP:.1e} {vdd + d_vdd:g})")
        supply = f"rail_{tag} vdd_{tag}" if regulated else f"rail_{tag}"
        codes = " ".join([f"c{j}" for j in range(dco.COARSE_BITS)] + [f"f{j}" for j in range(dco.FINE_BITS)])
        blocks += [f"xdco_{tag} {codes} ckv_{tag} {supply} 0 dco",
                   f"xmmd_{tag} ckv_{tag} 0 0 0 0 0 0 0 ckdiv_{tag} vdd 0 mmd",
                   f"xdcc_{tag} ckv_{tag} dcc_{tag} 0 0 dcc_{tag} vdd 0 dcc",
                   f"cw_ckv_{tag} ckv_{tag} 0 5f  $ ~25 um of met2 to both inputs at 0.2 fF/um"]
        probes += [f"v(xdco_{tag}.{RING_NODE})", f"v(ckv_{tag})", f"i(vrail_{tag})"]
    levels = {f"c{j}": b for j, b in enumerate(dco.bits(coarse, dco.COARSE_BITS))}
    levels |= {f"f{j}": b for j, b in enumerate(dco.bits(fine, dco.FINE_BITS))}
    period = dco.period_estimate(coarse)
    return spice.template("supply_ring", header=spice.env("SIGNOFF_HEADER"), cells=spice.env("SIGNOFF_NETLIST"),
                          vdd=vdd, ramp=f"{RAMP:.1e}", supplies="\n".join(supplies),
                          drivers=_bench_drivers(levels, vdd, "code_driver"), blocks="\n".join(blocks),
                          tmax=f"{period / RING_STEPS:.3g}",
                          stop=f"{dco.START + (RING_PERIODS + 2) * period:.6e}", wave=f"{name}.dat",
                          probes=" ".join(probes)), period


def ring_transfer(name="supply_ring", coarse=None, fine=128):
    """The ring at the corner's band near 812.5 MHz: {period, ring_per_volt, ckv_per_volt, current} (s, s/V, A)."""
    ports = dco_ports(open(spice.env("SIGNOFF_NETLIST")).read())
    coarse = dco.FINE_BAND[spice.corner()] if coarse is None else coarse
    body, period = ring_deck(name, ports, coarse, fine)
    spice.run(name, body)
    tags = [tag for tag, _, _ in ring_instances(ports)]
    names = [f"{k}_{tag}" for tag in tags for k in ("ring", "ckv", "i")]
    t, v = spice.waves(spice.folder() / f"{name}.dat", names)
    rail0 = RAIL_NOMINAL if "vdd_dco" in ports else spice.vdd()
    return ring_of(t, v, ring_instances(ports), rail0, spice.vdd(), dco.START + 1.5 * period)


def ring_of(t, v, instances, rail0, vdd, t_from):
    """Period, stage delay (ring edge to ckv) and rail current of each instance over t >= t_from; their per volt."""
    found = {}
    window = t >= t_from
    for tag, d_rail, d_vdd in instances:
        ring = measure.crossings(t, v[f"ring_{tag}"], (rail0 + d_rail) / 2, "rise")
        ring = ring[ring >= t_from]
        ckv = measure.crossings(t, v[f"ckv_{tag}"], vdd / 2, "rise")
        if len(ring) < 5:
            raise spice.SimError(f"DCO {tag}: {len(ring)} ring edges after {t_from:.3g} s")
        stage = edge_delays(ring[:-1], ckv, float(np.median(np.diff(ring))))
        tw = t[window]
        current = -np.trapezoid(v[f"i_{tag}"][window], tw) / (tw[-1] - tw[0])
        found[tag] = (measure.frequency(ring) ** -1, float(np.mean(stage)), float(current))
    a = found["a"]
    ring_per_volt = (found["b"][0] - a[0]) / DV
    ckv_per_volt = ((found["c"] if "c" in found else found["b"])[1] - a[1]) / DV
    return dict(period=a[0], ring_per_volt=ring_per_volt, ckv_per_volt=ckv_per_volt, current=a[2])


def ldo_deck(name, current, cell="ldo"):
    """The regulator's .ac deck, loaded by the ring's current (A) at RAIL_NOMINAL. cell: a regulator with the ldo's
    ports (vref vout vdd vss), e.g. a quiet rail's for the DTC (its load then the current of its blocks)."""
    if not current > 0:
        raise ValueError(f"the ring's current {current:.3g} A must be positive")
    return spice.template("supply_ldo", header=spice.env("SIGNOFF_HEADER"), cells=spice.env("SIGNOFF_NETLIST"),
                          vdd=spice.vdd(), rload=f"{RAIL_NOMINAL / current:.4g}", wave=f"{name}.dat", cell=cell)


def ldo_table(path):
    """model.supply.Table from the .ac deck's output: frequency, real and imaginary part of vdd_dco / vdd."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as failure:
        raise spice.SimError(f"{path}: no transfer table ({failure})") from failure
    if data.shape[1] != 3 or len(data) < 2:
        raise spice.SimError(f"{path}: expected frequency, real, imaginary columns, found {data.shape}")
    try:
        return model_supply.Table(data[:, 0], data[:, 1] + 1j * data[:, 2])
    except ValueError as failure:
        raise spice.SimError(f"{path}: {failure}") from failure


def ldo_transfer(current, name="supply_ldo", cell="ldo"):
    """The regulator's vdd -> vout transfer (model.supply.Table) from its .ac deck."""
    spice.run(name, ldo_deck(name, current, cell))
    return ldo_table(spice.folder() / f"{name}.dat")


def measure_all(regulator=True, jobs=3):
    """Every transfer deck at this corner, jobs at a time; regulator: the ldo cell's .ac after the ring's current
    (False: the ring's rail is vdd itself, today's DCO). Returns the model's Transfers and the raw figures."""
    with ThreadPoolExecutor(jobs) as pool:
        ring = pool.submit(ring_transfer)
        dtcs = pool.submit(dtc_transfer)
        retime = pool.submit(retime_transfer)
        refbuf = pool.submit(refbuf_transfer)
        found = ring.result()
        ldo = pool.submit(ldo_transfer, found["current"]).result() if regulator else model_supply.Table.flat(1.0)
        delays, per_volt = dtcs.result()
        mmd_per_volt, retime_per_volt = retime.result()
        found |= dict(dtc_delays=delays, dtc_per_volt=per_volt, mmd_per_volt=mmd_per_volt,
                      retime_per_volt=retime_per_volt, refbuf_per_volt=refbuf.result())
    transfers = model_supply.Transfers(ldo=ldo, ring_per_volt=found["ring_per_volt"], t_dco=found["period"],
                                       dtc_delays=tuple(delays), dtc_per_volt=tuple(per_volt),
                                       retime_per_volt=retime_per_volt, refbuf_per_volt=found["refbuf_per_volt"],
                                       ckv_per_volt=found["ckv_per_volt"])
    return transfers, found
