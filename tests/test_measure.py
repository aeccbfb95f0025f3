import math

import pytest

from ginra import measure
from ginra.measure import CircuitFault, MeasureError

VREF = 0.5
LSB = VREF / 256


# WAVEFORM HELPERS

def grid(stop, marks=(), steps=(2e-9, 7e-9, 11e-9)):
    """Uneven sample times from 0 to stop, with every mark as a sample."""
    times, t, i = [], 0.0, 0
    while t < stop:
        times.append(t)
        t += steps[i % len(steps)]
        i += 1
    return sorted(set(times) | {stop} | set(marks))


def constant(value):
    return lambda since: value


def exponential(height, tau):
    return lambda since: height * (1 - math.exp(-since / tau))


def staircase(steps=None):
    """Output levels by code, with extra LSB added at the given code steps."""
    steps = steps or {}
    return {k: (k + sum(e for c, e in steps.items() if k >= c)) * LSB for k in measure.CODES}


def sweep(levels, offsets=None):
    """Linearity columns from output levels, lad below out by offsets (V)."""
    offsets = offsets or {}
    codes = list(levels)
    return {
        "code": [float(k) for k in codes],
        "out": [levels[k] for k in codes],
        "lad": [levels[k] - offsets.get(k, 0.0) for k in codes],
        "alive": [1.0] * len(codes),
    }


def walk(values, hold=20e-6, spike=0.0, dead_until=0.0):
    """Walk over the codes of values, each held for hold.

    The value is values[code](time since the code edge), replaced by spike for 5 ns after each edge.
    """
    codes = list(values)
    edges = [i * hold for i in range(len(codes))]
    marks = [e + d for e in edges for d in (0.0, 5e-9, 6e-9)] + [e - 1e-9 for e in edges[1:]]
    time = grid(len(codes) * hold - 1e-9, marks, steps=(37e-9, 113e-9, 251e-9))
    trace = {"time": time, "code": [], "value": [], "alive": []}
    for t in time:
        i = min(int(t / hold), len(codes) - 1)
        since = t - edges[i]
        in_spike = i > 0 and since <= 5e-9
        trace["code"].append(float(codes[i]))
        trace["value"].append(spike if in_spike else values[codes[i]](since))
        trace["alive"].append(0.0 if t < dead_until else 1.0)
    return trace


def step_trace(edge, stop, response, start=127 * LSB):
    """Code 127 then 128 at edge, out = start + response(t - edge) after the edge.

    The code reads 0 at t = 0, as the code flag of a deck does while vdd is 0.
    """
    time = grid(stop, [edge])
    return {
        "time": time,
        "code": [0.0 if t == 0 else 127.0 if t <= edge else 128.0 for t in time],
        "out": [start if t <= edge else start + response(t - edge) for t in time],
        "alive": [1.0] * len(time),
    }


def ramp_trace(t0, stop, response, code=128):
    """Supply ramp of 20 us from t0, out = response(t - t0) after t0.

    The code reads 0 until t0, as the code flag of a deck does while vdd is 0.
    """
    time = grid(stop, [t0], steps=(20e-9, 70e-9, 110e-9))
    return {
        "time": time,
        "vdd": [min(max(t - t0, 0.0) / 20e-6, 1.0) * 1.2 for t in time],
        "code": [float(code) if t > t0 else 0.0 for t in time],
        "out": [response(t - t0) if t > t0 else 0.0 for t in time],
        "alive": [1.0] * len(time),
    }


# TIME-WEIGHTED MEAN

def test_window_mean_weights_uneven_samples():
    time = [0.0, 0.1e-6, 0.2e-6, 0.3e-6, 1.0e-6]
    values = [t * 1e6 for t in time]
    assert measure.window_mean(time, values, 0.0, 1e-6) == pytest.approx(0.5, abs=1e-12)
    assert measure.window_mean(time, values, 0.5e-6, 1e-6) == pytest.approx(0.75, abs=1e-12)


def test_window_outside_data_fails():
    with pytest.raises(MeasureError):
        measure.window_mean([0.0, 1e-6], [0.0, 1.0], -1e-7, 1e-6)


def test_segments_leave_short_runs_as_edges():
    time = [0.0, 0.9e-6, 1e-6, 2e-6, 2.001e-6, 2.002e-6, 4e-6, 5e-6]
    code = [0.0, 0.0, 127.0, 127.0, 127.4, 128.0, 128.0, 128.0]
    assert [(s.code, s.start, s.stop) for s in measure.judged_segments(time, code)] == [
        (127, 1e-6, 2e-6),
        (128, 2.002e-6, 5e-6),
    ]


def test_settle_instant_interpolates():
    time = [0.0, 1e-6, 2e-6, 3e-6, 4e-6]
    values = [0.0, 0.0, 1.0, 1.0, 1.0]
    assert measure.settle_instant(time, values, 1.0, 0.25, 0.0) == pytest.approx(1.75e-6, abs=1e-15)


# LINEARITY

def test_ideal_staircase():
    result = measure.linearity(**sweep(staircase()), vref=VREF)
    assert result["dnl_lsb"] == pytest.approx(0, abs=1e-9)
    assert result["inl_lsb"] == pytest.approx(0, abs=1e-9)
    assert result["offset_mv"] == pytest.approx(0, abs=1e-9)
    assert result["gain_lsb_mv"] == pytest.approx(1.953125, abs=1e-9)


@pytest.mark.parametrize("error", [0.3, -0.3])
def test_msb_step_error(error):
    # gain-corrected LSB in ideal LSB, then the definitions at code 128
    gain = (247 + error) / 247
    dnl_128 = (1 + error) / gain - 1
    inl_128 = (120 + error) / gain - 120
    result = measure.linearity(**sweep(staircase({128: error})), vref=VREF)
    assert result["dnl_code"] == 128
    assert result["dnl_lsb"] == pytest.approx(abs(dnl_128), abs=1e-9)
    assert result["inl_code"] == 128
    assert result["inl_lsb"] == pytest.approx(abs(inl_128), abs=1e-9)
    assert result["gain_lsb_mv"] == pytest.approx(gain * LSB * 1e3, abs=1e-12)


@pytest.mark.parametrize("errors, worst_code", [({64: 0.2, 192: -0.35}, 192), ({64: -0.35, 192: 0.2}, 64)])
def test_dnl_worst_of_two(errors, worst_code):
    gain = (247 + 0.2 - 0.35) / 247
    result = measure.linearity(**sweep(staircase(errors)), vref=VREF)
    assert result["dnl_code"] == worst_code
    assert result["dnl_lsb"] == pytest.approx(abs(0.65 / gain - 1), abs=1e-9)


@pytest.mark.parametrize(
    "offsets",
    [
        {8: 3e-3, 128: 1e-3, 255: -2e-3, 100: 9e-3},
        {8: 1e-3, 128: -3e-3, 255: 2e-3, 100: 9e-3},
        {8: -1e-3, 128: 2e-3, 255: -3e-3, 100: 9e-3},
    ],
)
def test_offset_worst_of_three_codes(offsets):
    result = measure.linearity(**sweep(staircase(), offsets), vref=VREF)
    assert result["offset_mv"] == pytest.approx(3.0, abs=1e-9)


def test_dead_bias_fails():
    columns = sweep(staircase())
    columns["alive"][50] = 0.0
    with pytest.raises(CircuitFault, match="alive"):
        measure.linearity(**columns, vref=VREF)


def test_railed_output_fails():
    levels = {k: min(v, 240 * LSB) for k, v in staircase().items()}
    with pytest.raises(CircuitFault, match="from ideal"):
        measure.linearity(**sweep(levels), vref=VREF)


@pytest.mark.parametrize("change", ["missing", "duplicate", "fraction", "extra"])
def test_code_set_fails(change):
    columns = sweep(staircase())
    if change == "missing":
        for values in columns.values():
            del values[92]
    elif change == "duplicate":
        columns["code"][92] = 101.0
    elif change == "fraction":
        columns["code"][92] = 100.5
    else:
        for values in columns.values():
            values.append(values[0])
        columns["code"][-1] = 7.0
    with pytest.raises(MeasureError) as raised:
        measure.linearity(**columns, vref=VREF)
    assert not isinstance(raised.value, CircuitFault)


# LADDER ALONE

def ladder_columns(levels):
    codes = list(levels)
    return [float(k) for k in codes], [levels[k] for k in codes]


def test_ladder_ideal():
    result = measure.ladder(*ladder_columns(staircase()))
    assert result["dnl_lsb"] == pytest.approx(0, abs=1e-9)
    assert result["dnl128_lsb"] == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("error", [0.3, -0.3])
def test_ladder_msb_sign(error):
    gain = (247 + error) / 247
    result = measure.ladder(*ladder_columns(staircase({128: error})))
    assert result["dnl128_lsb"] == pytest.approx((1 + error) / gain - 1, abs=1e-9)
    assert result["dnl_lsb"] == pytest.approx(abs((1 + error) / gain - 1), abs=1e-9)
    assert result["dnl_code"] == 128


@pytest.mark.parametrize("errors, worst_code", [({64: 0.2, 192: -0.35}, 192), ({64: -0.35, 192: 0.2}, 64)])
def test_ladder_worst_of_two(errors, worst_code):
    gain = (247 + 0.2 - 0.35) / 247
    result = measure.ladder(*ladder_columns(staircase(errors)))
    assert result["dnl_code"] == worst_code
    assert result["dnl_lsb"] == pytest.approx(abs(0.65 / gain - 1), abs=1e-9)
    assert result["dnl128_lsb"] == pytest.approx(1 / gain - 1, abs=1e-9)


def test_ladder_missing_code_fails():
    code, lad = ladder_columns(staircase())
    with pytest.raises(MeasureError, match="missing"):
        measure.ladder(code[:120] + code[121:], lad[:120] + lad[121:])


def test_ladder_flat_is_a_dead_circuit():
    code, lad = ladder_columns({k: 0.1 for k in measure.CODES})
    with pytest.raises(CircuitFault, match="gain"):
        measure.ladder(code, lad)


# FUNCTION

def late_level(code, error_lsb, delay=2e-6):
    """Output at 0 V for delay after the code edge, then off the ideal level by error_lsb."""
    return lambda since: 0.0 if since < delay else (code + error_lsb) * LSB


@pytest.mark.parametrize("errors", [{64: 0.5, 192: -1.5}, {64: -1.5, 192: 0.5}])
def test_function_worst_code(errors):
    trace = walk({k: late_level(k, e) for k, e in errors.items()}, dead_until=5e-6)
    result = measure.function_error(trace["time"], trace["code"], trace["value"], trace["alive"], VREF)
    assert result["error_lsb"] == pytest.approx(1.5, abs=1e-9)


def test_function_single_code_fails():
    trace = walk({64: constant(64 * LSB)})
    with pytest.raises(MeasureError, match="at least 2"):
        measure.function_error(trace["time"], trace["code"], trace["value"], trace["alive"], VREF)


def test_function_dead_at_end_fails():
    trace = walk({64: constant(64 * LSB), 192: constant(192 * LSB)})
    trace["alive"][-1] = 0.0
    with pytest.raises(CircuitFault, match="alive"):
        measure.function_error(trace["time"], trace["code"], trace["value"], trace["alive"], VREF)


# CURRENT

def current_walk(levels_ua, hold=20e-6):
    """Code walk of settled currents with a 1 mA spike after each code edge."""
    return walk({code: constant(level * 1e-6) for code, level in levels_ua.items()}, hold=hold, spike=1e-3)


@pytest.mark.parametrize("levels, worst_code", [({100: 3.0, 200: 4.0}, 200), ({100: 4.0, 200: 3.0}, 100)])
def test_current_settled_worst(levels, worst_code):
    trace = current_walk(levels)
    assert max(trace["value"]) == 1e-3
    result = measure.supply_current(trace["time"], trace["code"], trace["value"], trace["alive"])
    assert result["total_ua"] == pytest.approx(4.0, abs=1e-9)
    assert result["worst_code"] == worst_code


def test_current_short_code_fails():
    trace = current_walk({100: 3.0, 200: 4.0}, hold=8e-6)
    with pytest.raises(MeasureError, match="less than 10 us"):
        measure.supply_current(trace["time"], trace["code"], trace["value"], trace["alive"])


def test_current_negative_fails():
    trace = current_walk({100: -3.0, 200: -4.0})
    with pytest.raises(CircuitFault, match="not positive"):
        measure.supply_current(trace["time"], trace["code"], trace["value"], trace["alive"])


# SETTLING

@pytest.mark.parametrize("edge", [10e-6, 25e-6])
def test_settling_exponential(edge):
    tau = 2e-6
    result = measure.settling(**step_trace(edge, edge + 30e-6, exponential(LSB, tau)), vref=VREF)
    assert result["settle_us"] == pytest.approx(tau * math.log(2) * 1e6, rel=0.01)
    assert result["step_lsb"] == pytest.approx(1.0, abs=1e-3)


def test_settling_flat_fails():
    with pytest.raises(CircuitFault, match="step"):
        measure.settling(**step_trace(10e-6, 40e-6, constant(0.0)), vref=VREF)


def test_settling_three_lsb_step_fails():
    with pytest.raises(CircuitFault, match="not 1 LSB"):
        measure.settling(**step_trace(10e-6, 40e-6, exponential(3 * LSB, 2e-6)), vref=VREF)


def test_settling_instant_step_fails():
    with pytest.raises(CircuitFault, match="no step was seen"):
        measure.settling(**step_trace(10e-6, 40e-6, constant(LSB)), vref=VREF)


def test_settling_glitch_near_end_fails():
    def response(since):
        return LSB * (3 if 28.7e-6 < since < 28.8e-6 else 1)

    with pytest.raises(CircuitFault, match="last 2 us"):
        measure.settling(**step_trace(10e-6, 40e-6, response), vref=VREF)


def test_settling_second_edge_fails():
    trace = step_trace(10e-6, 40e-6, exponential(LSB, 2e-6))
    trace["code"] = [127.0 if 20e-6 < t <= 25e-6 else c for t, c in zip(trace["time"], trace["code"])]
    with pytest.raises(MeasureError, match="step once"):
        measure.settling(**trace, vref=VREF)


# STARTUP

@pytest.mark.parametrize("t0", [0.0, 5e-6])
def test_startup_exponential(t0):
    tau = 5e-6
    trace = ramp_trace(t0, 100e-6, exponential(128 * LSB, tau))
    result = measure.startup(**trace, vref=VREF)
    # 0.5 LSB band on a 128 LSB step
    assert result["time_us"] == pytest.approx(tau * math.log(256) * 1e6, rel=0.01)


def test_startup_dead_reference_fails():
    with pytest.raises(CircuitFault, match="LSB from"):
        measure.startup(**ramp_trace(0.0, 100e-6, constant(0.0)), vref=VREF)


def test_startup_not_alive_fails():
    trace = ramp_trace(0.0, 100e-6, exponential(128 * LSB, 5e-6))
    trace["alive"][-1] = 0.0
    with pytest.raises(CircuitFault, match="alive"):
        measure.startup(**trace, vref=VREF)


def test_startup_supply_already_up_fails():
    trace = ramp_trace(0.0, 100e-6, exponential(128 * LSB, 5e-6))
    trace["vdd"] = [max(v, 0.6) for v in trace["vdd"]]
    with pytest.raises(MeasureError, match="above 1 mV"):
        measure.startup(**trace, vref=VREF)


# START-UP FROM THE DEAD STATE

RB_TYPICAL = 0.053
RB_LOW, RB_HIGH = 0.5 * RB_TYPICAL, 2.5 * RB_TYPICAL


class BrokenLine:
    """Piecewise-linear function through (time, value) points, flat beyond both ends."""

    def __init__(self, points):
        self.points = points

    def __call__(self, t):
        points = self.points
        if t <= points[0][0]:
            return points[0][1]
        for (t0, v0), (t1, v1) in zip(points, points[1:]):
            if t <= t1:
                return v0 + (v1 - v0) * (t - t0) / (t1 - t0)
        return points[-1][1]


def dead_trace(rb, out=None, stop=60e-6, code=128):
    """Supply settled from t = 0 with the code held, RB drop rb(t) and output out(t).

    Every corner of both lines is a sample, so linear interpolation between samples is exact.
    """
    out = out or BrokenLine([(0.0, code * LSB)])
    marks = [t for line in (rb, out) for t, _ in line.points if 0 <= t <= stop]
    time = grid(stop, marks, steps=(37e-9, 113e-9, 251e-9))
    return {
        "time": time,
        "code": [float(code)] * len(time),
        "out": [out(t) for t in time],
        "rb": [rb(t) for t in time],
        "rb_low": [RB_LOW] * len(time),
        "rb_high": [RB_HIGH] * len(time),
    }


def pulse(start, stop, height):
    """Output at code 128, off by height (LSB) from start to stop with 10 ns edges."""
    level = 128 * LSB
    return [(start - 10e-9, level), (start, level + height * LSB), (stop, level + height * LSB),
            (stop + 10e-9, level)]


@pytest.mark.parametrize("delay, rise", [(10e-9, 100e-9), (2e-6, 1e-6)])
def test_dead_start_known_answer(delay, rise):
    # the drop ramps from 0 to its typical value, so it crosses the lower edge halfway up
    trace = dead_trace(BrokenLine([(delay, 0.0), (delay + rise, RB_TYPICAL)]))
    result = measure.dead_start(**trace, vref=VREF)
    assert result["time_us"] == pytest.approx((delay + rise / 2) * 1e6, rel=1e-6)
    assert result["error_lsb"] == pytest.approx(0, abs=1e-9)


def test_dead_start_overshoot_enters_from_above():
    # in at the lower edge on the way up, out above the upper edge, in again on the way down
    trace = dead_trace(BrokenLine([(0.0, 0.0), (100e-9, 0.2), (300e-9, RB_TYPICAL)]))
    entry = 100e-9 + 200e-9 * (0.2 - RB_HIGH) / (0.2 - RB_TYPICAL)
    result = measure.dead_start(**trace, vref=VREF)
    assert result["time_us"] == pytest.approx(entry * 1e6, rel=1e-6)


def test_dead_start_counts_from_last_entry():
    # alive at 50 ns, a dip below the window from 2 us, back in at the last entry
    trace = dead_trace(BrokenLine([
        (0.0, 0.0), (100e-9, RB_TYPICAL), (2e-6, RB_TYPICAL), (2.1e-6, 0.01), (3e-6, 0.01), (3.1e-6, RB_TYPICAL)]))
    entry = 3e-6 + 100e-9 * (RB_LOW - 0.01) / (RB_TYPICAL - 0.01)
    result = measure.dead_start(**trace, vref=VREF)
    assert result["time_us"] == pytest.approx(entry * 1e6, rel=1e-6)


def test_dead_start_never_alive():
    with pytest.raises(CircuitFault, match="not alive"):
        measure.dead_start(**dead_trace(BrokenLine([(0.0, 0.0)])), vref=VREF)


def test_dead_start_alive_then_lost():
    trace = dead_trace(BrokenLine([(0.0, 0.0), (100e-9, RB_TYPICAL), (50e-6, RB_TYPICAL), (51e-6, 0.0)]))
    with pytest.raises(CircuitFault, match="not alive"):
        measure.dead_start(**trace, vref=VREF)


def test_dead_start_alive_too_late():
    trace = dead_trace(BrokenLine([(59.4e-6, 0.0), (59.5e-6, RB_TYPICAL)]))
    with pytest.raises(CircuitFault, match="last 1 us"):
        measure.dead_start(**trace, vref=VREF)


@pytest.mark.parametrize("held", [5e-3, -5e-3])
def test_dead_start_state_not_held(held):
    trace = dead_trace(BrokenLine([(0.0, held), (100e-9, RB_TYPICAL)]))
    with pytest.raises(CircuitFault, match="not held"):
        measure.dead_start(**trace, vref=VREF)


@pytest.mark.parametrize("early, late", [(0.3, -0.4), (-0.4, 0.3)])
def test_dead_start_output_worst_of_two(early, late):
    # two unequal errors inside the last 1 us
    out = BrokenLine([(0.0, 128 * LSB)] + pulse(59.2e-6, 59.3e-6, early) + pulse(59.7e-6, 59.8e-6, late))
    trace = dead_trace(BrokenLine([(0.0, 0.0), (100e-9, RB_TYPICAL)]), out)
    result = measure.dead_start(**trace, vref=VREF)
    assert result["error_lsb"] == pytest.approx(0.4, abs=1e-9)


@pytest.mark.parametrize("error", [0.6, -0.6])
def test_dead_start_output_off_code(error):
    trace = dead_trace(BrokenLine([(0.0, 0.0), (100e-9, RB_TYPICAL)]), BrokenLine([(0.0, (128 + error) * LSB)]))
    with pytest.raises(CircuitFault, match="from its code"):
        measure.dead_start(**trace, vref=VREF)


def test_dead_start_output_away_before_last_microsecond():
    # a 3 LSB excursion at 58 us lies outside the judged window
    out = BrokenLine([(0.0, 128 * LSB)] + pulse(57.9e-6, 58.1e-6, 3.0))
    trace = dead_trace(BrokenLine([(0.0, 0.0), (100e-9, RB_TYPICAL)]), out)
    assert max(trace["out"]) == pytest.approx(131 * LSB, abs=1e-12)
    assert measure.dead_start(**trace, vref=VREF)["error_lsb"] == pytest.approx(0, abs=1e-9)


def test_dead_start_code_change_fails():
    trace = dead_trace(BrokenLine([(0.0, 0.0), (100e-9, RB_TYPICAL)]))
    trace["code"][-5:] = [127.0] * 5
    with pytest.raises(MeasureError, match="one integer") as raised:
        measure.dead_start(**trace, vref=VREF)
    assert not isinstance(raised.value, CircuitFault)


# BIAS ALONE FROM THE DEAD STATE

SINK_TYPICAL = 145e-9


def bias_trace(rb, sink=None, stop=20e-6):
    """Bias alone released at t = 0, RB drop rb(t) and sunk current sink(t), both broken lines."""
    sink = sink or BrokenLine([(0.0, 0.0), (1e-6, SINK_TYPICAL)])
    marks = [t for line in (rb, sink) for t, _ in line.points if 0 <= t <= stop]
    time = grid(stop, marks, steps=(37e-9, 113e-9, 251e-9))
    return {
        "time": time,
        "rb": [rb(t) for t in time],
        "rb_low": [RB_LOW] * len(time),
        "rb_high": [RB_HIGH] * len(time),
        "sink": [sink(t) for t in time],
        "sink_low": [0.5 * SINK_TYPICAL] * len(time),
        "sink_high": [2.5 * SINK_TYPICAL] * len(time),
    }


@pytest.mark.parametrize("delay, rise", [(10e-9, 100e-9), (1e-6, 2e-6)])
def test_bias_start_known_answer(delay, rise):
    # the drop crosses the lower edge halfway up its ramp
    trace = bias_trace(BrokenLine([(delay, 0.0), (delay + rise, RB_TYPICAL)]))
    result = measure.bias_start(**trace)
    assert result["time_us"] == pytest.approx((delay + rise / 2) * 1e6, rel=1e-6)
    assert result["sink_na"] == pytest.approx(145, rel=1e-6)


@pytest.mark.parametrize("held", [5e-3, -5e-3])
def test_bias_start_state_not_held(held):
    trace = bias_trace(BrokenLine([(0.0, held), (100e-9, RB_TYPICAL)]))
    with pytest.raises(CircuitFault, match="not held"):
        measure.bias_start(**trace)


def test_bias_start_never_alive():
    with pytest.raises(CircuitFault, match="not alive"):
        measure.bias_start(**bias_trace(BrokenLine([(0.0, 0.0)])))


@pytest.mark.parametrize("current", [0.45 * SINK_TYPICAL, 2.6 * SINK_TYPICAL])
def test_bias_start_sink_outside_window(current):
    trace = bias_trace(BrokenLine([(0.0, 0.0), (100e-9, RB_TYPICAL)]), BrokenLine([(0.0, current)]))
    with pytest.raises(CircuitFault, match="sunk current"):
        measure.bias_start(**trace)


def test_bias_start_sink_judged_at_the_end():
    # a sink at twice the upper edge until 18 us, back at typical for the last 2 us
    sink = BrokenLine([(0.0, 5 * SINK_TYPICAL), (18e-6, 5 * SINK_TYPICAL), (18.01e-6, SINK_TYPICAL)])
    trace = bias_trace(BrokenLine([(0.0, 0.0), (100e-9, RB_TYPICAL)]), sink)
    assert measure.bias_start(**trace)["sink_na"] == pytest.approx(145, rel=1e-6)


def test_bias_start_backwards_time_fails():
    trace = bias_trace(BrokenLine([(0.0, 0.0), (100e-9, RB_TYPICAL)]))
    trace["time"][10], trace["time"][11] = trace["time"][11], trace["time"][10]
    with pytest.raises(MeasureError, match="backwards") as raised:
        measure.bias_start(**trace)
    assert not isinstance(raised.value, CircuitFault)


# POWER-DOWN AND WAKE-UP

FULL = 255 * LSB


def pd_trace(out, itotal=None, wake=None, stop=90e-6, entry=40e-6, code=255, alive=None):
    """Code held from t = 0, pd high from entry (until wake), out(t), itotal(t) and alive(t).

    Every corner of the lines is a sample, so linear interpolation between samples is exact.
    """
    itotal = itotal or BrokenLine([(0.0, 4.6e-6)])
    alive = alive or BrokenLine([(0.0, 1.0)])
    marks = [entry] + ([wake] if wake else [])
    marks += [t for line in (out, itotal, alive) for t, _ in line.points if 0 <= t <= stop]
    time = grid(stop, marks, steps=(37e-9, 113e-9, 251e-9))
    pd = [1.0 if t >= entry and (wake is None or t < wake) else 0.0 for t in time]
    return {
        "time": time,
        "code": [float(code)] * len(time),
        "pd": pd,
        "out": [out(t) for t in time],
        "itotal": [itotal(t) for t in time],
        "alive": [alive(t) for t in time],
    }


def entry_out(level_mv):
    """Out at code 255 until power-down, then down to level_mv within 2 us."""
    return BrokenLine([(0.0, FULL), (40e-6, FULL), (42e-6, level_mv * 1e-3)])


def wake_trace(out, **options):
    """Power-down from 40 to 90 us and a run to 140 us, without the current column."""
    trace = pd_trace(out, wake=90e-6, stop=140e-6, **options)
    del trace["itotal"]
    return trace


def test_power_down_known_answer():
    # the current falls through the last 10 us from 40 to 20 nA, a mean of 30 nA
    itotal = BrokenLine([(0.0, 4.6e-6), (40e-6, 4.6e-6), (41e-6, 40e-9), (80e-6, 40e-9), (90e-6, 20e-9)])
    result = measure.power_down(**pd_trace(entry_out(0.8), itotal), vref=VREF)
    assert result["pd_current_ua"] == pytest.approx(0.030, rel=1e-6)
    assert result["pd_level_mv"] == pytest.approx(0.8, rel=1e-6)


def test_power_down_averages_the_last_10_us_only():
    # 1 uA until 79 us is outside the window, 50 nA from 80 us is all of it
    itotal = BrokenLine([(0.0, 4.6e-6), (40e-6, 4.6e-6), (41e-6, 1e-6), (79e-6, 1e-6), (80e-6, 50e-9)])
    result = measure.power_down(**pd_trace(entry_out(0.1), itotal), vref=VREF)
    assert result["pd_current_ua"] == pytest.approx(0.050, rel=1e-6)


@pytest.mark.parametrize("level_mv", [1.5, -1.5])
def test_power_down_level_of_either_sign(level_mv):
    result = measure.power_down(**pd_trace(entry_out(level_mv)), vref=VREF)
    assert result["pd_level_mv"] == pytest.approx(1.5, rel=1e-6)


def test_power_down_from_a_dead_output_fails():
    with pytest.raises(CircuitFault, match="before power-down"):
        measure.power_down(**pd_trace(BrokenLine([(0.0, 0.0)])), vref=VREF)


def test_power_down_from_a_dead_bias_fails():
    trace = pd_trace(entry_out(0.1), alive=BrokenLine([(0.0, 0.0)]))
    with pytest.raises(CircuitFault, match="not alive"):
        measure.power_down(**trace, vref=VREF)


def test_power_down_never_entered_fails():
    trace = pd_trace(entry_out(0.1))
    trace["pd"] = [0.0] * len(trace["time"])
    with pytest.raises(MeasureError, match="rise once"):
        measure.power_down(**trace, vref=VREF)


def test_power_down_left_again_fails():
    trace = pd_trace(entry_out(0.1), wake=80e-6)
    with pytest.raises(MeasureError, match="rise once"):
        measure.power_down(**trace, vref=VREF)


def test_power_down_run_of_another_length_fails():
    with pytest.raises(MeasureError, match="not 50 us"):
        measure.power_down(**pd_trace(entry_out(0.1), stop=100e-6), vref=VREF)


def test_power_down_garbled_flag_fails():
    trace = pd_trace(entry_out(0.1))
    trace["pd"][-5] = 0.5
    with pytest.raises(MeasureError, match="neither 0 nor 1"):
        measure.power_down(**trace, vref=VREF)


@pytest.mark.parametrize("delay, rise", [(1e-6, 4e-6), (6e-6, 10e-6)])
def test_wakeup_known_answer(delay, rise):
    # out ramps from 0 to full scale, so it enters the last half LSB that much before the ramp's end
    out = BrokenLine([(0.0, FULL), (40e-6, FULL), (42e-6, 0.0), (90e-6 + delay, 0.0), (90e-6 + delay + rise, FULL)])
    result = measure.wakeup(**wake_trace(out), vref=VREF)
    settled = delay + rise * (1 - 0.5 / 255)
    assert result["wakeup_us"] == pytest.approx(settled * 1e6, rel=1e-6)


@pytest.mark.parametrize("first, second", [(3.0, 0.8), (0.8, 3.0)])
def test_wakeup_counts_from_the_last_excursion(first, second):
    # two overshoots of unequal size in either order, the later one sets the figure
    out = BrokenLine([(0.0, FULL), (40e-6, FULL), (42e-6, 0.0), (91e-6, 0.0), (95e-6, FULL),
                      (96e-6, FULL + first * LSB), (97e-6, FULL), (100e-6, FULL), (101e-6, FULL + second * LSB),
                      (102e-6, FULL)])
    settled = 101e-6 + 1e-6 * (second - 0.5) / second
    result = measure.wakeup(**wake_trace(out), vref=VREF)
    assert result["wakeup_us"] == pytest.approx((settled - 90e-6) * 1e6, rel=1e-6)


def test_wakeup_dead_at_the_end_fails():
    out = BrokenLine([(0.0, FULL), (40e-6, FULL), (42e-6, 0.0), (92e-6, 0.0), (95e-6, FULL)])
    alive = BrokenLine([(0.0, 1.0), (120e-6, 1.0), (120.001e-6, 0.0)])
    with pytest.raises(CircuitFault, match="not alive"):
        measure.wakeup(**wake_trace(out, alive=alive), vref=VREF)


def test_wakeup_stuck_in_power_down_fails():
    out = BrokenLine([(0.0, FULL), (40e-6, FULL), (42e-6, 0.0)])
    with pytest.raises(CircuitFault, match="after wake-up"):
        measure.wakeup(**wake_trace(out), vref=VREF)


def test_wakeup_too_late_fails():
    out = BrokenLine([(0.0, FULL), (40e-6, FULL), (42e-6, 0.0), (130e-6, 0.0), (139e-6, FULL)])
    with pytest.raises(CircuitFault, match="last 2 us"):
        measure.wakeup(**wake_trace(out), vref=VREF)


def test_wakeup_without_power_down_fails():
    trace = wake_trace(BrokenLine([(0.0, FULL)]))
    trace["pd"] = [0.0] * len(trace["time"])
    with pytest.raises(MeasureError, match="rise once and fall once"):
        measure.wakeup(**trace, vref=VREF)


def test_wakeup_code_change_fails():
    out = BrokenLine([(0.0, FULL), (40e-6, FULL), (42e-6, 0.0), (92e-6, 0.0), (95e-6, FULL)])
    trace = wake_trace(out)
    trace["code"] = [128.0 if t > 100e-6 else 255.0 for t in trace["time"]]
    with pytest.raises(MeasureError, match="stay 255"):
        measure.wakeup(**trace, vref=VREF)
