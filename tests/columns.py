import numpy as np


def write_columns(path, columns):
    """A waveform file as ngspice's wrdata writes it with wr_vecnames."""
    names = list(columns)
    table = np.column_stack([columns[name] for name in names])
    lines = [" ".join(f"{name:<14}" for name in names)]
    lines += [" ".join(f"{value: .9e}" for value in row) for row in table]
    path.write_text("\n".join(lines) + "\n")
