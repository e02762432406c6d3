import numpy as np


def write_table(path, columns):
    """columns by name, in the wrdata layout that the post steps read"""
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    lines = [" ".join(names)] + [" ".join(f"{value:.15e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def write_times(path, times):
    path.write_text("".join(f"{name} = {value:.10e}\n" for name, value in times.items()))
