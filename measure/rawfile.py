"""ngspice ASCII raw files."""

import numpy as np


def read_raw(path):
    """Return {vector name: array} for the one plot in an ASCII raw file."""
    with open(path) as handle:
        lines = handle.read().splitlines()

    header = {}
    names = []
    index = 0
    while index < len(lines):
        line = lines[index]
        index += 1
        if line.startswith("Variables:"):
            break
        key, _, value = line.partition(":")
        header[key.strip()] = value.strip()

    try:
        count = int(header["No. Variables"])
        points = int(header["No. Points"])
        complex_values = "complex" in header["Flags"]
    except (KeyError, ValueError) as error:
        raise ValueError(f"{path}: no raw header") from error

    for _ in range(count):
        fields = lines[index].split()
        index += 1
        if len(fields) < 2:
            raise ValueError(f"{path}: bad variable line")
        names.append(fields[1])

    if index >= len(lines) or not lines[index].startswith("Values:"):
        raise ValueError(f"{path}: no values section")
    tokens = " ".join(lines[index + 1 :]).split()
    if len(tokens) != points * (count + 1):
        raise ValueError(f"{path}: expected {points} points of {count} values")

    table = np.empty((points, count), dtype=complex if complex_values else float)
    for point in range(points):
        row = tokens[point * (count + 1) : (point + 1) * (count + 1)]
        if int(row[0]) != point:
            raise ValueError(f"{path}: point {point} out of order")
        for column, token in enumerate(row[1:]):
            if complex_values:
                real, _, imaginary = token.partition(",")
                table[point, column] = complex(float(real), float(imaginary))
            else:
                table[point, column] = float(token)

    return {name: table[:, column] for column, name in enumerate(names)}
