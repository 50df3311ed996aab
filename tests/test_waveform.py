# ---------------------------------------------------------------------------
# test_waveform.py  waveform reader and figure checks
# ---------------------------------------------------------------------------

import numpy as np
import pytest

from bugle_tick import MeasurementError
from bugle_tick import waveform

NS = 1e-9
VDD = 1.8


# ---------------------------------------------------------------------------
# Synthetic signals
# ---------------------------------------------------------------------------

def uneven(stop, corners, seed=1):
    # Keep every breakpoint in the grid so the linear crossings are exact.
    steps = np.random.default_rng(seed).uniform(0.2, 1.8, int(stop / NS)) * NS
    grid = np.concatenate([[0.0], np.cumsum(steps)])
    corners = np.asarray(corners, dtype=float)
    return np.union1d(grid[grid < stop], corners[corners <= stop])


def sample(points, stop):
    corner_time, corner_value = np.array(points, dtype=float).T
    time = uneven(stop, corner_time)
    return time, np.interp(time, corner_time, corner_value)


def clock(rises, falls, stop, edge=2 * NS):
    events = sorted([(t, VDD) for t in rises] + [(t, 0.0) for t in falls])
    points = [(0.0, 0.0)]
    for t, level in events:
        points += [(t - edge / 2, VDD - level), (t + edge / 2, level)]
    points.append((stop, points[-1][1]))
    return sample(points, stop)


def clock_from_periods(first, spans, stop):
    rises = first + np.concatenate([[0.0], np.cumsum(spans)])
    falls = rises[:-1] + 0.5 * np.asarray(spans)
    return rises, clock(rises, falls, stop)


# ---------------------------------------------------------------------------
# Edges, frequency and duty
# ---------------------------------------------------------------------------

def test_square_wave_40_percent():
    rises = (20 + 250 * np.arange(10)) * NS
    falls = rises + 100 * NS
    time, out = clock(rises, falls, 2600 * NS)

    assert np.allclose(waveform.crossings(time, out, 0.9, "rise"), rises,
                       rtol=0, atol=1e-15)
    assert np.allclose(waveform.crossings(time, out, 0.9, "fall"), falls,
                       rtol=0, atol=1e-15)
    assert np.allclose(waveform.periods(time, out, 0.9), 250 * NS,
                       rtol=1e-9, atol=0)
    assert waveform.frequency(time, out, 0.9) == pytest.approx(4e6, rel=1e-9)
    assert waveform.duty(time, out, 0.9) == pytest.approx(40.0, abs=1e-6)


def test_skip_drops_start_up_cycle():
    rises = np.array([20, 420] + list(670 + 250 * np.arange(8))) * NS
    falls = np.array([300] + list(rises[1:] / NS + 100)) * NS
    time, out = clock(rises, falls, 2700 * NS)

    assert waveform.duty(time, out, 0.9, skip=1) == pytest.approx(40.0, abs=1e-6)
    assert waveform.duty(time, out, 0.9) == pytest.approx(
        (70 + 40 * 8) / 9, abs=1e-6)
    assert waveform.frequency(time, out, 0.9, skip=1) == pytest.approx(4e6, rel=1e-9)
    assert waveform.frequency(time, out, 0.9) == pytest.approx(
        9 / (2400 * NS), rel=1e-9)


def test_edge_name_and_edge_count():
    time, out = clock([20 * NS, 270 * NS], [120 * NS, 370 * NS], 500 * NS)
    with pytest.raises(ValueError):
        waveform.crossings(time, out, 0.9, "up")
    assert waveform.frequency(time, out, 0.9) == pytest.approx(4e6, rel=1e-9)
    with pytest.raises(MeasurementError):
        waveform.frequency(time, out, 0.9, skip=1)
    with pytest.raises(MeasurementError):
        waveform.duty(time, out, 0.9, skip=1)


# ---------------------------------------------------------------------------
# Ramp figures
# ---------------------------------------------------------------------------

def test_sawtooth_dead_time_and_floor():
    # Ramp crosses 0.5 V 200 ns into each 250 ns cycle, reset releases at
    # the cycle end, and the floor alternates between 0.1 V and 0.2 V.
    floors = [0.1, 0.2] * 6
    ramp_points, reset_points = [], [(0.0, 0.0)]
    for cycle in range(11):
        start = cycle * 250
        ramp_points += [(start, floors[cycle]), (start + 200, 0.5),
                        (start + 210, 0.52), (start + 225, floors[cycle + 1])]
        reset_points += [(start + 205, 0.0), (start + 207, VDD),
                         (start + 249, VDD), (start + 251, 0.0)]
    stop = 2730 * NS
    ramp_points.append((stop / NS, floors[11]))
    ramp_time, ramp_value = np.array(ramp_points).T * [[NS], [1]]
    reset_time, reset_value = np.array(reset_points).T * [[NS], [1]]
    time = uneven(stop, np.concatenate([ramp_time, reset_time]))
    ramp = np.interp(time, ramp_time, ramp_value)
    reset = np.interp(time, reset_time, reset_value)

    dead = waveform.dead_time(time, ramp, reset, 0.5, 0.9)
    assert dead == pytest.approx(50 * NS, rel=1e-9)
    assert waveform.dead_time(time, ramp, reset, 0.5, 0.9, skip=3) == \
        pytest.approx(50 * NS, rel=1e-9)
    assert 1 / waveform.frequency(time, ramp, 0.5) - dead == \
        pytest.approx(200 * NS, rel=1e-9)

    assert waveform.ramp_minimum(time, ramp) == pytest.approx(
        np.mean(floors[1:11]), abs=1e-12)
    assert waveform.ramp_minimum(time, ramp, skip=1) == pytest.approx(
        np.mean(floors[2:11]), abs=1e-12)


def test_dead_time_needs_a_release_per_cycle():
    time = np.linspace(0, 1000 * NS, 1001)
    ramp = (time % (250 * NS)) / (250 * NS)
    with pytest.raises(MeasurementError):
        waveform.dead_time(time, ramp, np.zeros_like(time), 0.5, 0.9)



def test_resets_count_clock_edges_per_trip():
    # Reset pulses of 4 ns every 100 ns; the clock toggles 1 ns after each
    # reset rises, and once more 2 ns after the third reset ends (a double
    # clock). The ramp is 1 mV above ground at each release.
    starts = np.arange(1, 9) * 100
    reset_points, clock_points, ramp_points = [(0.0, 0.0)], [(0.0, 0.0)], [(0.0, 0.0)]
    level = 0.0
    for number, start in enumerate(starts):
        reset_points += [(start - 0.1, 0.0), (start + 0.1, VDD), (start + 3.9, VDD), (start + 4.1, 0.0)]
        toggles = [start + 1] + ([start + 6] if number == 2 else [])
        for toggle in toggles:
            clock_points += [(toggle - 0.1, level), (toggle + 0.1, VDD - level)]
            level = VDD - level
        ramp_points += [(start, 0.5), (start + 3, 0.001), (start + 5, 0.001)]
    stop = 900.0
    for points in (reset_points, clock_points, ramp_points):
        points.append((stop, points[-1][1]))
    grid = np.arange(0, stop + 0.01, 0.05)
    trace = lambda points: np.interp(grid, *np.array(points).T)
    time = grid * NS

    widths, ramp_at, edges = waveform.resets(time, trace(reset_points), trace(clock_points), trace(ramp_points), VDD / 2)
    assert len(widths) == 7
    assert widths == pytest.approx(4 * NS, abs=0.01 * NS)
    assert ramp_at == pytest.approx(0.001, abs=1e-9)
    assert list(edges) == [1, 1, 2, 1, 1, 1, 1]

    _, _, edges = waveform.resets(time, trace(reset_points), trace(clock_points), trace(ramp_points), VDD / 2, skip=3)
    assert list(edges) == [1, 1, 1, 1]
    with pytest.raises(MeasurementError):
        waveform.resets(time, trace(reset_points), trace(clock_points), trace(ramp_points), VDD / 2, skip=7)

# ---------------------------------------------------------------------------
# Start-up figures
# ---------------------------------------------------------------------------

def test_wake_time_waits_for_last_stray_period():
    # 248 ns is inside 1% but 262 ns follows it, so 251 ns ends the wake.
    spans = np.array([400, 320, 260, 248, 262, 251] + [250] * 10) * NS
    _, (time, out) = clock_from_periods(1100 * NS, spans, 5500 * NS)
    wake = waveform.wake_time(time, out, 0.9, 1000 * NS)
    assert wake == pytest.approx(1841 * NS, rel=1e-9)

    wide = waveform.wake_time(time, out, 0.9, 1000 * NS, tolerance=0.05)
    assert wide == pytest.approx((100 + 400 + 320 + 260) * NS, rel=1e-9)


def test_periods_after_a_wake():
    # wake ends at 1841 ns, after which the eleven 250 ns periods follow
    spans = np.array([400, 320, 260, 248, 262, 251] + [250] * 10) * NS
    _, (time, out) = clock_from_periods(1100 * NS, spans, 5500 * NS)
    waveform.check_periods_after(time, out, 0.9, 2841 * NS, 4, "the wake")
    with pytest.raises(MeasurementError, match="after the wake, need 12"):
        waveform.check_periods_after(time, out, 0.9, 2841 * NS, 12, "the wake")


def test_next_pause_from_last_period():
    rises = np.array([280, 526]) * NS
    # four rises missing after the second, a quarter period spare
    assert waveform.next_pause(rises, 6, 600 * NS) == pytest.approx((526 + 4.25 * 246) * NS)
    assert waveform.next_pause(np.array([280]) * NS, 6, 600 * NS) == pytest.approx(1200 * NS)
    assert waveform.next_pause([], 6, 600 * NS) == pytest.approx(1200 * NS)
    assert waveform.next_pause(np.arange(6) * 250 * NS, 6, 1400 * NS) is None


def test_next_pause_always_moves_on():
    # a record that ends long after its last rise still pauses later
    pause = waveform.next_pause(np.array([100, 350]) * NS, 3, 2000 * NS)
    assert pause > 2000 * NS


def test_next_pause_refuses_bad_input():
    with pytest.raises(MeasurementError):
        waveform.next_pause(np.array([350, 100]) * NS, 6, 600 * NS)
    with pytest.raises(MeasurementError):
        waveform.next_pause([], 6, 0.0)
    with pytest.raises(ValueError):
        waveform.next_pause([], 2.5, 600 * NS)


def test_wake_time_failures():
    _, (time, out) = clock_from_periods(100 * NS, [250 * NS] * 4, 1500 * NS)
    with pytest.raises(MeasurementError):
        waveform.wake_time(time, out, 0.9, 0.0)

    drifting = 250 * NS * 1.03 ** np.arange(10)
    _, (time, out) = clock_from_periods(100 * NS, drifting, 3600 * NS)
    with pytest.raises(MeasurementError):
        waveform.wake_time(time, out, 0.9, 0.0)


@pytest.mark.parametrize("start, expected", [(0.0, np.log(100)),
                                             (3.0, np.log(200))])
def test_settle_time_exponential(start, expected):
    tau, t_start = 100 * NS, 200 * NS
    time = np.cumsum(np.random.default_rng(2).uniform(0.2, 0.8, 8000)) * NS
    value = np.where(time < t_start, start,
                     1 + (start - 1) * np.exp(-(time - t_start) / tau))
    assert waveform.settle_time(time, value, t_start, 0.01) == \
        pytest.approx(expected * tau, rel=1e-3)


def test_settle_time_counts_late_glitch():
    time, glitch = sample([(0, 0), (2000 * NS, 0), (2005 * NS, 0.05),
                           (2010 * NS, 0), (4000 * NS, 0)], 4000 * NS)
    value = 1 - np.exp(-time / (100 * NS)) + glitch
    assert waveform.settle_time(time, value, 200 * NS, 0.01) == \
        pytest.approx(1809 * NS, rel=1e-6)

    with pytest.raises(MeasurementError):
        waveform.settle_time(time, time, 0.0, 0.01)


# ---------------------------------------------------------------------------
# wrdata files
# ---------------------------------------------------------------------------

HEADER = " time            v(out)          v(ramp)         i(Vdd)          \n"
ROWS = [
    " 0.00000000e+00  0.00000000e+00  1.00000000e-01 -1.00000000e-05 \n",
    " 1.00000000e-09  1.80000000e+00  2.00000000e-01 -2.00000000e-05 \n",
    " 2.50000000e-09  1.80000000e+00  3.00000000e-01 -3.00000000e-05 \n",
]


def test_read_wrdata(tmp_path):
    path = tmp_path / "tran.txt"
    path.write_text(HEADER + "".join(ROWS))
    data = waveform.read_wrdata(path, ["v(ramp)", "i(vdd)"])
    assert set(data) == {"time", "v(ramp)", "i(vdd)"}
    assert np.array_equal(data["time"], [0.0, 1e-9, 2.5e-9])
    assert np.array_equal(data["v(ramp)"], [0.1, 0.2, 0.3])
    assert np.array_equal(data["i(vdd)"], [-1e-5, -2e-5, -3e-5])

    bare = tmp_path / "bare.txt"
    bare.write_text("".join(ROWS))
    data = waveform.read_wrdata(bare, ["v(out)", "v(ramp)", "i(Vdd)"],
                                header=False)
    assert np.array_equal(data["v(out)"], [0.0, 1.8, 1.8])
    assert np.array_equal(data["time"], [0.0, 1e-9, 2.5e-9])
    with pytest.raises(MeasurementError):
        waveform.read_wrdata(bare, ["v(out)", "v(ramp)"], header=False)


@pytest.mark.parametrize("text, names", [
    ("", ["v(out)"]),
    (HEADER, ["v(out)"]),
    (HEADER + "".join(ROWS), ["v(clk)"]),
    ("".join(ROWS), ["v(out)"]),
    (HEADER + ROWS[0] + ROWS[1].replace("e-01", "e-0x") + ROWS[2], ["v(out)"]),
    (HEADER + ROWS[0] + ROWS[1].replace("2.00000000e-01", "nan") + ROWS[2],
     ["v(out)"]),
    (HEADER + ROWS[0] + ROWS[1].rsplit(" ", 2)[0] + "\n" + ROWS[2], ["v(out)"]),
    (HEADER + ROWS[0] + ROWS[2] + ROWS[1], ["v(out)"]),
    (HEADER + ROWS[0] + ROWS[1] + ROWS[1], ["v(out)"]),
    (" time v(out) time v(ramp)\n 0 0 0 0\n 1 1 1 1\n", ["v(out)"]),
], ids=["empty", "header only", "missing name", "no header", "bad field",
        "nan field", "short row", "time backward", "time repeated",
        "two scales"])
def test_read_wrdata_rejects(tmp_path, text, names):
    path = tmp_path / "tran.txt"
    path.write_text(text)
    with pytest.raises(MeasurementError):
        waveform.read_wrdata(path, names)


def test_read_wrdata_missing_file(tmp_path):
    with pytest.raises(MeasurementError):
        waveform.read_wrdata(tmp_path / "absent.txt", ["v(out)"])


def test_moving_average_removes_ripple_of_one_window():
    time = np.linspace(0, 2e-6, 20001)
    value = 0.5 + 0.01 * np.sin(2 * np.pi * 4e6 * time) + np.where(time > 1e-6, 0.1, 0.0)
    centre, mean = waveform.moving_average(time, value, 250 * NS)
    assert centre[0] == pytest.approx(250 * NS, abs=0.2 * NS)
    assert np.max(np.abs(mean[centre < 1e-6] - 0.5)) < 1e-5
    assert np.max(np.abs(mean[centre > 1.25e-6] - 0.6)) < 1e-5
    # the step shows up half way through the window, not before
    halfway = np.interp(1.125e-6, centre, mean)
    assert halfway == pytest.approx(0.55, abs=1e-3)


def test_moving_average_needs_a_record_longer_than_the_window():
    time = np.linspace(0, 100 * NS, 11)
    with pytest.raises(MeasurementError):
        waveform.moving_average(time, np.ones_like(time), 250 * NS)


def test_high_pulses_finds_a_runt_and_drops_an_unfinished_pulse():
    time = np.arange(0, 1000.05, 0.1) * NS
    value = np.zeros_like(time)
    value[(time >= 100 * NS) & (time < 225 * NS)] = 1.0
    value[(time >= 400 * NS) & (time < 402 * NS)] = 1.0
    value[time >= 900 * NS] = 1.0
    starts, widths = waveform.high_pulses(time, value, 0.5)
    assert len(widths) == 2
    assert starts[0] == pytest.approx(99.95 * NS, abs=0.06 * NS)
    assert widths[0] == pytest.approx(125 * NS, abs=0.11 * NS)
    assert widths[1] == pytest.approx(2 * NS, abs=0.11 * NS)


def test_phases_of_instants_against_rises():
    # 40% duty, so a phase taken from falls would come out 0.4 lower; the
    # clock stops after its last rise and the last instant still counts
    rises = (20 + 250 * np.arange(6)) * NS
    falls = rises + 100 * NS
    time, out = clock(rises, falls, 1600 * NS)
    expected = np.array([0.1, 0.3, 0.5, 0.7, 0.9])
    instants = rises[[1, 2, 3, 4, 5]] + expected * 250 * NS
    assert np.allclose(waveform.phases(time, out, 0.9, instants), expected,
                       rtol=0, atol=1e-9)

    # periods of 200 and 300 ns, in both orders
    rises = np.array([20, 220, 520, 720]) * NS
    time, out = clock(rises, rises + 50 * NS, 1000 * NS)
    instants = np.array([280, 780]) * NS
    assert np.allclose(waveform.phases(time, out, 0.9, instants),
                       [60 / 200, 60 / 200], rtol=0, atol=1e-9)
    instants = np.array([580]) * NS
    assert np.allclose(waveform.phases(time, out, 0.9, instants),
                       [60 / 300], rtol=0, atol=1e-9)


@pytest.mark.parametrize("instants", [
    [100 * NS], [np.nan], [[300 * NS]], ["late"],
], ids=["before the second rise", "nan", "nested", "text"])
def test_phases_rejects(instants):
    rises = (20 + 250 * np.arange(4)) * NS
    time, out = clock(rises, rises + 100 * NS, 1000 * NS)
    with pytest.raises(MeasurementError):
        waveform.phases(time, out, 0.9, instants)


def test_phases_rejects_a_garbled_trace():
    rises = (20 + 250 * np.arange(4)) * NS
    time, out = clock(rises, rises + 100 * NS, 1000 * NS)
    out[len(out) // 2] = np.nan
    with pytest.raises(MeasurementError):
        waveform.phases(time, out, 0.9, [900 * NS])
