from pathlib import Path

import numpy as np
import pytest

from conftest import write_scalars, write_table
from measure.reader import MeasureError, read_scalars, read_table

CASES = Path(__file__).parent / "cases"


def test_reads_ngspice_files():
    scalars = read_scalars(CASES / "ngspice_scalars.txt", ("f_stop", "t_stop"))
    assert scalars == {"f_stop": 10e6, "t_stop": 60e-9}

    f, ac = read_table(CASES / "ngspice_ac.txt", "frequency", ("bp", "lp"), scalars["f_stop"], complex_values=True)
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
