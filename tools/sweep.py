#!/usr/bin/env python3
# =============================================================================
#  sweep.py                      reads an ngspice wrdata sweep table
# =============================================================================

import numpy as np


class SweepError(Exception):
    pass


def read_sweep(path, columns, least_points):
    """The table as an array, after checking its header, width and numbers."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise SweepError(f"{path}: {error.strerror}")

    if not lines or lines[0] != columns:
        raise SweepError(f"{path}: header is not {' '.join(columns)}")

    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(columns):
            raise SweepError(f"{path}: line {number} has {len(fields)} fields")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise SweepError(f"{path}: line {number} is not numeric")

    data = np.array(rows)
    if len(data) < least_points:
        raise SweepError(f"{path}: only {len(data)} points")
    if not np.all(np.isfinite(data)):
        raise SweepError(f"{path}: non-finite values")
    return data
