import re
import sys
from pathlib import Path

SUMMED = ("w", "ad", "as", "pd", "ps")
MOS = re.compile(r"nfet|pfet", re.I)
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?$", re.I)
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
         "p": 1e-12, "f": 1e-15}


class FingerError(ValueError):
    pass


def spice_number(text, key, line):
    """A SPICE value with its scale suffix, as Magic writes it (1.11888k)."""
    match = NUMBER.match(text)
    if not match:
        raise FingerError(f"'{text}' for {key} is not a number in: {line}")
    return float(match.group(1)) * SCALE.get((match.group(2) or "").lower(), 1.0)


def parse_device(line):
    """(name, nets, model, {parameter: value}) of a MOS line, or None."""
    tokens = line.split()
    if not tokens or tokens[0][0] not in "Xx":
        return None
    plain = [token for token in tokens[1:] if "=" not in token]
    if len(plain) != 5 or not MOS.search(plain[-1]):
        return None
    parameters = {}
    for token in tokens[1:]:
        if "=" in token:
            key, value = token.split("=", 1)
            parameters[key.lower()] = spice_number(value, key, line)
    missing = [key for key in ("w", "l") if key not in parameters]
    if missing:
        raise FingerError(f"no {' or '.join(missing)} in: {line}")
    return tokens[0], plain[:4], plain[4], parameters


def join_fingers(text):
    """The netlist text with its parallel fingers joined, in first-seen order.

    Magic writes every finger as a transistor of its own, which made the
    extracted core about ten times slower to simulate than its schematic.
    Fingers with the same model, length, gate, body and pair of source and
    drain nets are one device, so their widths, junction areas and perimeters
    add and nf counts them. Every other line, wiring capacitors included, is
    kept as it is."""
    lines = text.splitlines()
    if any(line.lstrip().startswith("+") for line in lines):
        raise FingerError("continuation lines are not expected in an extracted netlist")
    groups, order, out = {}, [], []
    for line in lines:
        device = parse_device(line)
        if device is None:
            out.append(line)
            continue
        name, (drain, gate, source, body), model, parameters = device
        key = (model, parameters["l"], gate, body, frozenset((drain, source)),
               drain == source)
        if key not in groups:
            groups[key] = {"nets": (drain, gate, source, body), "model": model,
                           "sum": dict.fromkeys(SUMMED, 0.0), "fingers": 0,
                           "l": parameters["l"], "name": name}
            order.append(key)
            out.append(key)
        group = groups[key]
        group["fingers"] += int(parameters.get("nf", 1))
        for parameter in SUMMED:
            group["sum"][parameter] += parameters.get(parameter, 0.0)

    joined = []
    for entry in out:
        if isinstance(entry, str):
            joined.append(entry)
            continue
        group = groups[entry]
        total = group["sum"]
        joined.append(
            f"{group['name']} {' '.join(group['nets'])} {group['model']} "
            f"w={total['w']:.6g} l={group['l']:.6g} nf={group['fingers']} "
            f"ad={total['ad']:.6g} as={total['as']:.6g} pd={total['pd']:.6g} ps={total['ps']:.6g}")
    return "\n".join(joined) + "\n"


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print("usage: python3 -m spalm.fingers EXTRACTED.spice JOINED.spice", file=sys.stderr)
        return 2
    source, target = map(Path, argv)
    try:
        text = source.read_text()
    except OSError as error:
        print(f"fingers: {source}: {error.strerror}", file=sys.stderr)
        return 1
    if ".subckt" not in text.lower():
        print(f"fingers: {source}: no subcircuit", file=sys.stderr)
        return 1
    try:
        joined = join_fingers(text)
    except FingerError as error:
        print(f"fingers: {source}: {error}", file=sys.stderr)
        return 1
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(joined)
    return 0


if __name__ == "__main__":
    sys.exit(main())
