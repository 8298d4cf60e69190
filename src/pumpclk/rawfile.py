"""Reader for ngspice binary (and ascii) raw files: {vector name: numpy array}."""
from __future__ import annotations

import mmap
from pathlib import Path

import numpy as np


def read(path: Path) -> dict[str, np.ndarray]:
    """Read the last plot of a raw file. Names are lower-case, `v(x)` shortened to `x`.
    The file is mapped, not read into memory: only the vectors' own copies are (a post-layout run's
    raw file holds ~1700 vectors, 100-300 MB; the benches measure several runs at once)."""
    return _mapped(path, _columns)


def row_at(path: Path, t: float) -> tuple[float | None, dict[str, float]]:
    """(time, {vector: value}) at the last time point of the last plot at or before t (the state a
    continued run starts from), read from the mapped file without copying the vectors; (None, {})
    when the run has no point that early."""
    def pick(keys, arr, is_complex):
        tv = np.array(arr[:, keys.index("time")].real)
        i = int(np.searchsorted(tv, t, side="right")) - 1
        if i < 0:
            return None, {}
        row = np.array(arr[i, :].real)
        return float(tv[i]), {k: float(v) for k, v in zip(keys, row)}
    return _mapped(path, pick)


def _mapped(path: Path, pick):
    with open(path, "rb") as f:
        if f.seek(0, 2) == 0:
            raise ValueError(f"{path}: empty raw file")
        with mmap.mmap(f.fileno(), 0, access=mmap.ACCESS_READ) as data:
            return _read(data, path, pick)


def _columns(keys, arr, is_complex) -> dict[str, np.ndarray]:
    return {k: np.array(arr[:, j].real if not is_complex else arr[:, j]) for j, k in enumerate(keys)}


def _eol(data, pos: int, path) -> int:
    end = data.find(b"\n", pos)
    if end < 0:
        raise ValueError(f"{path}: raw file ends inside its header")
    return end


def _read(data, path, pick):
    """`pick(keys, values, is_complex)` of the last plot, values a (points, vectors) array that may
    be a view of `data`."""
    plots = []
    pos = 0
    while pos < len(data):
        header = {}
        names = []
        while True:
            end = _eol(data, pos, path)
            line = data[pos:end].decode("latin-1")
            pos = end + 1
            if line.startswith("Variables:"):
                nvars = int(header["no. variables"])
                for _ in range(nvars):
                    end = _eol(data, pos, path)
                    parts = data[pos:end].decode("latin-1").split()
                    pos = end + 1
                    names.append(parts[1])
                continue
            if line.startswith("Binary:") or line.startswith("Values:"):
                binary = line.startswith("Binary:")
                break
            if ":" in line:
                k, v = line.split(":", 1)
                header[k.strip().lower()] = v.strip()
        nvars = len(names)
        npts = int(header["no. points"])
        is_complex = "complex" in header.get("flags", "")
        if binary:
            width = 16 if is_complex else 8
            nbytes = npts * nvars * width
            if pos + nbytes > len(data):
                raise ValueError(f"{path}: raw file ends before its {npts} points of {nvars} vectors")
            arr = np.frombuffer(data, dtype=np.float64, count=nbytes // 8, offset=pos)
            pos += nbytes
            if is_complex:
                arr = arr.view(np.complex128)
            arr = arr.reshape(npts, nvars)
        else:
            vals = []
            tokens = data[pos:].decode("latin-1").split()
            # ascii: index then nvars values per point
            i = 0
            for _ in range(npts):
                i += 1
                row = [float(t.split(",")[0]) for t in tokens[i:i + nvars]]
                i += nvars
                vals.append(row)
            arr = np.array(vals)
            pos = len(data)
        keys = []
        for n in names:
            key = n.lower()
            if key.startswith("v(") and key.endswith(")"):
                key = key[2:-1]
            keys.append(key)
        plots.append((keys, arr, is_complex))
        del arr
        while pos < len(data) and data[pos:pos + 1] in (b"\n", b"\r"):
            pos += 1
    if not plots:
        raise ValueError(f"{path}: no plot in raw file")
    keys, arr, is_complex = plots.pop()
    del plots
    # copies only: the map is closed on return, and no view of it may remain
    return pick(keys, arr, is_complex)
