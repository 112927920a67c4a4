"""Reads ngspice raw files (binary or ascii, real data) into numpy arrays."""

import re

import numpy as np


class RawError(Exception):
    pass


def _name(text):
    text = text.strip().lower()
    match = re.fullmatch(r"[vi]\((.*)\)", text)
    return match[1] if match else text


def read(path):
    """Returns {vector name: array}, the first vector being the scale (time). The last plot wins."""
    try:
        data = open(path, "rb").read()
    except OSError as error:
        raise RawError(f"can't read {path}: {error}") from None
    plots, offset = [], 0
    while offset < len(data):
        header, names, points, count, flags = {}, [], None, None, ""
        while True:
            end = data.find(b"\n", offset)
            if end < 0:
                raise RawError(f"{path}: header cut off")
            line = data[offset:end].decode("latin-1")
            offset = end + 1
            key, _, value = line.partition(":")
            key = key.strip().lower()
            if key == "flags":
                flags = value.strip().lower()
            elif key == "no. variables":
                count = int(value)
            elif key == "no. points":
                points = int(value)
            elif key == "variables":
                if count is None:
                    raise RawError(f"{path}: variables before their count")
                for _ in range(count):
                    end = data.find(b"\n", offset)
                    words = data[offset:end].decode("latin-1").split()
                    offset = end + 1
                    if len(words) < 3:
                        raise RawError(f"{path}: garbled variable line")
                    names.append(f"i({_name(words[1])})" if words[2].lower() == "current" else _name(words[1]))
            elif key in ("binary", "values"):
                break
            elif not key and not value:
                continue
            header[key] = value
        if count is None or points is None or not names:
            raise RawError(f"{path}: header lacks its counts")
        width = 2 if "complex" in flags else 1
        if key == "binary":
            size = 8 * width * count * points
            if offset + size > len(data):
                raise RawError(f"{path}: data cut off ({len(data) - offset} of {size} bytes)")
            table = np.frombuffer(data, dtype="<f8", count=width * count * points, offset=offset).reshape(points, count * width)
            if width == 2:
                table = table[:, 0::2] + 1j * table[:, 1::2]
            offset += size
        elif width == 2:
            raise RawError(f"{path}: complex ascii data is not read here")
        else:
            words = data[offset:].decode("latin-1").split()
            numbers = [word for index, word in enumerate(words) if index % (count + 1)]
            if len(numbers) < count * points:
                raise RawError(f"{path}: ascii data cut off")
            table = np.array(numbers[:count * points], dtype=float).reshape(points, count)
            offset = len(data)
        if not np.all(np.isfinite(table)):
            raise RawError(f"{path}: data holds nan or inf")
        plots.append(dict(zip(names, table.T)))
        while offset < len(data) and data[offset:offset + 1] in (b"\n", b"\r"):
            offset += 1
    if not plots:
        raise RawError(f"{path}: no plot")
    return plots[-1]


def write(path, names, table):
    """A binary raw file, for tests: names[0] is the scale, table is points by variables, complex for an AC plot."""
    table = np.asarray(table)
    complex_data = np.iscomplexobj(table)
    if complex_data:
        pairs = np.empty((table.shape[0], 2 * table.shape[1]))
        pairs[:, 0::2], pairs[:, 1::2] = table.real, table.imag
    lines = ["Title: test", "Date: none", "Plotname: AC Analysis" if complex_data else "Plotname: Transient Analysis",
             "Flags: complex" if complex_data else "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {table.shape[0]}", "Variables:"]
    lines += [f"\t{index}\t{name}\t{'time' if index == 0 else 'voltage'}" for index, name in enumerate(names)]
    with open(path, "wb") as stream:
        stream.write(("\n".join(lines) + "\nBinary:\n").encode())
        stream.write(np.asarray(pairs if complex_data else table, dtype="<f8").tobytes())
