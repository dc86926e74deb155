import argparse
import os
import subprocess
import sys
import xml.etree.ElementTree as ElementTree

from . import tech

DECK = ("libs.tech", "klayout", "tech", "drc", "run_drc.py")


class AntennaError(Exception):
    pass


def counts(path):
    """Markers of each rule in a KLayout report database. A report without rules is an error."""
    if not os.path.isfile(path):
        raise AntennaError(f"{path}: no report")
    try:
        root = ElementTree.parse(path).getroot()
    except ElementTree.ParseError as error:
        raise AntennaError(f"{path}: cannot read the report ({error})") from None
    categories = root.find("categories")
    if categories is None or not categories.findall("category"):
        raise AntennaError(f"{path}: the report lists no rule")
    found = {category.findtext("name"): 0 for category in categories.findall("category")}
    items = root.find("items")
    for item in items.findall("item") if items is not None else []:
        rule = (item.findtext("category") or "").strip("'")
        if rule not in found:
            raise AntennaError(f"{path}: a marker of unknown rule {rule!r}")
        found[rule] += 1
    return found


def run(gds, folder, top, python=None):
    """Runs the kit's antenna deck on a GDS file and returns the markers of each rule."""
    if not os.path.isfile(gds):
        raise AntennaError(f"{gds}: no GDS file")
    script = tech.kit_path(*DECK)
    python = python or os.environ.get("PYTHON_EXE", "python3")
    os.makedirs(folder, exist_ok=True)
    command = [python, script, f"--path={os.path.abspath(gds)}", f"--run_dir={os.path.abspath(folder)}",
               "--antenna_only", f"--topcell={top}"]
    with open(os.path.join(folder, "antenna.log"), "w") as log:
        code = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT, cwd=folder).returncode
    reports = [name for name in os.listdir(folder) if name.endswith("_antenna.lyrdb")]
    if len(reports) != 1:
        raise AntennaError(f"{folder}: the antenna deck left {len(reports)} reports (exit {code})")
    found = counts(os.path.join(folder, reports[0]))
    if code != 0 and not sum(found.values()):
        raise AntennaError(f"{folder}: the antenna deck exited with {code} and no marker")
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m amble_carry.antenna")
    parser.add_argument("gds")
    parser.add_argument("--top", required=True)
    parser.add_argument("--runs", default="build/antenna")
    args = parser.parse_args(argv)
    try:
        found = run(args.gds, args.runs, args.top)
    except AntennaError as error:
        print(f"antenna: {error}", file=sys.stderr)
        return 1
    for rule, count in found.items():
        if count:
            print(f"antenna: {rule}: {count}")
    print(f"antenna: {sum(found.values())} markers over {len(found)} rules")
    return 1 if sum(found.values()) else 0


if __name__ == "__main__":
    sys.exit(main())
