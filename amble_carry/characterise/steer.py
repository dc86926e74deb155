"""ngspice's shared library with a step limit that follows the circuit.

ngspice holds one step limit for a whole transient. The shared library's synchronisation callback is
asked for the next step before every time point, so this runner lowers it there: fine while the input
ramps and the output moves, coarse once the output has settled.

Run as ``python -S steer.py FOLDER`` (it needs the standard library only). FOLDER holds deck.sp (the
circuit) and script.txt, one ngspice command a line, with three lines of its own:

    #steer {json}                  step rules for the transients that follow (Steering's fields)
    #release                       no step rule
    #charge NAME VECTOR FROM TO    trapezoidal integral of VECTOR from FROM to TO, printed as NAME = value

Everything ngspice prints goes to FOLDER/ngspice.out. A failure prints one line on stderr and exits
with 1, or with 3 after too many steps in one transient.
"""
import ctypes
import ctypes.util
import json
import os
import re
import sys

# the runner starts as a script, so the project root goes on the path for the stimulus module
sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__)))))
from amble_carry.stimulus import charge as delivered      # noqa: E402

LIBRARY = "/usr/local/lib/libngspice.so"
EDGE = 1e-18           # two times closer than this are the same time point
MOST_STEPS = 200000    # a steered transient of a cell takes a few hundred
POINT = 1e-15          # a window bound in a script, printed to 10 digits, names the time point this close

SendChar = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
SendStat = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
ControlledExit = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int,
                                  ctypes.c_void_p)
SendData = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_void_p, ctypes.c_int, ctypes.c_int, ctypes.c_void_p)
SendInitData = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_void_p, ctypes.c_int, ctypes.c_void_p)
BGThreadRunning = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)
GetSourceData = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.POINTER(ctypes.c_double), ctypes.c_double, ctypes.c_char_p,
                                 ctypes.c_int, ctypes.c_void_p)
GetSyncData = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_double, ctypes.POINTER(ctypes.c_double), ctypes.c_double,
                               ctypes.c_int, ctypes.c_int, ctypes.c_int, ctypes.c_void_p)


class VectorInfo(ctypes.Structure):
    _fields_ = [("v_name", ctypes.c_char_p), ("v_type", ctypes.c_int), ("v_flags", ctypes.c_short),
                ("v_realdata", ctypes.POINTER(ctypes.c_double)), ("v_compdata", ctypes.c_void_p),
                ("v_length", ctypes.c_int)]


class SteerError(Exception):
    pass


def library_path():
    for path in (os.environ.get("NGSPICE_LIBRARY"), LIBRARY, ctypes.util.find_library("ngspice")):
        if path and os.path.exists(path):
            return path
    raise SteerError("no ngspice shared library (libngspice.so)")


class Spice:
    """One ngspice shared library, which can be started once per process."""

    def __init__(self, path):
        self.lib = ctypes.CDLL(path)
        self.lib.ngGet_Vec_Info.restype = ctypes.POINTER(VectorInfo)
        self.lib.ngGet_Vec_Info.argtypes = [ctypes.c_char_p]
        self.lib.ngSpice_Command.argtypes = [ctypes.c_char_p]
        self.lines = []
        self.limit = None
        self.exited = None
        self.steps = 0
        self.folder = "."
        self.callbacks = [SendChar(self.printed), SendStat(lambda *args: 0), ControlledExit(self.exit),
                          SendData(0), SendInitData(0), BGThreadRunning(0)]
        self.lib.ngSpice_Init(*self.callbacks, None)
        self.sync = GetSyncData(self.step)
        ident = ctypes.c_int(0)
        self.lib.ngSpice_Init_Sync(GetSourceData(0), GetSourceData(0), self.sync, ctypes.byref(ident), None)

    def printed(self, text, ident, user):
        line = text.decode(errors="replace")
        for prefix in ("stdout ", "stderr "):
            if line.startswith(prefix):
                line = line[len(prefix):]
        self.lines.append(line)
        return 0

    def exit(self, status, unload, quit_, ident, user):
        self.exited = status
        return 0

    def step(self, time, delta, old, redo, ident, location, user):
        # location 0 is after ngspice has picked the next step and its breakpoints
        if location == 0:
            self.steps += 1
            if self.steps > MOST_STEPS:
                # ngspice can't be stopped from here, so the process ends with what it has printed
                self.lines.append(f"Error: more than {MOST_STEPS} steps in one transient, at {time:.6e} s")
                self.save()
                print(f"{self.folder}: more than {MOST_STEPS} steps in one transient", file=sys.stderr)
                sys.stderr.flush()
                os._exit(3)
        if self.limit is not None and location == 0:
            try:
                limit = self.limit(time)
            except Exception as error:          # an exception can't cross the C callback
                self.lines.append(f"Error: step rule failed at {time:.6e}: {error}")
                self.limit = None
                return 0
            if delta[0] > limit:
                delta[0] = limit
        return 0

    def save(self):
        with open(os.path.join(self.folder, "ngspice.out"), "w") as handle:
            handle.write("\n".join(self.lines) + "\n")

    def command(self, text):
        if self.lib.ngSpice_Command(text.encode()) != 0:
            raise SteerError(f"ngspice refused '{text}'")
        if self.exited is not None:
            raise SteerError(f"ngspice exited with {self.exited} on '{text}'")

    def vector(self, name):
        """Values of a vector of the current plot, copied, because ngspice reuses the record it returns."""
        info = self.lib.ngGet_Vec_Info(name.encode())
        if not info or not info.contents.v_realdata or info.contents.v_length < 1:
            raise SteerError(f"no vector {name}")
        return info.contents.v_realdata[:info.contents.v_length]

    def last(self, name, count=1):
        """Values of a vector at its last count time points, latest first, or None."""
        info = self.lib.ngGet_Vec_Info(name)
        if not info:
            return None
        data = info.contents
        if not data.v_realdata or data.v_length < count:
            return None
        return [data.v_realdata[data.v_length - 1 - back] for back in range(count)]


class Steering:
    """Step limit of one transient of one or more input edges, each over `ramp` seconds from its start.

    initial holds the output's level before each edge. Before the first ramp and after an edge has
    settled, the limit is `coarse` and ngspice's own truncation error steers the step. From each ramp
    start:

    * the first step is `kick` long, so that the backward-Euler step that ngspice takes after a
      breakpoint starts from the true current and not from the trapezoidal ringing of coarse steps;
    * while the input ramps, at most max(base, ramp / ramp_steps);
    * no node of the cell moves by more than `node_step` of VDD at its slope over the last step;
    * once the output has left its starting rail by `leave` of VDD, at most `fine` until it has passed
      80% of its swing, then (after the ramp) its own 20% to 80% time over `grow`, until it is within
      `settled` of VDD of its new rail;
    * every window end is a time point, so that no integral ends inside a step.
    """

    def __init__(self, spice, out, nodes, vdd, initial, starts, ramp, fine, coarse, base, ramp_steps,
                 leave, settled, grow, kick, node_step, ends):
        # a limit of zero would hold ngspice on one time point for ever
        for name, value in (("ramp", ramp), ("fine", fine), ("coarse", coarse), ("base", base),
                            ("ramp_steps", ramp_steps), ("grow", grow), ("kick", kick), ("node_step", node_step)):
            if not value > 0:
                raise SteerError(f"step rule {name} must be positive, not {value}")
        if not starts or len(initial) != len(starts):
            raise SteerError(f"{len(starts)} edge starts and {len(initial)} initial levels")
        self.spice = spice
        self.out = out.encode()
        self.nodes = [name.encode() for name in nodes]
        self.vdd, self.starts, self.ramp = vdd, list(starts), ramp
        self.fine, self.coarse, self.kick, self.grow = fine, coarse, kick, grow
        self.ramp_limit = max(base, ramp / ramp_steps)
        self.leave, self.settled, self.node_step = leave, settled, node_step
        self.ends = sorted(ends)
        self.initial = list(initial)
        self.moved = [False] * len(starts)
        self.done = [False] * len(starts)
        self.swing = [[None, None] for _ in starts]      # times of 20% and 80% of each edge

    def edge(self, time):
        return max(index for index, start in enumerate(self.starts) if index == 0 or time >= start - EDGE)

    def last_step(self):
        times = self.spice.lib.ngGet_Vec_Info(b"time")
        if not times or times.contents.v_length < 2:
            return 0.0
        count = times.contents.v_length
        return times.contents.v_realdata[count - 1] - times.contents.v_realdata[count - 2]

    def output_rule(self, time, edge, ramping):
        values = self.spice.last(self.out)
        if values is not None:
            value = values[0]
            moved = abs(value - self.initial[edge]) / self.vdd
            if moved > self.leave:
                self.moved[edge] = True
            for index, level in enumerate((0.2, 0.8)):
                if self.swing[edge][index] is None and moved >= level:
                    self.swing[edge][index] = time
            if moved >= 1 - self.settled:
                self.done[edge] = True
        if self.done[edge]:
            return self.ramp_limit if ramping else self.coarse
        if not self.moved[edge]:
            return self.ramp_limit if ramping else self.fine
        twenty, eighty = self.swing[edge]
        if ramping:
            return min(self.ramp_limit, self.fine)
        if eighty is None:
            return self.fine
        return min(max(self.fine, (eighty - twenty) / self.grow), self.coarse)

    def node_rule(self, limit):
        span = self.last_step()
        if span <= 0:
            return limit
        fastest = 0.0
        for name in self.nodes:
            values = self.spice.last(name, 2)
            if values is not None:
                fastest = max(fastest, abs(values[0] - values[1]))
        if fastest == 0:
            return limit
        return min(limit, max(self.node_step * self.vdd * span / fastest, self.fine))

    def __call__(self, time):
        if time < self.starts[0] - EDGE:
            limit = self.coarse
        else:
            edge = self.edge(time)
            ramping = time < self.starts[edge] + self.ramp
            limit = self.output_rule(time, edge, ramping)
            if limit > self.fine:
                limit = self.node_rule(limit)
            if abs(time - self.starts[edge]) <= EDGE:
                limit = min(limit, self.kick)
        for end in self.ends:
            if time < end - EDGE and time + limit > end:
                return end - time
        return limit


def charge(spice, name, vector, start, end):
    """Trapezoidal integral of a vector between two of its time points."""
    times = spice.vector("time")
    values = spice.vector(vector)
    if len(values) != len(times):
        raise SteerError(f"{vector} has {len(values)} points and time {len(times)}")
    first = last = None
    for index, time in enumerate(times):
        if first is None and abs(time - start) <= POINT:
            first = index
        if abs(time - end) <= POINT:
            last = index
    if first is None or last is None or last <= first:
        nearest = [min(times, key=lambda point: abs(point - time)) for time in (start, end)]
        raise SteerError(f"{name}: {start:.6e} to {end:.6e} are not time points of the run "
                         f"(nearest {nearest[0]:.9e} and {nearest[1]:.9e})")
    # the integral itself, with ngspice's sign: a source that delivers charge carries a negative current
    return -delivered(times[first:last + 1], values[first:last + 1])


SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def number(text):
    """A SPICE number with an optional scale and unit of seconds (2n, 2ns, 1.5meg)."""
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[tgkmunpf])?s?", text.lower())
    if not match:
        raise SteerError(f"'{text}' is not a number")
    return float(match.group(1)) * SCALES.get(match.group(2), 1.0)


def transient(spice, line):
    """Runs a transient and fails unless it reached its stop time.

    With a synchronisation callback, ngspice 45 ends every transient with "Timestep too small" and
    "tran simulation(s) aborted" once it stands on the stop time, after its last point is stored. Such
    a line therefore says nothing, and the time vector tells whether the run got there.
    """
    words = line.split()
    if len(words) < 3:
        raise SteerError(f"'{line}' gives no stop time")
    stop = number(words[2])
    spice.steps = 0
    spice.command(line)
    reached = spice.vector("time")[-1]
    if reached < stop * (1 - 1e-9):
        raise SteerError(f"transient stopped at {reached:.6e} s, before its stop time {stop:.6e} s")


def run(folder):
    spice = Spice(library_path())
    spice.folder = folder
    try:
        with open(os.path.join(folder, "script.txt")) as handle:
            script = handle.read().splitlines()
        for line in script:
            if line.startswith("#steer "):
                spice.limit = Steering(spice, **json.loads(line[len("#steer "):]))
            elif line == "#release":
                spice.limit = None
            elif line.startswith("#charge "):
                name, vector, start, end = line.split()[1:]
                value = charge(spice, name, vector, float(start), float(end))
                spice.lines.append(f"{name} = {value:.9e}")
            elif line.startswith("tran "):
                transient(spice, line)
            elif line.strip():
                spice.command(line)
    finally:
        spice.save()


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python -m amble_carry.characterise.steer FOLDER", file=sys.stderr)
        return 2
    folder = argv[0]
    os.chdir(folder)
    try:
        run(".")
    except (SteerError, OSError, ValueError, KeyError, TypeError) as error:
        print(f"{folder}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
