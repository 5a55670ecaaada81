import argparse
import contextlib
import math
import os
import re
import sys

import numpy as np

OPERATING_POINT = re.compile(r"\s*([A-Za-z_][\w.()\[\]:-]*)\s*=\s*(\S+)\s*")
NODE_VOLTAGE = re.compile(r"v\((.+)\)")


class DataError(Exception):
    pass


@contextlib.contextmanager
def about(path):
    """Names the file in any DataError raised while its data are measured."""
    try:
        yield
    except DataError as error:
        raise DataError(f"{path}: {error}") from None


class Parser(argparse.ArgumentParser):
    def error(self, message):
        raise DataError(message)


def locate(name):
    folder = os.environ.get("SIGNOFF_DIR")
    return os.path.join(folder, name) if folder else name


def read_lines(name):
    path = locate(name)
    try:
        with open(path) as handle:
            return path, [line for line in handle if line.strip()]
    except OSError as error:
        raise DataError(f"cannot read {path}: {error.strerror}") from None


class Table:
    """An ngspice wrdata table written with wr_singlescale and wr_vecnames."""

    def __init__(self, name, min_rows=2):
        self.path, lines = read_lines(name)
        if not lines:
            raise DataError(f"{self.path} is empty")
        names = [column_name(word) for word in lines[0].split()]
        if is_number(names[0]):
            raise DataError(f"{self.path} has no header line of vector names")

        # ngspice writes names that contain spaces (noise contributions) unquoted, so they split apart
        if len(lines) > 1 and len(lines[1].split()) != len(names):
            raise DataError(f"{self.path}: {len(names)} names in the header for {len(lines[1].split())} values "
                            "a row, a vector name may contain spaces (write only the vectors needed)")

        rows = []
        for number, line in enumerate(lines[1:], start=2):
            words = line.split()
            if len(words) != len(names):
                raise DataError(f"{self.path} line {number}: {len(words)} values for {len(names)} columns")
            try:
                rows.append([float(word) for word in words])
            except ValueError:
                raise DataError(f"{self.path} line {number}: not a number in '{line.strip()}'") from None
        if len(rows) < min_rows:
            raise DataError(f"{self.path} has {len(rows)} rows, at least {min_rows} needed")
        data = np.array(rows)
        if not np.all(np.isfinite(data)):
            raise DataError(f"{self.path} contains NaN or infinite values")

        self.scale = data[:, 0]
        self.columns = {}
        index = 1
        while index < len(names):
            name = names[index]
            if name in self.columns:
                raise DataError(f"{self.path}: column {name} appears twice")
            if index + 1 < len(names) and names[index + 1] == name:
                self.columns[name] = data[:, index] + 1j * data[:, index + 1]
                index += 2
            else:
                self.columns[name] = data[:, index]
                index += 1

    def column(self, name):
        if name not in self.columns:
            raise DataError(f"{self.path} has no column {name}")
        return self.columns[name]

    def real(self, name):
        values = self.column(name)
        if np.iscomplexobj(values):
            raise DataError(f"{self.path}: column {name} is complex, a real vector is expected")
        return values

    def complex(self, name):
        values = self.column(name)
        if not np.iscomplexobj(values):
            raise DataError(f"{self.path}: column {name} is real, a complex vector is expected")
        return values

    def increasing_scale(self, strict=True):
        steps = np.diff(self.scale)
        falling = np.any(steps <= 0) if strict else np.any(steps < 0)
        if falling:
            raise DataError(f"{self.path}: the scale column does not increase")
        return self.scale


def column_name(word):
    word = word.lower()
    match = NODE_VOLTAGE.fullmatch(word)
    return match.group(1) if match else word


def is_number(word):
    try:
        float(word)
    except ValueError:
        return False
    return True


def check_operating_point(name, limit_mv):
    """Fails when a servoed bench has not reached balance."""
    path, lines = read_lines(name)
    if not lines:
        raise DataError(f"{path} is empty")
    for number, line in enumerate(lines, start=1):
        match = OPERATING_POINT.fullmatch(line)
        if not match or not is_number(match.group(2)) or not math.isfinite(float(match.group(2))):
            raise DataError(f"{path} line {number}: expected 'name = value', got '{line.strip()}'")
        value = float(match.group(2))
        if abs(value) > limit_mv:
            raise DataError(f"{path}: {match.group(1)} = {value:g} mV is beyond {limit_mv:g} mV, "
                            "the bench is not at its operating point")


def run(measure):
    """Prints the figures of measure(argv), or one error message and exit status 1."""
    script = os.path.basename(sys.argv[0])
    try:
        figures = measure(sys.argv[1:])
        for name, value in figures:
            if not math.isfinite(value):
                raise DataError(f"{name} is not finite")
    except DataError as error:
        print(f"{script}: {error}", file=sys.stderr)
        sys.exit(1)
    for name, value in figures:
        print(f"{name} = {value:.7g}")
