# =============================================================================
# test_records.py   run records and the datasheet's record reader
# =============================================================================
import shutil
from pathlib import Path

import pytest

from tools import datasheet_plots, record_runs

CASES = Path(__file__).parent / "cases" / "records"
RUNS = CASES / "runs"


def runs_copy(tmp_path):
    copy = tmp_path / "runs"
    shutil.copytree(RUNS, copy)
    return copy


def record(tmp_path, runs=RUNS, corners="tt,ss_hot", samples=0):
    path = tmp_path / "record.csv"
    status = record_runs.main([str(runs), str(path), "--bench", "trim_sweep",
                               "--corners", corners, "--samples", str(samples),
                               "--wall", "20", "--commit", "abc1234"])
    return status, path


# -----------------------------------------------------------------------------
# Run folders to records
# -----------------------------------------------------------------------------
def test_record_keeps_printed_figures_and_names_the_run(tmp_path):
    status, path = record(tmp_path)
    assert status == 0
    title, columns, tt, ss_hot = path.read_text().splitlines()
    assert title.startswith("# trim_sweep, tt ss_hot, no mismatch, seed 1, extracted latch preamp")
    assert "commit abc1234" in title and "wall time 20 s" in title
    assert "--corner tt,ss_hot --samples 0" in title
    assert columns == "corner,sample,seed,monotonic,max_step_mv,reach_mv,offset_code0_mv"
    assert tt.split(",")[:5] == ["tt", "0", "1", "1.0000000000e+00", "1.4246414816e+00"]
    assert ss_hot.split(",")[-1] == "-2.147214492e+01"


def test_corner_order_follows_the_command(tmp_path):
    status, path = record(tmp_path, corners="ss_hot,tt")
    assert status == 0
    rows = path.read_text().splitlines()[2:]
    assert [row.split(",")[0] for row in rows] == ["ss_hot", "tt"]


def test_missing_run_fails(tmp_path):
    status, path = record(tmp_path, corners="tt,ss_cold")
    assert status == 1
    assert not path.exists()


def test_missing_samples_fail(tmp_path):
    status, _ = record(tmp_path, samples=2)
    assert status == 1


def test_failed_run_fails(tmp_path):
    runs = runs_copy(tmp_path)
    log = runs / "spec" / "trim_sweep" / "ss_hot" / "run.log"
    log.write_text(log.read_text() + "Error: measurement offset failed\n")
    assert record(tmp_path, runs)[0] == 1


def test_run_without_a_figure_fails(tmp_path):
    runs = runs_copy(tmp_path)
    (runs / "spec" / "trim_sweep" / "tt" / "run.log").write_text("Note: no figures\n")
    assert record(tmp_path, runs)[0] == 1


def test_runs_with_different_figures_fail(tmp_path):
    runs = runs_copy(tmp_path)
    log = runs / "spec" / "trim_sweep" / "tt" / "run.log"
    log.write_text(log.read_text().replace("reach_mv", "reach_v"))
    assert record(tmp_path, runs)[0] == 1


def test_conflicting_repeat_fails():
    with pytest.raises(record_runs.RecordError):
        record_runs.printed("step = 1.0\nstep = 2.0\n")
    assert float(record_runs.printed("step = 1.0\nstep = 1.0e+00\n")["step"]) == 1.0


def test_missing_seed_fails(tmp_path):
    runs = runs_copy(tmp_path)
    deck = runs / "spec" / "trim_sweep" / "tt" / "run.sp"
    deck.write_text(deck.read_text().replace(".option seed=1", ""))
    assert record(tmp_path, runs)[0] == 1


# -----------------------------------------------------------------------------
# Records read by the datasheet curves
# -----------------------------------------------------------------------------
def test_reader_reads_numbers_by_name(tmp_path):
    _, path = record(tmp_path)
    rows = datasheet_plots.read_record(path, ["corner", "sample", "max_step_mv"])
    assert [row["corner"] for row in rows] == ["tt", "ss_hot"]
    assert rows[0]["max_step_mv"] == pytest.approx(1.4246414816)
    assert rows[1]["max_step_mv"] == pytest.approx(1.4147533547)


def test_spectrum_frequency_in_mhz_is_read_in_hz():
    rows = datasheet_plots.read_record(CASES / "spectrum_mhz.csv",
                                       datasheet_plots.SPECTRUM_COLUMNS)
    assert [row["frequency"] for row in rows] == pytest.approx([0.25e6, 0.5e6])
    assert [row["dbfs"] for row in rows] == pytest.approx([-80.5, -0.5])


@pytest.mark.parametrize("name, columns", [
    ("linearity_garbled.csv", datasheet_plots.LINEARITY_COLUMNS),
    ("linearity_short_row.csv", datasheet_plots.LINEARITY_COLUMNS),
    ("step_no_reach.csv", datasheet_plots.STEP_COLUMNS),
    ("absent.csv", datasheet_plots.STEP_COLUMNS),
])
def test_garbled_or_missing_record_fails(name, columns):
    with pytest.raises(datasheet_plots.RecordError):
        datasheet_plots.read_record(CASES / name, columns)


def test_missing_corner_fails():
    rows = [{"corner": "tt"}, {"corner": "ss_hot"}]
    assert list(datasheet_plots.by_corner(rows, ["ss_hot", "tt"])) == ["ss_hot", "tt"]
    with pytest.raises(datasheet_plots.RecordError):
        datasheet_plots.by_corner(rows, ["tt", "ff_cold"])


def test_model_records_are_optional_but_checked(tmp_path):
    assert datasheet_plots.optional(tmp_path, "model_linearity.csv",
                                    datasheet_plots.LINEARITY_COLUMNS) is None
    shutil.copy(CASES / "linearity_garbled.csv", tmp_path / "model_linearity.csv")
    with pytest.raises(datasheet_plots.RecordError):
        datasheet_plots.optional(tmp_path, "model_linearity.csv",
                                 datasheet_plots.LINEARITY_COLUMNS)


def test_plots_stop_on_a_missing_trim_record(tmp_path, capsys):
    assert datasheet_plots.main(["--records", str(tmp_path), "--out", str(tmp_path / "out")]) == 1
    assert "trim_sweep_corners.csv: record missing" in capsys.readouterr().err
    assert not (tmp_path / "out").exists()


def test_command_bench_samples_keep_their_seeds(tmp_path):
    path = tmp_path / "trim.csv"
    status = record_runs.main([str(RUNS), str(path), "--bench", "trim", "--corners", "tt",
                               "--samples", "2", "--wall", "30", "--commit", "abc1234"])
    assert status == 0
    title, columns, first, second = path.read_text().splitlines()
    assert "2 samples, seeds 1 to 2, extracted preamp" in title
    assert columns == "corner,sample,seed,offset_mv,code,residual_signed_mv"
    assert first == "tt,1,1,0.843306,15,0.494888"
    assert second == "tt,2,2,-2.5,17,-0.3"


def test_failed_command_bench_fails(tmp_path):
    runs = runs_copy(tmp_path)
    log = runs / "spec" / "trim" / "tt_sample_2" / "command.log"
    log.write_text("trim bench failed: latch undecided 6.8 ns after the clock edge\n")
    status = record_runs.main([str(runs), str(tmp_path / "trim.csv"), "--bench", "trim",
                               "--corners", "tt", "--samples", "2", "--wall", "30"])
    assert status == 1


def test_given_command_names_the_run(tmp_path):
    path = tmp_path / "record.csv"
    status = record_runs.main([str(RUNS), str(path), "--bench", "trim_sweep", "--corners", "tt",
                               "--samples", "0", "--wall", "9", "--commit", "abc1234",
                               "--command", "signoff run signoff/preamp.toml -j 2"])
    assert status == 0
    assert "run as 'signoff run signoff/preamp.toml -j 2'" in path.read_text().splitlines()[0]


def test_chosen_figures_skip_a_search_and_must_be_printed(tmp_path):
    log = "held = 1.8\nheld = 1.0e-06\ndecision_ns = 1.02\nsource_kohm = 122.7\n"
    assert record_runs.printed(log, ["source_kohm", "decision_ns"]) == {
        "decision_ns": "1.02", "source_kohm": "122.7"}
    runs = runs_copy(tmp_path)
    path = tmp_path / "chosen.csv"
    common = [str(runs), str(path), "--bench", "trim_sweep", "--corners", "tt,ss_hot",
              "--samples", "0", "--wall", "9", "--commit", "abc1234"]
    assert record_runs.main(common + ["--figures", "reach_mv,max_step_mv"]) == 0
    assert path.read_text().splitlines()[1] == "corner,sample,seed,reach_mv,max_step_mv"
    assert record_runs.main(common + ["--figures", "reach_mv,gain"]) == 1
