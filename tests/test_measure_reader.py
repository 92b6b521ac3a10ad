from pathlib import Path

import numpy as np
import pytest

from conftest import write_scalars, write_table
from measure.reader import MeasureError, read_scalars, read_table

CASES = Path(__file__).parent / "cases"


def test_reads_ngspice_files():
    scalars = read_scalars(CASES / "ngspice_scalars.txt", ("f_stop", "t_stop"))
    assert scalars == {"f_stop": 10e6, "t_stop": 60e-9}

    f, ac = read_table(CASES / "ngspice_ac.txt", "frequency", ("bp", "lp"), scalars["f_stop"], complex_values=True,
                       start=1e5)
    assert f[0] == 1e5 and len(f) == 21
    assert np.allclose(ac["bp"] + ac["lp"], 1, atol=1e-7)
    assert ac["bp"][-1].imag < -0.05

    t, tran = read_table(CASES / "ngspice_tran.txt", "time", ("lp", "pd"), scalars["t_stop"])
    assert tran["pd"].max() == 1 and tran["lp"].dtype == float

    with pytest.raises(MeasureError, match="not real"):
        read_table(CASES / "ngspice_ac.txt", "frequency", ("bp",), 10e6)
    with pytest.raises(MeasureError, match="not complex"):
        read_table(CASES / "ngspice_tran.txt", "time", ("lp",), 60e-9, complex_values=True)


def _good_lines(tmp_path):
    t = np.linspace(0, 1e-6, 30)
    write_table(tmp_path / "run.txt", "time", t, {"lp": np.sin(t * 1e7), "pd": np.cos(t * 1e7)})
    return (tmp_path / "run.txt").read_text().splitlines()


@pytest.mark.parametrize("change, message", [
    (lambda lines: None, "missing"),
    (lambda lines: [lines[0].replace("pd", "pdx")] + lines[1:], "no column 'pd'"),
    (lambda lines: [lines[0].replace("time", "freq")] + lines[1:], "header must start"),
    (lambda lines: lines[1:], "header must start"),
    (lambda lines: lines[:-1], "ends at"),
    (lambda lines: lines[:5] + [lines[5].replace("e", "x", 1)] + lines[6:], "not a number"),
    (lambda lines: lines[:5] + [lines[5].rsplit(None, 1)[0] + " nan"] + lines[6:], "non-finite"),
    (lambda lines: lines[:5] + [lines[5].rsplit(None, 1)[0]] + lines[6:], "2 fields"),
    (lambda lines: lines[:5] + [lines[6], lines[5]] + lines[7:], "does not increase"),
    (lambda lines: lines[:5] + [""] + lines[5:], "0 fields"),
    (lambda lines: [lines[0]] + lines[-10:], "rows"),
    (lambda lines: [], "empty"),
])
def test_bad_table(tmp_path, change, message):
    lines = change(_good_lines(tmp_path))
    path = tmp_path / "run.txt"
    path.unlink()
    if lines is not None:
        path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match=message):
        read_table(path, "time", ("lp", "pd"), 1e-6)


@pytest.mark.parametrize("text, message", [
    ("t_stop = 1.0e-06\n", "missing vdd"),
    ("t_stop = 1.0e-06\nvdd 3.3\n", "expected 'name = value'"),
    ("t_stop = 1.0e-06\nvdd = nan\n", "non-finite"),
    ("t_stop = 1.0e-06\nvdd = 3.3, 0.0\n", "expected 'name = value'"),
    ("t_stop = 1.0e-06\nvdd = 3.3\nvdd = 3.0\n", "twice"),
    ("", "empty"),
])
def test_bad_scalars(tmp_path, text, message):
    path = tmp_path / "scalars.txt"
    path.write_text(text)
    with pytest.raises(MeasureError, match=message):
        read_scalars(path, ("t_stop", "vdd"))
    write_scalars(path, t_stop=1e-6, vdd=3.3)
    assert read_scalars(path, ("t_stop", "vdd")) == {"t_stop": 1e-6, "vdd": 3.3}


@pytest.mark.parametrize("count", [2, 6])
def test_table_cut_inside_its_last_value(tmp_path, count):
    _good_lines(tmp_path)
    path = tmp_path / "run.txt"
    path.write_text(path.read_text()[:-count])

    # what is left of the value still reads as a number
    float(path.read_text().split()[-1])
    with pytest.raises(MeasureError, match="cut short"):
        read_table(path, "time", ("lp", "pd"), 1e-6)


@pytest.mark.parametrize("count", [3, 7])
def test_ngspice_table_cut_inside_its_last_value(tmp_path, count):
    path = tmp_path / "ngspice_ac.txt"
    path.write_text((CASES / "ngspice_ac.txt").read_text()[:-count])
    float(path.read_text().split()[-1])
    with pytest.raises(MeasureError, match="cut short"):
        read_table(path, "frequency", ("bp", "lp"), 10e6, complex_values=True, start=1e5)


@pytest.mark.parametrize("count", [2, 5])
def test_scalars_cut_inside_the_last_value(tmp_path, count):
    path = tmp_path / "scalars.txt"
    write_scalars(path, t_stop=1e-6, vdd=3.3)
    path.write_text(path.read_text()[:-count])
    float(path.read_text().split()[-1])
    with pytest.raises(MeasureError, match="cut short"):
        read_scalars(path, ("t_stop", "vdd"))


@pytest.mark.parametrize("factor", [1e6, 1e9])
def test_time_axis_in_another_unit(tmp_path, factor):
    t = np.linspace(0, 1e-6, 30)
    write_table(tmp_path / "run.txt", "time", t * factor, {"lp": np.sin(t * 1e7), "pd": np.cos(t * 1e7)})
    with pytest.raises(MeasureError, match=f"time ends at {factor * 1e-6:g}, 1e{round(np.log10(factor))} times "
                                           r"the deck's 1e-06 s, so the axis is in the wrong unit"):
        read_table(tmp_path / "run.txt", "time", ("lp", "pd"), 1e-6)


@pytest.mark.parametrize("start, message", [
    (1e5, r"frequency starts at 0.1, 1e-6 times the deck's 100000 Hz, so the axis is in the wrong unit"),
    (None, r"frequency ends at 100, 1e-6 times the deck's 100000000 Hz, so the axis is in the wrong unit"),
])
def test_frequency_axis_in_megahertz(tmp_path, start, message):
    f = np.geomspace(0.1, 100, 61)
    write_table(tmp_path / "run.txt", "frequency", f, {"bp": 1 / (1 + 1j * f)})
    with pytest.raises(MeasureError, match=message):
        read_table(tmp_path / "run.txt", "frequency", ("bp",), 100e6, complex_values=True, start=start)


@pytest.mark.parametrize("first, last, message", [
    (1e4, 100e6, r"frequency starts at 10000, the deck sets 100000 Hz$"),
    (1e5, 99e6, r"frequency ends at 99000000, the deck sets 100000000 Hz$"),
    (1e5, 100e9, "wrong unit"),
])
def test_frequency_axis_against_the_deck(tmp_path, first, last, message):
    f = np.geomspace(first, last, 61)
    write_table(tmp_path / "run.txt", "frequency", f, {"bp": 1 / (1 + 1j * f / 1e6)})
    with pytest.raises(MeasureError, match=message):
        read_table(tmp_path / "run.txt", "frequency", ("bp",), 100e6, complex_values=True, start=1e5)

    write_table(tmp_path / "run.txt", "frequency", np.geomspace(1e5, 100e6, 61), {"bp": 1 / (1 + 1j * f / 1e6)})
    f, _ = read_table(tmp_path / "run.txt", "frequency", ("bp",), 100e6, complex_values=True, start=1e5)
    assert f[0] == 1e5 and f[-1] == 100e6
