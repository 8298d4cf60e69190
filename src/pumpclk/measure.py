"""Figures from waveforms: crossings, oscillation metrics, settling."""
from __future__ import annotations

import math

import numpy as np


class MeasureError(RuntimeError):
    pass


def crossings(t: np.ndarray, y: np.ndarray, level: float, rising: bool | None = None) -> np.ndarray:
    """Times where y crosses level (linear interpolation); rising=None for both directions."""
    s = y - level
    idx = np.nonzero((s[:-1] < 0) != (s[1:] < 0))[0]
    if rising is not None:
        idx = idx[(s[idx + 1] > s[idx]) == rising]
    t0, t1, y0, y1 = t[idx], t[idx + 1], s[idx], s[idx + 1]
    return t0 - y0 * (t1 - t0) / (y1 - y0)


def window(t, y, a, b):
    k = (t >= a) & (t <= b)
    return t[k], y[k]


def oscillation(t: np.ndarray, sq: np.ndarray, tri: np.ndarray | None, t_from: float, level: float,
                min_periods: int = 3) -> dict:
    """Square-wave figures over t >= t_from: f, duty, plateau levels (middle half of each
    phase, so that switching spikes are excluded), midpoint, Vpp; triangle peaks."""
    tw, yw = window(t, sq, t_from, t[-1])
    up = crossings(tw, yw, level, True)
    dn = crossings(tw, yw, level, False)
    if len(up) < min_periods + 1:
        raise MeasureError(f"only {len(up)} rising edges after {t_from:.3g} s: not oscillating")
    # the whole periods in the window
    periods = np.diff(up)
    period = periods.mean()
    highs, lows, duty = [], [], []
    for a, b in zip(up[:-1], up[1:]):
        d = dn[(dn > a) & (dn < b)]
        if len(d) != 1:
            raise MeasureError("square wave has glitches (more than one falling edge per period)")
        d = d[0]
        duty.append((d - a) / (b - a))
        for (s, e, acc) in ((a, d, highs), (d, b, lows)):
            q = (e - s) / 4
            _, v = window(t, sq, s + q, e - q)
            if len(v):
                acc.append(np.median(v))
    vmax, vmin = float(np.mean(highs)), float(np.mean(lows))
    out = {"freq": 1 / period, "period_jitter": float(periods.std() / period), "duty": float(np.mean(duty)),
           "vmax": vmax, "vmin": vmin, "vpp": vmax - vmin, "mid": (vmax + vmin) / 2}
    if tri is not None:
        _, trw = window(t, tri, up[0], up[-1])
        out["tri_max"] = float(trw.max())
        out["tri_min"] = float(trw.min())
    return out


STRESS_PAIRS = (("d", "s"), ("g", "s"), ("g", "d"), ("g", "b"))


def sustained_max(t: np.ndarray, y: np.ndarray, dwell: float, grid: float = 0.05e-9,
                  floor: float | None = None) -> tuple[float, float]:
    """Largest level that y stays at or above for at least `dwell` seconds (the max over time
    of the min of y in a dwell-long window, on a `grid`-spaced resampling of y), and the time that
    window starts.

    With `floor`, only a result above it is wanted (stress(): a trace that cannot beat the worst
    so far): the windows are searched only where the resampled y is at or above the floor, which
    gives the same level and time whenever that level is above the floor (a window whose minimum
    exceeds the floor lies in such a stretch), and -inf otherwise. Resampled values above the
    floor lie between time points of which one is above it, so y is resampled only around those."""
    if dwell <= 0:
        i = int(y.argmax())
        return float(y[i]), float(t[i])
    tg = np.arange(t[0], t[-1], grid)
    n = max(1, int(round(dwell / grid)))
    if len(tg) <= n:
        yg = np.interp(tg, t, y)
        return float(yg.min()), float(tg[0])
    if floor is None:
        win = rolling_min(np.interp(tg, t, y), n + 1)
        i = int(win.argmax())
        return float(win[i]), float(tg[i])
    best, at = -math.inf, float(t[0])
    for a, b in _stretches(np.flatnonzero(y >= floor), len(t)):
        g0 = int(np.searchsorted(tg, t[a], "left"))
        g1 = int(np.searchsorted(tg, t[b], "right"))
        if g1 - g0 < n + 1:
            continue
        yg = np.interp(tg[g0:g1], t, y)
        for r0, r1 in _stretches(np.flatnonzero(yg >= floor), g1 - g0, widen=0):
            if r1 - r0 + 1 < n + 1:
                continue
            win = rolling_min(yg[r0:r1 + 1], n + 1)
            i = int(win.argmax())
            if win[i] > best:
                best, at = float(win[i]), float(tg[g0 + r0 + i])
    return best, at


def _stretches(idx: np.ndarray, size: int, widen: int = 1) -> list[tuple[int, int]]:
    """Runs of consecutive indices in idx as inclusive (first, last), each widened by `widen` on
    both sides within 0..size-1; overlapping runs merged."""
    if len(idx) == 0:
        return []
    br = np.flatnonzero(np.diff(idx) > 1)
    firsts = np.maximum(idx[np.r_[0, br + 1]] - widen, 0)
    lasts = np.minimum(idx[np.r_[br, len(idx) - 1]] + widen, size - 1)
    out: list[tuple[int, int]] = []
    for a, b in zip(firsts.tolist(), lasts.tolist()):
        if out and a <= out[-1][1]:
            out[-1] = (out[-1][0], max(out[-1][1], b))
        else:
            out.append((a, b))
    return out


def rolling_min(y: np.ndarray, n: int) -> np.ndarray:
    """min(y[i:i+n]) for every i (len(y) - n + 1 values), by doubling the window: log2(n)
    passes over y instead of n (the stress measure took 10-25 s per pump run with n = 21)."""
    out, w = y, 1
    while 2 * w <= n:
        out = np.minimum(out[:-w], out[w:])  # out[i] = min(y[i:i+2w])
        w *= 2
    if w < n:
        # [i, i+w) and [i+n-w, i+n) cover [i, i+n) for w <= n < 2w
        out = np.minimum(out[:len(out) - (n - w)], out[n - w:])
    return out


def stress(devs, w: dict, t_from: float = 0.0, dwell: float = 0.0, limit: float | None = None) -> dict:
    """Largest voltage across any terminal pair (d-s, g-s, g-d, g-b) of any MOS device.
    dwell > 0: the largest voltage held for at least `dwell` s (sub-dwell coupling spikes are
    reported separately by a dwell = 0 call). With `limit`, traces whose instantaneous peak
    stays below it are not examined further (they cannot set a larger sustained value)."""
    t = w["time"]
    k = t >= t_from
    whole = bool(k.all())
    tk = t if whole else t[k]
    zero = np.zeros(len(t))
    worst = {"vmax": 0.0, "device": "", "pair": "", "t": 0.0}

    def trace(v, a, b):
        # |v_a - v_b| from t_from on, made again when needed: keeping every trace of every device
        # (a post-layout run: ~1000 traces of 30000 points) took ~1 GB per measured run
        return np.abs(v[a] - v[b]) if whole else np.abs(v[a][k] - v[b][k])

    cands = []
    for dv in devs:
        if dv.cell.lower().split("__")[-1][:4] not in ("nfet", "pfet"):
            continue
        v = {}
        for term, net in dv.nets.items():
            if net == "0":
                v[term] = zero
            elif net in w:
                v[term] = w[net]
            else:
                raise MeasureError(f"stress: node {net} of {dv.path} not in the waveforms")
        for a, b in STRESS_PAIRS:
            d = trace(v, a, b)
            i = int(d.argmax())
            cands.append((float(d[i]), dv.path, f"{a}{b}", (v, a, b), float(tk[i])))
    cands.sort(key=lambda c: -c[0])
    for peak, path, pair, src, tp in cands:
        if peak <= worst["vmax"]:
            break  # sustained <= peak: no later trace can beat the current worst
        d = trace(*src)
        if dwell > 0:
            # only a level above the worst so far matters (the first trace is searched whole)
            val, tv = sustained_max(tk, d, dwell, floor=worst["vmax"])
        else:
            val, tv = peak, tp
        if val > worst["vmax"]:
            worst = {"vmax": val, "device": path, "pair": pair, "t": tv}
    return worst


def tavg(t: np.ndarray, y: np.ndarray, a: float, b: float) -> float:
    """Time average of y over [a, b] (trapezoidal, so that the simulator's dense time points
    around edges do not weigh more than the flat parts)."""
    k = (t >= a) & (t <= b)
    tk, yk = t[k], y[k]
    if len(tk) < 2:
        raise MeasureError(f"no samples in [{a:.3g}, {b:.3g}] s")
    return float(np.trapezoid(yk, tk) / (tk[-1] - tk[0]))


def window_vals(t: np.ndarray, y: np.ndarray, a: float, b: float) -> np.ndarray:
    k = (t >= a) & (t <= b)
    if not k.any():
        raise MeasureError(f"no samples in [{a:.3g}, {b:.3g}] s")
    return y[k]


def ripple(t: np.ndarray, y: np.ndarray, a: float, b: float, f: float) -> float:
    """Ripple: the largest peak-to-peak of `y` within one clock period (1/f), over the whole
    periods in [a, b]. A slow settling drift across the window is not ripple; it would be
    counted if the window were taken whole (the 200 kHz benches settle with R_out*C ~ 7 us)."""
    if f <= 0:
        raise MeasureError("ripple: no clock frequency")
    n = int((b - a) * f + 1e-9)
    if n < 1:
        raise MeasureError(f"ripple: window [{a:.3g}, {b:.3g}] s is shorter than one period")
    worst = 0.0
    for k in range(n):
        v = window_vals(t, y, b - (k + 1) / f, b - k / f)
        worst = max(worst, float(v.max() - v.min()))
    return worst
