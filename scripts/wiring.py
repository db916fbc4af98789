import re
import sys
from pathlib import Path

NETS = ("OUT", "MIR", "BL", "BLB", "PAE", "PRE_N", "SAE")
SCALES = {"": 1.0, "a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
VALUE = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)([afpnum]?)$", re.IGNORECASE)


class WiringError(Exception):
    pass


def farads(text):
    match = VALUE.match(text)
    if not match:
        raise WiringError(f"unreadable value {text!r}")
    return float(match.group(1)) * SCALES[match.group(2).lower()]


def wiring(path, nets=NETS):
    """{net: wiring capacitance in fF} for each net named, matched without regard to case."""
    path = Path(path)
    if not path.is_file():
        raise WiringError(f"{path} does not exist; run signoff extract first")
    totals = {net.lower(): 0.0 for net in nets}
    found = set()
    ended = False
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if line.lower().startswith(".ends"):
            ended = True
        if not line.startswith("Cw"):
            continue
        fields = line.split()
        if len(fields) != 4:
            raise WiringError(f"{path}:{number}: expected 'Cw<n> NET NET VALUE', got {line!r}")
        try:
            value = farads(fields[3]) * 1e15
        except WiringError as error:
            raise WiringError(f"{path}:{number}: {error}") from None
        if value < 0:
            raise WiringError(f"{path}:{number}: negative capacitance in {line!r}")
        for net in {fields[1].lower(), fields[2].lower()}:
            if net in totals:
                totals[net] += value
                found.add(net)
    if not ended:
        raise WiringError(f"{path} has no .ends; the extraction is cut off")
    missing = [net for net in nets if net.lower() not in found]
    if missing:
        raise WiringError(f"{path} has no wiring on {', '.join(missing)}")
    return {net: totals[net.lower()] for net in nets}


def main(arguments):
    path = arguments[0] if arguments else "build/extracted/sense_column.spice"
    try:
        totals = wiring(path)
    except WiringError as error:
        sys.exit(f"wiring: {error}")
    for net, value in totals.items():
        print(f"{net.lower()}_ff = {value:.3f}")
    print(f"out_mir_difference_ff = {abs(totals['OUT'] - totals['MIR']):.3f}")


if __name__ == "__main__":
    main(sys.argv[1:])
