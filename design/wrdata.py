# ============================================================
#  wrdata.py   reader for ngspice wrdata files
# ============================================================
"""ngspice's wrdata writes, for each vector, a scale column and a value column."""


def read_pairs(path, vectors=2):
    """Return the scale and one list per vector, failing on any odd line."""
    scale = []
    values = [[] for _ in range(vectors)]
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if len(fields) != 2 * vectors:
                raise ValueError(f"{path}:{number}: expected {2 * vectors} columns, got {len(fields)}")
            scale.append(float(fields[0]))
            for index in range(vectors):
                values[index].append(float(fields[2 * index + 1]))
    if not scale:
        raise ValueError(f"{path}: no data")
    return scale, values
