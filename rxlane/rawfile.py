"""Reader for ngspice's binary raw files of real transient data."""

import numpy as np


class RawError(ValueError):
    pass


def read_raw(path):
    """Return {vector name (lower case): numpy array} of the file's last plot."""
    with open(path, "rb") as handle:
        data = handle.read()
    if not data:
        raise RawError(f"{path} is empty")

    plots = {}
    position = 0
    while position < len(data):
        header = {}
        names = []
        while True:
            end = data.find(b"\n", position)
            if end < 0:
                raise RawError(f"{path}: header ends without a Binary: line")
            line = data[position:end].decode("latin-1")
            position = end + 1
            if line.startswith("Binary:"):
                break
            if line.startswith("Values:"):
                raise RawError(f"{path}: ASCII raw files are not read here")
            key, _, value = line.partition(":")
            key = key.strip().lower()
            if key == "variables":
                count = int(header["no. variables"])
                for _ in range(count):
                    end = data.find(b"\n", position)
                    fields = data[position:end].decode("latin-1").split()
                    position = end + 1
                    if len(fields) < 3:
                        raise RawError(f"{path}: garbled variable line {fields}")
                    names.append(fields[1].lower())
            else:
                header[key] = value.strip()

        if "complex" in header.get("flags", "").lower():
            raise RawError(f"{path}: complex data is not read here")
        count = int(header["no. variables"])
        points = int(header["no. points"])
        size = 8 * count * points
        if position + size > len(data):
            raise RawError(f"{path}: {points} points announced, file cut short")
        table = np.frombuffer(data, dtype="<f8", count=count * points, offset=position)
        table = table.reshape(points, count)
        position += size
        plots = {name: table[:, index].copy() for index, name in enumerate(names)}
        while position < len(data) and data[position:position + 1] in (b"\n", b" "):
            position += 1

    if not plots:
        raise RawError(f"{path} holds no plot")
    return plots
