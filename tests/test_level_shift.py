"""Known answers of the level shifters' measurement."""

import numpy as np
import pytest

from measure import bench, level_shift, raw

VCC, VDDD = 3.0, 1.2
EDGE = 0.2e-9
TIMES = {"ramp_time": 1e-6, "vddd_on": 2e-6, "vddd_ramp": 1e-6, "toggle": 4e-6, "settle": 0.5e-6,
         "vddd_off": 6e-6, "vddd_back": 8e-6, "stop": 9.5e-6}
DECK = "* deck\n" + "".join(f".param {name}={value * 1e6:g}u\n" for name, value in TIMES.items())


def axis():
    return np.unique(np.concatenate([np.linspace(0, TIMES["stop"], 95001),
                                     np.linspace(3.99e-6, 5.02e-6, 103001)]))


TIME = axis()


def wave(points):
    times, values = zip(*points)
    return np.interp(TIME, times, values)


def supplies():
    return wave([(0, 0), (1e-6, VCC)]), wave([(0, 0), (2e-6, 0), (3e-6, VDDD), (6e-6, VDDD), (7e-6, 0), (8e-6, 0),
                                               (9e-6, VDDD)])


def pulse(edges, first=0.0):
    """A VDDD-level input that starts at first and flips at each edge time, while VDDD is up."""
    points, level = [(0, 0), (2e-6, 0), (3e-6, first), (4e-6 - 1e-9, first)], first
    for time in edges:
        points += [(time, level), (time + EDGE, VDDD - level)]
        level = VDDD - level
    points += [(6e-6, level), (7e-6, 0), (9.5e-6, 0)]
    return wave(points), level


def response(edges, first, rise, fall, high=VCC, low=0.0, follow_at=None, powerup=0.0, ramp_peak=0.0):
    """OUT of a shifter that follows IN's edges after the given delays."""
    points = [(0, 0), (0.3e-6, ramp_peak), (0.6e-6, 0), (1.5e-6, powerup), (1.6e-6, 0), (2e-6, low)]
    level = high if first else low
    if first:
        start = 2e-6 + (follow_at / VDDD) * 1e-6
        points += [(start, low), (start + EDGE, high)]
    points.append((4e-6 - 1e-9, level))
    for time in edges:
        delay = fall if level == high else rise
        points += [(time + delay, level), (time + delay + EDGE, low if level == high else high)]
        level = low if level == high else high
    points += [(6.5e-6, level), (6.5e-6 + EDGE, low), (9.5e-6, low)]
    return wave(points)


def clr(release=0.65, assert_at=0.45):
    """CLR at VCC while VDDD is under its trip levels."""
    release_time = 2e-6 + release / VDDD * 1e-6
    assert_time = 6e-6 + (1 - assert_at / VDDD) * 1e-6
    return wave([(0, 0), (1e-6, VCC), (release_time, VCC), (release_time + 1e-9, 0),
                 (assert_time, 0), (assert_time + 1e-9, VCC), (release_time + 6e-6, VCC),
                 (release_time + 6e-6 + 1e-9, 0), (9.5e-6, 0)])


def current(up, absent):
    """A supply source's current: negative, since the source delivers it."""
    return -wave([(0, absent), (2.5e-6, absent), (3e-6, up), (6e-6, up), (7e-6, absent), (8e-6, absent),
                  (9e-6, up), (9.5e-6, up)])


def case(rise=(1e-9, 1e-9), fall=(2e-9, 2e-9), high=(VCC, VCC), low=(0.0, 0.0), currents=(5e-9, 5e-9, 5e-9),
         detector=0.4e-6, follow_at=0.8, powerup=(0.0, 0.0, 0.0), ramp_peak=(0.0, 0.0, 0.0), release=0.65,
         assert_at=0.45, out2=None):
    """Three shifters as the bench drives them: IN1 set as VDDD rises, IN2 toggled, IN3 low."""
    vcc, vddd = supplies()
    edges1, edges2 = [4e-6, 4.5e-6], [4e-6, 4.5e-6, 5e-6]
    in1, _ = pulse(edges1, VDDD)
    in2, _ = pulse(edges2)
    out1 = response(edges1, True, rise[0], fall[0], high[0], low[0], follow_at, powerup[0], ramp_peak[0])
    if out2 is None:
        out2 = response(edges2, False, rise[1], fall[1], high[1], low[0], None, powerup[1], ramp_peak[1])
    out3 = response([], False, 1e-9, 1e-9, low=low[1], powerup=powerup[2], ramp_peak=ramp_peak[2])
    in3 = np.zeros_like(TIME)
    shifter_supplies = [current(value, value) for value in currents]
    return level_shift.figures(TIME, vcc, vddd, clr(release, assert_at), [in1, in2, in3], [out1, out2, out3],
                               shifter_supplies, current(detector, 1e-9), current(2e-9, 0.0), TIMES)


# Delays

def test_known_delays():
    print("level_shift: 1 ns rise, 2 ns fall")
    found = case()
    assert found["delay_rise_ns"] == pytest.approx(1.0, abs=0.01)
    assert found["delay_fall_ns"] == pytest.approx(2.0, abs=0.01)


def test_rise_and_fall_are_not_swapped():
    found = case(rise=(3e-9, 3e-9), fall=(0.5e-9, 0.5e-9))
    assert found["delay_rise_ns"] == pytest.approx(3.0, abs=0.01)
    assert found["delay_fall_ns"] == pytest.approx(0.5, abs=0.01)


@pytest.mark.parametrize("rise, fall", [((1e-9, 3e-9), (2e-9, 4e-9)), ((3e-9, 1e-9), (4e-9, 2e-9))])
def test_slowest_shifter_either_order(rise, fall):
    print(f"level_shift: rises {rise}, falls {fall}")
    found = case(rise=rise, fall=fall)
    assert found["delay_rise_ns"] == pytest.approx(3.0, abs=0.01)
    assert found["delay_fall_ns"] == pytest.approx(4.0, abs=0.01)


def test_inverted_output_fails():
    print("level_shift: OUT2 inverted")
    edges2 = [4e-6, 4.5e-6, 5e-6]
    inverted = VCC - response(edges2, False, 1e-9, 2e-9)
    with pytest.raises(bench.MeasureError, match="does not follow"):
        case(out2=inverted)


def test_output_a_whole_edge_late_fails():
    late = response([4.55e-6, 5.05e-6, 5.55e-6], False, 1e-9, 1e-9)
    with pytest.raises(bench.MeasureError, match="does not follow"):
        case(out2=late)


def test_output_that_never_moves_fails():
    with pytest.raises(bench.MeasureError, match="does not follow"):
        case(out2=np.zeros_like(TIME))


# Levels and currents

@pytest.mark.parametrize("high, low", [((2.97, 2.99), (0.02, 0.01)), ((2.99, 2.97), (0.01, 0.02))])
def test_worst_rail_error_either_order(high, low):
    found = case(high=high, low=low)
    assert found["out_high_error_mv"] == pytest.approx(30.0, abs=0.01)
    assert found["out_low_error_mv"] == pytest.approx(20.0, abs=0.01)


@pytest.mark.parametrize("currents", [(7e-9, 3e-9, 5e-9), (3e-9, 7e-9, 5e-9)])
def test_static_current_by_state_either_order(currents):
    print(f"level_shift: supplies {currents}")
    found = case(currents=currents)
    high = max(currents[0], currents[1])
    assert found["shift_high_na"] == pytest.approx(1e9 * high, rel=1e-3)
    assert found["shift_low_na"] == pytest.approx(1e9 * max(currents[1], currents[2]), rel=1e-3)
    assert found["shift_absent_na"] == pytest.approx(7.0, rel=1e-3)


def test_supply_current_sign():
    assert level_shift.supply_current(TIME, np.full_like(TIME, -2e-9), 1e-6, 2e-6) == pytest.approx(2e-9)


def test_detector_currents():
    found = case(detector=0.8e-6)
    assert found["detect_ua"] == pytest.approx(0.8, rel=1e-3)
    assert found["detect_absent_na"] == pytest.approx(1.0, rel=1e-3)
    assert found["vddd_leak_na"] == pytest.approx(2.0, rel=1e-3)


# VDDD absent

@pytest.mark.parametrize("powerup", [(0.0, 0.05, 0.02), (0.02, 0.0, 0.05)])
def test_output_with_vddd_absent(powerup):
    found = case(powerup=powerup, ramp_peak=(0.1, 0.0, 0.2))
    assert found["out_powerup_v"] == pytest.approx(0.05, abs=1e-4)
    assert found["out_vddd_lost_v"] == pytest.approx(0.0, abs=1e-6)
    assert found["out_ramp_peak_v"] == pytest.approx(0.2, abs=1e-4)
    assert found["out_ramp_peak_vcc_v"] == pytest.approx(0.9, abs=0.01)


def test_output_under_ground_counts_by_its_size():
    assert case(powerup=(0.0, -0.03, 0.0))["out_powerup_v"] == pytest.approx(0.03, abs=1e-4)


@pytest.mark.parametrize("shifter", [0, 1])
def test_set_latch_showing_as_vddd_returns(shifter):
    assert case()["out_vddd_return_v"] == pytest.approx(0.0, abs=1e-6)
    bump = wave([(0, 0), (8.6e-6, 0), (8.7e-6, 2.0), (8.8e-6, 0), (9.5e-6, 0)])
    edges2 = [4e-6, 4.5e-6, 5e-6]
    outputs = [response([4e-6, 4.5e-6], True, 1e-9, 2e-9, follow_at=0.8), response(edges2, False, 1e-9, 2e-9)]
    outputs[shifter] = outputs[shifter] + bump
    vcc, vddd = supplies()
    inputs = [pulse([4e-6, 4.5e-6], VDDD)[0], pulse(edges2)[0], np.zeros_like(TIME)]
    found = level_shift.figures(TIME, vcc, vddd, clr(), inputs, outputs + [np.zeros_like(TIME)],
                                [current(1e-9, 1e-9)] * 3, current(0.4e-6, 1e-9), current(0.0, 0.0), TIMES)
    assert found["out_vddd_return_v"] == pytest.approx(2.0, abs=1e-3)


def test_trip_levels():
    print("level_shift: CLR released at 0.7 V and asserted at 0.4 V of VDDD")
    found = case(release=0.7, assert_at=0.4)
    assert found["clr_release_vddd_v"] == pytest.approx(0.7, abs=0.005)
    assert found["clr_assert_vddd_v"] == pytest.approx(0.4, abs=0.005)


def test_chattering_clr_fails():
    vcc, vddd = supplies()
    chatter = clr() + wave([(0, 0), (5e-6, 0), (5e-6 + 1e-9, VCC), (5.1e-6, VCC), (5.1e-6 + 1e-9, 0), (9.5e-6, 0)])
    with pytest.raises(bench.MeasureError, match="once"):
        level_shift.trip_level(TIME, chatter, vddd, vcc, 2e-6, 6e-6, False)


def test_set_bit_follows_vddd():
    assert case(follow_at=0.85)["follow_vddd_v"] == pytest.approx(0.85, abs=0.005)


@pytest.mark.parametrize("first, second", [(0.3, 0.0), (0.0, 0.3)])
def test_clear_bit_glitch_as_vddd_rises(first, second):
    glitch = lambda height: wave([(0, 0), (2.6e-6, 0), (2.7e-6, height), (2.8e-6, 0), (9.5e-6, 0)])
    edges2 = [4e-6, 4.5e-6, 5e-6]
    out2 = response(edges2, False, 1e-9, 2e-9) + glitch(first)
    vcc, vddd = supplies()
    in1, _ = pulse([4e-6, 4.5e-6], VDDD)
    in2, _ = pulse(edges2)
    out1 = response([4e-6, 4.5e-6], True, 1e-9, 2e-9, follow_at=0.8)
    out3 = glitch(second)
    zero = np.zeros_like(TIME)
    found = level_shift.figures(TIME, vcc, vddd, clr(), [in1, in2, zero], [out1, out2, out3],
                                [current(1e-9, 1e-9)] * 3, current(0.4e-6, 1e-9), current(0.0, 0.0), TIMES)
    assert found["out_vddd_rise_v"] == pytest.approx(0.3, abs=1e-4)


# Run folder

def write_case(place, drop=None):
    vcc, vddd = supplies()
    vectors = {"time": TIME[::50], "v(vcc1)": vcc[::50], "v(vddd)": vddd[::50], "v(clr)": clr()[::50]}
    for name in level_shift.SHIFTERS:
        vectors[f"v(in{name})"] = np.zeros(len(TIME[::50]))
        vectors[f"v(out{name})"] = np.zeros(len(TIME[::50]))
        vectors[f"i(vcc{name})"] = np.zeros(len(TIME[::50]))
    vectors["i(vccd)"] = vectors["i(vvddd)"] = np.zeros(len(TIME[::50]))
    vectors.pop(drop, None)
    raw.write(place / "level_shift.raw", vectors)
    (place / "run.log").write_text("ok\n")
    (place / "run.sp").write_text(DECK)


def test_missing_run_log_fails(tmp_path):
    with pytest.raises(bench.MeasureError, match="run.log"):
        level_shift.measure(str(tmp_path))


def test_failed_operating_point_fails(tmp_path):
    write_case(tmp_path)
    (tmp_path / "run.log").write_text("Warning: gmin stepping failed\nsource stepping failed\nnote: transient op\n")
    with pytest.raises(bench.MeasureError, match="operating point"):
        level_shift.measure(str(tmp_path))


def test_missing_vector_fails(tmp_path):
    write_case(tmp_path, drop="v(out2)")
    with pytest.raises(bench.MeasureError, match="no vector"):
        level_shift.measure(str(tmp_path))


def test_missing_parameter_fails(tmp_path):
    write_case(tmp_path)
    (tmp_path / "run.sp").write_text(DECK.replace(".param settle=0.5u\n", ""))
    with pytest.raises(bench.MeasureError, match="settle"):
        level_shift.measure(str(tmp_path))


def test_garbled_raw_fails(tmp_path):
    write_case(tmp_path)
    (tmp_path / "level_shift.raw").write_bytes(b"Title: x\nNo. Variables: 2\n")
    with pytest.raises(bench.MeasureError):
        level_shift.measure(str(tmp_path))


def test_flat_run_fails(tmp_path):
    write_case(tmp_path)
    with pytest.raises(bench.MeasureError):
        level_shift.measure(str(tmp_path))


def test_main_exits_non_zero_on_failure(tmp_path, capsys):
    assert bench.main(level_shift.measure, [str(tmp_path)]) == 1
    assert "measurement failed" in capsys.readouterr().err
