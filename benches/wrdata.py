"""Reading of ngspice output files: wrdata columns and raw files."""

import math
import struct
from pathlib import Path


class DataError(Exception):
    pass


def read_columns(path, names):
    """{name: [values]} from a wrdata file written with the vectors in names, in that order.

    wrdata writes a scale column before each vector. The first scale comes back under the key "scale".
    """
    path = Path(path)
    if not path.is_file():
        raise DataError(f"{path} does not exist")
    rows = []
    for number, line in enumerate(path.read_text().split("\n"), 1):
        if not line.strip() or line.startswith("#"):
            continue
        try:
            values = [float(word) for word in line.split()]
        except ValueError:
            raise DataError(f"{path}:{number} is not a row of numbers") from None
        if len(values) != 2 * len(names) or not all(map(math.isfinite, values)):
            raise DataError(f"{path}:{number} has {len(values)} values, not {2 * len(names)} finite ones")
        rows.append(values)
    if len(rows) < 2:
        raise DataError(f"{path} holds fewer than two rows")
    columns = {"scale": [row[0] for row in rows]}
    for index, name in enumerate(names):
        columns[name] = [row[2 * index + 1] for row in rows]
    return columns


def read_raw(path):
    """{vector name: [values]} of the one real plot in an ngspice raw file, ASCII or binary."""
    path = Path(path)
    if not path.is_file():
        raise DataError(f"{path} does not exist")
    data = path.read_bytes()
    header, names, count, points = {}, [], None, None
    offset = 0
    while True:
        end = data.find(b"\n", offset)
        if end < 0:
            raise DataError(f"{path} ends inside its header")
        line = data[offset:end].decode(errors="replace")
        offset = end + 1
        key, _, value = line.partition(":")
        if key in ("Values", "Binary"):
            break
        if key == "Variables":
            if count is None:
                raise DataError(f"{path} lists variables before their number")
            for _ in range(count):
                end = data.find(b"\n", offset)
                words = data[offset:end].decode(errors="replace").split()
                offset = end + 1
                if len(words) < 3:
                    raise DataError(f"{path} has a garbled variable line")
                names.append(words[1])
            continue
        header[key.strip()] = value.strip()
        if key == "No. Variables":
            count = int(value)
        elif key == "No. Points":
            points = int(value)
    if count is None or points is None or len(names) != count:
        raise DataError(f"{path} lacks the number of variables or points")
    if "complex" in header.get("Flags", ""):
        raise DataError(f"{path} holds complex data")

    if key == "Binary":
        size = 8 * count * points
        if len(data) - offset < size:
            raise DataError(f"{path} is cut off: {len(data) - offset} bytes of {size}")
        values = struct.unpack_from(f"<{count * points}d", data, offset)
    else:
        words = data[offset:].decode(errors="replace").split()
        try:
            numbers = [float(word) for index, word in enumerate(words) if index % (count + 1)]
        except ValueError:
            raise DataError(f"{path} has a value that is not a number") from None
        if len(words) != (count + 1) * points:
            raise DataError(f"{path} holds {len(words)} words, not {(count + 1) * points}")
        values = numbers
    if not all(map(math.isfinite, values)):
        raise DataError(f"{path} holds a value that is not finite")
    return {name: list(values[index::count]) for index, name in enumerate(names)}
