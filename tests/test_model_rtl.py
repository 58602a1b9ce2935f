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
    for pattern, replacement in ((r"RELOCK_CYCLES = \d+;", "RELOCK_CYCLES = 100;"),
                                 (r"LOAD_OCTAVE = \d+;", "LOAD_OCTAVE = 7;"),
                                 (r"MULTIPLY_STEPS = \d+;", "MULTIPLY_STEPS = 3;"),
                                 (r"CONVERT_STEPS = \d+;", "CONVERT_STEPS = 9;"),
                                 (r"(sign_blank(?:_n)?\s*=\s*4'd)15;", r"\g<1>9;"),
                                 (r"(cal_wait\s*!=\s*2'd)2\)", r"\g<1>1)")):
        text, count = re.subn(pattern, replacement, path.read_text())
        assert count == 1, pattern
        path.write_text(text)
    sequence = rtl.read(path)
    assert sequence.load_settle == 5
    # three and nine arithmetic steps, the band hop check, then the wait
    assert sequence.load_cycles() == 3 + 9 + 1 + 5
    assert sequence.load_cycles(16) == 3 + 9 + 1 + 5 + 4 * 7
    assert sequence.relock_cycles == 100
    assert sequence.sign_blank == 9
    assert sequence.realign_cycles == 2


def test_fixed_settling_wait_reads_too(tmp_path):
    # the LOAD state's wait as one count, with no octaves of the band step
    text, count = re.subn(r"load_wait = 11'\(LOAD_SETTLE\);\s*for \(int octave[^;]*;[^;]*;[^)]*\)\s*"
                          r"if \([^)]*\)\)\s*load_wait = load_wait \+ 11'\(LOAD_OCTAVE\);",
                          "", TEXT)
    assert count == 1
    text = text.replace("search_timer == load_wait - 11'd1", "search_timer == 11'(LOAD_SETTLE - 1)")
    path = tmp_path / "fixed.sv"
    path.write_text(text)
    sequence = rtl.read(path)
    assert sequence.octave_cycles == 0
    assert sequence.load_cycles(16) == sequence.load_cycles(0) == rtl.read().load_cycles(0)


def test_present_logic_parses():
    sequence = rtl.read()
    assert sequence.lock_window == 16
    assert sequence.dist_every == 4
    assert (sequence.load_step, sequence.preload_step, sequence.search_step) == (1, 2, 4)
    assert (sequence.walk_miss_step, sequence.walk_run, sequence.walk_step, sequence.middle_fraction) == (1, 2, 2, 4)
    assert sequence.walk_reach == 2


def test_walk_counts_follow_the_file(tmp_path):
    path = edited(tmp_path, r"(fine_run\s*==\s*2'd)2\) begin\s*d\.fine_step = 3'd2;",
                  "\\g<1>1) begin d.fine_step = 3'd4;")
    sequence = rtl.read(path)
    assert (sequence.walk_run, sequence.walk_step) == (1, 4)


def test_walk_reach_follows_the_file(tmp_path):
    path = edited(tmp_path, r"(fine_far    = \(\{1'b0, q\.fine_code\} > \{1'b0, q\.fine_anchor\} \+ 11'd)2", "\\g<1>5")
    assert rtl.read(path).walk_reach == 5


def test_relock_moves_with_the_settling_wait(tmp_path):
    target = sequencer.Target(50e6, 12, 110e-6, 200e-12, 0.3, 60e-12)
    before = rtl.read()
    shorter = rtl.read(edited(tmp_path, r"LOAD_SETTLE = \d+;", f"LOAD_SETTLE = {before.load_settle - 8};"))
    cycles = sequencer.relock_cycles(target, 512, 512, before).cycles
    assert sequencer.relock_cycles(target, 512, 512, shorter).cycles == cycles - 8


@pytest.mark.parametrize("pattern, replacement", [
    (r"localparam int LOAD_SETTLE = ", "localparam int LOAD_WAIT = "),
    (r"5'\(CONVERT_STEPS - 1\)", "5'(CONVERT_STEPS)"),
    (r"octave < 5; octave\+\+\)", "octave < 5; octave += 2)"),
    (r"localparam int LOCK_WINDOW = \d+;", ""),
    (r"(sign_blank(?:_n)?\s*=\s*)4'd15;", r"\g<1>SIGN_BLANK;"),
    (r"relock_pending \? 3'd1 : ", ""),
    (r"if \(q\.fine_first\) d\.fine_step = 3'd1;", ""),
    (r"fine_target     = fine_middle;", "fine_target     = q.fine_code;"),
    (r"!q\.fine_realigned && fine_far\) begin", "fine_far) begin"),
    (r"fine_far    = \(\{1'b0, q\.fine_code\} > \{1'b0, q\.fine_anchor\} \+ 11'd2", "fine_far = ({1'b0, q.fine_code} > q.fine_anchor + 11'd2"),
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


def test_watchdog_follows_the_file(tmp_path):
    assert rtl.watchdog() == rtl.Watchdog(detect_edges=3, gap_margin=2)
    path = edited(tmp_path, r"period_last, 1'b0\} \+ 10'd2;", "period_last, 1'b0} + 10'd5;")
    assert rtl.watchdog(path).gap_margin == 5


def test_watchdog_gap_count_outside_tracking_only_fails(tmp_path):
    path = edited(tmp_path, r"if \(\{2'b00, period_count\} > period_limit\n",
                  "if ((!tracking_sync[1] && {2'b00, period_count} > period_limit)\n")
    with pytest.raises(rtl.RtlError):
        rtl.watchdog(path)
    with pytest.raises(rtl.RtlError):
        rtl.watchdog(tmp_path / "absent.sv")
