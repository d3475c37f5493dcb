"""Sample records written by the benches."""

from pathlib import Path

import numpy as np


class RecordError(ValueError):
    """A record file that is missing, truncated or garbled."""


def read_record(path, columns, integer_column=None, code_range=None):
    """Read a bench record and return its columns as arrays.

    A record starts with a line 'count N' and holds N rows of numbers, the
    first of which counts 0, 1, 2 and so on.
    """
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise RecordError(f"{path}: cannot be read ({error.strerror})") from error

    rows = [line.split() for line in lines if line.strip() and not line.startswith("#")]
    if not rows or len(rows[0]) != 2 or rows[0][0] != "count":
        raise RecordError(f"{path}: first line must be 'count N'")
    try:
        count = int(rows[0][1])
    except ValueError as error:
        raise RecordError(f"{path}: count {rows[0][1]!r} is not an integer") from error
    body = rows[1:]
    if len(body) != count:
        raise RecordError(f"{path}: truncated, {len(body)} of {count} rows")

    data = np.empty((count, len(columns)))
    for number, fields in enumerate(body):
        if len(fields) != len(columns) + 1:
            raise RecordError(f"{path}: row {number} has {len(fields)} fields, expected {len(columns) + 1}")
        try:
            index = int(fields[0])
            values = [float(field) for field in fields[1:]]
        except ValueError as error:
            raise RecordError(f"{path}: row {number} is garbled: {' '.join(fields)}") from error
        if index != number:
            raise RecordError(f"{path}: row {number} is numbered {index}")
        if not all(np.isfinite(values)):
            raise RecordError(f"{path}: row {number} holds a value that is not finite")
        data[number] = values

    result = {name: data[:, column] for column, name in enumerate(columns)}
    if integer_column is not None:
        values = result[integer_column]
        if not np.all(values == np.round(values)):
            raise RecordError(f"{path}: column {integer_column} holds a value that is not an integer")
        if code_range is not None and (values.min() < code_range[0] or values.max() > code_range[1]):
            raise RecordError(f"{path}: column {integer_column} leaves {code_range[0]} to {code_range[1]}")
        result[integer_column] = values.astype(int)
    return result


def write_record(path, columns, formats=None, comment=None):
    """Write columns in the form that read_record takes."""
    arrays = [np.asarray(column) for column in columns]
    count = len(arrays[0])
    formats = formats or ["{:.9g}"] * len(arrays)
    with open(path, "w") as handle:
        if comment:
            handle.write(f"# {comment}\n")
        handle.write(f"count {count}\n")
        for index in range(count):
            fields = [fmt.format(array[index]) for fmt, array in zip(formats, arrays)]
            handle.write(f"{index} {' '.join(fields)}\n")
