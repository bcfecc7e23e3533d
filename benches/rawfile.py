"""Read an ngspice binary raw file (real transient data) into numpy arrays by vector name."""
import numpy as np


def read_raw(path):
    data = open(path, "rb").read()
    head, sep, body = data.partition(b"Binary:\n")
    if not sep:
        raise ValueError(f"{path}: not a binary raw file")
    lines = head.decode(errors="replace").split("\n")
    nvar = npts = None
    names = []
    flags = ""
    for i, line in enumerate(lines):
        if line.startswith("Flags:"):
            flags = line.split(":", 1)[1]
        elif line.startswith("No. Variables:"):
            nvar = int(line.split(":")[1])
        elif line.startswith("No. Points:"):
            npts = int(line.split(":")[1])
        elif line.startswith("Variables:"):
            for entry in lines[i + 1:i + 1 + nvar]:
                names.append(entry.split()[1].lower())
    if "complex" in flags:
        raise ValueError(f"{path}: complex data is not read here")
    arr = np.frombuffer(body[:nvar * npts * 8], dtype="<f8")
    if arr.size != nvar * npts:
        raise ValueError(f"{path}: truncated ({arr.size} of {nvar * npts} values)")
    arr = arr.reshape(npts, nvar)
    return {name: arr[:, k].copy() for k, name in enumerate(names)}


def crossings(t, v, level, rising=True):
    """Times where v crosses level (linear interpolation), rising or falling."""
    s = v - level
    if rising:
        idx = np.nonzero((s[:-1] < 0) & (s[1:] >= 0))[0]
    else:
        idx = np.nonzero((s[:-1] > 0) & (s[1:] <= 0))[0]
    f = s[idx] / (s[idx] - s[idx + 1])
    return t[idx] + f * (t[idx + 1] - t[idx])
