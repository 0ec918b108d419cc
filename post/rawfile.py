"""Reader for ngspice's ASCII raw files (`set filetype=ascii` and `write`)."""

import numpy as np


class RawError(ValueError):
    pass


def read(path):
    """Return {vector name: numpy array} of the file's first plot, complex where the plot is."""
    try:
        lines = open(path).read().split("\n")
    except OSError as error:
        raise RawError(f"{path}: {error.strerror}") from None
    header, names, row = {}, [], 0
    while row < len(lines) and lines[row].strip() != "Values:":
        key, _, value = lines[row].partition(":")
        if key == "Variables":
            row += 1
            while row < len(lines) and lines[row].startswith("\t"):
                names.append(lines[row].split()[1])
                row += 1
            continue
        header[key.strip()] = value.strip()
        row += 1
    try:
        count, points = int(header["No. Variables"]), int(header["No. Points"])
    except (KeyError, ValueError):
        raise RawError(f"{path}: no variable or point count in the header") from None
    if row == len(lines) or len(names) != count or count == 0:
        raise RawError(f"{path}: {len(names)} variables listed, {count} declared, or no values")
    is_complex = "complex" in header.get("Flags", "")

    words = " ".join(lines[row + 1:]).split()
    if len(words) != points * (count + 1):
        raise RawError(f"{path}: {len(words)} numbers for {points} points of {count} variables")
    table = np.empty((points, count), dtype=complex if is_complex else float)
    for point in range(points):
        chunk = words[point * (count + 1):(point + 1) * (count + 1)]
        if int(chunk[0]) != point:
            raise RawError(f"{path}: point {chunk[0]} where {point} was due")
        for column, word in enumerate(chunk[1:]):
            try:
                if is_complex:
                    real, imag = word.split(",")
                    table[point, column] = complex(float(real), float(imag))
                else:
                    table[point, column] = float(word)
            except ValueError:
                raise RawError(f"{path}: {word!r} is not a number (point {point})") from None
    if not np.all(np.isfinite(table)):
        raise RawError(f"{path}: values that are not finite")
    return {name.lower(): table[:, column] for column, name in enumerate(names)}
