# ----------------------------------------------------------------------------
# coupling.py: pump-to-divider coupling of the simulated core
# ----------------------------------------------------------------------------

import os
import sys
from pathlib import Path

from klovan.reduce import ReduceError, number, subcircuit

PUMP = {"c1", "c2", "n1", "n2"}
TAPS = {"tap", "ref06", "thr_hi", "thr_lo"}
DRIVEN = {"vref", "out", "vss", "stop"}


class CouplingError(Exception):
    pass


def core_lines(text):
    """Element lines of subcircuit klovan_core, as tokens."""
    elements = subcircuit(text, "klovan_core")
    if elements is None:
        raise CouplingError("no subcircuit klovan_core")
    return elements


def farads(token):
    token = token.removeprefix("c=")
    try:
        return number(token)
    except ReduceError:
        raise CouplingError(f"capacitance {token!r} not understood") from None


def coupling(elements):
    """Capacitance from the pump nodes to every divider and string net, and to the taps alone.

    Divider and string nets are the rhigh terminals that no source drives,
    and the rhigh bodies, which extraction leaves floating."""
    divider = set()
    for tokens in elements:
        if tokens[0].startswith("x") and len(tokens) > 4 and tokens[4] == "rhigh":
            divider.update(node for node in tokens[1:3] if node not in DRIVEN)
        if tokens[0].startswith("rfloat"):
            divider.add(tokens[1])
    if not TAPS <= divider:
        raise CouplingError(f"taps {sorted(TAPS - divider)} are no rhigh terminals")
    whole = taps = 0.0
    for tokens in elements:
        if not tokens[0].startswith("c"):
            continue
        if len(tokens) < 4:
            raise CouplingError(f"capacitor line {' '.join(tokens)!r} has no value")
        pair = set(tokens[1:3])
        if pair & PUMP and pair & divider:
            value = farads(tokens[3])
            whole += value
            taps += value if pair & TAPS else 0.0
    return whole, taps


def main():
    path = os.environ.get("SIGNOFF_NETLIST")
    try:
        if not path:
            raise CouplingError("not run by signoff: SIGNOFF_NETLIST not set")
        whole, taps = coupling(core_lines(Path(path).read_text(errors="replace")))
    except (OSError, CouplingError) as error:
        print(f"coupling: {error}", file=sys.stderr)
        return 1
    print(f"coupling_af = {whole * 1e18:.6g}")
    print(f"tap_coupling_af = {taps * 1e18:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
