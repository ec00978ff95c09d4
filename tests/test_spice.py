import pytest

from gelpatch import spice

DIVIDER = """* divider
v1 a 0 3
r1 a b 1k
r2 b 0 2k
.control
op
let half = v(b) / 2
print half
.endc
.end
"""


def test_run_returns_printed_figures(tmp_path):
    figures = spice.run(DIVIDER, str(tmp_path), "divider", ["half"])
    assert figures["half"] == pytest.approx(1.0)


def test_run_fails_on_a_missing_figure(tmp_path):
    with pytest.raises(spice.SpiceError, match="no figure gain"):
        spice.run(DIVIDER, str(tmp_path), "divider", ["half", "gain"])


def test_run_fails_on_an_ngspice_error(tmp_path):
    with pytest.raises(spice.SpiceError):
        spice.run(DIVIDER.replace("r2 b 0 2k", "r2 b 0 twok"), str(tmp_path), "divider", ["half"])


def test_table_reads_named_columns(tmp_path):
    path = tmp_path / "t.txt"
    path.write_text("time v(a) i(v1)\n0 1 -2\n1e-9 3 -4\n")
    columns = spice.table(str(path), ["v(a)", "i(v1)"])
    assert list(columns["v(a)"]) == [1, 3] and list(columns["i(v1)"]) == [-2, -4]


@pytest.mark.parametrize("text", ["time v(a)\n0 1\n1e-9 x\n", "time v(b)\n0 1\n1e-9 2\n", ""])
def test_table_fails_on_garbled_or_missing_columns(tmp_path, text):
    path = tmp_path / "t.txt"
    path.write_text(text)
    with pytest.raises(spice.SpiceError):
        spice.table(str(path), ["v(a)"])


def test_corner_outside_signoff_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(spice.SpiceError, match="SIGNOFF_HEADER"):
        spice.corner()
