import re
from pathlib import Path

import pytest

from hirail import access

CASES = Path(__file__).parent / "cases" / "access"
CLEAN = {"grt": "grt_clean.txt", "route": "route_clean.txt", "def": "route_def.txt"}


def inputs(tmp_path, **texts):
    """The clean case's three files in tmp_path, with any of them replaced by the given text."""
    paths = {}
    for key, name in CLEAN.items():
        paths[key] = tmp_path / name
        text = texts.get(key, (CASES / name).read_text())
        if text is not None:
            paths[key].write_text(text)
    return paths


def problems(tmp_path, **texts):
    paths = inputs(tmp_path, **texts)
    found, _ = access.check(paths["grt"], paths["route"], paths["def"])
    return found


def edited(key, old, new):
    text = (CASES / CLEAN[key]).read_text()
    assert text.count(old) == 1
    return text.replace(old, new)


# passing and failing runs

def test_clean_trial_passes(tmp_path, capsys):
    paths = inputs(tmp_path)
    assert access.main(["--grt", str(paths["grt"]), "--route", str(paths["route"]), "--def", str(paths["def"])]) == 0
    assert "FN, FS, N, S" in capsys.readouterr().out


def test_old_register_fails_on_its_d_pins(tmp_path):
    found = problems(tmp_path, grt=(CASES / "grt_old_drsdfp_1.txt").read_text())
    assert sum("No access point for rd" in problem and "/D (drsdfp_1)" in problem for problem in found) == 4
    assert any("pin access did not complete" in problem for problem in found)


@pytest.mark.parametrize("key", ["grt", "route"])
def test_one_no_access_point_line_fails(tmp_path, key):
    line = "[ERROR DRT-0073] No access point for rd2/D_N (drsdfp_1).\n"
    found = problems(tmp_path, **{key: edited(key, "[INFO DRT-0166]", line + "[INFO DRT-0166]")})
    assert len(found) == 1 and "rd2/D_N" in found[0]


def test_one_pin_without_access_point_fails(tmp_path):
    found = problems(tmp_path, route=edited("route", "#stdCellPinNoAp        = 0", "#stdCellPinNoAp        = 1"))
    assert len(found) == 1 and found[0].endswith(".txt:12: 1 pins without an access point (stdCellPinNoAp)")


# detailed routing

def with_counts(*counts):
    """The clean route log with its three DRC counts replaced, in order."""
    values = iter(counts)
    text = (CASES / "route_clean.txt").read_text()
    text, replaced = re.subn(r"Number of violations = \d+\.", lambda _: f"Number of violations = {next(values)}.", text)
    assert replaced == len(counts)
    return text


def test_one_violation_at_the_end_fails(tmp_path):
    found = problems(tmp_path, route=with_counts(15, 7, 1))
    assert len(found) == 1 and "ends with 1 DRC violations (limit 0)" in found[0]


def test_last_count_decides_whatever_came_before(tmp_path):
    assert "ends with 2 DRC violations" in " ".join(problems(tmp_path, route=with_counts(0, 0, 2)))
    assert problems(tmp_path, route=with_counts(2, 1, 0)) == []


def test_unfinished_detailed_routing_fails(tmp_path):
    found = problems(tmp_path, route=edited("route", "[INFO DRT-0198] Complete detail routing.\n", ""))
    assert len(found) == 1 and "did not complete" in found[0]


# orientations

@pytest.mark.parametrize("kept, lost", [("N", "FS"), ("FS", "N")])
def test_register_in_one_row_orientation_fails(tmp_path, kept, lost):
    lines = []
    for line in (CASES / "route_def.txt").read_text().splitlines():
        if " drsdfp_1 " in line:
            words = line.split()
            words[-2] = kept
            line = "    " + " ".join(words)
        lines.append(line)
    found = problems(tmp_path, **{"def": "\n".join(lines) + "\n"})
    assert len(found) == 1 and f"no drsdfp_1 in {lost} (4 placed, in {kept})" in found[0]


# missing and garbled input

@pytest.mark.parametrize("key", ["grt", "route", "def"])
def test_missing_file_fails(tmp_path, key):
    found = problems(tmp_path, **{key: None})
    assert found == [f"{tmp_path / CLEAN[key]}: missing"]


@pytest.mark.parametrize("key", ["grt", "route", "def"])
def test_empty_file_fails(tmp_path, key):
    found = problems(tmp_path, **{key: "\n"})
    assert found == [f"{tmp_path / CLEAN[key]}: empty"]


@pytest.mark.parametrize("key, old, new", [
    ("route", "Number of violations = 0.", "Number of violations = O."),
    ("grt", "#stdCellPinNoAp        = 0", "#stdCellPinNoAp        = -"),
    ("def", "+ FIXED ( 4600 8160 ) FS", "+ FIXED ( 4600 ) FS"),
    ("def", "COMPONENTS 10 ;", "COMPONENTS 11 ;"),
    ("def", "      + ROUTED", "      +"),
    ("route", "[INFO DRT-0165] Start pin access.\n", ""),
])
def test_garbled_input_fails(tmp_path, key, old, new):
    found = problems(tmp_path, **{key: edited(key, old, new)})
    assert len(found) == 1 and str(tmp_path / CLEAN[key]) in found[0]


def test_command_fails_on_a_failing_trial(tmp_path, capsys):
    paths = inputs(tmp_path, route=None)
    assert access.main(["--grt", str(paths["grt"]), "--route", str(paths["route"]), "--def", str(paths["def"])]) == 1
    assert "access: FAIL" in capsys.readouterr().err
