"""Short tests of the datasheet's table of rows and its plots."""

import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import datasheet  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "datasheet"
CONFIG = str(CASES / "sheet.toml")
VALUES = (CASES / "values.csv").read_text()


def rows(doc, values=str(CASES / "values.csv")):
    return datasheet.main(["rows", values, "--run", "ci 12", "--doc", str(doc), "--config", CONFIG])


@pytest.fixture
def doc(tmp_path):
    path = tmp_path / "datasheet.md"
    shutil.copy(CASES / "datasheet.md", path)
    return path


@pytest.mark.parametrize("row, value, expected", [
    ({"min": 75}, 91.6, 16.6),
    ({"min": 75}, 72.5, -2.5),
    ({"max": 2}, 0.5, 1.5),
    ({"max": 2}, 2.25, -0.25),
    ({"min": -0.1, "max": 0.5}, 0.0, 0.1),
    ({"min": -0.1, "max": 0.5}, 0.45, 0.05),
    ({"min": -0.1, "max": 0.5}, -0.3, -0.2),
    ({"min": -0.1, "max": 0.5}, 0.7, -0.2),
])
def test_margin(row, value, expected):
    assert datasheet.margin(row, value) == pytest.approx(expected)


def test_table_between_markers(doc):
    assert rows(doc) == 0
    text = doc.read_text()
    assert text.startswith("# Datasheet\n\nThe table of rows follows.\n\n<!-- rows: begin -->\n")
    assert text.endswith("<!-- rows: end -->\n\nPlots follow the table.\n")
    assert "from ci 12," in text
    for line in [
        "| Efficiency, 10 mA, full range | at least 75% | tt vpk=4 | 91.6% | 16.6% | yes | schematic |",
        "| Efficiency, 10 mA, full range | at least 75% | ff_hot vpk=4 | 72.5% | -2.5% | no | schematic |",
        r"| Reverse charge \| full range | at most 2% | ff_hot vpk=4 | 2.25% | -0.25% | no | schematic |",
        "| eff_stretch | at least 85% | tt vpk=4 | 91.6% | 6.6% | stretch | schematic |",
        "| Model efficiency against transistors | at most 2 points | tt | 1.25 points | 0.75 points | yes | "
        "model against transistors |",
        "| Logic bench failures | at most 0 | | no value | | no | no netlist |",
        "| Switch gate during a ring dip | -0.1 to 0.5 V | tt | 0.1 V | 0.2 V | yes | extracted |",
        "| Switch gate during a ring dip | -0.1 to 0.5 V | ff_hot | -0.3 V | -0.2 V | no | extracted |",
    ]:
        assert line in text.splitlines()


def test_rewrite_twice_gives_the_same_page(doc):
    assert rows(doc) == 0
    first = doc.read_text()
    assert rows(doc) == 0
    assert doc.read_text() == first


@pytest.mark.parametrize("text", [
    "# Datasheet\n\n<!-- rows: begin -->\n",
    "# Datasheet\n\n<!-- rows: end -->\n",
    "<!-- rows: begin -->\n<!-- rows: end -->\n<!-- rows: begin -->\n<!-- rows: end -->\n",
    "<!-- rows: end -->\n<!-- rows: begin -->\n",
])
def test_missing_or_doubled_marker_fails(doc, text):
    doc.write_text(text)
    assert rows(doc) == 1
    assert doc.read_text() == text


@pytest.mark.parametrize("values", [
    VALUES.replace("eff_full,tt vpk=4,91.6,%,schematic", "eff_full,tt vpk=4,91.6,%"),
    VALUES.replace("91.6", "ninety"),
    VALUES.replace("0.5,%,schematic", "nan,%,schematic"),
    VALUES.replace("1.25,points", "1.25,%"),
    VALUES.replace("dip_gate,tt", "dip_gates,tt"),
    VALUES.replace(",configured", ",drawn"),
    VALUES + "\n",
    VALUES.replace("row,where,", "row,place,"),
    "row,where,value,unit,netlist\n",
    "",
])
def test_missing_or_garbled_line_fails(doc, tmp_path, values):
    path = tmp_path / "values.csv"
    path.write_text(values)
    before = doc.read_text()
    assert rows(doc, str(path)) == 1
    assert doc.read_text() == before


def test_no_values_file_fails(doc, tmp_path):
    assert rows(doc, str(tmp_path / "values.csv")) == 1


def test_where_of_a_sample():
    assert datasheet.where_parts("ss_cold vpk=5.0 sample 2") == ("ss_cold", {"vpk": 5.0}, "2")
    assert datasheet.where_parts("tt full=1, sigma of 40 samples") == ("tt", {"full": 1.0}, None)


def test_point_the_run_lacks_is_left_off(capsys):
    config, _ = datasheet.read_config(CONFIG)
    values = datasheet.read_values(CASES / "values.csv", config)
    assert datasheet.transistor(values, config, "eff_full", "tt", 4.0) == 91.6
    assert datasheet.transistor(values, config, "eff_full", "ff_hot", 3.0) is None
    assert "no eff_full at ff_hot, 3 V peak" in capsys.readouterr().err


def test_plots(tmp_path, capsys):
    from PIL import Image

    sweeps = [str(CASES / "sweep_tt.json"), str(CASES / "sweep_ff_hot.json")]
    assert datasheet.main(["plots", "--sweep", *sweeps, "--values", str(CASES / "values.csv"),
                           "--passive", str(CASES / "passive" / "tt_vpk_4.0"), "--out", str(tmp_path),
                           "--config", CONFIG]) == 0
    for name in ("datasheet_eff_load.png", "datasheet_eff_amplitude.png", "datasheet_reverse.png"):
        path = tmp_path / name
        assert Image.open(path).size == (700, 450)
        assert path.stat().st_size < 80_000
    errors = capsys.readouterr().err
    assert "no eff_light at ff_hot, 4 V peak" in errors
    assert "fixed_eff_pct at iload_ma 1 is not finite" in errors


def test_plots_without_passive_run_fail(tmp_path):
    (tmp_path / "tt_vpk_4.0").mkdir()
    assert datasheet.main(["plots", "--sweep", str(CASES / "sweep_tt.json"), "--values", str(CASES / "values.csv"),
                           "--passive", str(tmp_path / "tt_vpk_4.0"), "--out", str(tmp_path),
                           "--config", CONFIG]) == 1


def test_run_folders_fill_rows_the_csv_leaves_out(tmp_path):
    rows = {"eff_full": {"figure": "tran_full.eff_pct", "min": 75, "unit": "%", "at": {"vpk": [3, 4]}},
            "eff_mismatch": {"figure": "tran_full.eff_pct", "min": 75, "unit": "%", "samples": 4, "corners": ["tt"]}}
    logs = {"tt_vpk_3": "eff_pct = 89.5\nlock_ok = 1\n", "ss_cold_vpk_4": "lock_ok = 1\n",
            "tt_vpk_4_sample_1": "eff_pct = 91.5\n", "tt_vpk_5": "eff_pct = 92.0\n"}
    for name, text in logs.items():
        (tmp_path / "tran_full" / name).mkdir(parents=True)
        (tmp_path / "tran_full" / name / "post.log").write_text(text)
    found, missing = datasheet.run_values(tmp_path, rows, ["tt", "ss_cold"], {})
    assert found["eff_full"] == {"tt vpk=3": [(89.5, "run")]}
    assert missing["eff_full"] == ["ss_cold vpk=4"]
    assert found["eff_mismatch"] == {"tt vpk=4 sample 1": [(91.5, "run")]}
    assert datasheet.folder_where("ss_cold_vpk_5", ["tt", "ss_cold"]) == "ss_cold vpk=5"
    assert datasheet.folder_where("ff_hot_vpk_5", ["tt", "ss_cold"]) is None
