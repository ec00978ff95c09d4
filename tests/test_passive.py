import pytest

from gelpatch import passive, spice

LOG = "eff_pct = 51.5\nvrect_v = 2.97\niload_ma = 9.88\nreverse_pct = 65.2\n"


def run_folder(tmp_path, name, text):
    folder = tmp_path / name
    folder.mkdir()
    (folder / "command.log").write_text(text)
    return str(folder)


def test_page_rows_by_corner_and_peak(tmp_path):
    first = run_folder(tmp_path, "tt_vpk_4.0", LOG)
    second = run_folder(tmp_path, "ff_hot_vpk_3.0", LOG.replace("51.5", "47.25"))
    text = passive.page([first, second])
    rows = [line for line in text.splitlines() if line.startswith("| ff_hot") or line.startswith("| tt")]
    assert rows == ["| ff_hot | 3 | 2.970 | 9.88 | 47.2 | 65.2 |", "| tt | 4 | 2.970 | 9.88 | 51.5 | 65.2 |"]


@pytest.mark.parametrize("text", [LOG.replace("vrect_v = 2.97\n", ""), LOG.replace("9.88", "nine"), ""])
def test_missing_or_garbled_figure_fails(tmp_path, text):
    with pytest.raises(spice.SpiceError):
        passive.page([run_folder(tmp_path, "tt_vpk_4.0", text)])


def test_no_log_fails(tmp_path):
    (tmp_path / "tt_vpk_4.0").mkdir()
    with pytest.raises(spice.SpiceError):
        passive.page([str(tmp_path / "tt_vpk_4.0")])
