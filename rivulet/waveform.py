from pathlib import Path

import numpy as np

from rivulet.measure import MeasurementError


def read_wrdata(path):
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasurementError(f"cannot read {path}: {error}") from error

    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), start=1) if line.strip()]
    if not lines:
        raise MeasurementError(f"{path} is empty")
    names = [name.lower() for name in lines[0][1]]
    if names[0] != "time":
        raise MeasurementError(f"{path} does not start with a time column (set wr_singlescale and wr_vecnames)")

    # Reject a repeated name, because wrdata writes a complex vector as two columns under one name.
    if len(set(names)) != len(names):
        raise MeasurementError(f"{path} repeats a column name")

    # values row by row
    rows = []
    for number, fields in lines[1:]:
        if len(fields) != len(names):
            raise MeasurementError(f"{path} line {number} has {len(fields)} values for {len(names)} names")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise MeasurementError(f"{path} line {number}: {error}") from error
    if len(rows) < 2:
        raise MeasurementError(f"{path} holds fewer than two rows")

    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path} holds a value that is not finite")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise MeasurementError(f"{path} has a time column that does not increase")
    return {name: data[:, column] for column, name in enumerate(names)}
