import pytest

from ginra import yields
from ginra.measure import MeasureError


def write_values(path, rows):
    path.write_text("row,where,value,unit,netlist\n" + "".join(f"{r},{w},{v},LSB,schematic\n" for r, w, v in rows))
    return path


def test_summary_known_answer():
    values = [0.1, 0.2, 0.3, 0.6]
    s = yields.summary(values, (0.25, 0.5))
    assert s["draws"] == 4
    assert s["median"] == pytest.approx(0.2)
    assert s["worst"] == pytest.approx(0.6)
    assert s["over 0.25"] == pytest.approx(0.5)
    assert s["over 0.5"] == pytest.approx(0.25)


@pytest.mark.parametrize("values", [[0.7, 0.1], [0.1, 0.7]])
def test_summary_worst_in_either_order(values):
    assert yields.summary(values, (0.5,))["worst"] == pytest.approx(0.7)


def test_summary_percentile_of_100_draws():
    values = [i / 100 for i in range(100)]
    assert yields.summary(values, ())["p99"] == pytest.approx(0.98)


def test_summary_without_draws_fails():
    with pytest.raises(MeasureError):
        yields.summary([], (0.5,))


def test_read_values_by_corner(tmp_path):
    path = write_values(tmp_path / "values.csv", [
        ("yield_dnl", "tt sample 1", 0.12), ("yield_dnl", "tt sample 2", 0.31), ("yield_inl", "tt sample 1", 0.2),
        ("yield_inl", "slow sample 1", 0.4), ("other", "tt sample 1", 9)])
    found = yields.read_values(path)
    assert found["yield_dnl"] == {"tt": [0.12, 0.31]}
    assert found["yield_inl"] == {"tt": [0.2], "slow": [0.4]}


def test_read_values_garbled_value_fails(tmp_path):
    path = write_values(tmp_path / "values.csv", [("yield_dnl", "tt sample 1", "nan"), ("yield_inl", "tt sample 1", 0.2)])
    with pytest.raises(MeasureError, match="not a finite number"):
        yields.read_values(path)


def test_read_values_without_sample_fails(tmp_path):
    path = write_values(tmp_path / "values.csv", [("yield_dnl", "tt", 0.1), ("yield_inl", "tt sample 1", 0.2)])
    with pytest.raises(MeasureError, match="names no corner"):
        yields.read_values(path)


def test_read_values_missing_row_or_file_fails(tmp_path):
    path = write_values(tmp_path / "values.csv", [("yield_dnl", "tt sample 1", 0.1)])
    with pytest.raises(MeasureError, match="yield_inl"):
        yields.read_values(path)
    with pytest.raises(MeasureError, match="cannot read"):
        yields.read_values(tmp_path / "absent.csv")


def test_record_counts_draws_over_each_limit():
    runs = {"yield_dnl": {"tt": [0.1, 0.3, 0.6, 0.2]}, "yield_inl": {"tt": [0.5, 1.5]}}
    text = yields.record(runs, "make yield")
    assert "| tt | DNL | 4 | 0.200 | 0.600 | 0.600 | 50.0% | 25.0% |  |" in text
    assert "| tt | INL | 2 | 0.500 | 1.500 | 1.500 |  |  | 50.0% |" in text
    assert "`make yield`" in text


def test_check_draws_counts_every_corner():
    runs = {"yield_dnl": {"tt": [0.1, 0.2], "slow": [0.3]}, "yield_inl": {"tt": [0.1, 0.2], "slow": [0.3]}}
    yields.check_draws(runs, ["tt=2", "slow=1"])
    with pytest.raises(MeasureError, match="1 draws at slow, expected 2"):
        yields.check_draws(runs, ["tt=2", "slow=2"])
    with pytest.raises(MeasureError, match="expected"):
        yields.check_draws(runs, ["tt=2"])
    with pytest.raises(MeasureError, match="not CORNER=N"):
        yields.check_draws(runs, ["tt:2"])
