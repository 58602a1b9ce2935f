import subprocess
import sys
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "scripts" / "code_table.py"
sys.path.insert(0, str(SCRIPT.parent))
import code_table  # noqa: E402


def write_logs(root, corners):
    for corner, (b12, f12, b6, f6) in corners.items():
        folder = root / "spec" / "codes" / corner
        folder.mkdir(parents=True)
        (folder / "command.log").write_text(
            f"n6_band = {b6}\nn6_fine = {f6}\nn6_mhz = 300.0\n"
            f"n12_band = {b12}\nn12_fine = {f12}\nn12_mhz = 600.0\n")


def test_table_keeps_each_corner_and_n_apart(tmp_path):
    write_logs(tmp_path, {"typ": (24, 408, 9, 385), "slow": (29, 510, 12, 440), "fast": (18, 607, 5, 496)})
    out = subprocess.run([sys.executable, SCRIPT, tmp_path], capture_output=True, text=True, check=True).stdout
    assert "typ  {12 24 408 6 9 385}" in out
    assert "slow {12 29 510 6 12 440}" in out
    assert "fast {12 18 607 6 5 496}" in out


def test_missing_entry_fails(tmp_path):
    write_logs(tmp_path, {"typ": (24, 408, 9, 385), "slow": (29, 510, 12, 440), "fast": (18, 607, 5, 496)})
    log = tmp_path / "spec" / "codes" / "slow" / "command.log"
    log.write_text(log.read_text().replace("n12_fine = 510\n", ""))
    with pytest.raises(SystemExit, match="n12_fine"):
        code_table.main(tmp_path)


def test_missing_corner_fails(tmp_path):
    write_logs(tmp_path, {"typ": (24, 408, 9, 385)})
    with pytest.raises(FileNotFoundError):
        code_table.main(tmp_path)
