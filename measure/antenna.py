"""The bench antenna's values, read from the one file that every RF bench includes."""

import os
import re

from . import carrier

ANTENNA_FILE = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "bench", "antenna.inc")
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "": 1.0}


def _value(text, name, path):
    match = re.search(rf"^\.param\s+{name}\s*=\s*([0-9.eE+-]+)([fpnumk]?)\s*$", text, re.MULTILINE)
    if not match:
        raise ValueError(f"{path}: no plain '.param {name} = value' line")
    return float(match.group(1)) * SUFFIX[match.group(2)]


def source_impedance(path=ANTENNA_FILE):
    with open(path) as handle:
        text = handle.read()
    return carrier.antenna_impedance(_value(text, "ra", path), _value(text, "la", path))
