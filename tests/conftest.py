import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "measure"))

VDD = 1.2
T_REF = 20e-9
RAMP = 40e-12       # 10-90 edges of about 30 ps
START = 2e-9        # first REF rising edge
GRID = 100e-12      # coarse time step between breakpoints
INJECTION = 0.4     # injected CLKO edge after REF, in ring periods
REFG_DELAY = 60e-12  # REF rising to REFG rising
MX_LEAD = 0.3       # MX falling edge before the CLKO edge it makes, in ring periods


def digital(changes, levels, initial, stop, vdd=VDD):
    """Breakpoints of a logic level that moves to levels[i] at changes[i], mid-ramp."""
    time, value = [0.0], [initial * vdd]
    level = initial
    for instant, new in zip(changes, levels):
        if new == level:
            continue
        time += [instant - RAMP / 2, instant + RAMP / 2]
        value += [level * vdd, new * vdd]
        level = new
    time.append(stop)
    value.append(level * vdd)
    time = np.array(time)
    assert np.all(np.diff(time) > 0), "level changes closer than one ramp"
    return time, np.array(value)


def clock(rise, fall, stop, vdd=VDD):
    instants = np.concatenate([rise, fall])
    levels = np.concatenate([np.ones(len(rise)), np.zeros(len(fall))])
    order = np.argsort(instants)
    instants, levels = instants[order], levels[order]
    keep = instants < stop - RAMP
    instants, levels = instants[keep], levels[keep]
    return digital(instants, levels, 1.0 - levels[0], stop, vdd)


def write_wrdata(path, columns, pairs=False, header=True, extra_times=()):
    """Write {name: (breakpoints, values)} the way ngspice wrdata does."""
    stop = max(time[-1] for time, _ in columns.values())
    grid = np.concatenate([np.arange(0.0, stop, GRID), [stop], extra_times]
                          + [time for time, _ in columns.values()])
    grid = np.unique([float(f"{instant:.8e}") for instant in grid])
    grid = grid[(grid >= 0) & (grid <= stop)]

    names, blocks = [], []
    for name, (time, value) in columns.items():
        sampled = np.interp(grid, time, value)
        if pairs:
            names += ["time", name]
            blocks += [grid, sampled]
        else:
            names.append(name)
            blocks.append(sampled)
    if not pairs:
        names.insert(0, "time")
        blocks.insert(0, grid)

    data = np.column_stack(blocks)
    with open(path, "w") as handle:
        if header:
            handle.write("".join(f" {name:<15}" for name in names) + "\n")
        for row in data:
            handle.write("".join(f"{number: .8e} " for number in row) + "\n")
    return path


class LoopRun:
    """Synthetic closed-loop run: REF, CLKO, LOCK, DEC, EN_DIST, GATE, FINE and the supply current.

    Every reference period k holds counts[k] CLKO cycles. Its first falling edge
    is the injected edge. The period after it is longer by after seconds and the
    period before the next injection by before seconds, the others share what is
    left. Rising edges sit on the uniform grid of the period plus rise_offset(k, j).
    """

    def __init__(self, n=12, periods=30, t_ref=T_REF, vdd=VDD):
        self.n, self.periods, self.t_ref, self.vdd = n, periods, t_ref, vdd
        self.ref_rise = START + t_ref * np.arange(periods + 1)
        self.stop = self.ref_rise[-1] + 0.6 * t_ref
        self.counts = np.full(periods + 1, n)
        self.after = 0.0
        self.before = 0.0
        self.injection = INJECTION
        self.fired = np.ones(periods + 1, dtype=bool)
        self.rise_offset = None
        self.lock_dips = []
        self.en_dist = np.zeros(periods + 1)
        self.gate = np.zeros(periods + 1)
        self.dec = np.arange(periods + 1) % 2
        self.dec_wave = None
        self.current = (np.array([0.0, self.stop]), np.array([-4e-3, -4e-3]))
        self.fine = None
        self.supply_name = "i(vdd)"
        self.skip = ()

    def clko_edges(self):
        ring = self.t_ref / self.n
        rise, fall = [], []
        for k, start in enumerate(self.ref_rise):
            count = self.counts[k]
            spacing = self.t_ref / count
            after = np.broadcast_to(self.after, self.counts.shape)[k]
            rest = (self.t_ref - after - self.before) / count
            lengths = np.full(count, rest)
            lengths[0] += after
            lengths[-1] += self.before
            injected = start + self.injection * ring
            fall.extend(injected + np.concatenate([[0.0], np.cumsum(lengths[:-1])]))
            for j in range(count):
                offset = self.rise_offset(k, j) if self.rise_offset else 0.0
                rise.append(injected + (j + 0.5) * spacing + offset)
        return np.array(rise), np.array(fall)

    def columns(self):
        stop, t_ref = self.stop, self.t_ref
        ref_fall = self.ref_rise + t_ref / 2
        columns = {"v(ref)": clock(self.ref_rise, ref_fall, stop, self.vdd)}
        rise, fall = self.clko_edges()
        columns["v(clko)"] = clock(rise, fall, stop, self.vdd)
        ring = t_ref / self.n
        columns["v(xcore.mx)"] = clock(rise - MX_LEAD * ring, fall - MX_LEAD * ring, stop, self.vdd)
        fired = self.fired & (self.gate < 0.5)
        refg_rise = self.ref_rise[fired] + REFG_DELAY
        columns["v(xcore.refg)"] = clock(refg_rise, refg_rise + 0.5 * ring, stop, self.vdd)

        changes, levels = [], []
        for begin, end in self.lock_dips:
            changes += [begin, end]
            levels += [0, 1]
        columns["v(lock)"] = digital(changes, levels, 1, stop, self.vdd)

        # logic codes move on REF falling, DEC resolves after each injection
        code_changes = self.ref_rise - t_ref / 2
        columns["v(en_dist)"] = digital(code_changes, self.en_dist, self.en_dist[0], stop, self.vdd)
        columns["v(gate)"] = digital(code_changes, self.gate, self.gate[0], stop, self.vdd)
        if self.dec_wave:
            changes, levels = self.dec_wave
            columns["v(dec)"] = digital(changes, levels, levels[0], stop, self.vdd)
        else:
            columns["v(dec)"] = digital(self.ref_rise + 3e-9, self.dec, 1 - self.dec[0],
                                        stop, self.vdd)
        columns[self.supply_name] = self.current
        if self.fine is not None:
            columns["fine"] = self.fine
        return {name: wave for name, wave in columns.items()
                if name not in self.skip}

    def write(self, path, **options):
        return write_wrdata(path, self.columns(), **options)


@pytest.fixture
def loop_run():
    return LoopRun
