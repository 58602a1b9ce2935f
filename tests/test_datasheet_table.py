import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "datasheet"
sys.path.insert(0, str(ROOT / "scripts"))
import datasheet_table  # noqa: E402

RUN = "test run of commit 0000000"


@pytest.fixture
def case(tmp_path):
    shutil.copytree(CASE, tmp_path / "case")
    return tmp_path / "case"


def run(case, capsys, datasheet=True):
    argv = [str(case / "spec"), "--run", RUN, "--limits", str(case / "limits.toml"),
            "--codes", str(case / "codes.tcl"), "--results", str(case / "results.md")]
    if datasheet:
        argv += ["--datasheet", str(case / "datasheet.md")]
    status = datasheet_table.main(argv)
    return status, capsys.readouterr().err


def rows(text):
    return {line.split(" | ")[0].lstrip("| "): line for line in text.splitlines() if line.startswith("| ")}


# KNOWN TABLE

def test_results_of_a_known_table(case, capsys):
    status, error = run(case, capsys)
    assert status == 0, error
    text = (case / "results.md").read_text()
    assert RUN in text and "scripts/datasheet_table.py" in text
    table = rows(text)
    assert table["dco_range"] == ("| dco_range | least spare of the tuning range | at least 10 % "
                                  "| 21.3 % | 12 % | 10.5 % | met on the schematic | DCO bench, schematic |")
    # the worst sample is first at typ and fast and last at slow
    assert "| 1.50 ps | 2.60 ps | 2.20 ps |" in table["esed_mismatch"]
    assert "| 4.13 ps |  |  |" in table["model_jitter"]
    assert "model bench, model on schematic block runs" in table["model_jitter"]
    assert table["model_jitter_stretch"].startswith(
        "| model_jitter_stretch | integrated jitter, a model estimate (stretch) | at most 6 ps |")
    assert "| at most -35 dBc |  |  |  | not measured | loop bench |" in table["loop_spur"]
    assert list(table)[1:] == ["dco_range", "esed_mismatch", "model_jitter", "model_jitter_stretch", "loop_spur"]


def test_stored_codes_keep_corner_and_n_apart(case, capsys):
    status, error = run(case, capsys)
    assert status == 0, error
    text = (case / "datasheet.md").read_text()
    assert "old table" not in text
    assert text.startswith("# Datasheet\n\n## Stored codes\n\n")
    assert text.endswith(datasheet_table.CODES_END + "\n\n## After\n")
    table = rows(text)
    assert table["6"] == "| 6 | 300 | 9 | 415 | 12 | 472 | 5 | 534 |"
    assert table["9"] == "| 9 | 450 | 15 | 380 | 18 | 397 | 11 | 260 |"
    assert table["12"] == "| 12 | 600 | 21 | 523 | 24 | 676 | 17 | 391 |"
    assert "| slow | 12 | 28 | 664 | -0.018 | 78 | 76 |" in text
    assert "| fast | 6 | 5 | 496 | -0.089 | 58 | 56 |" in text
    assert text.count(RUN) == 2


def test_rerun_keeps_the_datasheet(case, capsys):
    assert run(case, capsys)[0] == 0
    first = (case / "datasheet.md").read_text()
    assert run(case, capsys)[0] == 0
    assert (case / "datasheet.md").read_text() == first


@pytest.mark.parametrize("order", [(1.0, 2.5), (2.5, 1.0)])
def test_worst_follows_the_limit(order):
    samples = [(value, "schematic") for value in order]
    assert datasheet_table.worst(samples, {"name": "high", "max": 3}) == 2.5
    assert datasheet_table.worst(samples, {"name": "low", "min": 0}) == 1.0


def test_numbers_keep_three_digits():
    assert [datasheet_table.number(value) for value in (29.032, 2.135, -29.96, 1.0, 0.306)] == \
        ["29.0", "2.14", "-30.0", "1", "0.306"]


# INPUTS THAT MUST FAIL

def test_missing_table_fails(case, capsys):
    (case / "spec" / "table.md").unlink()
    status, error = run(case, capsys)
    assert status == 1 and "table.md" in error
    assert not (case / "results.md").exists()


def test_garbled_table_fails(case, capsys):
    table = case / "spec" / "table.md"
    table.write_text(table.read_text().replace("| 4.125 | ps | typ |", "| 4.125 | ps typ |"))
    status, error = run(case, capsys)
    assert status == 1 and "line 5 has 7 columns" in error
    assert "old table" in (case / "datasheet.md").read_text()


def test_wrong_header_fails(case, capsys):
    table = case / "spec" / "table.md"
    table.write_text(table.read_text().replace("| Least | Greatest |", "| Greatest | Least |"))
    status, error = run(case, capsys)
    assert status == 1 and "header" in error


def test_unknown_row_fails(case, capsys):
    table = case / "spec" / "table.md"
    table.write_text(table.read_text().replace("reference spur at 600 MHz", "reference spur"))
    status, error = run(case, capsys)
    assert status == 1 and "matches no [[spec]] row" in error


def test_garbled_value_fails(case, capsys):
    values = case / "spec" / "values.csv"
    values.write_text(values.read_text().replace("slow sample 3,2.6,", "slow sample 3,2.6e,"))
    status, error = run(case, capsys)
    assert status == 1 and "'2.6e' is not a number" in error


def test_missing_code_figure_fails(case, capsys):
    log = case / "spec" / "dco" / "slow" / "command.log"
    log.write_text(log.read_text().replace("fine_n9 = 397\n", ""))
    status, error = run(case, capsys)
    assert status == 1 and "fine_n9 is missing" in error


def test_missing_trim_fails(case, capsys):
    log = case / "spec" / "esed_design" / "fast" / "command.log"
    log.write_text(log.read_text().replace("balance_dist_n6 = 56\n", ""))
    status, error = run(case, capsys)
    assert status == 1 and "balance_dist_n6 is missing" in error


def test_datasheet_without_markers_fails(case, capsys):
    sheet = case / "datasheet.md"
    sheet.write_text(sheet.read_text().replace(datasheet_table.CODES_END, ""))
    status, error = run(case, capsys)
    assert status == 1 and "stored-code markers" in error


def test_run_name_is_required(case):
    with pytest.raises(SystemExit):
        datasheet_table.main([str(case / "spec")])


# THE PROJECT'S OWN ROWS

def test_project_rows_follow_the_specification(tmp_path):
    spec = tmp_path / "spec.toml"
    spec.write_text('[[spec]]\nname = "a"\nfigure = "dco.a"\nmax = 1\nabout = "row a"\n')
    own = tmp_path / "own.toml"
    own.write_text('[[spec]]\nname = "b"\nfigure = "esed_design.b"\nmin = -0.2\nmax = 0.2\n'
                   'stretch = true\nabout = "row b"\n')
    limits = datasheet_table.read_limits([spec, own])
    assert [row["name"] for row in limits.values()] == ["a", "b"]
    assert datasheet_table.source_text(limits["row b"], {}) == "ESED design bench"
    assert datasheet_table.limit_text(limits["row b"]) == "-0.200 to 0.200"


def test_specification_without_rows_fails(tmp_path):
    empty = tmp_path / "spec.toml"
    empty.write_text('kind = "models"\n')
    with pytest.raises(datasheet_table.SheetError, match="no \\[\\[spec\\]\\] rows"):
        datasheet_table.read_limits([empty])
