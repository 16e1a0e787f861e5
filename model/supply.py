"""The loop on a supply that moves: a vdd waveform (step, drift, sine) pushed through each block's measured supply
transfer to the per-reference-cycle perturbations the sampled loop takes (loop.Plant's supply), and the three
scenario runs with their figures (lock-flag falls in the step and the drift, the ripple's spur)."""

from dataclasses import dataclass

import numpy as np

from model import loop, sampled, spectrum

F_REF = 50e6
T_REF = 1 / F_REF
SAMPLES = 20          # vdd samples a reference cycle (1 ns): 100 a period of a 10 MHz sine, 100 on a 100 ns edge
V_LOW, V_HIGH = 1.71, 1.89   # the supply's range
LOCK_CYCLES = 5000           # constant-vdd cycles before a disturbance: the cold start's lock (the cold-start row's 100 us)
STEP_SIZE, STEP_EDGE, STEP_HOLD = 30e-3, 100e-9, 10e-6
STEP_AFTER = 1500     # cycles after the step's fall (30 us): the regulator's and the loop's recovery counted
DRIFT_LEG = 1e-3      # 1.71 to 1.89 V in 1 ms, and back
DRIFT_AFTER = 500
RIPPLE = 10e-3        # sine amplitude on vdd (V)
RIPPLE_FREQS = (100e3, 1e6, 10e6)
RIPPLE_SETTLE = 1000  # cycles of the sine before its record: the regulator's and the loop's transient
RIPPLE_RECORD = 16000  # a whole number of periods of every ripple frequency (500, 50 and 5 cycles)
TABLE_SPAN = (10e3, 100e6)   # a transfer table must cover this: the waveforms' content


class Table:
    """A measured complex transfer H(f) from an .ac table, used on a fine frequency grid (frequency-domain
    filtering, no fitted form: the table is the measurement, and a rational fit of a regulator's peaks and notches
    would add its own error). Between points log|H| and the unwrapped phase are linear in log f; below the first
    point |H| holds and the phase goes linearly to the nearer of 0 and pi at DC (a real DC gain); above the last
    point H holds."""

    def __init__(self, freqs, h):
        freqs, h = np.asarray(freqs, float), np.asarray(h, complex)
        if freqs.ndim != 1 or freqs.shape != h.shape or len(freqs) < 2:
            raise ValueError("a transfer table needs two or more (frequency, H) points")
        if not (np.all(np.isfinite(freqs)) and np.all(np.isfinite(h))) or np.any(freqs <= 0) \
                or np.any(np.diff(freqs) <= 0):
            raise ValueError("a transfer table needs finite H at positive, rising frequencies")
        if np.any(h == 0):
            raise ValueError("a transfer table with H = 0 has no phase")
        if freqs[0] > TABLE_SPAN[0] or freqs[-1] < TABLE_SPAN[1]:
            raise ValueError(f"the table spans {freqs[0]:.3g} to {freqs[-1]:.3g} Hz, not {TABLE_SPAN[0]:.3g} to "
                             f"{TABLE_SPAN[1]:.3g}")
        self.freqs, self.h = freqs, h
        self.log_mag = np.log(np.abs(h))
        self.phase = np.unwrap(np.angle(h))
        self.phase_dc = np.pi * np.round(self.phase[0] / np.pi)

    @classmethod
    def flat(cls, gain):
        """A block on vdd itself (gain 1), or a stated assumption (e.g. 10^(-50/20))."""
        return cls([TABLE_SPAN[0] / 10, TABLE_SPAN[1] * 10], [gain, gain])

    def __call__(self, f):
        f = np.abs(np.asarray(f, float))
        lf, lt = np.log(np.maximum(f, 1e-30)), np.log(self.freqs)
        mag = np.exp(np.interp(lf, lt, self.log_mag))
        phase = np.interp(lf, lt, self.phase)
        low = f < self.freqs[0]
        phase = np.where(low, self.phase_dc + (self.phase[0] - self.phase_dc) * f / self.freqs[0], phase)
        return mag * np.exp(1j * phase)


@dataclass
class Transfers:
    """One corner's measured supply transfers. Times in s, sensitivities in s/V of each block's own supply."""

    ldo: Table                # vdd -> the ring's rail (vdd_dco)
    ring_per_volt: float      # dT/dV: the ring's period per volt of its rail, at t_dco
    t_dco: float              # the ring's period where ring_per_volt was measured
    dtc_delays: tuple         # DTC delays above its zero-code delay at the measured codes (the first 0)
    dtc_per_volt: tuple       # those codes' delay per volt of the DTC's supply
    retime_per_volt: float    # ckv to ckdiv_rt (the retime flop's clock-to-q) per volt
    refbuf_per_volt: float    # ref_in to ckref per volt
    ckv_per_volt: float = 0.0  # the DCO's output stage, ring edge to ckv, per volt of its supply (vdd)
    dtc_rail: Table = None    # vdd -> the DTC's supply; None: on vdd
    divider_rail: Table = None   # vdd -> the retime flop's and the ckv stage's supply; None: on vdd
    refbuf_rail: Table = None    # None: on vdd

    def dtc_line(self):
        """The DTC's delay per volt as base + slope * (code delay above zero code): least squares over the codes."""
        d, k = np.asarray(self.dtc_delays, float), np.asarray(self.dtc_per_volt, float)
        if len(d) < 2 or d.shape != k.shape or np.ptp(d) <= 0 or not np.all(np.isfinite(k)):
            raise ValueError("the DTC's supply transfer needs two or more codes of different delay")
        slope, base = np.polyfit(d, k, 1)
        return float(base), float(slope)


def vdd_step(v0, start, cycles, size=STEP_SIZE, edge=STEP_EDGE, hold=STEP_HOLD):
    """vdd (t, V): v0, then up by size at t = start over edge (linear), and hold later back down the same way."""
    t = np.arange(cycles * SAMPLES + 1) * (T_REF / SAMPLES)
    rise = np.clip((t - start) / edge, 0, 1) - np.clip((t - start - hold) / edge, 0, 1)
    return t, v0 + size * rise


def drift_corners(v0, leg=DRIFT_LEG, low=V_LOW, high=V_HIGH):
    """Times and voltages of the drift: from v0 to the nearer end of the range at the drift's slope, to the other
    end in leg, back in leg, and to v0 (low first from mid-range)."""
    slope = (high - low) / leg
    near, far = (low, high) if v0 - low <= high - v0 + 1e-9 else (high, low)
    approach = abs(v0 - near) / slope
    times = np.cumsum([0, approach, leg, leg, approach])
    return times, np.array([v0, near, far, near, v0])


def vdd_drift(v0, start, cycles, leg=DRIFT_LEG):
    """vdd (t, V): v0, then drift_corners from t = start."""
    t = np.arange(cycles * SAMPLES + 1) * (T_REF / SAMPLES)
    times, volts = drift_corners(v0, leg)
    return t, np.interp(t - start, times, volts)


def vdd_sine(v0, start, cycles, freq, amplitude=RIPPLE):
    """vdd (t, V): v0, and from t = start v0 + amplitude sin(2 pi freq (t - start))."""
    t = np.arange(cycles * SAMPLES + 1) * (T_REF / SAMPLES)
    return t, v0 + np.where(t >= start, amplitude * np.sin(2 * np.pi * freq * (t - start)), 0.0)


def through(table, t, v):
    """A rail's deviation from its nominal, for vdd (t, V) through H = table: y = IFFT(H(f) FFT(v - v[0])) on the
    samples' grid, zero-padded to twice the length so the transfer's memory does not wrap. v must start steady."""
    t, v = np.asarray(t, float), np.asarray(v, float)
    if t.ndim != 1 or t.shape != v.shape or len(t) < 4 or not np.all(np.isfinite(v)):
        raise ValueError("vdd needs matching finite time and voltage samples")
    dt = t[1] - t[0]
    if dt <= 0 or np.ptp(np.diff(t)) > 1e-6 * dt:
        raise ValueError("vdd samples must be evenly spaced")
    if table is None:
        return v - v[0]
    x = v - v[0]
    size = 2 * len(x)
    spectrum_x = np.fft.rfft(x, size)
    return np.fft.irfft(spectrum_x * table(np.fft.rfftfreq(size, dt)), size)[:len(x)]


def ring_frequency(transfers, t, v):
    """The open-loop ring's frequency (Hz) at each vdd sample: 1 / (t_dco + K_rail u(t)), u = H_ldo * (vdd - vdd(0))
    (what the model takes for the DCO, for a comparison against a transistor run of the same vdd)."""
    return 1 / (transfers.t_dco + transfers.ring_per_volt * through(transfers.ldo, t, v))


def cycle_means(t, x):
    """Mean of x over each reference cycle [k T_REF, (k+1) T_REF] (trapezoid on the samples)."""
    edges = cycle_edges(t)
    integral = np.concatenate([[0.0], np.cumsum(0.5 * (x[1:] + x[:-1]) * np.diff(t))])
    return np.diff(integral[edges]) / T_REF


def cycle_edges(t):
    """Sample index of each reference edge k T_REF (t must hold SAMPLES samples a cycle from 0)."""
    if abs((t[1] - t[0]) * SAMPLES - T_REF) > 1e-6 * T_REF or abs(t[0]) > 1e-15 or (len(t) - 1) % SAMPLES:
        raise ValueError(f"vdd must be sampled {SAMPLES} times a reference cycle from t = 0 to a whole cycle")
    return np.arange(0, len(t), SAMPLES)


@dataclass
class Cycles:
    """Per-reference-cycle supply perturbations, as loop.Plant takes them (times in s, later is positive)."""

    dco_step: np.ndarray   # the next divider edge after cycle k's update moves by this: the DCO's phase over the cycle
    ref_shift: np.ndarray  # reference edge k (the detectors' and the logic's clock)
    fb_fixed: np.ndarray   # feedback edge k at the detectors: retime flop and ckv stage
    dtc_volts: np.ndarray  # the DTC's supply at feedback edge k, less its nominal (V)
    dtc_base: float = 0.0  # DTC delay per volt at its zero code (s/V)
    dtc_slope: float = 0.0  # and its rise per s of code delay (1/V)

    def __len__(self):
        return len(self.dco_step)

    def fb_shift(self, k, code_delay):
        """Feedback edge k's shift: the fixed stages' and the DTC's at the code it holds (code_delay above t0)."""
        return self.fb_fixed[k] + self.dtc_volts[k] * (self.dtc_base + self.dtc_slope * code_delay)


def cycles_of(transfers, t, v):
    """vdd (t, V) to Cycles through transfers.

    DCO: its rail's deviation u(t) = H_ldo * (vdd - vdd(0)); its period T(t) = t_dco + K_rail u(t), so the phase
    lags by K_rail u / t_dco seconds per second, and the divider edge after cycle k moves by
        dco_step[k] = (K_rail / t_dco) * integral over cycle k of u dt
    (the mean period change of the cycle times its periods: a 10 MHz ripple is averaged over the cycle, not sampled).
    Edges: reference edge k moves by K_ref u_ref(k T), feedback edge k by (K_rt + K_ckv) u_div(k T) plus the
    DTC's (base + slope d) u_dtc(k T), d the delay its code adds (loop.Plant). One cycle per reference edge; the
    divider's and the feedback edges lie 1-2 ns before the reference's, which shifts a 10 MHz sine by at most
    0.13 rad and no amplitude."""
    edges = cycle_edges(t)
    u_dco = through(transfers.ldo, t, v)
    rail = lambda table: through(table, t, v)[edges][:-1]
    base, slope = transfers.dtc_line()
    return Cycles(dco_step=transfers.ring_per_volt / transfers.t_dco * cycle_means(t, u_dco) * T_REF,
                  ref_shift=transfers.refbuf_per_volt * rail(transfers.refbuf_rail),
                  fb_fixed=(transfers.retime_per_volt + transfers.ckv_per_volt) * rail(transfers.divider_rail),
                  dtc_volts=rail(transfers.dtc_rail), dtc_base=base, dtc_slope=slope)


def lock_drops(locked, start):
    """Falls of the lock flag from cycle start on; the flag must stand at start - 1 (the run began in lock)."""
    locked = np.asarray(locked).astype(int)
    if not 0 < start < len(locked):
        raise ValueError(f"start {start} is outside the run's {len(locked)} cycles")
    if not locked[start - 1]:
        raise ValueError(f"the loop was not locked at cycle {start - 1}: no drops can be counted from there")
    return int(np.sum((locked[start - 1:-1] == 1) & (locked[start:] == 0)))


def output_phase(result, part, n):
    """Output phase (rad) at the divider edges of part, as the spur bench reads it."""
    return spectrum.phase(spectrum.divider_edge_error(result, part, T_REF, n), n * F_REF)


def run(blocks, settings, cycles, supply):
    """A cold start in the given registers with the supply's perturbations (sampled.run)."""
    quiet = loop.Settings(**{**vars(settings), "kick_cycle": -1, "kick_value": 0})
    return sampled.run(blocks, quiet, cycles, supply=supply)


def step_drops(blocks, settings, transfers, v0):
    cycles = LOCK_CYCLES + int(np.ceil(STEP_HOLD / T_REF)) + STEP_AFTER
    result = run(blocks, settings, cycles, cycles_of(transfers, *vdd_step(v0, LOCK_CYCLES * T_REF, cycles)))
    return lock_drops(result["locked"], LOCK_CYCLES), result


def drift_drops(blocks, settings, transfers, v0, leg=DRIFT_LEG):
    times, _ = drift_corners(v0, leg)
    cycles = LOCK_CYCLES + int(np.ceil(times[-1] / T_REF)) + DRIFT_AFTER
    result = run(blocks, settings, cycles, cycles_of(transfers, *vdd_drift(v0, LOCK_CYCLES * T_REF, cycles, leg)))
    return lock_drops(result["locked"], LOCK_CYCLES), result


def ripple_spur(blocks, settings, transfers, v0, freq, amplitude=RIPPLE):
    """The sideband (dBc) at freq in the output phase over RIPPLE_RECORD cycles after RIPPLE_SETTLE cycles of the
    sine, in tracking: the run must hold the lock flag through the record with no aid action."""
    cycles = LOCK_CYCLES + RIPPLE_SETTLE + RIPPLE_RECORD
    result = run(blocks, settings, cycles, cycles_of(transfers, *vdd_sine(v0, LOCK_CYCLES * T_REF, cycles, freq, amplitude)))
    part = slice(LOCK_CYCLES + RIPPLE_SETTLE, cycles)
    if not np.all(result["locked"][part]) or np.any(result["fa"][part]):
        raise ValueError(f"ripple at {freq:.3g} Hz: the loop left lock or the aid acted in the record")
    n = (settings.fcw / (1 << 20))
    return float(spectrum.tones_dbc(output_phase(result, part, n), T_REF, [freq])[0]), result


def figures(blocks, settings, transfers, v0, leg=DRIFT_LEG, freqs=RIPPLE_FREQS):
    """The supply rows' figures at one corner: {name: value}. blocks, settings: the model bench's (the shipped
    registers with the corner's presets at 812.5 MHz); transfers: this corner's measured Transfers; v0: the
    corner's vdd. leg and freqs: the rows' drift and ripple (other values for tests only)."""
    found = {"supply_step_lock_drops": step_drops(blocks, settings, transfers, v0)[0],
             "supply_drift_lock_drops": drift_drops(blocks, settings, transfers, v0, leg)[0]}
    for freq in freqs:
        found[f"supply_spur_{tag(freq)}_dbc"] = ripple_spur(blocks, settings, transfers, v0, freq)[0]
    found["supply_spur_dbc"] = max(found[f"supply_spur_{tag(f)}_dbc"] for f in freqs)
    return found


def tag(freq):
    """100k, 1m, 10m: a ripple frequency's figure name."""
    return f"{freq / 1e6:g}m" if freq >= 1e6 else f"{freq / 1e3:g}k"
