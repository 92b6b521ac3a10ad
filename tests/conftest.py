import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))


def write_table(path, scale_name, scale, vectors):
    """Write vectors the way ngspice wrdata does with wr_singlescale and wr_vecnames."""
    names, columns = [scale_name], [np.asarray(scale, dtype=float)]
    for name, values in vectors.items():
        if np.iscomplexobj(values):
            names += [name, name]
            columns += [values.real, values.imag]
        else:
            names.append(name)
            columns.append(np.asarray(values, dtype=float))
    lines = [" " + " ".join(f"{name:<15}" for name in names)]
    lines += [" " + " ".join(f"{value: .8e}" for value in row) for row in np.column_stack(columns)]
    Path(path).write_text("\n".join(lines) + "\n")


def write_scalars(path, **values):
    Path(path).write_text("".join(f"{name} = {value:.6e}\n" for name, value in values.items()))


def log_sweep(start, stop, per_decade):
    count = int(np.floor(per_decade * np.log10(stop / start) + 1e-9))
    f = start * 10 ** (np.arange(count + 1) / per_decade)
    return f if np.isclose(f[-1], stop, rtol=1e-9) else np.append(f, stop)


def time_grid(stop, count, seed=1):
    """Return a time grid with jittered steps, as a transient writes it."""
    t = np.linspace(0, stop, count)
    jitter = np.random.default_rng(seed).uniform(-0.3, 0.3, count - 2)
    t[1:-1] += jitter * stop / (count - 1)
    return t
