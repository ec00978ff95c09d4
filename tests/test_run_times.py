"""Short tests of the run-time report."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import run_times  # noqa: E402

LOG = """Transient timepoints = 40000
Accepted timepoints = 36000
Rejected timepoints = 4000
Total analysis time (seconds) = 410.5
Transient analysis time = 410.4
CPU time (seconds) = 412.25
"""


def write_run(folder, bench, point, text):
    run = folder / "spec" / bench / point
    run.mkdir(parents=True)
    (run / "run.log").write_text(text)


def test_log_figures():
    assert run_times.read_log(LOG) == (410.5, 412.25, 36000)


def test_log_without_figures():
    assert run_times.read_log("Note: no analysis\n") == (None, None, None)


def test_total_counts_cpu_first(tmp_path):
    write_run(tmp_path, "tran_full", "tt_vpk_4.0", LOG)
    write_run(tmp_path, "dline", "tt", "Total analysis time (seconds) = 60\n")
    rows = run_times.times(tmp_path)
    assert [row[0] for row in rows] == ["dline", "tran_full"]
    seconds, estimated, missing = run_times.total_cpu(rows)
    assert seconds == pytest.approx(472.25)
    assert (estimated, missing) == (1, 0)


def test_report_fails_on_a_run_without_times(tmp_path, capsys):
    write_run(tmp_path, "tran_full", "tt_vpk_4.0", LOG)
    write_run(tmp_path, "tran_light", "tt_vpk_4.0", "Error: timestep too small\n")
    assert run_times.main(["run_times", str(tmp_path)]) == 1
    out = capsys.readouterr().out
    assert "36000 time points" in out
    assert "total CPU time of 2 runs: 6.9 min" in out
    assert "incomplete: 1 runs" in out


def test_missing_folder_fails(tmp_path):
    assert run_times.main(["run_times", str(tmp_path / "none")]) == 1


def test_command_bench_counts_its_cpu(tmp_path):
    write_run(tmp_path, "tran_full", "tt_vpk_4", LOG)
    run = tmp_path / "spec" / "model" / "tt"
    run.mkdir(parents=True)
    (run / "command.log").write_text("eta_error_pts = 0.3\ncpu_s = 250.5\n")
    rows = run_times.times(tmp_path)
    assert sorted(row[0] for row in rows) == ["model", "tran_full"]
    assert run_times.total_cpu(rows) == (412.25 + 250.5, 0, 0)
