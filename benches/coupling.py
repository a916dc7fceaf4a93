import os
import re
import sys
from pathlib import Path

SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
          "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*$")


class NetlistError(Exception):
    pass


def value(text):
    """A SPICE number with its scale suffix, in SI units."""
    match = NUMBER.match(text.lower())
    if not match:
        raise NetlistError(f"not a number: {text}")
    return float(match.group(1)) * SCALES.get(match.group(2), 1.0)


def cards(text):
    """Logical lines of a SPICE netlist, with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError("continuation before any card")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line.strip())
    return lines


def coupling(text, cell, first, second):
    """Sum of the plain capacitors between two nets of one subcircuit, in farads."""
    inside = False
    ports = None
    total = 0.0
    for card in cards(text):
        fields = card.split()
        keyword = fields[0].lower()
        if keyword == ".subckt" and len(fields) > 1 and fields[1] == cell:
            inside, ports = True, fields[2:]
            continue
        if inside and keyword == ".ends":
            break
        if not inside or keyword[0] != "c":
            continue
        if len(fields) < 4:
            raise NetlistError(f"capacitor without a value: {card}")
        nodes = {fields[1], fields[2]}
        if nodes == {first, second}:
            total += value(fields[3])
    if ports is None:
        raise NetlistError(f"no subcircuit {cell}")
    for net in (first, second):
        if net not in ports:
            raise NetlistError(f"{cell} has no port {net}")
    return total


def main(arguments):
    path = Path(arguments[0] if arguments else os.environ.get("SIGNOFF_NETLIST", ""))
    if not path.is_file():
        raise NetlistError(f"{path}: no netlist")
    text = path.read_text()
    print(f"csa_x_ff = {coupling(text, 'norsa_core', 'csa', 'x') * 1e15:.3f}")
    print(f"csa_vfb_ff = {coupling(text, 'norsa_core', 'csa', 'vfb') * 1e15:.3f}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except NetlistError as error:
        print(f"coupling: {error}", file=sys.stderr)
        sys.exit(1)
