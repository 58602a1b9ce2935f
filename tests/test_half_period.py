import os
import subprocess
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
SCRIPT = os.path.join(HERE, "..", "measure", "half_period.py")
sys.path.insert(0, os.path.join(HERE, "..", "measure"))
import half_period  # noqa: E402

VDD = 1.2
EDGE = 20e-12


def square(time, edges, start_high=False):
    """Trapezoid wave with 20 ps edges centred on the given crossing times."""
    level = VDD if start_high else 0.0
    points, values = [time[0]], [level]
    for at in edges:
        points += [at - EDGE / 2, at + EDGE / 2]
        values += [level, VDD - level]
        level = VDD - level
    points.append(time[-1])
    values.append(level)
    return np.interp(time, points, values)


def write(path, columns):
    names = list(columns)
    data = np.column_stack([columns[n] for n in names])
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, data, fmt="%.9e")


def clock_edges(period, duty, count, start=1e-9):
    edges = []
    for k in range(count):
        edges += [start + k * period, start + k * period + duty * period]
    return edges


# HALF PERIODS

def test_duty_known_answer():
    time = np.arange(0, 40e-9, 2e-12)
    wave = square(time, clock_edges(2e-9, 0.3, 19))
    pcts = half_period.half_period_pcts(time, wave, VDD / 2, 0.0)
    assert min(p for p, _ in pcts) == pytest.approx(30.0, abs=0.3)
    assert max(p for p, _ in pcts) == pytest.approx(70.0, abs=0.3)


def test_one_short_pulse_found():
    time = np.arange(0, 40e-9, 2e-12)
    edges = clock_edges(2e-9, 0.5, 19)
    edges[21] = edges[20] + 0.7e-9  # one high phase of 35 %
    wave = square(time, edges)
    pcts = half_period.half_period_pcts(time, wave, VDD / 2, 0.0)
    pct, at = min(pcts)
    assert pct == pytest.approx(35.0, abs=0.3)
    assert at == pytest.approx(edges[20], abs=5e-12)


def test_long_half_period_does_not_shrink_neighbours():
    time = np.arange(0, 60e-9, 2e-12)
    edges = clock_edges(2e-9, 0.5, 28)
    stretch = 1.6e-9
    edges = edges[:21] + [e + stretch for e in edges[21:]]
    wave = square(time, edges)
    pcts = half_period.half_period_pcts(time, wave, VDD / 2, 0.0)
    assert min(p for p, _ in pcts) == pytest.approx(50.0, abs=0.3)


@pytest.mark.parametrize("order", [("mx", "r1"), ("r1", "mx")])
def test_worst_of_nodes_both_orders(order):
    time = np.arange(0, 40e-9, 2e-12)
    waves = {"time": time, "vdd": np.full_like(time, VDD)}
    waves["mx"] = square(time, clock_edges(2e-9, 0.45, 19))
    waves["r1"] = square(time, clock_edges(2e-9, 0.42, 19))
    pct, node, _ = half_period.min_half_period(waves, order, 0.0)
    assert node == "r1"
    assert pct == pytest.approx(42.0, abs=0.3)


# INJECTED PERIODS

def injected_run(path, after_ps, e2_shift_ps, extra_ps=0.0, next_ref_shift=0.0, runt=False, tail=0.0):
    """Three reference periods at DIST 0, 12, 23 with known injected periods."""
    period = 2e-9
    ref_period = 24e-9
    time = np.arange(0, 5 * ref_period, 2e-12)
    ref_edges, refg_edges, clk_edges = [], [], []
    codes = (12, 12, 0, 23)
    for k, code in enumerate(codes):
        ref = 2e-9 + k * ref_period
        ref_edges += [ref, ref + ref_period / 2]
        refg_edges += [ref + 0.2e-9, ref + 1.5e-9]
        e1 = ref + 0.8e-9
        e2 = e1 + period / 2 + e2_shift_ps[code] * 1e-12
        fall = e1 + after_ps[code] * 1e-12
        edges = [e1, e2]
        later_shift = fall - (e1 + period)
        t = e1 + period
        while t + period - tail < ref + ref_period:
            move = later_shift + (extra_ps * 1e-12 if code == 23 else 0.0)
            edges += [t + move, t + period / 2 + move]
            t += period
        if runt and code == 23:
            edges += [edges[6] + 0.2 * period, edges[6] + 0.3 * period]
        clk_edges += edges
    ref_edges.append(2e-9 + len(codes) * ref_period + next_ref_shift)
    waves = {"time": time, "vdd": np.full_like(time, VDD)}
    waves["ref"] = square(time, ref_edges)
    waves["refg"] = square(time, refg_edges)
    waves["r4"] = square(time, sorted(clk_edges), start_high=True)
    code_at = np.array([codes[min(int((t - 2e-9) // ref_period), 3)] if t > 2e-9 else 12 for t in time])
    for i, bit in enumerate(half_period.DIST_BITS):
        waves[bit] = np.where((code_at >> (4 - i)) & 1, VDD, 0.0)
    write(path, waves)
    return path


def test_dist_known_answer(tmp_path):
    after = {0: 2010.0, 12: 2030.0, 23: 2056.0}
    shift = {0: -10.0, 12: 0.0, 23: 13.0}
    path = injected_run(str(tmp_path / "run.txt"), after, shift)
    waves = half_period.load(path)
    after_e2, step, tau = half_period.dist_figures(waves)
    assert step * 1e12 == pytest.approx((2056 - 2010) / 23, abs=0.05)
    assert tau * 1e12 == pytest.approx(30.0, abs=0.3)
    # DIST 23 against 0: later edges move 46 ps, E2 moves 23 ps
    assert after_e2 * 1e12 == pytest.approx(23.0, abs=0.3)


def test_dist_sign_of_tau(tmp_path):
    after = {0: 1980.0, 12: 1990.0, 23: 2001.0}
    shift = {0: 0.0, 12: 0.0, 23: 0.0}
    path = injected_run(str(tmp_path / "run.txt"), after, shift)
    _, step, tau = half_period.dist_figures(half_period.load(path))
    assert tau * 1e12 == pytest.approx(-10.0, abs=0.3)
    assert step > 0


def test_early_next_ref_cuts_one_edge(tmp_path):
    after = {0: 2010.0, 12: 2030.0, 23: 2056.0}
    shift = {0: -10.0, 12: 0.0, 23: 13.0}
    path = injected_run(str(tmp_path / "run.txt"), after, shift, next_ref_shift=-0.5e-9, tail=1.5e-9)
    after_e2, step, _ = half_period.dist_figures(half_period.load(path))
    assert step * 1e12 == pytest.approx((2056 - 2010) / 23, abs=0.05)
    assert after_e2 * 1e12 == pytest.approx(23.0, abs=0.3)


def test_runt_after_e2_fails(tmp_path):
    after = {0: 2000.0, 12: 2000.0, 23: 2000.0}
    shift = {0: 0.0, 12: 0.0, 23: 0.0}
    path = injected_run(str(tmp_path / "run.txt"), after, shift, runt=True)
    with pytest.raises(half_period.InputError):
        half_period.dist_figures(half_period.load(path))


def test_edges_after_e2_caught(tmp_path):
    after = {0: 2000.0, 12: 2000.0, 23: 2000.0}
    shift = {0: 0.0, 12: 0.0, 23: 0.0}
    path = injected_run(str(tmp_path / "run.txt"), after, shift, extra_ps=2.5)
    after_e2, _, _ = half_period.dist_figures(half_period.load(path))
    assert after_e2 * 1e12 == pytest.approx(2.5, abs=0.2)


# CAPTURE

def test_capture_limits_known_answer():
    period = 1.6e-9
    found = [(50e-12, True, 45.0, period), (100e-12, True, 44.0, period),
             (150e-12, False, 47.0, period), (200e-12, True, 45.0, period),
             (-0.1 * period, True, 50.0, period), (-0.3 * period, True, 48.0, period),
             (-0.4 * period, True, 35.0, period), (-0.45 * period, True, 60.0, period)]
    early, late = half_period.capture_limits(found)
    assert early * 1e12 == pytest.approx(100.0)
    assert late == pytest.approx(30.0)


def test_capture_limits_any_order():
    period = 1.6e-9
    found = [(-0.2 * period, True, 50.0, period), (80e-12, True, 41.0, period),
             (40e-12, True, 45.0, period), (-0.1 * period, True, 50.0, period),
             (120e-12, True, 39.0, period)]
    first = half_period.capture_limits(found)
    second = half_period.capture_limits(list(reversed(found)))
    assert first == second
    assert first[0] * 1e12 == pytest.approx(80.0)
    assert first[1] == pytest.approx(20.0)


def locked_ring(offsets_ps, latency=100e-12, period=1.6e-9, n=12):
    """MX of a ring injected by every REF edge, with REF moved from the lock phase by the given offsets."""
    ref_period = n * period
    time = np.arange(0, (len(offsets_ps) + 1) * ref_period + 4e-9, 2e-12)
    refs, falls = [], []
    inject = 2e-9 + latency
    for k, early in enumerate(offsets_ps):
        natural = inject + n * period if k else inject
        ref = natural - latency - early * 1e-12
        inject = ref + latency
        refs.append(ref)
        falls += [inject + i * period for i in range(n)]
    mx_edges = sorted(falls + [f + period / 2 for f in falls])
    waves = {"time": time, "vdd": np.full_like(time, VDD)}
    waves["mx"] = square(time, mx_edges, start_high=True)
    waves["ref"] = square(time, sorted(refs + [r + ref_period / 2 for r in refs]))
    waves["refg"] = square(time, sorted([r + 30e-12 for r in refs] + [r + 0.6 * period for r in refs]))
    cases = [{"kind": "lock", "start": r - ref_period / 2, "stop": r + ref_period / 2} for r in refs]
    return waves, cases


def test_ref_offsets_sign_and_size():
    waves, cases = locked_ring([0, 0, 0, 0, 60, 0, -300, 0])
    cases[4]["kind"] = "early"
    cases[6]["kind"] = "late"
    halves = half_period.all_half_periods(waves, ["mx"], 0.0)
    latency, found = half_period.ref_offsets(waves, cases, halves)
    assert latency * 1e12 == pytest.approx(100.0, abs=1.0)
    offsets = [item[0] * 1e12 for item in found]
    assert offsets[3] == pytest.approx(60.0, abs=2.0)
    assert offsets[5] == pytest.approx(-300.0, abs=2.0)
    assert all(item[1] for item in found)


def test_capture_case_after_stop_skipped():
    waves, cases = locked_ring([0, 0, 0, 0, 0, -300, 0, 0])
    cases[4]["kind"] = "gate"
    cases[7]["kind"] = "late"
    halves = half_period.all_half_periods(waves, ["mx"], 0.0)
    _, found = half_period.ref_offsets(waves, cases, halves)
    offsets = [item[0] * 1e12 for item in found]
    assert len(found) == 5
    assert min(offsets) > -50.0


def test_dist_loss_keeps_half_period(tmp_path, monkeypatch):
    waves, cases = locked_ring([0, 0, 0, 0, 0, 0, 0, 0])
    for node in ("r1", "r2", "r3", "r4", "clko"):
        waves[node] = waves["mx"]
    cases[5]["kind"] = "gate"
    cases[6]["kind"] = "gate"
    lines = ["%s 0 %.9e %.9e %.9e" % (c["kind"], c["start"], c["stop"], c["start"] + 9.6e-9) for c in cases]
    (tmp_path / "run.cases").write_text("\n".join(lines) + "\n")
    write(str(tmp_path / "run.txt"), waves)

    def lost(*args):
        raise half_period.InputError("no locked injection at DIST 23")
    monkeypatch.setattr(half_period, "dist_figures", lost)
    figures = half_period.run_figures(str(tmp_path / "run.txt"), str(tmp_path / "run.cases"))
    assert figures["dist_missing"] == "no locked injection at DIST 23"
    assert figures["worst"][0] == pytest.approx(50.0, abs=0.5)


def test_case_table_garbled(tmp_path):
    path = tmp_path / "run.cases"
    path.write_text("lock 0 1e-9 2e-9\n")
    with pytest.raises(half_period.InputError):
        half_period.load_cases(str(path))
    path.write_text("lock zero 1e-9 2e-9 3e-9\n")
    with pytest.raises(half_period.InputError):
        half_period.load_cases(str(path))
    with pytest.raises(half_period.InputError):
        half_period.load_cases(str(tmp_path / "absent.cases"))


# BAD INPUT

def run_script(*paths):
    return subprocess.run([sys.executable, SCRIPT, *paths], capture_output=True, text=True)


def cases_file(tmp_path):
    path = tmp_path / "run.cases"
    path.write_text("align 0 0 2e-8 1e-8\nlock 0 2e-8 4e-8 3e-8\n")
    return str(path)


def test_missing_file_fails(tmp_path):
    result = run_script("12", str(tmp_path / "absent.txt"), cases_file(tmp_path))
    assert result.returncode != 0
    assert "=" not in result.stdout


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.txt"
    path.write_text("time v(r4) v(vdd)\n0 0.1 1.2\n1e-12 abc 1.2\n2e-12 0.3\n")
    result = run_script("12", str(path), cases_file(tmp_path))
    assert result.returncode == 1
    assert "=" not in result.stdout


def test_missing_vector_fails(tmp_path):
    time = np.arange(0, 40e-9, 2e-12)
    path = str(tmp_path / "run.txt")
    write(path, {"time": time, "vdd": np.full_like(time, VDD),
                 "r4": square(time, clock_edges(2e-9, 0.5, 19))})
    result = run_script("12", path, cases_file(tmp_path))
    assert result.returncode == 1


def test_no_arguments_fails():
    assert run_script().returncode != 0
