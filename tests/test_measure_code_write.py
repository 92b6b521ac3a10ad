import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from conftest import time_grid, write_scalars, write_table

ROOT = Path(__file__).resolve().parents[1]
WRITES = (2e-6, 6e-6, 10e-6)
T_STOP = 14e-6
FINAL, KICK = -0.2, 0.05


def write_run(folder, taus):
    """LP at -0.2 V, kicked by 50 mV at each write and decaying with its own time constant."""
    t = time_grid(T_STOP, 14000)
    lp = np.full_like(t, FINAL)
    for start, tau in zip(WRITES, taus):
        if tau:
            after = t > start
            lp[after] += KICK * np.exp(-(t[after] - start) / tau)
    write_table(folder / "code_write.txt", "time", t, {"lp": lp})
    write_scalars(folder / "code_write_scalars.txt", t_stop=T_STOP, write1=WRITES[0], write2=WRITES[1],
                  write3=WRITES[2])


def settle(tau):
    return tau * math.log(KICK / (0.01 * abs(FINAL))) * 1e6 if tau else 0.0


def run(folder):
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, "-m", "measure", "code_write"], cwd=ROOT, env=env, capture_output=True,
                          text=True)


def figures_of(result):
    assert result.returncode == 0, result.stderr
    return {name: float(value) for name, value in (line.split(" = ") for line in result.stdout.splitlines())}


@pytest.mark.parametrize("taus", [(100e-9, 300e-9, 200e-9), (300e-9, 100e-9, 200e-9), (100e-9, 200e-9, 400e-9),
                                  (0, 250e-9, 0)])
def test_settling_after_each_write(tmp_path, taus):
    write_run(tmp_path, taus)
    figures = figures_of(run(tmp_path))
    names = ("code_write_zero_us", "code_write_full_us", "code_write_reset_us")
    for name, tau in zip(names, taus):
        assert figures[name] == pytest.approx(settle(tau), abs=0.01)
    assert figures["code_write_us"] == pytest.approx(max(settle(tau) for tau in taus), abs=0.01)


def test_missing_trace_fails(tmp_path):
    write_run(tmp_path, (100e-9, 100e-9, 100e-9))
    (tmp_path / "code_write.txt").unlink()
    assert run(tmp_path).returncode != 0


def test_cut_trace_fails(tmp_path):
    write_run(tmp_path, (100e-9, 100e-9, 100e-9))
    path = tmp_path / "code_write.txt"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[: len(lines) // 2]) + "\n")
    assert run(tmp_path).returncode != 0


def test_unordered_writes_fail(tmp_path):
    write_run(tmp_path, (100e-9, 100e-9, 100e-9))
    write_scalars(tmp_path / "code_write_scalars.txt", t_stop=T_STOP, write1=WRITES[1], write2=WRITES[0],
                  write3=WRITES[2])
    assert run(tmp_path).returncode != 0
