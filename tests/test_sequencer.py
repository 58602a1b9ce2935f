import dataclasses
import json
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from model import rtl, sequencer
from model import step_of_n as step_of_n_module
from model.sequencer import Target

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "step_of_n_11_12.json"


# The logic's counts at the time of writing, so that the known answers below
# do not move when the logic does
SEQUENCE = rtl.Sequence(lock_window=16, clamp=32, miss_limit=8, search_settle=32, search_cycles=256,
                        final_cycles=1024, search_steps=6, fine_per_count=9, relock_cycles=128,
                        convert_cycles=30, load_settle=16, octave_cycles=0, octaves=0, decimation=4,
                        realign_cycles=3, fine_blank=2, dist_blank=2, sign_blank=15, miss_step=2,
                        search_step=4, load_step=1, preload_step=2, dist_every=4, walk_miss_step=1,
                        walk_run=2, walk_step=2, middle_fraction=4, walk_reach=2)


def target(early=200e-12, late=0.3, step=110e-6, n=12, pull=60e-12, tau=0.0):
    return Target(50e6, n, step, early, late, pull, tau)


def step_of_n(path):
    return subprocess.run([sys.executable, "-m", "model.step_of_n", str(path)],
                          cwd=ROOT, capture_output=True, text=True)


# RELOCK

def test_exact_entry_known_answer():
    # 46 cycles of load and 3 of realignment; the first decision acts 3
    # cycles later and the reversal 4 after that (a DIST window between),
    # tracking ignores 15 cycles of signs, and both signs come by cycle 75
    result = sequencer.relock_cycles(target(), 512, 512, SEQUENCE, entry_fraction=2)
    assert (result.cycles, result.searched, result.misses) == (75, False, 0)
    # one code low walks 511, 512, 513 and reverses, so tracking starts at
    # 512 and four eighths, one more walk step and one more fraction step
    assert sequencer.relock_cycles(target(), 511, 512, SEQUENCE).cycles == 79


def test_drifted_entry_keeps_no_fraction():
    # the reversal at 513 and 512 brackets the entry's code either way, but
    # only an entry loaded without a drift keeps its fraction
    kept = sequencer.relock_cycles(target(), 513, 512, SEQUENCE, entry_fraction=7)
    dropped = sequencer.relock_cycles(target(), 513, 512, SEQUENCE, entry_fraction=7, drifted=True)
    assert (kept.cycles, dropped.cycles) == (88, 75)
    assert sequencer.relock_cycles(target(), 513, 512, SEQUENCE, entry_fraction=1).cycles == 73


def test_waits_add_cycle_for_cycle():
    longer = dataclasses.replace(SEQUENCE, load_settle=32, realign_cycles=4)
    assert sequencer.relock_cycles(target(), 512, 512, longer).cycles == 75 + 16 + 1


def test_settling_grows_by_octaves_of_the_band_step():
    octaves = dataclasses.replace(SEQUENCE, load_settle=70, octave_cycles=20, octaves=4)
    base = sequencer.relock_cycles(target(), 512, 512, octaves).cycles
    assert base == 75 + 70 - 16
    # 2, 4, 8 and 16 bands each add 20 cycles, and 3 bands count as 2
    for step, more in ((1, 0), (2, 20), (3, 20), (4, 40), (15, 60), (16, 80), (25, 80)):
        assert sequencer.relock_cycles(target(), 512, 512, octaves, band_step=step).cycles == base + more


def test_dac_lag_slows_the_lock():
    # the lag holds the code's effect back, and the entry's own fraction
    # saves most of what a short lag costs
    assert sequencer.relock_cycles(target(tau=4), 512, 512, SEQUENCE, entry_fraction=2).cycles == 76
    assert sequencer.relock_cycles(target(tau=4), 512, 512, SEQUENCE).cycles == 84
    # a long lag lets the walk reach 514 before it reverses, so the entry's
    # code is not bracketed and tracking walks down in eighths
    for fraction in (0, 2):
        assert sequencer.relock_cycles(target(tau=7.5), 512, 512, SEQUENCE, entry_fraction=fraction).cycles == 137


@pytest.mark.parametrize("start, cycles, steps", [(496, 125, 24), (528, 129, 25)])
def test_sixteen_codes_walk_at_step_two(start, cycles, steps):
    # three steps of 1, then step 2 past the code, one step of 1 back to
    # the first reversal, a realignment, and a second walk to the reversal
    # that starts tracking
    result = sequencer.relock_cycles(target(), start, 512, SEQUENCE)
    assert (result.cycles, result.searched, result.misses, result.steps) == (cycles, False, 0, steps)


@pytest.mark.parametrize("pull, cycles, misses", [(2e-12, 173, 4), (6e-12, 173, 3), (8e-12, 137, 3)])
def test_weak_pull_realigns_before_tracking(pull, cycles, misses):
    # 16 codes slow leaves a standing phase that carries the walk past the
    # code, and the realignment at its first reversal clears it
    result = sequencer.relock_cycles(target(pull=pull), 496, 512, SEQUENCE)
    assert (result.cycles, result.searched, result.misses) == (cycles, False, misses)


def first_state(start):
    loops = sequencer.Loops(SEQUENCE, target(), start, 512, 40, SEQUENCE.load_step, True, SEQUENCE.decimation)
    for _ in range(200):
        state = loops.clock()
        if state:
            return state, loops.code


@pytest.mark.parametrize("start, expected", [(511, ("lock", 512)), (513, ("lock", 512)), (508, ("realign", 512)),
                                             (516, ("realign", 513))])
def test_walk_past_one_code_realigns_once(start, expected):
    assert first_state(start) == expected


def test_late_misses_end_in_the_search():
    # a ring 6 codes fast puts REF 13 ps late each period, outside 0.5% of T
    result = sequencer.relock_cycles(target(late=0.005), 518, 512, SEQUENCE)
    assert result.searched
    assert result.misses == SEQUENCE.miss_limit
    assert not sequencer.relock_cycles(target(), 518, 512, SEQUENCE).searched


def test_short_pull_misses_and_realigns():
    # 6 codes slow is 13 ps a period, which a pull of 2 ps can't take out,
    # so the phase runs past 60 ps twice, and each miss is realigned with
    # the walk kept at step 1
    clean = sequencer.relock_cycles(target(early=60e-12, pull=None), 506, 512, SEQUENCE)
    assert (clean.cycles, clean.searched, clean.misses) == (105, False, 0)
    short = sequencer.relock_cycles(target(early=60e-12, pull=2e-12), 506, 512, SEQUENCE)
    assert (short.cycles, short.searched, short.misses) == (133, False, 2)


def test_capture_range_bounds_the_relock():
    # 12 codes slow is 26 ps a period, over a capture of 20 ps, and the
    # count search ends 9 codes off, still 20.5 ps
    assert sequencer.relock_cycles(target(early=20e-12, pull=None), 506, 512, SEQUENCE).cycles == 105
    with pytest.raises(RuntimeError):
        sequencer.relock_cycles(target(early=20e-12, pull=None), 500, 512, SEQUENCE)


def test_case_file_follows_the_logic():
    result = step_of_n(CASE)
    assert result.returncode == 0, result.stderr
    # 11 to 12 is two bands at a spacing of 4.5%
    expected = sequencer.relock_cycles(target(early=300e-12, pull=None, step=113e-6), 600, 616,
                                       rtl.read(), decimation=8, band_step=2)
    assert f"settling_cycles = {expected.cycles}\n" in result.stdout
    assert f"fine_search = {int(expected.searched)}\n" in result.stdout


@pytest.mark.parametrize("n_from, n_to, spacing, bands", [(11, 12, 4.5, 2), (12, 11, 4.5, 2), (6, 12, 4.5, 16),
                                                         (12, 6, 9.0, 8)])
def test_band_step_of_a_case(n_from, n_to, spacing, bands):
    case = {"n_from": n_from, "n_to": n_to, "band_spacing_pct": spacing}
    assert step_of_n_module.band_step(case) == bands


def test_garbled_and_incomplete_cases_fail(tmp_path):
    garbled = tmp_path / "garbled.json"
    garbled.write_text('{"n_from": 11, "n_to": ')
    assert step_of_n(garbled).returncode == 1
    case = json.loads(CASE.read_text())
    del case["capture_late_frac"]
    missing = tmp_path / "missing.json"
    missing.write_text(json.dumps(case))
    assert step_of_n(missing).returncode == 1
    case = json.loads(CASE.read_text())
    case["n_to"] = 13
    outside = tmp_path / "outside.json"
    outside.write_text(json.dumps(case))
    assert step_of_n(outside).returncode == 1
    assert step_of_n(tmp_path / "absent.json").returncode == 1


# LOSS OF REFERENCE

def test_lor_counts_from_the_first_missing_edge():
    worst, cases = sequencer.lor_periods(12, 300e-12, 0.3, 50e6, 1.5)
    delays = {(stop, level): delay for stop, level, delay in cases}
    # window 1 misses at its late end, window 2 opens one ring period ahead
    # of its own edge and times out 1.5 periods later
    flagged = 1 + 0.3 / 12 + 1 - 1 / 12 + 1.5
    # stopped low, the rise at 1 is the first missing edge, stopped high the
    # fall at 0.5, or at 1.5 after an early rise of its own
    assert delays[(0.0, "low")] == pytest.approx(flagged - 1.0)
    assert delays[(0.0, "high")] == pytest.approx(flagged - 0.5)
    assert delays[(0.625, "high")] == pytest.approx(flagged - 1.5)
    assert worst == pytest.approx(flagged - 0.5)
    assert len(cases) == 16


def test_lor_follows_the_time_out():
    short, _ = sequencer.lor_periods(6, 300e-12, 0.3, 50e6, 1.32)
    long, _ = sequencer.lor_periods(6, 300e-12, 0.3, 50e6, 1.71)
    assert long - short == pytest.approx(1.71 - 1.32)
    assert short == pytest.approx(1 + 0.3 / 6 + 1 - 1 / 6 + 1.32 - 0.5)


def test_lor_stop_high_edge_inside_a_window():
    # a window opening 0.2 reference periods early catches the early rise of
    # REF stopping high at 7/8, so window 2 misses and window 3 times out
    worst, cases = sequencer.lor_periods(12, 4e-9, 0.3, 50e6, 1.5)
    delays = {(stop, level): delay for stop, level, delay in cases}
    assert delays[(0.875, "high")] == pytest.approx(2 + 0.3 / 12 + 1 - 1 / 12 + 1.5 - 1.5)
    assert delays[(0.625, "high")] == pytest.approx(1 + 0.3 / 12 + 1 - 1 / 12 + 1.5 - 1.5)
    assert delays[(0.875, "low")] == pytest.approx(1 + 0.3 / 12 + 1 - 1 / 12 + 1.5 - 1.0)


def test_lor_gated_counts_the_gap_after_the_last_fall():
    watchdog = rtl.Watchdog(detect_edges=3, gap_margin=2)
    worst, cases = sequencer.lor_gated_periods(6, watchdog)
    delays = {(stop, level): delay for stop, level, delay in cases}
    # three edges to restart the count, a limit of 2 x 3 + 2 and one more
    # cycle, each a third of a reference period at N = 6, after the last fall
    after_fall = 12 / 3
    assert delays[(0.5, "low")] == pytest.approx(0.5 + after_fall - 1.0)
    assert delays[(0.25, "low")] == pytest.approx(0.25 + after_fall - 1.0)
    assert delays[(0.25, "high")] == pytest.approx(-0.5 + after_fall - 0.5)
    assert delays[(0.75, "high")] == pytest.approx(0.5 + after_fall - 1.5)
    assert worst == pytest.approx(3.5)
    assert len(cases) == 16


def test_lor_gated_takes_the_longer_count_of_an_odd_n():
    watchdog = rtl.Watchdog(detect_edges=3, gap_margin=2)
    worst, _ = sequencer.lor_gated_periods(7, watchdog)
    assert worst == pytest.approx((3 + 2 * 4 + 2 + 1) * 2 / 7 - 0.5)
    wider, _ = sequencer.lor_gated_periods(7, rtl.Watchdog(detect_edges=3, gap_margin=3))
    assert wider == pytest.approx(worst + 2 / 7)


# TRACKING BANDWIDTH

def test_bandwidth_scales_with_step_over_decimation():
    narrow = sequencer.bang_bang_bandwidth(2e-12, 4e-12, 0.75, 8, 50e6)
    wide = sequencer.bang_bang_bandwidth(2e-12, 4e-12, 0.75, 4, 50e6)
    assert wide == pytest.approx(2 * narrow, rel=0.05)
    gain = 0.75 * 2e-12 * np.sqrt(2 / np.pi) / 4e-12 / 8
    assert narrow == pytest.approx(-np.log(1 - gain) * 50e6 / (2 * np.pi))
    with pytest.raises(ValueError):
        sequencer.bang_bang_bandwidth(2e-12, 0.0, 0.75, 8, 50e6)
