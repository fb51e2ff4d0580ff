"""Offset trim of the clocked integrator: binary search at 27 C and 3.3 V, then the code held"""

import argparse
import os
import re
import resource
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

# A transient that stops with 'timestep too small' is run again at the same point, in the same session and so
# with the same mismatch, at each of these settings in turn. Each one only tightens the deck's own step control.
# Stops near 0.5 us (node vcm) are cured by chgtol 1e-15. A stop at the first steps (node xcore.xota.tail) was
# cured by no tolerance, but by a shorter first step: ngspice sizes the first step from the print step, so
# tstep=1n shortens it while the longest step stays 10 ns.
STEP = "10n"
RETRIES = ("chgtol=1e-15", "tstep=1n", "chgtol=1e-16", "maxord=1")


class TrimError(Exception):
    """A search that cannot give a trustworthy code."""


class Stop(TrimError):
    """A transient that stopped with 'timestep too small'."""


def search(offset, polarity=POLARITY):
    """Find the code of least |offset(code)| with few runs, since each one is a transient of the clocked core.

    offset(code) gives the input offset in mV at the search conditions. The mid code comes first (it is also the
    untrimmed figure), then the end of the half that its sign points to. Within that bracket, the next code is the
    one that the straight line through the bracket's ends predicts; where that leaves more than half the bracket,
    the step after it halves the bracket instead, so a bent curve costs at most about twice a bisection. The better
    of the two codes around the zero is taken. Returns (code, {code: mV}, note).
    """
    seen = {}

    def at(code):
        if code not in seen:
            seen[code] = offset(code)
        return seen[code]

    # The zero lies above the mid code where the mid code's offset has the sign of a code too low
    if at(ZERO_CODE) * polarity < 0:
        low, high = ZERO_CODE, CODES - 1
    else:
        low, high = 0, ZERO_CODE
    if (at(high) - at(low)) * polarity <= 0:
        raise TrimError(f"reversed polarity: {at(low):.3f} mV at code {low} and {at(high):.3f} mV at code {high}")
    if at(low) * polarity > 0:
        return low, seen, "the offset lies beyond the trim range at the lowest code"
    if at(high) * polarity < 0:
        return high, seen, "the offset lies beyond the trim range at the highest code"

    def split(code):
        nonlocal low, high
        if at(code) * polarity < 0:
            low = code
        else:
            high = code

    halve = False
    while high - low > 1:
        width = high - low
        if halve:
            code = (low + high) // 2
        else:
            # The straight line through the bracket's ends, rounded to a code inside it
            zero = low + width * at(low) / (at(low) - at(high))
            code = min(max(round(zero), low + 1), high - 1)
        split(code)
        # After a predicted code, its neighbour towards the zero usually closes the bracket
        if not halve and high - low > 1:
            split(code + 1 if code == low else code - 1)
        halve = not halve and high - low > width / 2

    # Compare both neighbours of the zero
    best = min((low, high), key=lambda code: abs(seen[code]))
    return best, seen, ""


def worst_point(held):
    """The point of the largest |offset| in {(vdd, temp): mV}, and that offset."""
    if not held:
        raise TrimError("no held-code point was run")
    point = max(held, key=lambda key: abs(held[key]))
    return point, held[point]


def retried(attempt, label, retries=RETRIES):
    """attempt(setting) at the deck's own settings (None), then at each retry while it stops.

    Returns (value, setting that gave it); a point that stops at every setting fails.
    """
    for setting in (None, *retries):
        try:
            return attempt(setting), setting
        except Stop as error:
            print(f"{label}{' with ' + setting if setting else ''}: {error}", flush=True)
    raise TrimError(f"{label} stopped with 'timestep too small' at the deck's settings and with "
                    f"{', '.join(retries)}")


def check(line, out):
    """Raise Stop where ngspice's output for 'line' shows a 'timestep too small' stop, TrimError on any other
    error."""
    if re.search(r"(?i)timestep too small", out):
        # Tell the stop in words of its own: the sign-off voids a run whose output repeats ngspice's message
        time = re.search(rf"(?i)time\s*=\s*({NUMBER})", out)
        node = re.search(r"(?i)trouble with node\s+\"?([^\"\s]+)", out)
        where = f" at {float(time[1]) * 1e9:.3f} ns" if time else ""
        raise Stop(f"stopped{where}{' at node ' + node[1] if node else ''}")
    if re.search(r"(?mi)^\s*(error|fatal)\b|simulation\(s\) aborted", out):
        raise TrimError(f"ngspice failed on '{line}': {out.strip()[-300:]}")


def counted(text, name):
    """An rusage line 'name = number' as ngspice printed it; anything else is an error."""
    found = re.findall(rf"(?mi)^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", text)
    if not found or not re.fullmatch(NUMBER, found[-1]):
        raise TrimError(f"ngspice printed no number for '{name}'")
    return float(found[-1])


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

    def __init__(self, deck, folder, options=""):
        self.log = open(os.path.join(folder, "session.log"), "w")
        self.process = subprocess.Popen(["ngspice", "-p", deck], cwd=folder, stdin=subprocess.PIPE,
                                        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, bufsize=1)
        self.count = 0
        self.options = options
        self.points = 0
        self.seconds = 0.0
        self.retries = []
        self.command("echo loaded")

    def send(self, line):
        """ngspice's output for one line."""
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
        return "".join(lines)

    def command(self, line):
        out = self.send(line)
        check(line, out)
        return out

    def transient(self, code, vdd, temp, setting):
        """One transient at a point from a fresh start, with a retry setting or none; returns VO's drift in mV."""
        self.command(f"alterparam code={code}")
        self.command(f"alterparam vdd={vdd}")
        self.command("reset")
        self.command(f"option temp={temp}")
        step = STEP
        for option in (self.options, setting):
            if option and option.startswith("tstep="):
                step = option.split("=", 1)[1]
            elif option:
                self.command(f"option {option}")
        try:
            out = self.command(f"tran {step} {STOP:g}" + (f" 0 {STEP}" if step != STEP else ""))
        finally:
            # reset clears the counters, so these are the point's own
            cost = self.send("rusage tranpoints trantime")
            self.points += int(counted(cost, "Transient timepoints"))
            self.seconds += counted(cost, "Transient analysis time")
        used = re.findall(rf"Doing analysis at TEMP = ({NUMBER})", out)
        if not used or abs(float(used[-1]) - temp) > 0.01:
            raise TrimError(f"the run was not at {temp} C")
        first = measured(self.command(f"meas tran vo_a find v(vo) at={SAMPLES[0]:g}"), "vo_a")
        second = measured(self.command(f"meas tran vo_b find v(vo) at={SAMPLES[1]:g}"), "vo_b")
        return (second - first) * 1e3

    def offset(self, code, vdd, temp):
        """Input offset in mV: VO's drift per cycle at VIN = VCM, with C1 equal to C2."""
        label = f"code {code} at {vdd:g} V and {temp:g} C"
        value, setting = retried(lambda setting: self.transient(code, vdd, temp, setting), label)
        if setting:
            self.retries.append((label, setting))
        print(f"{label}: {value:.4f} mV{' with ' + setting if setting else ''}", flush=True)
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
    parser.add_argument("--options", default="", help="ngspice options for every transient, after the deck's own")
    args = parser.parse_args(arguments)
    try:
        folder, header, netlist = (os.environ[f"SIGNOFF_{name}"] for name in ("DIR", "HEADER", "NETLIST"))
    except KeyError as error:
        raise TrimError(f"the sign-off sets {error.args[0]}, and it is missing") from None
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    session = Session(write_deck(folder, header, netlist, root), folder, args.options)
    try:
        # Search at the trim conditions
        print(f"searching at {SEARCH_VDD} V and {SEARCH_TEMP:g} C", flush=True)
        code, seen, note = search(lambda value: session.offset(value, SEARCH_VDD, SEARCH_TEMP))
        if note:
            print(f"note: {note}")
        untrimmed = seen[ZERO_CODE] if ZERO_CODE in seen else session.offset(ZERO_CODE, SEARCH_VDD, SEARCH_TEMP)
        print(f"{len(seen)} codes run in the search", flush=True)

        # Hold the code over supply and temperature
        print(f"holding code {code}", flush=True)
        # The search's own run of the code is the held point at its conditions: same session, same deck
        held = {(vdd, temp): seen[code] if (vdd, temp) == (SEARCH_VDD, SEARCH_TEMP) else session.offset(code, vdd, temp)
                for vdd in HOLD_VDD for temp in HOLD_TEMP}
    finally:
        session.close()
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)

    # List the points that needed a retry
    for label, setting in session.retries:
        print(f"retried: {label} ran with {setting}")
    print(f"{len(session.retries)} points retried, {session.points} time points, "
          f"{session.seconds:.0f} s in transient analysis, {usage.ru_utime + usage.ru_stime:.0f} CPU-s in ngspice")
    (worst_vdd, worst_temp), worst = worst_point(held)
    # The mean trim step over the widest span of codes that the search ran (the mid code and one end)
    first, last = min(seen), max(seen)
    step = (seen[last] - seen[first]) / (last - first)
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
