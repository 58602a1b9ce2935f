import numpy as np
import pytest
from conftest import clock, digital, write_wrdata

import capture
from edges import MeasureError

PERIOD = 1.66e-9
N = 12
LATENCY = 180e-12
FIRE = 115e-12
PULL = 70e-12
DIST_STEP = 0.9e-12
ALIGN = 25e-9


def core_run(path, windows, step=DIST_STEP):
    """Synthetic open-loop run. windows holds (offset, outcome, DIST), the
    offset positive for an early REF and the outcome injected or missed. An
    early REF past PULL injects PULL ahead of the ring's own edge. The period
    after injection grows by step a DIST code above 12. Returns the schedule."""
    ref, fires, mx, closes, opens, misses = [ALIGN], [ALIGN + FIRE], [], [], [], []
    injected = ALIGN + LATENCY
    dist = 12
    schedule = [f"window align 12 {ALIGN:.6e} 0"]
    for offset, outcome, code in windows:
        lengths = np.full(N, PERIOD)
        lengths[0] += step * (dist - 12)
        edges = injected + np.concatenate([[0.0], np.cumsum(lengths[:-1])])
        mx += list(edges)
        own = edges[-1] + PERIOD
        edge = own - LATENCY - offset
        ref.append(edge)
        opens.append(own - 0.5 * PERIOD)
        schedule.append(f"window test {code} {edge:.6e} {offset:.6e}")
        if outcome == "missed":
            injected = own
            misses.append(1)
        else:
            fires.append(edge + FIRE)
            injected = max(edge + LATENCY, own - PULL)
            misses.append(0)
        closes.append(max(injected, own) + 0.4 * PERIOD)
        dist = code
    lengths = np.full(4, PERIOD)
    lengths[0] += step * (dist - 12)
    mx += list(injected + np.concatenate([[0.0], np.cumsum(lengths[:-1])]))
    mx = np.array(mx)
    stop = mx[-1] + PERIOD

    miss_changes, miss_levels = [], []
    fire_index = 1
    for begin, missed in zip(opens, misses):
        miss_changes.append(begin)
        miss_levels.append(1)
        if not missed:
            miss_changes.append(fires[fire_index])
            miss_levels.append(0)
            fire_index += 1
    ref = np.array(ref)
    fires = np.array(fires)
    columns = {
        "v(ref)": clock(ref, ref + 10e-9, stop),
        "v(xcore.refg)": clock(fires, fires + 0.4e-9, stop),
        "v(xcore.mx)": clock(mx + 0.5 * PERIOD, mx, stop),
        "v(xcore.clk_out)": clock(mx + 0.8 * PERIOD, mx + 0.3 * PERIOD, stop),
        "v(win)": clock(np.array(opens), np.array(closes), stop),
        "v(miss)": digital(miss_changes, miss_levels, 0, stop),
        "v(vdda)": (np.array([0.0, stop]), np.array([1.2, 1.2])),
    }
    write_wrdata(path, columns)
    return schedule


@pytest.fixture
def run(tmp_path):
    def make(windows, **options):
        waves = tmp_path / "capture.txt"
        schedule = tmp_path / "capture.schedule"
        schedule.write_text("\n".join(core_run(waves, windows, **options)) + "\n")
        return waves, schedule
    return make


# the bench's own order: late at DIST 0, early past the pull, late at DIST 23
BENCH = [(-0.25 * PERIOD, "injected", 0), (200e-12, "injected", 12), (-0.35 * PERIOD, "injected", 23)]


def found_in(waves, schedule):
    return capture.windows(capture.read_wrdata(waves), capture.read_schedule(schedule))


def test_bench_order_known_answer(run):
    latency, found = found_in(*run(BENCH))
    assert latency == pytest.approx(LATENCY, abs=2e-12)
    assert [item["offset"] for item in found] == pytest.approx([-0.25 * PERIOD, 200e-12, -0.35 * PERIOD],
                                                                abs=3e-12)
    assert all(item["injected"] for item in found)
    early, refused, pull, bound = capture.early_limits(found)
    assert early == pytest.approx(200e-12, abs=3e-12)
    assert refused is None
    assert (pull, bound) == (pytest.approx(PULL, abs=3e-12), False)
    late, late_refused = capture.late_limit(found)
    assert late == pytest.approx(0.35, abs=0.002)
    assert late_refused is None
    step, low, high = capture.dist_step(found)
    assert (low, high) == (0, 23)
    assert step == pytest.approx(DIST_STEP, rel=0.05)


def test_dist_step_sign(run):
    _, found = found_in(*run(BENCH, step=-DIST_STEP))
    assert capture.dist_step(found)[0] == pytest.approx(-DIST_STEP, rel=0.05)


def test_pull_is_a_bound_when_every_early_ref_is_followed(run):
    _, found = found_in(*run([(-0.2 * PERIOD, "injected", 0), (40e-12, "injected", 12),
                              (-0.3 * PERIOD, "injected", 23)]))
    early, _, pull, bound = capture.early_limits(found)
    assert early == pytest.approx(40e-12, abs=3e-12)
    assert (pull, bound) == (pytest.approx(40e-12, abs=3e-12), True)


def test_misses_bound_the_limits(run):
    _, found = found_in(*run([(-0.2 * PERIOD, "injected", 0), (150e-12, "injected", 12),
                              (-0.3 * PERIOD, "injected", 23), (300e-12, "missed", 12)]))
    early, refused, _, _ = capture.early_limits(found)
    assert early == pytest.approx(150e-12, abs=3e-12)
    assert refused == pytest.approx(300e-12, abs=3e-12)


def test_limits_in_either_order():
    def item(offset, injected, lead=np.nan, error=np.nan, period=PERIOD):
        return {"offset": offset, "injected": injected, "lead": lead, "error": error, "period": period}
    found = [item(30e-12, True, 30e-12, 0.0), item(250e-12, False), item(180e-12, True, 60e-12, 120e-12),
             item(120e-12, True, 50e-12, 70e-12), item(-0.2 * PERIOD, True), item(-0.45 * PERIOD, False),
             item(-0.3 * PERIOD, True)]
    for order in (found, found[::-1]):
        early, refused, pull, bound = capture.early_limits(order)
        assert (early, refused, pull, bound) == (180e-12, 250e-12, 50e-12, False)
        late, late_refused = capture.late_limit(order)
        assert (late, late_refused) == (pytest.approx(0.3), pytest.approx(0.45))


def test_nothing_injected_on_a_side_fails(run):
    _, found = found_in(*run([(-0.2 * PERIOD, "injected", 0), (-0.3 * PERIOD, "injected", 23),
                              (150e-12, "missed", 12)]))
    with pytest.raises(MeasureError):
        capture.early_limits(found)
    _, found = found_in(*run([(100e-12, "injected", 0), (150e-12, "injected", 23)]))
    with pytest.raises(MeasureError):
        capture.late_limit(found)
    with pytest.raises(MeasureError):
        capture.dist_step(found)


def test_bad_inputs(run, tmp_path):
    waves, schedule = run(BENCH)
    out = tmp_path / "figures.txt"
    assert capture.main([str(waves), str(schedule), "--out", str(out)]) == 0
    figures = dict(line.split() for line in out.read_text().splitlines())
    assert float(figures["dist_step_s"]) == pytest.approx(DIST_STEP, rel=0.05)
    assert float(figures["pull_s"]) == pytest.approx(PULL, abs=3e-12)

    garbled = tmp_path / "garbled.schedule"
    garbled.write_text(f"window align 12 {ALIGN} 0\nwindow test x 1e-8 0\nwindow test 0 2e-8 0\n")
    no_align = tmp_path / "no_align.schedule"
    no_align.write_text(schedule.read_text().replace("align", "test"))
    late_align = tmp_path / "late_align.schedule"
    late_align.write_text(schedule.read_text() + "window align 12 1e-6 0\n")
    for bad in (garbled, no_align, late_align, tmp_path / "none.schedule"):
        assert capture.main([str(waves), str(bad), "--out", str(out)]) == 1
    cut = tmp_path / "cut.txt"
    cut.write_text("\n".join(line.rsplit(None, 1)[0] if index == 0 else line
                             for index, line in enumerate(waves.read_text().splitlines())))
    assert capture.main([str(cut), str(schedule), "--out", str(out)]) == 1
    assert capture.main([str(tmp_path / "none.txt"), str(schedule), "--out", str(out)]) == 1
