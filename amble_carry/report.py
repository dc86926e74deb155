import json
import os
import subprocess
import time


class ReportError(ValueError):
    pass


def read_report(path):
    """A JSON report; a missing or garbled file raises ReportError."""
    try:
        with open(path) as handle:
            return json.load(handle)
    except (OSError, json.JSONDecodeError) as problem:
        raise ReportError(f"{path}: {problem}") from None


def write_report(path, report, what="run"):
    """Writes a run's report with the run's name under "run", dated by the file that it writes."""
    os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
    open(path, "w").close()
    report = {**report, "run": run_name(path, what)}
    with open(path, "w") as handle:
        json.dump(report, handle, indent=1)
    return report


def spec_check(path):
    """The spec check of a signoff report.json."""
    report = read_report(path)
    spec = report.get("checks", {}).get("spec")
    if spec is None:
        raise ReportError(f"{path}: no spec check")
    return spec


def run_name(report_path, what="signoff run"):
    """The commit and date of the run (a sign-off run unless named) that wrote the report."""
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True,
                                check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], capture_output=True,
                               text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        raise ReportError("cannot read the commit of the work tree") from None
    try:
        day = time.strftime("%Y-%m-%d", time.gmtime(os.path.getmtime(report_path)))
    except OSError as error:
        raise ReportError(f"{report_path}: {error.strerror}") from None
    return f"{what} of {day} on commit {commit}{' with local changes' if dirty else ''}"
