# =============================================================================
# test_run_times.py   bench run times from run folders
# =============================================================================
import os

import pytest

from tools import run_times


def make_run(root, relative, start, end, cpu=None, deck=False, inner=None):
    folder = root / relative
    folder.mkdir(parents=True)
    name = "run.log" if deck else "command.log"
    marker = folder / f"{name}.cmd"
    marker.write_text("bash -c 'true'\n")
    log = folder / name
    log.write_text("x = 1\n" + ("" if cpu is None else f"run took {cpu} s of CPU\n"))
    os.utime(marker, (start, start))
    os.utime(log, (end, end))
    if inner is not None:
        nested = folder / "group0"
        nested.mkdir()
        (nested / "run.log").write_text("")
        os.utime(nested / "run.log", (inner, inner))
    return folder


# -----------------------------------------------------------------------------
# Known answers
# -----------------------------------------------------------------------------
def test_groups_runs_and_times(tmp_path):
    make_run(tmp_path, "spec/trim/tt_sample_1", 1000, 1060, cpu=30)
    make_run(tmp_path, "spec/trim/tt_sample_2", 1030, 1150, cpu=50.5)
    make_run(tmp_path, "spec/memory/ss_cold", 1120, 1300, deck=True)
    rows = run_times.table(run_times.runs(tmp_path))
    assert [row[0] for row in rows] == ["spec/trim", "spec/memory"]
    group, count, start, end, shortest, longest, minutes, cpu = rows[0]
    assert count == 2 and start == 0 and end == pytest.approx(2.5)
    assert (shortest, longest) == (60, 120)
    assert minutes == pytest.approx(3.0) and cpu == pytest.approx(80.5 / 60)
    assert rows[1][2] == pytest.approx(2.0) and rows[1][3] == pytest.approx(5.0)
    assert rows[1][7] is None


def test_order_follows_start_not_name(tmp_path):
    make_run(tmp_path, "spec/alpha/tt", 2000, 2010, cpu=1)
    make_run(tmp_path, "spec/beta/tt", 1000, 1010, cpu=1)
    assert [row[0] for row in run_times.table(run_times.runs(tmp_path))] == \
        ["spec/beta", "spec/alpha"]


def test_inner_folders_end_the_run_and_are_not_runs(tmp_path):
    make_run(tmp_path, "spec/converter/tt", 1000, 1100, cpu=900, inner=1700)
    (found,) = run_times.runs(tmp_path)
    assert found.wall == 700 and found.group == "spec/converter"


def test_cpu_needs_every_run(tmp_path):
    make_run(tmp_path, "spec/model/tt_sample_1", 1000, 1100, cpu=40)
    make_run(tmp_path, "spec/model/tt_sample_2", 1000, 1100)
    assert run_times.table(run_times.runs(tmp_path))[0][7] is None


def test_markdown_says_what_was_not_printed(tmp_path):
    make_run(tmp_path, "spec/memory/tt", 1000, 1090, deck=True)
    lines = run_times.markdown(run_times.table(run_times.runs(tmp_path)))
    assert lines[2] == "| spec/memory | 1 | 0.0 | 1.5 | 90 | 90 | 1.5 | not printed |"


# -----------------------------------------------------------------------------
# Missing and garbled input
# -----------------------------------------------------------------------------
def test_missing_folder_fails(tmp_path):
    assert run_times.main([str(tmp_path / "absent")]) == 1


def test_folder_without_runs_fails(tmp_path):
    (tmp_path / "spec").mkdir()
    assert run_times.main([str(tmp_path)]) == 1


def test_missing_log_fails(tmp_path):
    folder = make_run(tmp_path, "spec/trim/tt_sample_1", 1000, 1060, cpu=30)
    (folder / "command.log").unlink()
    with pytest.raises(run_times.TimeError, match="missing log"):
        run_times.runs(tmp_path)


def test_cpu_printed_twice_fails(tmp_path):
    folder = make_run(tmp_path, "spec/trim/tt_sample_1", 1000, 1060, cpu=30)
    with open(folder / "command.log", "a") as log:
        log.write("run took 31 s of CPU\n")
    with pytest.raises(run_times.TimeError, match="2 times"):
        run_times.runs(tmp_path)


def test_run_without_group_fails(tmp_path):
    make_run(tmp_path, "tt", 1000, 1060)
    with pytest.raises(run_times.TimeError, match="no group"):
        run_times.runs(tmp_path)


def test_prints_a_table(tmp_path, capsys):
    make_run(tmp_path, "spec/trim/tt_sample_1", 1000, 1060, cpu=30)
    assert run_times.main([str(tmp_path)]) == 0
    assert "| spec/trim | 1 | 0.0 | 1.0 | 60 | 60 | 1.0 | 0.5 |" in capsys.readouterr().out


def test_reads_the_line_that_benches_print():
    from pon_trim import spice
    (found,) = run_times.CPU.findall(spice.cpu_line() + "\n")
    assert float(found) >= 0
