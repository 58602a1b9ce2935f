import pytest

import loop_figures
from conftest import LoopRun, digital
from edges import MeasureError


class LorRun(LoopRun):
    """Locked run with LOR pulses, each (start, stop) in seconds."""

    def __init__(self, pulses=(), **options):
        super().__init__(**options)
        self.pulses = list(pulses)

    def columns(self):
        columns = super().columns()
        changes, levels = [], []
        for begin, end in self.pulses:
            changes.append(begin)
            levels.append(1)
            if end is not None:
                changes.append(end)
                levels.append(0)
        columns["v(lor)"] = digital(changes, levels, 0, self.stop, self.vdd)
        return columns


def figures_of(run, path, frames=20):
    run.write(path)
    return dict(loop_figures.figures(loop_figures.read_run(path, run.n, run.vdd), frames))


def test_lor_low_in_lock(tmp_path):
    assert figures_of(LorRun(), tmp_path / "loop.txt")["lor_periods"] == 0


def test_lor_pulses_counted_in_frame_only(tmp_path):
    run = LorRun()
    # two short pulses inside the last 20 periods, one before them
    run.pulses = [(run.ref_rise[5] + 3e-9, run.ref_rise[5] + 4e-9),
                  (run.ref_rise[12] + 3e-9, run.ref_rise[12] + 3.2e-9),
                  (run.ref_rise[27] + 9e-9, run.ref_rise[27] + 11e-9)]
    assert figures_of(run, tmp_path / "loop.txt")["lor_periods"] == 2


def test_lor_held_high_counts_every_period(tmp_path):
    run = LorRun()
    run.pulses = [(run.ref_rise[20] + 1e-9, None)]
    assert figures_of(run, tmp_path / "loop.txt", frames=10)["lor_periods"] == 10


def test_no_lor_column_no_figure(loop_run, tmp_path):
    run = loop_run()
    path = tmp_path / "loop.txt"
    run.write(path)
    names = [name for name, _ in loop_figures.figures(loop_figures.read_run(path, run.n, run.vdd), 20)]
    assert "lor_periods" not in names and "lock" in names


def test_garbled_lor_fails(tmp_path):
    path = LorRun().write(tmp_path / "loop.txt")
    lines = path.read_text().splitlines(True)
    fields = lines[400].split()
    fields[-1] = "low"
    lines[400] = " ".join(fields) + "\n"
    path.write_text("".join(lines))
    with pytest.raises(MeasureError, match="not a number"):
        loop_figures.read_run(path, 12)
