"""Command-line plumbing shared by the bench scripts."""
import argparse
import math
import sys

import numpy as np

from .waves import MeasureError


def parser(name, description):
    return argparse.ArgumentParser(prog=f"python3 -m kimzomeas.{name}", description=description)


def count(text):
    try:
        value = float(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"not a number: {text}") from None
    if not value.is_integer() or value < 0:
        raise argparse.ArgumentTypeError(f"not a whole count: {text}")
    return int(value)


def text(value):
    if isinstance(value, (int, np.integer)):
        return str(int(value))
    return f"{float(value):.6g}"


def report(figures, extra=()):
    for name, value in figures.items():
        if not math.isfinite(float(value)):
            raise MeasureError(f"{name} is not finite")
    lines = [f"{name} = {text(value)}" for name, value in figures.items()]
    print("\n".join([*lines, *extra]))


def run(name, main):
    try:
        main()
    except MeasureError as error:
        print(f"kimzomeas.{name}: error: {error}", file=sys.stderr)
        sys.exit(1)
