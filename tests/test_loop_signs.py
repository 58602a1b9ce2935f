import numpy as np
import pytest

import loop_figures
from conftest import T_REF
from edges import MeasureError


def code_trace(run, codes):
    """FINE that takes codes[k] half a reference period before REF rising edge k."""
    time, value = [0.0], [float(codes[0])]
    for instant, code in zip(run.ref_rise - T_REF / 2, codes):
        if instant > 0:
            time += [instant, instant + 50e-12]
            value += [value[-1], float(code)]
    time.append(run.stop)
    value.append(value[-1])
    return np.array(time), np.array(value)


def signs_of(run, path, frames=20):
    run.write(path)
    return loop_figures.decision_signs(loop_figures.read_run(path, run.n, run.vdd), frames)


def dithered(loop_run, dec_low_above=True):
    """Locked run whose FINE sits one code above 524 where DEC is low and one below where it is high."""
    run = loop_run()
    slow = run.dec.astype(bool)
    codes = np.where(slow, 523, 525) if dec_low_above else np.where(slow, 525, 523)
    run.fine = code_trace(run, codes)
    return run


def test_right_signs(loop_run, tmp_path):
    assert signs_of(dithered(loop_run), tmp_path / "loop.txt") == (1, 10, 10)


def test_swapped_signs(loop_run, tmp_path):
    right, above, below = signs_of(dithered(loop_run, False), tmp_path / "loop.txt")
    assert (right, above, below) == (0, 10, 10)


def test_one_wrong_decision(loop_run, tmp_path):
    run = dithered(loop_run)
    codes = np.where(run.dec.astype(bool), 523, 525)
    codes[25] = 523 if codes[25] == 525 else 525
    run.fine = code_trace(run, codes)
    assert signs_of(run, tmp_path / "loop.txt")[0] == 0


def test_codes_at_the_median_are_left_out(loop_run, tmp_path):
    # periods at 524 take either sign and count on neither side
    run = loop_run()
    codes = np.where(run.dec.astype(bool), 523, 525)
    codes[10::5] = 524
    run.fine = code_trace(run, codes)
    right, above, below = signs_of(run, tmp_path / "loop.txt")
    assert right == 1 and above + below < 20


def test_constant_fine_shows_no_sign(loop_run, tmp_path):
    run = loop_run()
    run.fine = code_trace(run, np.full(run.periods + 1, 524))
    assert signs_of(run, tmp_path / "loop.txt") == (0, 0, 0)


def test_distortion_periods_carry_no_decision(loop_run, tmp_path):
    run = dithered(loop_run)
    run.en_dist[:] = 1
    with pytest.raises(MeasureError, match="no frequency decision"):
        signs_of(run, tmp_path / "loop.txt")


def test_signs_need_fine(loop_run, tmp_path):
    with pytest.raises(MeasureError, match="missing column 'fine'"):
        signs_of(loop_run(), tmp_path / "loop.txt")
