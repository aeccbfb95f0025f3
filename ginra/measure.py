import bisect
import math
from typing import NamedTuple

CODES = range(8, 256)
OFFSET_CODES = (8, 128, 255)

EDGE_TIME = 1e-6  # shorter code runs are edges
MEAN_TIME = 1e-6
CURRENT_TIME = 10e-6
HOLD_TIME = 2e-6  # a settle instant must leave this much run after it
VDD_OFF = 1e-3
HELD_DROP = 1e-3  # RB drop at release, below this the dead state was held

RANGE_LSB = 5  # output to ideal level, beyond this the buffer is dead or railed
STEP_TOLERANCE_LSB = 0.5
BAND_LSB = 0.5


class MeasureError(Exception):
    """The data cannot give the figure."""


class CircuitFault(MeasureError):
    """The data is sound, but the circuit in it is dead or wrong, so the bench has no figure."""


class Segment(NamedTuple):
    start: float  # time of the first sample
    stop: float  # time of the last sample
    code: float


def lsb(vref):
    """One LSB in volts."""
    return vref / 256


# SAMPLED WAVEFORMS

def check_time(time):
    """Fail unless time has two samples or more and never runs backwards."""
    if len(time) < 2:
        raise MeasureError(f"{len(time)} samples, a transient needs at least 2")
    for earlier, later in zip(time, time[1:]):
        if later < earlier:
            raise MeasureError(f"time runs backwards at {later:.6g} s")


def interpolate(time, values, at):
    """Value at time `at`, linear between samples."""
    i = bisect.bisect_right(time, at) - 1
    if i >= len(time) - 1:
        return values[-1]
    if time[i + 1] == time[i]:
        return values[i + 1]
    return values[i] + (values[i + 1] - values[i]) * (at - time[i]) / (time[i + 1] - time[i])


def window_points(time, values, start, stop):
    """Samples from start to stop, with values interpolated at both ends."""
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start:.6g} s to {stop:.6g} s lies outside the data")
    inside = range(bisect.bisect_right(time, start), bisect.bisect_left(time, stop))
    points = [(start, interpolate(time, values, start))]
    points += [(time[i], values[i]) for i in inside]
    points.append((stop, interpolate(time, values, stop)))
    return points


def window_mean(time, values, start, stop):
    """Time-weighted (trapezoidal) mean of values from start to stop."""
    points = window_points(time, values, start, stop)
    area = sum((t1 - t0) * (v0 + v1) / 2 for (t0, v0), (t1, v1) in zip(points, points[1:]))
    return area / (stop - start)


def settle_instant(time, values, final, band, after):
    """Time after `after` from which values stay within band of final.

    The last sample outside the band is interpolated to the band edge.
    """
    outside = [i for i, t in enumerate(time) if t > after and abs(values[i] - final) > band]
    if not outside:
        raise CircuitFault(f"output never leaves the band after {after:.6g} s, so no step was seen")
    i = outside[-1]
    if i == len(time) - 1:
        raise CircuitFault("output is outside the band at the last sample")
    edge = final + math.copysign(band, values[i] - final)
    return time[i] + (time[i + 1] - time[i]) * (edge - values[i]) / (values[i + 1] - values[i])


def check_alive(time, alive, start, stop):
    """Fail unless alive is 1 at every sample from start to stop."""
    for t, flag in zip(time, alive):
        if start <= t <= stop and abs(flag - 1) > 1e-6:
            raise CircuitFault(f"bias not alive at {t:.6g} s (alive flag {flag:g})")


# CODE RUNS

def as_code(value):
    """Integer code where value is integer valued, else value itself."""
    nearest = round(value)
    return nearest if abs(value - nearest) <= 1e-6 else value


def segments(time, code):
    """Maximal runs of constant code."""
    codes = [as_code(c) for c in code]
    runs = []
    first = 0
    for i in range(1, len(codes) + 1):
        if i == len(codes) or codes[i] != codes[first]:
            runs.append(Segment(time[first], time[i - 1], codes[first]))
            first = i
    return runs


def judged_segments(time, code):
    """Code runs of 1 us or longer, each with an integer code."""
    judged = [s for s in segments(time, code) if s.stop - s.start >= EDGE_TIME]
    for s in judged:
        if not isinstance(s.code, int):
            raise MeasureError(f"code {s.code:g} from {s.start:.6g} s is not an integer")
    return judged


def walk_segments(time, code):
    """Judged runs of a code walk, at least two."""
    check_time(time)
    judged = judged_segments(time, code)
    if len(judged) < 2:
        raise MeasureError(f"{len(judged)} code held for 1 us or longer, the walk needs at least 2")
    return judged


# LINEARITY

def rows_by_code(code, *columns):
    """One tuple of column values a code, each code an integer and given once."""
    rows = {}
    for value, *fields in zip(code, *columns):
        k = as_code(value)
        if not isinstance(k, int):
            raise MeasureError(f"code {value:g} is not an integer")
        if k in rows:
            raise MeasureError(f"code {k} appears twice")
        rows[k] = tuple(fields)
    return rows


def by_code(code, *columns, codes=CODES):
    """One tuple of column values a code, for exactly the given codes (8 to 255 unless told)."""
    rows = rows_by_code(code, *columns)
    missing = sorted(set(codes) - rows.keys())
    extra = sorted(rows.keys() - set(codes))
    if missing or extra:
        raise MeasureError(f"codes must be exactly {codes[0]} to {codes[-1]}, missing {missing}, extra {extra}")
    return rows


def transfer_errors(levels):
    """Gain, DNL and INL in LSB of levels by code, against the endpoint line of codes 8 and 255."""
    gain = (levels[255] - levels[8]) / 247
    if gain <= 0:
        raise CircuitFault(f"levels fall from code 8 to 255 (gain {gain:.6g} V a code)")
    dnl = {k: (levels[k] - levels[k - 1]) / gain - 1 for k in CODES[1:]}
    inl = {k: (levels[k] - levels[8] - (k - 8) * gain) / gain for k in CODES}
    return gain, dnl, inl


def linearity(code, out, lad, alive, vref):
    """DNL, INL and offset of a DC sweep over codes 8 to 255."""
    step = lsb(vref)
    rows = by_code(code, out, lad, alive)

    # alive and in range
    for k in CODES:
        level, ladder, flag = rows[k]
        if abs(flag - 1) > 1e-6:
            raise CircuitFault(f"bias not alive at code {k} (alive flag {flag:g})")
        if abs(level - k * step) > RANGE_LSB * step:
            raise CircuitFault(f"output {level:.6g} V at code {k} is more than {RANGE_LSB} LSB from ideal")

    gain, dnl, inl = transfer_errors({k: rows[k][0] for k in CODES})
    dnl_code = max(dnl, key=lambda k: abs(dnl[k]))
    inl_code = max(inl, key=lambda k: abs(inl[k]))
    offset = max(abs(rows[k][0] - rows[k][1]) for k in OFFSET_CODES)

    return {
        "dnl_lsb": abs(dnl[dnl_code]),
        "inl_lsb": abs(inl[inl_code]),
        "offset_mv": offset * 1e3,
        "dnl_code": dnl_code,
        "inl_code": inl_code,
        "gain_lsb_mv": gain * 1e3,
    }


def ladder(code, lad):
    """Worst DNL of the ladder alone over codes 8 to 255, and its signed DNL at code 128."""
    rows = by_code(code, lad)
    _, dnl, _ = transfer_errors({k: rows[k][0] for k in CODES})
    dnl_code = max(dnl, key=lambda k: abs(dnl[k]))
    return {"dnl_lsb": abs(dnl[dnl_code]), "dnl128_lsb": dnl[128], "dnl_code": dnl_code}


# CODE WALK

def function_error(time, code, out, alive, vref):
    """Worst settled output error of a code walk, in LSB."""
    step = lsb(vref)
    worst = 0.0
    for s in walk_segments(time, code):
        start = s.stop - MEAN_TIME
        check_alive(time, alive, start, s.stop)
        level = window_mean(time, out, start, s.stop)
        worst = max(worst, abs(level - s.code * step) / step)
    return {"error_lsb": worst}


def supply_current(time, code, itotal, alive):
    """Worst settled supply plus reference current of a code walk, in uA.

    Only the last 10 us of each code is averaged, which leaves out the spikes at the code edges.
    """
    worst, worst_code = None, None
    for s in walk_segments(time, code):
        if s.stop - s.start < CURRENT_TIME:
            raise MeasureError(f"code {s.code} is held {(s.stop - s.start) * 1e6:.6g} us, less than 10 us")
        start = s.stop - CURRENT_TIME
        check_alive(time, alive, start, s.stop)
        level = window_mean(time, itotal, start, s.stop)
        if level <= 0:
            raise CircuitFault(f"current {level:.6g} A at code {s.code} is not positive")
        if worst is None or level > worst:
            worst, worst_code = level, s.code
    return {"total_ua": worst * 1e6, "worst_code": worst_code}


# SETTLING

def settling(time, code, out, alive, vref):
    """Settling of the code 127 to 128 step, from the code edge."""
    step = lsb(vref)
    check_time(time)

    # code 127, then 128 to the end of the run
    runs = segments(time, code)
    judged = judged_segments(time, code)
    if [s.code for s in judged] != [127, 128] or runs[-1] != judged[-1]:
        raise MeasureError(f"code must step once from 127 to 128 and hold, found {[s.code for s in judged]}")
    edge = judged[0].stop
    end = time[-1]
    if end - MEAN_TIME < judged[1].start:
        raise MeasureError("code 128 is held less than 1 us")

    # step size
    check_alive(time, alive, edge - MEAN_TIME, end)
    before = window_mean(time, out, edge - MEAN_TIME, edge)
    final = window_mean(time, out, end - MEAN_TIME, end)
    step_lsb = (final - before) / step
    if abs(step_lsb - 1) > STEP_TOLERANCE_LSB:
        raise CircuitFault(f"output step is {step_lsb:.6g} LSB, not 1 LSB")

    # settle instant
    settled = settle_instant(time, out, final, BAND_LSB * step, edge)
    if settled > end - HOLD_TIME:
        raise CircuitFault(f"output settles at {settled:.6g} s, within the last 2 us of the run")
    return {"settle_us": (settled - edge) * 1e6, "step_lsb": step_lsb}


# STARTUP

def startup(time, vdd, code, out, alive, vref):
    """Time from the start of the supply ramp until the output settles."""
    step = lsb(vref)
    check_time(time)

    # ramp start
    if vdd[0] > VDD_OFF:
        raise MeasureError(f"vdd starts at {vdd[0]:.6g} V, above 1 mV")
    t0 = max(t for t, v in zip(time, vdd) if v <= VDD_OFF)

    # held code
    # The code flag of the deck reads 0 while vdd is 0, so the code is taken after t0 only.
    held = {as_code(c) for t, c in zip(time, code) if t > t0}
    if len(held) != 1 or not isinstance(next(iter(held)), int):
        raise MeasureError(f"code must be one integer after the ramp start, found {sorted(held)}")
    level = held.pop() * step

    # final level
    end = time[-1]
    check_alive(time, alive, end - MEAN_TIME, end)
    final = window_mean(time, out, end - MEAN_TIME, end)
    if abs(final - level) > RANGE_LSB * step:
        raise CircuitFault(f"final output {final:.6g} V is more than {RANGE_LSB} LSB from {level:.6g} V")

    # settle instant
    settled = settle_instant(time, out, final, BAND_LSB * step, t0)
    if settled > end - HOLD_TIME:
        raise CircuitFault(f"output settles at {settled:.6g} s, within the last 2 us of the run")
    return {"time_us": (settled - t0) * 1e6}


# START-UP FROM THE DEAD STATE

def alive_entry(time, rb, rb_low, rb_high):
    """Time at which the RB drop enters the alive window for good, after a dead state held at the first sample.

    The RB drop must be below 1 mV at the first sample, which shows that the dead state was held.
    """
    if abs(rb[0]) >= HELD_DROP:
        raise CircuitFault(f"RB drop is {rb[0] * 1e3:.6g} mV at release, so the dead state was not held")

    # last entry into the window
    outside = [i for i, v in enumerate(rb) if not rb_low[i] <= v <= rb_high[i]]
    if not outside:
        raise MeasureError("the alive window holds the dead state's RB drop")
    i = outside[-1]
    if i == len(time) - 1:
        raise CircuitFault(f"bias not alive at the end of the run, RB drop {rb[i] * 1e3:.6g} mV")
    edge = rb_low if rb[i] < rb_low[i] else rb_high
    before, after = rb[i] - edge[i], rb[i + 1] - edge[i + 1]
    entry = time[i] + (time[i + 1] - time[i]) * before / (before - after)

    if time[-1] - MEAN_TIME < entry:
        raise CircuitFault(f"bias comes alive at {entry:.6g} s, within the last 1 us of the run")
    return entry


def dead_start(time, code, out, rb, rb_low, rb_high, vref):
    """Time from release at the first sample until the RB drop enters the alive window for good.

    The output must lie within 0.5 LSB of its code at every point of the last 1 us.
    """
    step = lsb(vref)
    check_time(time)

    # held code
    held = {as_code(c) for c in code}
    if len(held) != 1 or not isinstance(next(iter(held)), int):
        raise MeasureError(f"code must be one integer for the whole run, found {sorted(held)}")
    level = held.pop() * step

    entry = alive_entry(time, rb, rb_low, rb_high)

    # output back at its code
    end = time[-1]
    error = max(abs(v - level) for _, v in window_points(time, out, end - MEAN_TIME, end)) / step
    if error > BAND_LSB:
        raise CircuitFault(f"output is up to {error:.6g} LSB from its code over the last 1 us")
    return {"time_us": (entry - time[0]) * 1e6, "error_lsb": error}


def bias_start(time, rb, rb_low, rb_high, sink, sink_low, sink_high):
    """Time from release at the first sample until the RB drop of the bias alone enters the alive window for good.

    The current sunk from the load, averaged over the last 1 us, must lie between sink_low and sink_high.
    """
    check_time(time)
    entry = alive_entry(time, rb, rb_low, rb_high)

    end = time[-1]
    current = window_mean(time, sink, end - MEAN_TIME, end)
    if not sink_low[-1] <= current <= sink_high[-1]:
        raise CircuitFault(f"sunk current {current * 1e9:.6g} nA over the last 1 us lies outside "
                           f"{sink_low[-1] * 1e9:.6g} to {sink_high[-1] * 1e9:.6g} nA")
    return {"time_us": (entry - time[0]) * 1e6, "sink_na": current * 1e9}


# GLITCH

class Glitch(NamedTuple):
    edge: float  # last sample at code 127
    final: float  # output level at the end of the run
    settled: float  # settle instant
    peak_time: float
    peak: float  # signed, out - final
    area: float  # of |out - final|, from edge to settled


def absolute_area(time, values, start, stop):
    """Area of |values| from start to stop.

    Values are taken as linear between samples, and a segment that crosses zero is split there.
    """
    points = window_points(time, values, start, stop)
    area = 0.0
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if v0 * v1 >= 0:
            area += (t1 - t0) * (abs(v0) + abs(v1)) / 2
        else:
            area += (t1 - t0) * (v0 * v0 + v1 * v1) / (2 * (abs(v0) + abs(v1)))
    return area


def step_glitch(time, code, out, alive, vref):
    """Marks of the code 127 to 128 step as glitch() defines them, with the peak kept signed."""
    settling(time, code, out, alive, vref)
    edge = judged_segments(time, code)[0].stop
    end = time[-1]
    final = window_mean(time, out, end - MEAN_TIME, end)
    settled = settle_instant(time, out, final, BAND_LSB * lsb(vref), edge)

    deviation = [v - final for v in out]
    after = [i for i, t in enumerate(time) if t > edge]
    worst = max(after, key=lambda i: abs(deviation[i]))
    area = absolute_area(time, deviation, edge, settled)
    return Glitch(edge, final, settled, time[worst], deviation[worst], area)


def glitch(time, code, out, alive, vref):
    """Glitch peak and impulse of the code 127 to 128 step.

    The code edge, final level (mean of the last 1 us) and settle instant are those of settling().
    glitch_mv is the largest |out - final level| at any sample after the code edge, in mV.
    glitch_nvs is the absolute area of |out - final level| from the code edge to the settle instant,
    in nV*s. Lobes of both signs add, so a net area near zero still gives a large figure, and the
    ordinary 1 LSB approach to the new level is part of it.
    """
    marks = step_glitch(time, code, out, alive, vref)
    return {"glitch_mv": abs(marks.peak) * 1e3, "glitch_nvs": marks.area * 1e9}


# POWER-DOWN

PD_RUN = 50e-6  # power-down held this long before the figures
PD_LEVEL_TIME = 1e-6


def pd_edges(time, pd):
    """Sample times at which the power-down flag changes, each with its new value."""
    flags = []
    for t, flag in zip(time, pd):
        if abs(flag) > 1e-6 and abs(flag - 1) > 1e-6:
            raise MeasureError(f"power-down flag {flag:g} at {t:.6g} s is neither 0 nor 1")
        flags.append(round(flag))
    if flags[0] != 0:
        raise MeasureError("power-down flag must start at 0, the DAC running")
    return [(time[i], flags[i]) for i in range(1, len(flags)) if flags[i] != flags[i - 1]]


def running_before(time, code, out, alive, vref, edge):
    """Fail unless the DAC runs at one integer code and within 5 LSB of it over the 1 us before edge."""
    step = lsb(vref)
    start = edge - MEAN_TIME
    if start < time[0]:
        raise MeasureError(f"power-down edge at {edge:.6g} s leaves no 1 us of running before it")
    held = {as_code(c) for t, c in zip(time, code) if start <= t <= edge}
    if len(held) != 1 or not isinstance(next(iter(held)), int):
        raise MeasureError(f"code must be one integer before power-down, found {sorted(held)}")
    level = held.pop()
    check_alive(time, alive, start, edge)
    before = window_mean(time, out, start, edge)
    if abs(before - level * step) > RANGE_LSB * step:
        raise CircuitFault(f"output {before:.6g} V before power-down is more than {RANGE_LSB} LSB from code {level}")
    return level


def power_down(time, code, pd, out, itotal, alive, vref):
    """Supply plus reference current and output level 50 us after pd rises from a running DAC.

    The current is the mean over the last 10 us of the 50 us, and the level the mean of |out| over its
    last 1 us. The run must end exactly 50 us after the edge, so that the figure is the one named.
    """
    check_time(time)
    edges = pd_edges(time, pd)
    if [flag for _, flag in edges] != [1]:
        raise MeasureError(f"power-down must rise once and stay high, found edges {edges}")
    edge = edges[0][0]
    running_before(time, code, out, alive, vref, edge)

    end = edge + PD_RUN
    if abs(time[-1] - end) > 0.01 * PD_RUN:
        raise MeasureError(f"run ends {(time[-1] - edge) * 1e6:.6g} us after power-down, not 50 us")
    current = window_mean(time, itotal, time[-1] - CURRENT_TIME, time[-1])
    level = window_mean(time, [abs(v) for v in out], time[-1] - PD_LEVEL_TIME, time[-1])
    return {"pd_current_ua": current * 1e6, "pd_level_mv": level * 1e3}


def wakeup(time, code, pd, out, alive, vref):
    """Time from pd falling until out stays within 0.5 LSB of the level that it settles to.

    pd must rise once from a running DAC and fall once. The settled level is the mean of the last 1 us,
    and no figure is given unless the bias is alive then and that level lies within 5 LSB of the code.
    """
    step = lsb(vref)
    check_time(time)
    edges = pd_edges(time, pd)
    if [flag for _, flag in edges] != [1, 0]:
        raise MeasureError(f"power-down must rise once and fall once, found edges {edges}")
    (entry, _), (wake, _) = edges
    level = running_before(time, code, out, alive, vref, entry)
    held = {as_code(c) for t, c in zip(time, code) if t >= entry}
    if held != {level}:
        raise MeasureError(f"code must stay {level} through power-down and wake-up, found {sorted(held)}")

    end = time[-1]
    if end - wake < 2 * HOLD_TIME:
        raise MeasureError("the run ends less than 4 us after pd falls")
    check_alive(time, alive, end - MEAN_TIME, end)
    final = window_mean(time, out, end - MEAN_TIME, end)
    if abs(final - level * step) > RANGE_LSB * step:
        raise CircuitFault(f"output {final:.6g} V after wake-up is more than {RANGE_LSB} LSB from code {level}")

    settled = settle_instant(time, out, final, BAND_LSB * step, wake)
    if settled > end - HOLD_TIME:
        raise CircuitFault(f"output settles at {settled:.6g} s, within the last 2 us of the run")
    return {"wakeup_us": (settled - wake) * 1e6}
