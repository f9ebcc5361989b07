"""The decision-delay steps shared by the delay and model benches: the schedule of IIN levels
about each slice's own threshold, the pwl source that plays it, and the delays and t0/q fits
read from the comparator outputs.

For every slice k in turn, with T' its own threshold, IIN visits
    T'-2, T'+2, T'-2, T'+0.8, T'+2, T'-0.8, T'-2, T'+8, T'+2, T'-8 uA:
measured steps (a crossing of T') hold `hold` ns, the moves between them that cross nothing
(T'+0.8 -> T'+2, T'-0.8 -> T'-2, T'+8 -> T'+2) `move` ns, and the first level of a slice, which
the previous slice's last step reaches, `start` ns; then, for each slice in `far`, the far levels
0, T'+2, 60, T'-2 uA (`far_hold` ns at 0 and 60, `hold` at the measured levels; a bench may
leave out a direction's pair). Every measured
step starts 2 uA from T' on its own side. Each level is reached by a 1 ns edge that starts at
the level's start time. A step's delay is the time from its midpoint to V[k] crossing VDD/2 in
the step's direction, before the next level begins; a missing crossing fails the bench.
"""
import math
import os

import tfbench
from tfmeas import delay, io

EDGE_NS = 1.0
E_NEAR_UA = 2.0     # every measured step starts this far from T' on its own side
FAR_LO_UA = 0.0
FAR_HI_UA = 60.0
PWL_MAX = 900       # numbers in the alter of the pwl source (ngspice refused 1600)
FIT_UA = (0.8, 2.0, 8.0)


def schedule(th, hold, move, start, far, far_hold=None, far_skip=(), lo=None, hi=None):
    """Levels as (IIN in uA, hold in ns) and, for the measured steps, (level index, slice,
    direction, overdrive, kind); kind is "near" (the 2 uA steps), "fit" (0.8 and 8 uA) or "far".
    far_skip: (slice, direction) pairs whose far step is left out (and its far level).
    lo, hi: levels beyond them are set to them (the step's own overdrive is then smaller than
    its name: overdrives() gives it)."""
    far_hold = hold if far_hold is None else far_hold
    levels, steps = [], []

    def add(value, ns):
        if lo is not None:
            value = max(value, lo)
        if hi is not None:
            value = min(value, hi)
        levels.append((value, ns))
        return len(levels) - 1

    for k, t in enumerate(th):
        add(t - 2, start)
        steps.append((add(t + 2, hold), k, "up", 2.0, "near"))
        steps.append((add(t - 2, hold), k, "dn", 2.0, "near"))
        steps.append((add(t + 0.8, hold), k, "up", 0.8, "fit"))
        add(t + 2, move)
        steps.append((add(t - 0.8, hold), k, "dn", 0.8, "fit"))
        add(t - 2, move)
        steps.append((add(t + 8, hold), k, "up", 8.0, "fit"))
        add(t + 2, move)
        steps.append((add(t - 8, hold), k, "dn", 8.0, "fit"))
    for k in far:
        if (k, "up") not in far_skip:
            add(FAR_LO_UA, far_hold)
            steps.append((add(th[k] + 2, hold), k, "up", 2.0, "far"))
        if (k, "dn") not in far_skip:
            add(FAR_HI_UA, far_hold)
            steps.append((add(th[k] - 2, hold), k, "dn", 2.0, "far"))
    return levels, steps


def starts(levels):
    """Start time (ns) of every level, and the end of the last."""
    t, out = 0.0, []
    for _, ns in levels:
        out.append(t)
        t += ns
    return out, t


def pwl_numbers(levels):
    """The pwl source's (time, current) numbers: each level from its start, reached by a 1 ns
    edge that starts there."""
    t0, _ = starts(levels)
    nums = ["0", f"{levels[0][0] * 1e-6:.6e}"]
    for i in range(1, len(levels)):
        nums += [f"{t0[i] * 1e-9:.6e}", f"{levels[i - 1][0] * 1e-6:.6e}",
                 f"{(t0[i] + EDGE_NS) * 1e-9:.6e}", f"{levels[i][0] * 1e-6:.6e}"]
    if len(nums) > PWL_MAX:
        raise tfbench.BenchError(f"pwl of {len(nums)} numbers, more than {PWL_MAX}")
    return nums


def play(core, levels, step_max_ns):
    """Play the levels on IIN in one transient of core (a tfbench.Core; the sweep source off,
    the pwl source on), time step at most step_max_ns; returns the time (ns) and the wrdata
    columns of V[0..14] (steps.txt in the run folder). A transient that ends short fails."""
    _, stop_ns = starts(levels)
    core.cmd(["alter ven dc=0", "alter ipwl dc=0",
              "alter @ipwl[pwl] = [ " + " ".join(pwl_numbers(levels)) + " ]",
              f"tran 0.05n {stop_ns:.1f}n 0 {step_max_ns}n",
              f"wrdata steps.txt {tfbench.v_vectors()}",
              "destroy all"])
    data = io.read_columns(os.path.join(core.e["SIGNOFF_DIR"], "steps.txt"), 2 * tfbench.SLICES)
    t_ns = data[:, 0] * 1e9
    if t_ns[-1] < stop_ns - 1:
        raise tfbench.BenchError(f"transient ended at {t_ns[-1]:.1f} ns, not {stop_ns:.1f} ns")
    return t_ns, data


def delays(t_ns, data, levels, steps, vth):
    """Each measured step's delay (ns), keyed (slice, direction, overdrive, kind), from the
    transient's time (ns) and the wrdata columns of V[0..14] (data[:, 2k + 1]). A crossing
    missing before the next level begins fails the bench."""
    t0, _ = starts(levels)
    got = {}
    for idx, k, d, od, kind in steps:
        t_mid = t0[idx] + EDGE_NS / 2
        t_x = delay.crossing(t_ns, data[:, 2 * k + 1], vth, t_mid, d == "up")
        end = t0[idx] + levels[idx][1]
        if t_x > end:
            raise tfbench.BenchError(f"slice {k} {kind} {d} step of {od} uA: V[{k}] did not "
                                     f"cross VDD/2 within its {levels[idx][1]:g} ns")
        got[(k, d, od, kind)] = t_x - t_mid
    return got


def overdrives(th, levels, steps):
    """Each measured step's own overdrive |level - T'| (uA), keyed as delays() keys its delay."""
    return {(k, d, od, kind): abs(levels[idx][0] - th[k]) for idx, k, d, od, kind in steps}


def fits(got, slices, od=None):
    """Per slice and direction, (t0 ns, q uA ns, rms error ns) of delay = t0 + q/|I_od| fitted to
    the steps ending 0.8, 2 and 8 uA past the threshold (tfmeas.delay.fit_t0_q); od: their own
    overdrives (overdrives()) where a level was limited, else the steps' names."""
    out = {}
    for k in range(slices):
        for d in ("up", "dn"):
            keys = [(k, d, 0.8, "fit"), (k, d, 2.0, "near"), (k, d, 8.0, "fit")]
            x = [od[key] for key in keys] if od is not None else list(FIT_UA)
            out[(k, d)] = delay.fit_t0_q(x, [got[key] for key in keys])
    return out


def spread(got):
    """rms spread (ns) of the near 2 uA delays over all slices and both directions."""
    near = [v for (k, d, od, kind), v in got.items() if kind == "near"]
    mean = sum(near) / len(near)
    return math.sqrt(sum((v - mean) ** 2 for v in near) / len(near))
