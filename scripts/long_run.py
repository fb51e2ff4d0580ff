"""Run a long whole-macro transient in segments that restart from saved node voltages.

A whole-macro run of 128 cycles stops now and then with 'timestep too small': the Newton solution
holds NaN, and every retried step starts again from it (doc/failures.rst). The deck is therefore run
in segments. Each segment after the first restarts at a quiet instant of an earlier segment, from the
voltages that it held there on every circuit node (.ic, operating point without uic, so that the
devices' inner nodes are solved again), with every source shifted in time by tshift. The logic in
Icarus restarts with it and loads its registers as they stood (the differentiator's last count, y
and ovr, which the co-simulation drives onto nodes cl, y and ovr), so each segment's data are taken
from 5 ns after its restart on. A restart lies at a quiet instant with CLKD low, so that the logic
sees no clock edge as it starts. A segment that stops before its next restart instant is run again
at tighter settings, then from up to two earlier restart instants, and the run fails when none of
them gets past.

The deck reads tshift, lseg and restart (defaults for a run by hand), prints 'segment_plan TSEG
TSTOP' before its tran, and writes its saved vectors to state.raw in binary and its tables with
wrdata. The merged tables land in $SIGNOFF_DIR under their own names, for the posts to read as
from a single run.
"""

import argparse
import os
import re
import resource
import shutil
import subprocess
import sys

import numpy as np

# CLK of benches/macro_harness.inc: first rising edge and period
CLOCK_START = 0.8e-6
CLOCK_PERIOD = 1 / 6e6
# One conversion cycle: three CLK periods
CYCLE = 3 * CLOCK_PERIOD
# Restart 42 ns after a falling CLK edge, where the fewest time points sit
QUIET_PHASE = 0.75
# A restarted segment's data are taken from this long after its restart, where the earlier segment still
# holds: its bridges first drive the logic's outputs from 0 V, and the supply current starts from the
# operating point
SEAM_DELAY = 5e-9
# Settings for a segment that stopped before its next restart instant, tried in this order after the deck's own
# (reltol 2e-3, chgtol at ngspice's 1e-14): each is tighter than the deck's, never looser. chgtol 1e-15 is the
# measured cure of the junction-resistor stops (1.8 times the points on the reproducers, doc/failures.rst)
RETRIES = ["reltol=1.7e-3", "chgtol=1e-15", "reltol=1e-3 chgtol=1e-15"]


class LongRunError(Exception):
    """A segment that cannot run, or output that cannot be read."""


def read_raw(path):
    """Read an ngspice binary raw file into (names, array of points by variables)."""
    if not os.path.isfile(path):
        raise LongRunError(f"{path}: no such file")
    with open(path, "rb") as stream:
        data = stream.read()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise LongRunError(f"{path}: no binary section")
    header = data[:marker].decode("ascii", "replace")
    count = re.search(r"No\. Variables:\s*(\d+)", header)
    points = re.search(r"No\. Points:\s*(\d+)", header)
    if not count or not points or "Flags: real" not in header:
        raise LongRunError(f"{path}: header without real variables and points")
    count, points = int(count[1]), int(points[1])
    names = re.findall(r"^\t\d+\t(\S+)\t\S+", header.split("Variables:", 1)[1], re.M)
    if len(names) != count:
        raise LongRunError(f"{path}: {len(names)} variables listed where the header says {count}")
    values = np.frombuffer(data, dtype="<f8", offset=marker + len("Binary:\n"))
    if values.size != count * points:
        raise LongRunError(f"{path}: {values.size} values where {count} by {points} are due")
    return names, values.reshape(points, count)


def quiet_instant(times, latest, low=None):
    """The index of the last time point at or before the last quiet instant not after 'latest'
    (and, given a boolean array 'low', where it holds)."""
    turns = np.floor((latest - CLOCK_START) / CLOCK_PERIOD - QUIET_PHASE)
    while True:
        target = CLOCK_START + (turns + QUIET_PHASE) * CLOCK_PERIOD
        index = int(np.searchsorted(times, target, side="right")) - 1
        if index < 0 or target < times[0]:
            raise LongRunError(f"no quiet instant before {latest:.4g} s")
        if low is None or low[index]:
            return index
        turns -= 1


def logic_state(names, row):
    """Plusargs that load the logic's registers from the bits on nodes cl, y and ovr (dac_bridge levels 0 and 1)."""

    def word(prefix, width):
        return sum(int(row[names.index(f"v({prefix}{bit})")] > 0.5) << bit for bit in range(width))

    try:
        return {"code_last": word("cl", 5), "y": word("y", 6), "ovr": int(row[names.index("v(ovr)")] > 0.5)}
    except ValueError as error:
        raise LongRunError(f"the state holds no logic register node: {error}") from None


def merge(pieces):
    """Join (rows, start, end) pieces of one table: each keeps its rows with start <= time < end."""
    kept = []
    for rows, start, end in pieces:
        rows = rows[(rows[:, 0] >= start) & (rows[:, 0] < end)]

        # Drop rows of a segment that wrdata prints at the time of the row before: ngspice can accept steps far
        # below the 11 digits that wrdata prints as it recovers from a failed step
        repeated = np.concatenate([[False], np.diff(rows[:, 0]) == 0])
        kept.append(rows[~repeated])
    merged = np.concatenate(kept)
    if np.any(np.diff(merged[:, 0]) <= 0):
        raise LongRunError("merged time does not increase")
    return merged


def read_table(path, shift):
    """A wrdata table with its header line, times shifted to the whole run's."""
    if not os.path.isfile(path):
        raise LongRunError(f"{path}: no such file")
    with open(path) as stream:
        header = stream.readline()
    try:
        rows = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as error:
        raise LongRunError(f"{path}: {error}") from None
    if rows.shape[0] < 2 or rows.shape[1] != len(header.split()):
        raise LongRunError(f"{path}: {rows.shape[0]} rows of {rows.shape[1]} columns under {len(header.split())} names")
    rows[:, 0] += shift
    return header, rows


def circuit_nodes(names):
    """Node voltages that a restart sets: not the devices' inner nodes, which the operating point solves."""
    return [name for name in names if name.startswith("v(") and "#" not in name]


class Segments:
    """The segment decks of one long run, each in a folder of its own below the run's folder."""

    def __init__(self, deck, folder, header, netlist, root):
        self.folder = folder
        lines = self._expand(deck, root).splitlines()
        self.title, self.body = lines[0], "\n".join(lines[1:])
        self.body = self._link_logic(self.body)
        self.head = f".include {header}\n.include {netlist}\n"
        self.cpu = 0.0
        self.points = 0

    def _expand(self, path, root):
        """The deck with each project file that it includes from $ROOT written in place, as the sign-off does."""
        if not os.path.isfile(path):
            raise LongRunError(f"{path}: no such file")
        with open(path) as stream:
            text = stream.read()

        def inline(match):
            return self._expand(os.path.join(root, match[1]), root) + "\n"

        text = re.sub(r"(?im)^\.include\s+\$ROOT/(\S+)\s*$", inline, text)
        return text.replace("$ROOT", root)

    def _link_logic(self, body):
        """Link the compiled logic into the run's folder and name it from each segment's folder by a relative
        path, since ngspice lowers the case of a path in sim_args."""

        def link(match):
            image = match[2]
            if not os.path.isfile(image):
                raise LongRunError(f"{image}: the compiled logic is missing (make rtl)")
            place = os.path.join(self.folder, "logic.vvp")
            if os.path.lexists(place):
                os.remove(place)
            os.symlink(os.path.abspath(image), place)
            return f'{match[1]}../logic.vvp"__LOGIC_ARGS__'

        linked = re.sub(r'(?im)^(\.model(?=.*ivlng).*sim_args\s*=\s*\[\s*")([^"]+)"', link, body)
        if "__LOGIC_ARGS__" not in linked:
            raise LongRunError("the deck has no d_cosim model of Icarus logic")
        return linked

    def run(self, name, extra, logic=None):
        """Run one deck in folder 'name' with lines added at its end and the logic's registers loaded from
        'logic'; returns the folder and ngspice's output."""
        place = os.path.join(self.folder, name)
        shutil.rmtree(place, ignore_errors=True)
        os.makedirs(place)
        deck = os.path.join(place, "run.sp")
        with open(deck, "w") as stream:
            args = "".join(f' "+{key}={value}"' for key, value in (logic or {}).items())
            stream.write(f"{self.title} ({name})\n{self.head}{self.body.replace('__LOGIC_ARGS__', args)}\n{extra}\n.end\n")
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        done = subprocess.run(["ngspice", "-b", deck], cwd=place, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                              text=True, errors="replace")
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        self.cpu += (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
        with open(os.path.join(place, "run.log"), "w") as stream:
            stream.write(done.stdout)
        self.points += sum(int(count) for count in re.findall(r"^Transient timepoints\s*=\s*(\d+)", done.stdout, re.M))
        return place, done.stdout

    def node_names(self):
        """The circuit's node voltages, from a run of one picosecond that saves all."""
        place, _ = self.run("nodes", ".param lseg=1n\n.save all")
        names, _ = read_raw(os.path.join(place, "state.raw"))
        nodes = circuit_nodes(names)
        if not nodes:
            raise LongRunError(f"the node run in {place} saved no circuit node")
        return nodes


def plan(log):
    """TSEG and TSTOP as the deck printed them."""
    found = re.findall(r"^segment_plan\s+(\S+)\s+(\S+)\s*$", log, re.M)
    if not found:
        raise LongRunError("the deck printed no 'segment_plan TSEG TSTOP'")
    try:
        return float(found[-1][0]), float(found[-1][1])
    except ValueError:
        raise LongRunError(f"segment_plan reads {found[-1]}") from None


def log_errors(log):
    """Error lines of a segment's log, beyond the stop itself and the lines that batch mode prints after it."""
    after_stop = ("timestep too small", "simulation(s) aborted", "error: incomplete or empty netlist",
                  'or no ".plot", ".print", or ".fourier" lines in batch mode', "no simulations run")
    return [line.strip() for line in log.splitlines()
            if re.search(r"^\s*(error|fatal)\b|timestep too small|aborted|unable to open", line, re.I)
            and not any(part in line.lower() for part in after_stop)]


def ic_lines(nodes, values):
    """.ic lines for the restart, a few nodes a line."""
    items = [f"{name}={value:.9g}" for name, value in zip(nodes, values)]
    return "\n".join(".ic " + " ".join(items[at:at + 8]) for at in range(0, len(items), 8))


def run(arguments):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("deck", help="the bench deck")
    parser.add_argument("--length", type=float, default=8e-6, help="longest segment, in seconds (memory)")
    parser.add_argument("--options", default="", help="ngspice options for every segment, after the deck's own")
    parser.add_argument("--tables", nargs="+", default=["waves.txt", "flash.txt"], help="wrdata tables to merge")
    args = parser.parse_args(arguments)
    try:
        folder, header, netlist = (os.environ[f"SIGNOFF_{name}"] for name in ("DIR", "HEADER", "NETLIST"))
    except KeyError as error:
        raise LongRunError(f"the sign-off sets {error.args[0]}, and it is missing") from None
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    segments = Segments(args.deck, folder, header, netlist, root)
    nodes = segments.node_names()
    saves = "\n".join(".save " + " ".join(nodes[at:at + 8]) for at in range(0, len(nodes), 8))

    def attempt(name, shift, ics, logic, option):
        """Run one segment from 'shift'; None where it wrote no output, else a Segment record."""
        extra = f".param tshift={shift:.15g}\n.param lseg={args.length:.15g}\n.param restart={1 if shift else 0}\n"
        extra += saves + "\n" + ics + "\n" + (f".option {args.options}\n" if args.options else "")
        extra += f".option {option}\n" if option else ""
        place, log = segments.run(name, extra, logic)
        tseg, tstop = plan(log)
        if log_errors(log):
            raise LongRunError(f"{name} printed: {log_errors(log)[0]}; see {place}/run.log")
        try:
            raw_names, state = read_raw(os.path.join(place, "state.raw"))
            tables = {table: read_table(os.path.join(place, table), shift) for table in args.tables}
        except LongRunError as error:
            print(f"{name}: no output ({error})", flush=True)
            return None
        times = state[:, 0] + shift
        # ngspice passes TSEG to tran with six digits, so an end within 1 ns counts
        finished = times[-1] - shift >= tseg - 1e-9
        cause = "ran to its end" if finished else \
            "stopped with 'timestep too small'" if "timestep too small" in log.lower() else "stopped"
        print(f"{name}: {shift * 1e6:.4f} to {times[-1] * 1e6:.4f} us, {cause}"
              f"{', with ' + option if option else ''}; {segments.cpu:.0f} CPU-s so far", flush=True)
        clkd = state[:, raw_names.index("v(clkd)")]
        return {"names": raw_names, "state": state, "times": times, "tables": tables, "shift": shift,
                "finished": finished, "last": finished and times[-1] >= tstop - 1e-9,
                "low": clkd < (clkd.max() + clkd.min()) / 2}

    def restarts(segment):
        """Restart instants in a segment, latest first: quiet instants with CLKD low, 10 ns or more before its
        last good time, and after its own restart."""
        latest = segment["times"][-1] - 10e-9
        while True:
            try:
                at = quiet_instant(segment["times"], latest, segment["low"])
            except LongRunError:
                return
            if segment["times"][at] <= segment["shift"] + CLOCK_PERIOD / 2:
                return
            yield at
            latest = segment["times"][at] - CLOCK_PERIOD / 2

    current = attempt("seg00", 0.0, "", None, None)
    if current is None:
        raise LongRunError("the first segment wrote no output")
    pieces = {table: [] for table in args.tables}
    index, stops = 0, 0
    while not current["last"]:
        stops += not current["finished"]
        index += 1
        found = None
        # From the latest restart instant at each tolerance in turn, then from up to two earlier instants
        for back, at in enumerate(restarts(current)):
            if back > 2:
                break
            shift = current["times"][at]
            columns = [current["names"].index(node) for node in nodes]
            ics = ic_lines(nodes, current["state"][at, columns])
            logic = logic_state(current["names"], current["state"][at])
            for number, option in enumerate([None] + RETRIES):
                name = f"seg{index:02d}" + (f"_{back * len(RETRIES) + number}" if back or number else "")
                segment = attempt(name, shift, ics, logic, option)
                if segment is not None and (segment["last"] or next(restarts(segment), None) is not None):
                    found = segment
                    break
            if found:
                break
        if found is None:
            raise LongRunError(f"segment {index} stopped before its next restart instant from every restart "
                               f"instant and tolerance tried after {current['times'][-1] * 1e6:.4f} us")
        start = current["shift"] + SEAM_DELAY if current["shift"] else 0.0
        for table, (head, rows) in current["tables"].items():
            pieces[table].append((head, rows, start, found["shift"] + SEAM_DELAY))
        current = found
    start = current["shift"] + SEAM_DELAY if current["shift"] else 0.0
    for table, (head, rows) in current["tables"].items():
        pieces[table].append((head, rows, start, np.inf))

    for table in args.tables:
        merged = merge([piece[1:] for piece in pieces[table]])
        with open(os.path.join(folder, table), "w") as stream:
            stream.write(pieces[table][0][0])
            np.savetxt(stream, merged, fmt="%.12e")
    print(f"long run: {index + 1} segments, {stops} stops recovered, {segments.cpu:.0f} CPU-s in ngspice and Icarus",
          flush=True)

    # Print the run's cost, every segment tried included
    if not segments.points:
        raise LongRunError("no segment printed its time points (rusage tranpoints)")
    simulated = current["times"][-1]
    print(f"run_stops = {stops}")
    print(f"run_cpu_s = {segments.cpu:.0f}")
    print(f"cpu_s_per_us = {segments.cpu / (simulated * 1e6):.4g}")
    print(f"points_per_cycle = {segments.points / (simulated / CYCLE):.0f}")


if __name__ == "__main__":
    try:
        run(sys.argv[1:])
    except LongRunError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
