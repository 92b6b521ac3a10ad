import math
from pathlib import Path

import numpy as np
import pytest

from conftest import log_sweep, write_scalars, write_table
from measure.reader import MeasureError
from model import bench, fit

CASES = Path(__file__).parent / "cases" / "model"
SWEEP = log_sweep(bench.BLOCK_START, bench.BLOCK_STOP, 20)
CELL = {"vq": 1.65, "a": 0.962, "fa": 830e6, "vx": -3.2e-3, "rx": 397.0, "b": 1.004, "fb": 610e6, "rz": 1.48e6,
        "cz": 311e-15, "c": 0.968, "fw": 905e6, "vw": 5.1e-3, "rw": 349.0, "vbp": 0.976, "ibp": 21e-6,
        "rbp": 8.4e3, "vbn": 0.932, "ibn": 20.8e-6, "rbn": 7.6e3}


def pole(gain, frequency):
    return gain / (1 + 1j * SWEEP / frequency)


def write_blocks(folder, cell):
    omega = 2 * math.pi * SWEEP
    flat = np.ones_like(SWEEP, dtype=complex)
    write_table(folder / "blocks.txt", "frequency", SWEEP, {
        "ya": pole(cell["a"], cell["fa"]),
        "rx": cell["rx"] * flat,
        "iz": pole(cell["b"], cell["fb"]),
        "yz": 1 / cell["rz"] + 1j * omega * cell["cz"],
        "zw": pole(cell["c"], cell["fw"]),
        "rw": cell["rw"] * flat,
    })
    write_scalars(folder / "blocks_op.txt", vx_dc=cell["vx"], vw_dc=cell["vw"], vq_dc=cell["vq"], vbp_dc=cell["vbp"],
                  ibp_dc=cell["ibp"], vbn_dc=cell["vbn"], ibn_dc=cell["ibn"])
    write_scalars(folder / "blocks_bias.txt", rbp_dc=cell["rbp"], rbn_dc=cell["rbn"])


def test_fits_a_known_cell(tmp_path):
    write_blocks(tmp_path, CELL)
    fitted = bench.fit_blocks(tmp_path)
    assert fitted.keys() == CELL.keys()
    for name, value in CELL.items():
        assert fitted[name] == pytest.approx(value, rel=1e-4), name


def test_pole_fit_keeps_sign_and_scale():
    gain, frequency, residual = fit.single_pole(SWEEP, pole(0.5, 300e6), 1e5, 20e6, "follower")
    assert (gain, frequency) == (pytest.approx(0.5, rel=1e-6), pytest.approx(300e6, rel=1e-4))
    assert residual < 1e-9
    with pytest.raises(fit.FitError, match="not positive"):
        fit.single_pole(SWEEP, pole(-0.5, 300e6), 1e5, 20e6, "inverting")
    with pytest.raises(fit.FitError, match="leads"):
        fit.single_pole(SWEEP, 0.97 * (1 + 1j * SWEEP / 300e6), 1e5, 20e6, "lead")


def test_shunt_rc_in_ohm_and_farad():
    admittance = 1 / 2e6 + 2j * math.pi * SWEEP * 5e-12
    r, c, _ = fit.shunt_rc(SWEEP, admittance, 1e5, 10e6, "z")
    assert (r, c) == (pytest.approx(2e6, rel=1e-6), pytest.approx(5e-12, rel=1e-6))


def test_printed_figures_give_the_parameters_back():
    printed = {name: CELL[parameter] / scale for name, (parameter, scale) in bench.FIGURES.items()}
    assert bench.parameters_from_figures(printed, CELL["vq"]) == pytest.approx(CELL, rel=1e-12)
    with pytest.raises(MeasureError, match="cz_ff missing"):
        bench.parameters_from_figures({name: 1.0 for name in printed if name != "cz_ff"}, 1.65)


@pytest.mark.parametrize("name, change", [
    ("x resistance", {"rx": 397.0 * (1 + 0.05 * np.sin(SWEEP / 1e6))}),
    ("bias diode", {"rbn": -7.6e3}),
    ("z admittance", {"rz": -1.48e6}),
    ("z current gain", {"fb": -610e6}),
])
def test_bad_fit_fails(tmp_path, name, change):
    write_blocks(tmp_path, CELL | change)
    with pytest.raises(fit.FitError, match=name):
        bench.fit_blocks(tmp_path)


def test_largest_difference():
    first = pole(1.0, 5e6)
    second = first * 10 ** (np.where(np.isclose(SWEEP, 1e6), 0.5, 0.1) / 20)
    error, where = fit.largest_difference_db(SWEEP, first, second, 1e5, 10e6)
    assert error == pytest.approx(0.5, abs=1e-9)
    assert where == pytest.approx(1e6)


def test_reads_an_ngspice_run():
    fitted = bench.fit_blocks(CASES)
    assert fitted["a"] == pytest.approx(0.9644, abs=5e-4)
    assert fitted["rx"] == pytest.approx(395.0, abs=0.5)
    assert fitted["b"] == pytest.approx(1.0027, abs=5e-4)
    assert fitted["cz"] == pytest.approx(307.5e-15, rel=1e-3)
    assert fitted["c"] == pytest.approx(0.9669, abs=5e-4)
    assert fitted["rw"] == pytest.approx(352.0, abs=0.5)
    assert fitted["ibp"] == pytest.approx(20.9e-6, rel=1e-2)
    assert fitted["rbn"] == pytest.approx(7.58e3, rel=1e-2)


@pytest.mark.parametrize("cut, message", [
    (lambda text: text[:-5], "cut short"),
    (lambda text: text.rsplit("\n", 30)[0] + "\n", "ends at"),
    (lambda text: text.replace("e+04", "e+0x", 1), "not a number"),
    (lambda text: text.replace("9.6446281e-01", "nan", 1), "non-finite"),
])
def test_broken_ngspice_output_fails(tmp_path, cut, message):
    for name in ("blocks_op.txt", "blocks_bias.txt"):
        (tmp_path / name).write_text((CASES / name).read_text())
    (tmp_path / "blocks.txt").write_text(cut((CASES / "blocks.txt").read_text()))
    with pytest.raises(MeasureError, match=message):
        bench.fit_blocks(tmp_path)


def test_missing_operating_point_fails(tmp_path):
    for name in ("blocks.txt", "blocks_bias.txt"):
        (tmp_path / name).write_text((CASES / name).read_text())
    (tmp_path / "blocks_op.txt").write_text("vx_dc = 1e-3\n")
    with pytest.raises(MeasureError, match="missing vw_dc"):
        bench.fit_blocks(tmp_path)


def test_renames_the_transistor_cell(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt cfoa Y X\nm1 X Y 0 0 n\n.ends cfoa\n.subckt bias A\n.ends bias\n")
    text = bench.transistor_netlist(netlist)
    assert ".subckt cfoa_transistors Y X" in text and ".ends cfoa_transistors" in text
    assert ".subckt cfoa " not in text and ".ends bias" in text
    netlist.write_text(".subckt bias A\n.ends\n")
    with pytest.raises(MeasureError, match="0 definitions"):
        bench.transistor_netlist(netlist)
