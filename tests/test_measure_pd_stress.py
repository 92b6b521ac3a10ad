import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from conftest import write_table
from measure.benches import measure
from measure.netlist import mos_devices
from measure.reader import MeasureError

ROOT = Path(__file__).resolve().parents[1]
CASE = Path(__file__).parent / "cases" / "pd_stress"
FIGURES = ("pd_max_vds_v", "pd_max_vgs_v", "pd_devices_over_3v3", "pd_vgs_rule_violations")

# node voltages of the case netlist with pd held high
VOLTAGES = {"in": 0.5, "out": 3.29, "pd": 3.4, "vdd": 3.6, "xc.mid": 3.31, "xc.n1": 1.0, "xc.xa.g": 0.1,
            "xc.xb.g": 3.6}


def _case(folder):
    shutil.copytree(CASE, folder, dirs_exist_ok=True)
    return folder


def _write_nodes(folder, voltages):
    write_table(folder / "pd_stress_nodes.txt", "time", [19.98e-6, 20e-6],
                {name: [value, value] for name, value in voltages.items()})


def test_flattens_two_levels():
    devices = {device.path: device for device in mos_devices(CASE / "run.sp")}
    assert list(devices) == ["xc.xa.xmn1", "xc.xa.xmp1", "xc.xa.xmp2", "xc.xb.xmn1", "xc.xb.xmp1", "xc.xb.xmp2",
                             "xc.xmn1", "xc.xmn2"]
    assert devices["xc.xa.xmp1"].nets == ("xc.mid", "xc.xa.g", "vdd", "vdd")
    assert devices["xc.xb.xmn1"].nets == ("out", "in", "0", "0")
    assert devices["xc.xmn1"].model == "sg13_hv_nmos"
    assert devices["xc.xmn1"].l == pytest.approx(0.45e-6) and devices["xc.xmn2"].w == pytest.approx(1e-6)
    assert devices["xc.xa.xmp2"].l == pytest.approx(0.5e-6)


def test_case_figures_and_table(tmp_path):
    results = measure("pd_stress", _case(tmp_path))

    # the first row of the nodes file would give 3.5 V
    assert results["pd_max_vds_v"] == pytest.approx(3.31)
    assert results["pd_max_vgs_v"] == pytest.approx(3.5)
    assert results["pd_devices_over_3v3"] == 5
    assert results["pd_vgs_rule_violations"] == 2

    lines = (tmp_path / "pd_stress_devices.txt").read_text().splitlines()
    assert lines[0].split() == ["path", "model", "l_um", "vds_v", "vgs_v", "vgd_v", "vgb_v"]
    assert [line.split()[0] for line in lines[1:]] == ["xc.xa.xmp1", "xc.xa.xmp2", "xc.xmn1", "xc.xmn2",
                                                       "xc.xa.xmn1"]
    assert lines[-1].split()[2:] == ["1", "3.3100", "0.5000", "2.8100", "0.5000"]


@pytest.mark.parametrize("changes, expected", [
    # largest vds on the first device, largest vgs on the second
    ({}, (3.31, 3.5, 5, 2)),
    # largest vds and vgs on the last devices, xb now over and xa.xmn1 under
    ({"xc.mid": 3.29, "out": 3.31, "pd": 3.5, "xc.xa.g": 0.2, "xc.n1": 3.32}, (3.32, 3.5, 5, 2)),
    # gates near the limit, no violation
    ({"pd": 3.29, "xc.xa.g": 0.32}, (3.31, 3.29, 1, 0)),
])
def test_maximum_wherever_it_sits(tmp_path, changes, expected):
    _case(tmp_path)
    _write_nodes(tmp_path, VOLTAGES | changes)
    results = measure("pd_stress", tmp_path)
    assert [results[name] for name in FIGURES] == pytest.approx(list(expected))


def _replace(name, old, new):
    def change(folder):
        text = (folder / name).read_text()
        assert old in text
        (folder / name).write_text(text.replace(old, new, 1))
    return change


@pytest.mark.parametrize("spoil, message", [
    (_replace("pd_stress_nodes.txt", "xc.n1 ", "xc.n2 "), "net xc.n1 of xc.xmn1 has no voltage"),
    (_replace("cells.spice", ".subckt stage", ".subckt stages"), "subcircuit stage of xc.xa is not defined"),
    (_replace("pd_stress_nodes.txt", "3.31000000e+00", "3.31000000e+0o"), "not a number"),
    (_replace("pd_stress_nodes.txt", "2.00000000e-05", "1.99900000e-05"), "ends at"),
    (lambda folder: (folder / "pd_stress_scalars.txt").unlink(), "missing"),
    (_replace("pd_stress_scalars.txt", "t_stop = 2.0000000e-05", "t_stop = 2.0000000e+01"), "wrong unit"),
    (lambda folder: (folder / "pd_stress_nodes.txt").write_text((folder / "pd_stress_nodes.txt").read_text()[:-2]),
     "cut short"),
    (_replace("pd_stress_scalars.txt", "vdd = ", "vdd_max = "), "missing vdd"),
    (_replace("run.sp", "xb IN OUT VDD VSS", "xb IN OUT VDD"), "connects 3 nets, subcircuit stage has 4 ports"),
    (_replace("run.sp", "l=0.45u", "l={lmin}"), "is not a number"),
    (_replace("run.sp", "xc in out pd vdd 0 core", ""), "no sg13_hv_nmos or sg13_hv_pmos devices"),
    (_replace("run.sp", ".include cells.spice", ".include cell.spice"), "cell.spice: missing"),
])
def test_bad_case(tmp_path, spoil, message):
    spoil(_case(tmp_path))
    with pytest.raises(MeasureError, match=message):
        measure("pd_stress", tmp_path)


def test_command_on_the_case(tmp_path):
    env = dict(os.environ, SIGNOFF_DIR=str(_case(tmp_path)))
    result = subprocess.run([sys.executable, "-m", "measure", "pd_stress"], cwd=ROOT, env=env, capture_output=True,
                            text=True)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert tuple(figures) == FIGURES
    assert [float(figures[name]) for name in FIGURES] == pytest.approx([3.31, 3.5, 5, 2])
    assert len((tmp_path / "pd_stress_devices.txt").read_text().splitlines()) == 6
