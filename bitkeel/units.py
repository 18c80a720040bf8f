import argparse
import re

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
         "n": 1e-9, "p": 1e-12, "f": 1e-15, "": 1.0}

PATTERN = re.compile(r"^\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*(meg|[tgkmunpf]?)s?\s*$",
                     re.IGNORECASE)


def parse_si(text):
    match = PATTERN.match(str(text))
    if not match:
        raise argparse.ArgumentTypeError(f"'{text}' is not a number with an optional SI suffix")
    return float(match.group(1)) * SCALE[match.group(2).lower()]
