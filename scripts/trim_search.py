"""Offset trim of the clocked integrator: binary search at 27 C and 3.3 V, then the code held"""

import argparse
import os
import re
import subprocess
import sys

SEARCH_VDD = 3.3
SEARCH_TEMP = 27.0
CODES = 64
ZERO_CODE = 32
HOLD_VDD = (3.0, 3.3, 3.6)
HOLD_TEMP = (-40.0, 27.0, 125.0)

# The drift per cycle rises with the code on this OTA: a larger code steers more trim current into the
# folding branch on the non-inverting side.
POLARITY = +1

# End of P1 in the first two cycles, where VO is held, so one whole cycle lies between them
SAMPLES = (140e-9, 640e-9)
STOP = 0.65e-6

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class TrimError(Exception):
    """A search that cannot give a trustworthy code."""


def search(offset, polarity=POLARITY):
    """Bisect the code for the least |offset(code)|, then take the better of the two codes around zero.

    offset(code) gives the input offset in mV at the search conditions. Returns (code, {code: mV}, note).
    """
    seen = {}

    def at(code):
        if code not in seen:
            seen[code] = offset(code)
        return seen[code]

    low, high = 0, CODES - 1
    if (at(high) - at(low)) * polarity <= 0:
        raise TrimError(f"reversed polarity: {at(low):.3f} mV at code {low} and {at(high):.3f} mV at code {high}")
    if at(low) * polarity > 0:
        return low, seen, "the offset lies beyond the trim range at the lowest code"
    if at(high) * polarity < 0:
        return high, seen, "the offset lies beyond the trim range at the highest code"

    # Bisect on the sign
    while high - low > 1:
        middle = (low + high) // 2
        if at(middle) * polarity < 0:
            low = middle
        else:
            high = middle

    # Compare both neighbours of the zero, since bisection alone can end on the worse one
    best = min((low, high), key=lambda code: abs(seen[code]))
    return best, seen, ""


def worst_point(held):
    """The point of the largest |offset| in {(vdd, temp): mV}, and that offset."""
    if not held:
        raise TrimError("no held-code point was run")
    point = max(held, key=lambda key: abs(held[key]))
    return point, held[point]


def measured(text, name):
    """The value that ngspice printed as 'name = number'; anything else is an error."""
    found = re.findall(rf"(?mi)^\s*{re.escape(name)}\s*=\s*(\S+)", text)
    if not found:
        raise TrimError(f"ngspice printed no value for {name}")
    if not re.fullmatch(NUMBER, found[-1]):
        raise TrimError(f"ngspice printed {name} = {found[-1]}, which is no number")
    return float(found[-1])


class Session:
    """One ngspice process that keeps its mismatch sample while code, supply and temperature change."""

    def __init__(self, deck, folder):
        self.log = open(os.path.join(folder, "session.log"), "w")
        self.process = subprocess.Popen(["ngspice", "-p", deck], cwd=folder, stdin=subprocess.PIPE,
                                        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, bufsize=1)
        self.count = 0
        self.command("echo loaded")

    def command(self, line):
        self.count += 1
        marker = f"@@end{self.count}@@"
        self.process.stdin.write(f"{line}\necho {marker}\n")
        self.process.stdin.flush()
        lines = []
        for text in self.process.stdout:
            self.log.write(text)
            if text.strip() == marker:
                break
            lines.append(text)
        else:
            raise TrimError(f"ngspice stopped during '{line}'; see session.log")
        out = "".join(lines)
        if re.search(r"(?mi)^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted", out):
            raise TrimError(f"ngspice failed on '{line}': {out.strip()[-300:]}")
        return out

    def offset(self, code, vdd, temp):
        """Input offset in mV: VO's drift per cycle at VIN = VCM, with C1 equal to C2."""
        self.command(f"alterparam code={code}")
        self.command(f"alterparam vdd={vdd}")
        self.command("reset")
        self.command(f"option temp={temp}")
        out = self.command(f"tran 10n {STOP:g}")
        used = re.findall(rf"Doing analysis at TEMP = ({NUMBER})", out)
        if not used or abs(float(used[-1]) - temp) > 0.01:
            raise TrimError(f"the run was not at {temp} C")
        first = measured(self.command(f"meas tran vo_a find v(vo) at={SAMPLES[0]:g}"), "vo_a")
        second = measured(self.command(f"meas tran vo_b find v(vo) at={SAMPLES[1]:g}"), "vo_b")
        value = (second - first) * 1e3
        print(f"code {code} at {vdd:g} V and {temp:g} C: {value:.4f} mV", flush=True)
        return value

    def close(self):
        self.process.stdin.write("quit\n")
        self.process.stdin.flush()
        self.process.wait(timeout=60)
        self.log.close()


def write_deck(folder, header, netlist, root):
    deck = os.path.join(folder, "offset.sp")
    with open(deck, "w") as stream:
        stream.write("* offset trim search\n")
        stream.write(f".include {header}\n.include {netlist}\n")
        for name in ("cells/integrator.spice", "benches/core_supplies.inc", "benches/core_clock.inc", "benches/offset_core.inc"):
            stream.write(f".include {root}/{name}\n")
        stream.write(".end\n")
    return deck


def run(arguments):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.parse_args(arguments)
    try:
        folder, header, netlist = (os.environ[f"SIGNOFF_{name}"] for name in ("DIR", "HEADER", "NETLIST"))
    except KeyError as error:
        raise TrimError(f"the sign-off sets {error.args[0]}, and it is missing") from None
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    session = Session(write_deck(folder, header, netlist, root), folder)
    try:
        # Search at the trim conditions
        print(f"searching at {SEARCH_VDD} V and {SEARCH_TEMP:g} C", flush=True)
        code, seen, note = search(lambda value: session.offset(value, SEARCH_VDD, SEARCH_TEMP))
        if note:
            print(f"note: {note}")
        untrimmed = seen[ZERO_CODE] if ZERO_CODE in seen else session.offset(ZERO_CODE, SEARCH_VDD, SEARCH_TEMP)

        # Hold the code over supply and temperature
        print(f"holding code {code}", flush=True)
        held = {(vdd, temp): session.offset(code, vdd, temp) for vdd in HOLD_VDD for temp in HOLD_TEMP}
    finally:
        session.close()
    (worst_vdd, worst_temp), worst = worst_point(held)
    step = (seen[CODES - 1] - seen[0]) / (CODES - 1)
    print(f"code = {code}")
    print(f"search_mv = {seen[code]:.6g}")
    print(f"step_mv = {step:.6g}")
    print(f"trimmed_mv = {abs(worst):.6g}")
    print(f"trimmed_vdd = {worst_vdd:.6g}")
    print(f"trimmed_temp = {worst_temp:.6g}")
    print(f"untrimmed_mv = {abs(untrimmed):.6g}")


if __name__ == "__main__":
    try:
        run(sys.argv[1:])
    except TrimError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
