"""The ring bench's own counting, run by ngspice on a made-up ring whose taps replay given passes."""

import pytest

import madeup

PERIOD = 5e-9
WIDTH = 500e-12
FIRST = 33e-9


def run(tmp_path, passes, period=PERIOD, extra=None):
    # every tap replays tap 1's passes, one thirty-second of a period later per stage
    sources = []
    for k in range(1, 33):
        shift = (k - 1) * period / 32
        pulses = [(rise + shift, width) for rise, width in passes] + (extra or {}).get(k, [])
        sources.append(f"V{k} TAP{k} VSS PWL({madeup.pwl(pulses)})")
    return madeup.run(tmp_path, "ring.sp", sources)


def passes(count=70, period=PERIOD, width=WIDTH, first=FIRST):
    return [(first + k * period, width) for k in range(count)]


def test_steady_ring_counts_64(tmp_path):
    found = run(tmp_path, passes())
    assert found["good_cycles"] == 64
    assert found["idle_pulses"] == 0
    assert found["width_change_pct"] == pytest.approx(0, abs=1e-6)
    assert found["period_ps"] == pytest.approx(5000, abs=0.5)
    assert found["first_width_ps"] == pytest.approx(500, abs=0.5)


@pytest.mark.parametrize("period", [0.97 * PERIOD, 1.03 * PERIOD])
def test_ring_three_percent_off_still_counts_64(tmp_path, period):
    found = run(tmp_path, passes(period=period), period)
    assert found["good_cycles"] == 64
    assert found["period_ps"] == pytest.approx(period * 1e12, abs=0.5)
    assert found["period_error_pct"] == pytest.approx((period / PERIOD - 1) * 100, abs=0.01)


def test_missing_pass_ends_the_count(tmp_path):
    ring = passes()
    del ring[9]
    assert run(tmp_path, ring)["good_cycles"] == 8


def test_second_pulse_ends_the_count(tmp_path):
    extra = {1: [(FIRST + 4.25 * PERIOD, WIDTH)]}
    assert run(tmp_path, passes(), extra=extra)["good_cycles"] == 3


@pytest.mark.parametrize("scale, good", [(1.16, 5), (1.14, 64), (0.84, 5), (0.86, 64)])
def test_width_limit_is_fifteen_percent_of_the_first(tmp_path, scale, good):
    ring = passes()
    ring[6] = (ring[6][0], WIDTH * scale)
    found = run(tmp_path, ring)
    assert found["good_cycles"] == good
    if good == 64:
        assert found["width_change_pct"] == pytest.approx(abs(scale - 1) * 100, abs=0.01)


@pytest.mark.parametrize("first, second", [(1.10, 0.88), (0.88, 1.10)])
def test_largest_width_change_in_both_orders(tmp_path, first, second):
    ring = passes()
    ring[4] = (ring[4][0], WIDTH * first)
    ring[9] = (ring[9][0], WIDTH * second)
    assert run(tmp_path, ring)["width_change_pct"] == pytest.approx(12, abs=0.01)


def test_idle_and_power_up_pulses_are_counted_apart(tmp_path):
    extra = {5: [(20e-9, WIDTH)], 9: [(5e-9, WIDTH)]}
    found = run(tmp_path, passes(), extra=extra)
    assert found["idle_pulses"] == 1
    assert found["powerup_pulses"] == 1
    assert found["good_cycles"] == 64


def test_dead_ring_counts_nothing(tmp_path):
    found = run(tmp_path, passes(count=1))
    assert found["good_cycles"] == 0
    assert "period_ps" not in found
