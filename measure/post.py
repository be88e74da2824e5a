"""Shared plumbing of the benches' post scripts."""

import os
import sys

from .waves import WaveformError


def run_folder():
    if len(sys.argv) > 1:
        return sys.argv[1]
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise WaveformError("no run folder: give one, or set SIGNOFF_DIR")
    return folder


def figure(name, value):
    print(f"{name} = {value:.6g}")


def main(measure):
    """Run measure(folder); any failure to read or measure ends the run with an error."""
    try:
        measure(run_folder())
    except (WaveformError, ValueError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
