"""The restart bench's own counting, run by ngspice on a made-up ring that replays a given plan.

The made-up taps follow the stops and restarts that the deck works out from the first two passes
and the first return; the schedule below is the deck's, worked by hand."""

import pytest

import madeup

PERIOD = 5e-9
LEAD = 0.6e-9
WIDTH = 500e-12
TRIG = 13e-9
END = 130e-9

# stage 1's OUT_ falls through half the supply 40 ps after IN2 (OUT of stage 32) rises, and IN2
# rises 200 ps before tap 1's pass
RETURN = 200e-12
DISCHARGE = 40e-12


def schedule():
    """Fall of RING_EN and the next injection for each of the four restarts, as the deck sets them."""
    first = TRIG + LEAD
    discharge = first + PERIOD - RETURN + DISCHARGE
    falls, injects = [], []
    fall = discharge + PERIOD - 15e-12
    for k in range(1, 5):
        if k > 1:
            fall = injects[-1] + (discharge - TRIG) + (k - 1) / 4 * PERIOD - 15e-12
        falls.append(fall)
        injects.append(fall + 11e-9)
    return falls, injects


def trains(falls, injects, leftover=(), missing=(), doubled=()):
    """Start and end of each pulse train: the first from TRIG, one after each restart. A train ends
    when its pulse next reaches stage 1 after RING_EN has fallen, unless restart k is a leftover."""
    starts = [TRIG + LEAD] + [inject + LEAD for inject in injects]
    found = []
    for k, start in enumerate(starts):
        if k in missing:
            continue
        stop = END
        later = [fall for j, fall in enumerate(falls) if fall > start and j + 1 not in leftover]
        if later:
            fall = later[0]
            laps = int((fall - start) // PERIOD) + 1
            stop = start + laps * PERIOD - PERIOD / 64
        found.append((start, stop))
        if k in doubled:
            found.append((start + PERIOD / 2, stop))
    return found


def run(tmp_path, plan):
    sources = []
    for k in range(1, 33):
        rises = []
        for start, stop in plan:
            rise = start + (k - 1) * PERIOD / 32
            while rise < min(stop + (k - 1) * PERIOD / 32, END - 1e-9):
                rises.append((rise, WIDTH))
                rise += PERIOD
        sources.append(f"V{k} TAP{k} VSS PWL({madeup.pwl(rises)})")

    # stage 1 on the first return: IN2 high, OUT_ down through half the supply
    back = TRIG + LEAD + PERIOD - RETURN
    sources.append(f"VO32 o32 VSS PWL(0 0 {back - 15e-12:.6e} 0 {back + 15e-12:.6e} 1.8 "
                   f"{back + WIDTH:.6e} 1.8 {back + WIDTH + 30e-12:.6e} 0)")
    fall = back + DISCHARGE
    sources.append(f"VOUTB x1.outb VSS PWL(0 1.8 {fall - 15e-12:.6e} 1.8 {fall + 15e-12:.6e} 0 "
                   f"{fall + 300e-12:.6e} 0 {fall + 330e-12:.6e} 1.8)")
    return madeup.run(tmp_path, "restart.sp", sources)


def test_clean_restarts(tmp_path):
    found = run(tmp_path, trains(*schedule()))
    assert found["good_restarts"] == 4
    for k in range(1, 5):
        assert found[f"low_pulses_{k}"] == 0
        assert found[f"rises_{k}"] == 32
        assert found[f"taps_once_{k}"] == 32
        assert found[f"passes_{k}"] == 1


def test_first_stop_is_read_on_stage_one(tmp_path):
    found = run(tmp_path, trains(*schedule()))
    # the first fall comes one period after the first return's discharge, where the made-up
    # OUT_ is back high and IN2 is low
    assert found["outb_at_stop_pct"] == pytest.approx(100, abs=0.1)
    assert found["o32_at_stop_pct"] == pytest.approx(0, abs=0.1)


@pytest.mark.parametrize("restart", [1, 4])
def test_pulse_left_running_through_the_low_time_fails(tmp_path, restart):
    # the pulse in flight does not die at stage 1 and the injection adds a second one
    found = run(tmp_path, trains(*schedule(), leftover=(restart,)))
    assert found["good_restarts"] == 3
    assert found[f"low_pulses_{restart}"] > 0


@pytest.mark.parametrize("restart", [2, 3])
def test_restart_without_a_pulse_fails(tmp_path, restart):
    found = run(tmp_path, trains(*schedule(), missing=(restart,)))
    assert found["good_restarts"] == 3
    assert found[f"rises_{restart}"] == 0


def test_second_pulse_after_a_restart_fails(tmp_path):
    found = run(tmp_path, trains(*schedule(), doubled=(2,)))
    assert found["good_restarts"] == 3
    assert found["rises_2"] > 32


def test_ring_that_never_starts_counts_nothing(tmp_path):
    found = run(tmp_path, [])
    assert found["good_restarts"] == 0
