import re

import pytest

from model import rtl, sequencer

TEXT = rtl.RTL.read_text()


def edited(tmp_path, pattern, replacement):
    text, count = re.subn(pattern, replacement, TEXT)
    assert count == 1, f"{pattern} matched {count} times"
    path = tmp_path / "reatick_loop.sv"
    path.write_text(text)
    return path


def test_every_count_follows_the_file(tmp_path):
    path = edited(tmp_path, r"LOAD_SETTLE = \d+;", "LOAD_SETTLE = 5;")
    path.write_text(re.sub(r"RELOCK_CYCLES = \d+;", "RELOCK_CYCLES = 100;", path.read_text()))
    path.write_text(re.sub(r"sign_blank_n = 4'd\d+;", "sign_blank_n = 4'd9;", path.read_text()))
    path.write_text(path.read_text().replace("if (cal_wait != 2'd2) begin\n          cal_wait_n = cal_wait + 2'd1;\n"
                                             "          align_n",
                                             "if (cal_wait != 2'd1) begin\n          cal_wait_n = cal_wait + 2'd1;\n"
                                             "          align_n"))
    sequence = rtl.read(path)
    assert sequence.load_settle == 5
    assert sequence.load_cycles == sequence.multiply_steps + sequence.divide_steps + 1 + 5
    assert sequence.relock_cycles == 100
    assert sequence.sign_blank == 9
    assert sequence.realign_cycles == 2


def test_present_logic_parses():
    sequence = rtl.read()
    assert sequence.lock_window == 16
    assert sequence.dist_every == 4
    assert (sequence.load_step, sequence.preload_step, sequence.search_step) == (1, 2, 4)


def test_relock_moves_with_the_settling_wait(tmp_path):
    target = sequencer.Target(50e6, 12, 110e-6, 200e-12, 0.3, 60e-12)
    before = rtl.read()
    shorter = rtl.read(edited(tmp_path, r"LOAD_SETTLE = \d+;", f"LOAD_SETTLE = {before.load_settle - 8};"))
    cycles = sequencer.relock_cycles(target, 512, 512, before).cycles
    assert sequencer.relock_cycles(target, 512, 512, shorter).cycles == cycles - 8


@pytest.mark.parametrize("pattern, replacement", [
    (r"localparam int LOAD_SETTLE = ", "localparam int LOAD_WAIT = "),
    (r"localparam int LOCK_WINDOW = \d+;", ""),
    (r"sign_blank_n = 4'd15;", "sign_blank_n = SIGN_BLANK;"),
    (r"fine_step_n     = searched \? 3'd4 : relock_pending \? 3'd1 : 3'd2;",
     "fine_step_n     = searched ? 3'd4 : 3'd2;"),
])
def test_missing_or_renamed_count_fails(tmp_path, pattern, replacement):
    with pytest.raises(rtl.RtlError):
        rtl.read(edited(tmp_path, pattern, replacement))


def test_comment_or_double_definition_fails(tmp_path):
    # a constant that survives only in a comment is missing
    with pytest.raises(rtl.RtlError):
        rtl.read(edited(tmp_path, r"localparam int RELOCK_CYCLES = (\d+);", r"// RELOCK_CYCLES = \1;"))
    with pytest.raises(rtl.RtlError):
        rtl.read(edited(tmp_path, r"(localparam int MISS_LIMIT = \d+;)", r"\1\n  localparam int MISS_LIMIT = 4;"))
    with pytest.raises(rtl.RtlError):
        rtl.read(edited(tmp_path, r"localparam int FINE_CLAMP = \d+;", "localparam int FINE_CLAMP = 0;"))
    with pytest.raises(rtl.RtlError):
        rtl.read(tmp_path / "absent.sv")
