"""Reader for ngspice binary raw files."""
import numpy as np

from model.measure import MeasurementError


def read_raw(path):
    """Return {vector name: numpy array} of the first plot of an ngspice binary raw file.

    A complex plot (AC) gives complex arrays, its frequency included.
    """
    try:
        data = open(path, "rb").read()
    except OSError as error:
        raise MeasurementError(f"raw file {path} can't be read: {error}") from None
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise MeasurementError(f"{path} is not an ngspice binary raw file")
    header = data[:marker].decode("ascii", "replace").splitlines()
    fields, names, count, points, in_vars = {}, [], None, None, False
    for line in header:
        if in_vars:
            parts = line.split()
            if len(parts) >= 3 and parts[0].isdigit():
                names.append(parts[1].lower())
                continue
            in_vars = False
        key, _, value = line.partition(":")
        fields[key.strip().lower()] = value.strip()
        if key.strip().lower() == "variables":
            in_vars = True
    try:
        count, points = int(fields["no. variables"]), int(fields["no. points"])
    except (KeyError, ValueError):
        raise MeasurementError(f"{path} has no variable or point count") from None
    is_complex = "complex" in fields.get("flags", "").lower()
    if len(names) != count:
        raise MeasurementError(f"{path} names {len(names)} vectors but declares {count}")
    body = data[marker + len(b"Binary:\n"):]
    width = 16 if is_complex else 8
    expected = count * points * width
    if len(body) < expected:
        raise MeasurementError(f"{path} is cut short: {len(body)} of {expected} bytes")
    table = np.frombuffer(body[:expected], dtype="<c16" if is_complex else "<f8").reshape(points, count)
    return {name: table[:, index].copy() for index, name in enumerate(names)}
