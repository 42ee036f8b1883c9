import pytest

from measure.common import MeasureError, emit, read_figures, read_table


def test_table_columns(tmp_path):
    path = tmp_path / "data.txt"
    path.write_text("time v(a) v(b)\n0 1 2\n1e-9 3 4\n")
    table = read_table(path, ["time", "v(b)"])
    assert list(table["v(b)"]) == [2, 4]
    assert table["time"][1] == 1e-9


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        read_table(tmp_path / "none.txt")


def test_missing_column_fails(tmp_path):
    path = tmp_path / "data.txt"
    path.write_text("time v(a)\n0 1\n")
    with pytest.raises(MeasureError, match="no column"):
        read_table(path, ["v(b)"])


def test_garbled_row_fails(tmp_path):
    path = tmp_path / "data.txt"
    path.write_text("time v(a)\n0 1\n1 nan?x\n")
    with pytest.raises(MeasureError, match="not a number"):
        read_table(path)


def test_short_row_fails(tmp_path):
    path = tmp_path / "data.txt"
    path.write_text("time v(a)\n0 1\n1\n")
    with pytest.raises(MeasureError, match="1 values for 2"):
        read_table(path)


def test_figures_from_log(tmp_path):
    path = tmp_path / "run.log"
    path.write_text("noise\ntdelay = 9.5e-10\nbad = x\ntdelay = 1.0e-9 s\n")
    assert read_figures(path) == {"tdelay": 1.0e-9}


def test_emit_refuses_nan(capsys):
    emit("gain_db", 12.5)
    assert capsys.readouterr().out == "gain_db = 12.5\n"
    with pytest.raises(MeasureError):
        emit("gain_db", float("nan"))
