# ============================================================================
# tests/test_crossed.py : crossed-corner table generator
# ============================================================================
import shutil
from pathlib import Path

import pytest

from fanburst import crossed

CASE = Path(__file__).parent / "cases" / "crossed"
BENCHES = ["bias", "stress"]


def generate(build, tmp_path, benches=BENCHES, notes=None):
    output = tmp_path / "crossed_corners.md"
    extra = ["--notes", str(notes)] if notes else []
    code = crossed.main([str(build), str(build / "corners.toml"), str(output), "--benches", *benches, *extra])
    return code, output.read_text()


def copy_case(tmp_path):
    build = tmp_path / "build"
    shutil.copytree(CASE, build)
    return build


def table_rows(text, section):
    body = text.split(section, 1)[1].split("\n## ", 1)[0]
    return [line for line in body.splitlines() if line.startswith("| ") and not line.startswith("| Row")
            and not line.startswith("| Bench") and not line.startswith("| Corner")]


def test_case_table_known_answer(tmp_path):
    code, text = generate(CASE, tmp_path)
    assert code == 1
    rows = table_rows(text, "## 2. Results")
    assert rows == [
        "| worst bias current against its design value | at most 10 | 0.52 % | 12.5 % (missed on the schematic) |",
        "| largest npn13G2 collector-emitter voltage | at most 1.6 | no figure (not measured) | 1.52 V |",
        "| largest npn13G2 base-collector forward bias | at most 0.4 | no figure (not measured) | "
        "0.45 V (missed on the schematic) |",
    ]
    assert "1 of 4 runs failed and 2 figures miss their limit" in text
    assert "began on 2026-12-20 at commit 463ad56, with uncommitted changes to 2 paths." in text


def test_case_corners_in_config_order(tmp_path):
    _, text = generate(CASE, tmp_path)
    assert "| Row | Limit | slow_cold | fast_hot |" in text
    assert table_rows(text, "## 1. Corners") == [
        "| slow_cold | ss | wcs | wcs | wcs | 2.375 | 1.14 | -5 |",
        "| fast_hot | ff | bcs | bcs | bcs | 2.375 | 1.14 | 105 |",
    ]


def test_failed_run_names_its_cause(tmp_path):
    _, text = generate(CASE, tmp_path)
    failed = table_rows(text, "## 3. Failed runs")
    assert failed == ["| stress | slow_cold | 1 | Error: stress bench exited 1 |"]


def test_unfinished_run_fails(tmp_path):
    build = tmp_path / "build"
    shutil.copytree(CASE, build)
    (build / "bias" / "fast_hot" / "exit").unlink()
    code, text = generate(build, tmp_path)
    assert code == 1
    assert "| bias | fast_hot |  | no exit code: the run did not finish |" in text
    assert "| worst bias current against its design value | at most 10 | 0.52 % | no run |" in text


def test_all_runs_passing_gives_zero(tmp_path):
    build = tmp_path / "build"
    shutil.copytree(CASE, build)
    code, text = generate(build, tmp_path, benches=["bias"])
    assert code == 0
    assert "Every run finished" in text


def test_missing_bench_folder_fails(tmp_path):
    code, text = generate(CASE, tmp_path, benches=["bias", "deser"])
    assert code == 1
    assert "| deser | slow_cold |" in text and "| deser | fast_hot |" in text


def test_garbled_table_raises(tmp_path):
    build = tmp_path / "build"
    shutil.copytree(CASE, build)
    table = build / "bias" / "slow_cold" / "signoff" / "spec" / "table.md"
    table.write_text(table.read_text().replace("| met on the schematic |", "| met |  extra |"))
    with pytest.raises(crossed.CrossedError):
        generate(build, tmp_path)
    table.write_text("| Row | Worst |\n|---|---|\n| a | 1 |\n")
    with pytest.raises(crossed.CrossedError):
        generate(build, tmp_path)


def test_missing_date_raises(tmp_path):
    build = tmp_path / "build"
    shutil.copytree(CASE, build)
    (build / "date").unlink()
    with pytest.raises(crossed.CrossedError):
        generate(build, tmp_path)


# ----------------------------------------------------------------------------
# Commit and tree state
# ----------------------------------------------------------------------------

def test_clean_tree_is_named(tmp_path):
    build = copy_case(tmp_path)
    (build / "changes").write_text("")
    (build / "commit").write_text("0123abcd\n")
    _, text = generate(build, tmp_path)
    assert "at commit 0123abcd, on a clean tree." in text
    assert "uncommitted" not in text


def test_one_changed_path_is_counted(tmp_path):
    build = copy_case(tmp_path)
    (build / "changes").write_text(" M Makefile\n")
    _, text = generate(build, tmp_path)
    assert "with uncommitted changes to 1 path." in text


def test_one_missed_figure_is_singular(tmp_path):
    code, text = generate(CASE, tmp_path, benches=["stress"])
    assert code == 1
    assert "1 of 2 runs failed and 1 figure misses its limit." in text


@pytest.mark.parametrize("name", ["commit", "changes"])
def test_missing_provenance_raises(tmp_path, name):
    build = copy_case(tmp_path)
    (build / name).unlink()
    with pytest.raises(crossed.CrossedError):
        generate(build, tmp_path)


@pytest.mark.parametrize("commit", ["", "fatal: not a git repository", "463ad5", "463AD56 dirty"])
def test_garbled_commit_raises(tmp_path, commit):
    build = copy_case(tmp_path)
    (build / "commit").write_text(commit)
    with pytest.raises(crossed.CrossedError):
        generate(build, tmp_path)


def test_garbled_changes_raises(tmp_path):
    build = copy_case(tmp_path)
    (build / "changes").write_text("fatal: not a git repository\n")
    with pytest.raises(crossed.CrossedError):
        generate(build, tmp_path)


# ----------------------------------------------------------------------------
# Failure notes
# ----------------------------------------------------------------------------

def test_failed_run_names_its_note(tmp_path):
    _, text = generate(CASE, tmp_path, notes=CASE / "notes")
    assert table_rows(text, "## 3. Failed runs") == [
        "| stress | slow_cold | 1 | Error: stress bench exited 1 | Stress at slow_cold: power-up stops |"]


def test_failed_run_without_note(tmp_path):
    build = copy_case(tmp_path)
    (build / "bias" / "fast_hot" / "exit").write_text("1\n")
    _, text = generate(build, tmp_path, notes=CASE / "notes")
    failed = table_rows(text, "## 3. Failed runs")
    assert failed[0].startswith("| bias | fast_hot | 1 |") and failed[0].endswith("| none yet |")
    assert failed[1].endswith("| Stress at slow_cold: power-up stops |")


def test_note_without_title_raises(tmp_path):
    notes = tmp_path / "notes"
    notes.mkdir()
    (notes / "crossed-stress-slow_cold.md").write_text("## 1. Failure\n")
    with pytest.raises(crossed.CrossedError):
        generate(CASE, tmp_path, notes=notes)


def test_note_of_a_passing_run_is_listed_as_an_earlier_failure(tmp_path):
    notes = tmp_path / "notes"
    shutil.copytree(CASE / "notes", notes)
    (notes / "crossed-bias-fast_hot.md").write_text("# Bias at fast_hot: reference drifts\n")
    _, text = generate(CASE, tmp_path, notes=notes)
    assert table_rows(text, "## 4. Failures of earlier runs") == [
        "| bias | fast_hot | Bias at fast_hot: reference drifts |"]
    assert table_rows(text, "## 3. Failed runs")[0].startswith("| stress | slow_cold |")


def test_no_earlier_failures_section_without_notes(tmp_path):
    _, text = generate(CASE, tmp_path, notes=CASE / "notes")
    assert "## 4." not in text
    assert "written by `make crossed`" in text
