# ----------------------------------------------------------------------------
# reduce.py: merged fingers and small couplings of the extracted core
# ----------------------------------------------------------------------------

import re
import sys
from pathlib import Path

SMALLEST = 0.1e-15     # capacitors below this are dropped
MOS = ("sg13_hv_pmos", "sg13_hv_nmos")
VALUE = re.compile(r"^(-?\d+(?:\.\d*)?(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?f?$", re.I)
SCALE = {None: 1.0, "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
         "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}


class ReduceError(Exception):
    pass


def number(token):
    """A SPICE value with its scale suffix, and F for farad allowed after it."""
    match = VALUE.match(token)
    if not match:
        raise ReduceError(f"value {token!r} not understood")
    suffix = match.group(2)
    return float(match.group(1)) * SCALE[suffix and suffix.lower()]


def subcircuit(text, name):
    """Element lines of one subcircuit as lower-case tokens, continuations
    joined and comments left out, or None where the netlist has no such
    subcircuit."""
    found = re.search(rf"^\.subckt\s+{re.escape(name)}\s.*?^\.ends", text.replace("\r\n", "\n"),
                      re.I | re.M | re.S)
    if not found:
        return None
    lines = re.sub(r"\n\+", " ", found.group(0)).lower().splitlines()
    return [line.split() for line in lines[1:-1] if line.strip() and not line.startswith("*")]


def parameters(tokens):
    found = {}
    for token in tokens:
        name, _, value = token.partition("=")
        if not value:
            raise ReduceError(f"parameter {token!r} has no value")
        found[name.lower()] = value
    return found


def merge(fingers):
    """One MOS line for parallel fingers, in the first finger's orientation.

    Widths, fingers and junction areas and perimeters add up. Extraction
    splits a shared diffusion between its two fingers, so the sums are the
    drawn junctions."""
    first = fingers[0]
    drain, gate, source, bulk = first["nodes"]
    total = {"w": 0.0, "ng": 0, "ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0}
    for finger in fingers:
        values = finger["params"]
        flipped = finger["nodes"][0].lower() != drain.lower()
        total["w"] += number(values["w"])
        total["ng"] += int(number(values.get("ng", "1")))
        for own, key in (("ad", "as" if flipped else "ad"), ("as", "ad" if flipped else "as"),
                         ("pd", "ps" if flipped else "pd"), ("ps", "pd" if flipped else "ps")):
            total[own] += number(values.get(key, "0"))
    rest = [f"{name}={value}" for name, value in first["params"].items()
            if name not in ("w", "ng", "ad", "as", "pd", "ps")]
    return " ".join([first["name"], drain, gate, source, bulk, first["model"],
                     f"w={total['w']:.6g}", *rest, f"ng={total['ng']}",
                     f"ad={total['ad']:.6g}", f"as={total['as']:.6g}",
                     f"pd={total['pd']:.6g}", f"ps={total['ps']:.6g}"])


def reduce(text, smallest=SMALLEST):
    """Netlist text with MOS fingers merged and capacitors under smallest dropped."""
    lines = re.sub(r"\n\+", " ", text.replace("\r\n", "\n")).splitlines()
    out, groups, order = [], {}, []
    dropped = kept = 0.0
    inside = False
    for line in lines:
        tokens = line.split()
        head = tokens[0].lower() if tokens else ""
        if head == ".subckt":
            inside = True
        elif head == ".ends":
            for key in order:
                out.append(merge(groups[key]))
            groups, order, inside = {}, [], False
        elif inside and head.startswith("x") and len(tokens) > 5 and tokens[5].lower() in MOS:
            finger = {"name": tokens[0], "nodes": tokens[1:5], "model": tokens[5],
                      "params": parameters(tokens[6:])}
            missing = [name for name in ("w", "l") if name not in finger["params"]]
            if missing:
                raise ReduceError(f"MOS line {line!r} has no {' or '.join(missing)}")
            drain, gate, source, bulk = (node.lower() for node in tokens[1:5])
            length = round(number(finger["params"]["l"]) * 1e12)    # pm
            key = (tokens[5].lower(), gate, bulk, frozenset((drain, source)), length)
            if key not in groups:
                groups[key] = []
                order.append(key)
            groups[key].append(finger)
            continue
        elif inside and head.startswith("c"):
            if len(tokens) < 4:
                raise ReduceError(f"capacitor line {line!r} has no value")
            value = number(tokens[3].removeprefix("c="))
            if value < 0:
                raise ReduceError(f"capacitor line {line!r} is negative")
            if value < smallest:
                dropped += value
                continue
            kept += value
        out.append(line)
    if inside:
        raise ReduceError("a subcircuit has no .ends")
    return "\n".join(out) + "\n", kept, dropped


def main(argv):
    if len(argv) != 3:
        print("usage: python3 -m klovan.reduce EXTRACTED.spice REDUCED.spice", file=sys.stderr)
        return 2
    source, target = Path(argv[1]), Path(argv[2])
    try:
        text, kept, dropped = reduce(source.read_text())
        header = (f"* {target.name}: {source.name} with parallel MOS fingers merged and the "
                  f"{dropped * 1e15:.3g} fF of capacitors under {SMALLEST * 1e15:.3g} fF dropped, "
                  f"{kept * 1e15:.6g} fF kept (python3 -m klovan.reduce)\n")
        target.write_text(header + text)
    except (OSError, UnicodeDecodeError, ReduceError) as error:
        print(f"reduce: {source}: {error}", file=sys.stderr)
        return 1
    print(f"reduce: {target}: {kept * 1e15:.6g} fF kept, {dropped * 1e15:.3g} fF dropped")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
