import json
import re

import pytest

from amble_carry import report


def test_a_written_report_names_its_run_and_reads_back(tmp_path):
    path = tmp_path / "runs" / "report.json"
    written = report.write_report(str(path), {"cells": {"amble_fa_1": 1}})
    assert re.fullmatch(r"run of \d{4}-\d{2}-\d{2} on commit [0-9a-f]+( with local changes)?", written["run"])
    assert report.read_report(str(path)) == written == {**json.loads(path.read_text())}


def test_a_missing_report_fails(tmp_path):
    with pytest.raises(report.ReportError, match="missing.json"):
        report.read_report(str(tmp_path / "missing.json"))


def test_a_garbled_report_fails(tmp_path):
    path = tmp_path / "report.json"
    path.write_text('{"cells": ')
    with pytest.raises(report.ReportError, match="report.json"):
        report.read_report(str(path))
