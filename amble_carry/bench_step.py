"""Step study of the benches: each family's deck at the bench's setting against finer runs.

`python -m amble_carry.bench_step` runs, for every family, the compare deck at -40, 27 and 125 C
at the bench's setting, at the first bench's 10 ps steps and at 1 ps steps, and the swing deck at
every locked corner and temperature at the bench's setting and at 10 ps steps, all in one pool.
It prints the largest gaps and the work of each setting and writes doc/bench_step.rst.
"""
import argparse
import multiprocessing
import os
import re
import sys

from . import catalogue, compare, layout, swing
from .characterise import core, spice
from .report import run_name
from .rst import list_table
from .stimulus import STEP, cell_sequence, changes, charge, read_samples
from .tech import kit_path

EXTRACTED = os.path.join("build", "extracted")
RUNS = os.path.join("build", "bench_step")
PAGE = os.path.join("doc", "bench_step.rst")
TEMPS = (-40, 27, 125)
FIRST = {"cap": 10e-12, "options": ""}
SETTINGS = {"compare": {"bench": {}, "first": FIRST, "reference": compare.REFERENCE},
            "swing": {"bench": {}, "first": swing.REFERENCE}}
EDGE_LIMIT = 1e-12              # s, every output edge against the 1 ps run (review finding R14)
LEVEL_LIMIT = 0.001             # of VDD, every swing level against the 10 ps run


class StudyError(ValueError):
    pass


# RUNNING A DECK AS SIGNOFF RUNS IT
def subcircuits(text):
    """Cells that a bench deck instantiates, by the last word of each x line."""
    return sorted({line.split()[-1] for line in text.splitlines() if re.match(r"x\S+\s", line)})


def run_deck(folder, text, process, vdd, temp, extracted=EXTRACTED):
    """A bench deck with the kit's models at the process, VDD and temperature and the netlists that
    signoff extract wrote, in its own folder. Returns ngspice's output and its cost."""
    cells = subcircuits(text)
    missing = [cell for cell in cells if not os.path.isfile(os.path.join(extracted, cell + ".spice"))]
    if missing:
        raise StudyError(f"no extracted netlist of {', '.join(missing)} in {extracted} (run make extract)")
    lines = text.splitlines()
    if ".endc" not in lines:
        raise StudyError("the deck has no .control block")
    models = kit_path("libs.tech", "ngspice", "models")
    deck = [lines[0], f".lib {models}/cornerMOSlv.lib mos_{process}", f".temp {temp}", f".param vdd={vdd}"]
    deck += [f".include {os.path.abspath(os.path.join(extracted, cell + '.spice'))}" for cell in cells]
    for line in lines[1:]:
        deck += ["rusage all", ".endc"] if line == ".endc" else [line]
    output = spice.run(str(folder), "\n".join(deck) + "\n")
    return output, spice.cost(output, transistors(text, extracted), str(folder))


def transistors(text, extracted=EXTRACTED):
    """Transistors that one time point of a deck evaluates, over every instance of a cell."""
    return sum(spice.devices(os.path.join(extracted, line.split()[-1] + ".spice"))
               for line in text.splitlines() if re.match(r"x\S+\s", line))


# READINGS
def compare_readings(folder, names, vdd):
    """Delay of every output edge that a delay figure reads, by (cell, side, transition, output), and
    the supply charge of every transition that changes an input, by (cell, side, transition)."""
    cells = [catalogue.cell(name) for name in names]
    widths = [len(cell.inputs) + len(cell.outputs) + 2 for cell in cells]
    waves = read_samples(os.path.join(folder, compare.SAMPLES), 2 * sum(widths))
    edges, charges, start = {}, {}, 0
    for cell, width in zip(cells, widths):
        order = cell_sequence(cell)[1]
        for side in ("ours", "kit"):
            side_waves = waves[start:start + width]
            inputs = side_waves[:len(cell.inputs)]
            outputs = side_waves[len(cell.inputs):len(cell.inputs) + len(cell.outputs)]
            for index, pin, delay in compare.delays(cell, inputs, outputs, vdd):
                edges[(cell.name, side, index, pin)] = delay
            for index in changes(order):
                charges[(cell.name, side, index)] = charge(*side_waves[-2], index * STEP, (index + 1) * STEP)
            start += width
    return edges, charges


def swing_readings(folder, names):
    """Volts of every output at the end of every state, by (cell, output, state index)."""
    cells = [catalogue.cell(name) for name in names]
    waves = read_samples(os.path.join(folder, swing.SAMPLES), sum(len(cell.outputs) for cell in cells))
    found, start = {}, 0
    for cell in cells:
        readings = swing.cell_readings(cell, waves[start:start + len(cell.outputs)])
        states = len(readings) // len(cell.outputs)
        for number, (_, volts) in enumerate(readings):
            found[(cell.name, cell.outputs[number // states], number % states)] = volts
        start += len(cell.outputs)
    return found


def largest_gap(candidate, reference):
    """(gap, key) of the largest difference between two readings of the same keys."""
    if set(candidate) != set(reference):
        raise StudyError(f"the runs read different things: {sorted(set(candidate) ^ set(reference))[:3]}")
    if not reference:
        raise StudyError("no reading")
    return max((abs(candidate[key] - reference[key]), key) for key in sorted(reference))


# THE STUDY
def jobs(names=None):
    """(bench, family, corner, temp, setting) of every run of the study."""
    found = []
    corners = core.corners()
    for family in layout.drawn_families(names):
        for temp in TEMPS:
            typical = next(corner for corner in corners if corner["process"] == "tt")
            found += [("compare", family, typical, temp, setting) for setting in SETTINGS["compare"]]
            found += [("swing", family, corner, temp, setting) for corner in corners for setting in SETTINGS["swing"]]
    return found


def folder_of(runs, bench, family, corner, temp, setting):
    return os.path.join(runs, f"{bench}_{family}_{corner['name']}_{temp}_{setting}")


def job(task):
    runs, (bench, family, corner, temp, setting) = task
    names = layout.drawn_families()[family]
    folder = folder_of(runs, bench, family, corner, temp, setting)
    try:
        # Each run maps into a folder of its own, because parallel mappings into one folder overwrite
        # each other's files.
        if bench == "compare":
            text = compare.family_deck(family, os.path.join(folder, "mapped"), **SETTINGS[bench][setting])
        else:
            text = swing.family_deck(family, **SETTINGS[bench][setting])
        _, cost = run_deck(folder, text, corner["process"], corner["vdd"], temp)
        return task[1], cost, readings_of(folder, bench, names, corner["vdd"]), None
    except (ValueError, spice.SpiceError) as error:
        return task[1], None, None, f"{folder}: {error}"


def read_run(folder, bench, names, vdd):
    """Work and readings of a finished run, from the deck and the files that it left in its folder."""
    try:
        with open(os.path.join(folder, "deck.sp")) as handle:
            deck = handle.read()
        with open(os.path.join(folder, "ngspice.out")) as handle:
            counts = spice.counts(handle.read(), folder)
    except OSError as error:
        raise StudyError(f"{folder}: {error.strerror}") from None
    work = {"work": counts["iterations"] * transistors(deck), "points": counts["points"]}
    return work, readings_of(folder, bench, names, vdd)


def readings_of(folder, bench, names, vdd):
    return compare_readings(folder, names, vdd) if bench == "compare" else swing_readings(folder, names)


def summarise(results):
    """Rows of the study: for each bench, family, corner and temperature, the largest gaps of the
    bench's setting and of the first bench against the finest run, and the work of each."""
    rows = []
    for (bench, family, corner, temp, setting), (cost, readings) in sorted(results.items(), key=lambda item: item[0]):
        if setting != "bench":
            continue
        finest = "reference" if bench == "compare" else "first"
        reference = results[(bench, family, corner, temp, finest)][1]
        row = {"bench": bench, "family": family, "corner": corner, "temp": temp,
               "work": {name: results[(bench, family, corner, temp, name)][0]["work"] for name in SETTINGS[bench]}}
        if bench == "compare":
            first = results[(bench, family, corner, temp, "first")][1]
            row["edge"] = largest_gap(readings[0], reference[0])
            row["first_edge"] = largest_gap(first[0], reference[0])
            row["edges"] = len(reference[0])
            row["charge"] = largest_gap(readings[1], reference[1])
        else:
            row["level"] = largest_gap(readings, reference)
            row["levels"] = len(reference)
        rows.append(row)
    return rows


def misses(rows, vdd_of):
    """Lines for every row past its limit."""
    found = []
    for row in rows:
        where = f"{row['bench']} {row['family']} at {row['corner']} {row['temp']} C"
        if row["bench"] == "compare" and row["edge"][0] > EDGE_LIMIT:
            found.append(f"{where}: an output edge {row['edge'][0] * 1e12:.3f} ps from the 1 ps run ({row['edge'][1]})")
        if row["bench"] == "swing" and row["level"][0] > LEVEL_LIMIT * vdd_of[row["corner"]]:
            found.append(f"{where}: a level {row['level'][0] * 1e3:.3f} mV from the 10 ps run ({row['level'][1]})")
    return found


def page(rows, run, misses_found):
    compare_rows = [row for row in rows if row["bench"] == "compare"]
    swing_rows = [row for row in rows if row["bench"] == "swing"]
    lines = [f".. Generated by python -m amble_carry.bench_step from its runs in {RUNS}; do not edit.", "",
             "Bench steps", "===========", "",
             f"Figures from the {run}. Each family's decks were run as sign-off runs them, on the netlists of "
             "signoff extract, at the bench's setting and at finer steps. Work is Newton iterations times the "
             "transistors of the deck, from ngspice's own count.", "",
             "Compare", "-------", "",
             "The bench's setting is the trapezoidal rule with a charge tolerance of 1e-17 C and steps of up to "
             "1 ns; the first bench held every step at 10 ps. An edge is the last crossing of VDD/2 of an output "
             "that a delay figure reads, and its gap is taken against the same deck at 1 ps steps. The charge "
             "is the supply's over one transition.", ""]
    lines += list_table(("family", "temperature (C)", "edges", "largest gap, bench (ps)", "largest gap, 10 ps (ps)",
                         "largest charge gap, bench (fC)", "work, bench over 10 ps"),
                        [(row["family"], row["temp"], row["edges"], f"{row['edge'][0] * 1e12:.3f}",
                          f"{row['first_edge'][0] * 1e12:.3f}", f"{row['charge'][0] * 1e15:.3f}",
                          f"{row['work']['bench'] / row['work']['first']:.3f}") for row in compare_rows])
    lines += ["", "Swing", "-----", "",
              "The bench's setting is Gear's integration with steps of up to 400 ps; the first bench held every "
              "step at 10 ps. A level is an output 1 ps before the next change of state.", ""]
    lines += list_table(("family", "corner", "temperature (C)", "levels", "largest gap (mV)", "work, bench over 10 ps"),
                        [(row["family"], row["corner"], row["temp"], row["levels"], f"{row['level'][0] * 1e3:.3f}",
                          f"{row['work']['bench'] / row['work']['first']:.3f}") for row in swing_rows])
    lines += ["", "Past the limits (1 ps an edge, 0.1% of VDD a level):", ""]
    lines += [f"* {miss}" for miss in misses_found] or ["None."]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m amble_carry.bench_step")
    parser.add_argument("--runs", default=RUNS)
    parser.add_argument("--workers", type=int, default=os.cpu_count())
    parser.add_argument("--out", default=PAGE)
    parser.add_argument("--page", action="store_true", help="write the page from the runs on disk, running none")
    args = parser.parse_args(argv)
    results, errors = {}, []
    if args.page:
        for bench, family, corner, temp, setting in jobs():
            folder = folder_of(args.runs, bench, family, corner, temp, setting)
            try:
                results[(bench, family, corner["name"], temp, setting)] = read_run(folder, bench,
                                                                                   layout.drawn_families()[family],
                                                                                   corner["vdd"])
            except (ValueError, spice.SpiceError) as error:
                errors.append(f"{folder}: {error}")
    else:
        tasks = [(args.runs, entry) for entry in jobs()]
        with multiprocessing.Pool(args.workers) as pool:
            for (bench, family, corner, temp, setting), cost, readings, error in pool.imap_unordered(job, tasks):
                if error:
                    errors.append(error)
                    continue
                results[(bench, family, corner["name"], temp, setting)] = (cost, readings)
                print(f"bench_step: {bench} {family} {corner['name']} {temp} C {setting}: {cost['points']} time "
                      f"points, {cost['work']:.3e} transistor-iterations, {cost['seconds']:.1f} s", flush=True)
    if errors:
        for error in errors:
            print(f"bench_step: {error}", file=sys.stderr)
        return 1
    try:
        rows = summarise(results)
        found = misses(rows, {corner["name"]: corner["vdd"] for corner in core.corners()})
        with open(args.out, "w") as handle:
            handle.write(page(rows, run_name(args.runs, "study"), found))
    except ValueError as error:
        print(f"bench_step: {error}", file=sys.stderr)
        return 1
    for miss in found:
        print(f"bench_step: past the limit: {miss}")
    print(args.out)
    return 1 if found else 0


if __name__ == "__main__":
    sys.exit(main())
