"""Operating-point attempts of benches/lib/core.tcl, against a stand-in ngspice.

The stand-in is a shell script on PATH that answers each attempt as the
ATTEMPTS file says: "fail" writes the transient operating point's message on
stderr and then sleeps for ten minutes in its place, as a long analysis would;
"pass" prints a figure. An attempt that is not stopped runs into the call's
time-out, which fails the test.
"""
import os
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

STAND_IN = """#!/bin/sh
n=$(cat "$ATTEMPT_LOG" 2>/dev/null | wc -l)
echo "$1" >> "$ATTEMPT_LOG"
answer=$(sed -n "$((n + 1))p" "$ATTEMPTS")
if [ "$answer" = fail ]; then
    echo "Note: Transient op started" >&2
    exec sleep 600
fi
echo "figure = 1"
"""

CALL = """
source benches/lib/core.tcl
set deck "title\\n.option method=trap gminsteps=0\\n.control\\ntran 1p 1n\\n.endc\\n.end"
if {[catch {run_ngspice probe $deck} message]} {
    puts "ERROR $message"
} else {
    puts "FIGURE [value $message figure]"
}
"""


def run(tmp_path, answers):
    bin_dir = tmp_path / "bin"
    bin_dir.mkdir()
    stand_in = bin_dir / "ngspice"
    stand_in.write_text(STAND_IN)
    stand_in.chmod(0o755)
    (tmp_path / "attempts").write_text("\n".join(answers) + "\n")
    env = dict(os.environ,
               PATH=f"{bin_dir}:{os.environ['PATH']}",
               ATTEMPTS=str(tmp_path / "attempts"),
               ATTEMPT_LOG=str(tmp_path / "attempt.log"),
               SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD="1.2", SIGNOFF_CORNER="typ",
               SIGNOFF_HEADER="header.spice", SIGNOFF_NETLIST="cells.spice")
    result = subprocess.run(["tclsh"], input=CALL, text=True, capture_output=True,
                            cwd=ROOT, env=env, timeout=120)
    attempts = (tmp_path / "attempt.log").read_text().splitlines()
    return result.stdout.strip(), len(attempts)


def test_failed_operating_point_stops_before_the_analysis(tmp_path):
    out, attempts = run(tmp_path, ["fail", "pass"])
    assert out == "FIGURE 1"
    assert attempts == 2


def test_passing_first_attempt_is_the_only_one(tmp_path):
    out, attempts = run(tmp_path, ["pass", "fail"])
    assert out == "FIGURE 1"
    assert attempts == 1


def test_every_attempt_failing_is_an_error(tmp_path):
    out, attempts = run(tmp_path, ["fail"] * 5)
    assert out.startswith("ERROR no operating point for probe in 5 attempts")
    assert attempts == 5
