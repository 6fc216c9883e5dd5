import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "block" / "config.mk"
SETUP = "source tests/cases/block/floorplan.tcl\n"


def area(name: str) -> str:
    found = re.search(rf"^export {name} = (.+)$", CONFIG.read_text(), re.MULTILINE)
    assert found, f"{name} missing from {CONFIG}"
    return found.group(1).strip()


def openroad(tmp_path, commands: str):
    if shutil.which("openroad") is None:
        pytest.fail("openroad is not on PATH")
    script = tmp_path / "run.tcl"
    script.write_text(SETUP + commands + "\nexit\n")
    environment = dict(os.environ, DIE_AREA=area("DIE_AREA"), CORE_AREA=area("CORE_AREA"),
                       TAP_CELL_NAME="sky130_fd_sc_hd__tapvpwrvgnd_1")
    done = subprocess.run(["openroad", "-no_init", "-exit", str(script)], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=120)
    return done.returncode, done.stdout + done.stderr


# the gap count

def test_block_floorplan_has_18_gaps_for_its_12_pairs(tmp_path):
    status, output = openroad(tmp_path, "count_gaps drsdfp_1 12")
    assert status == 0, output
    assert "place: 18 tap gaps in the inner rows take a drsdfp_1, for 12 pairs" in output


def test_as_many_pairs_as_gaps_pass(tmp_path):
    status, output = openroad(tmp_path, "count_gaps drsdfp_1 18")
    assert status == 0, output


def test_one_pair_more_than_the_gaps_stops_the_flow(tmp_path):
    status, output = openroad(tmp_path, "count_gaps drsdfp_1 19")
    assert status != 0
    assert "place: 18 tap gaps for 19 pairs" in output


# pair placement

def test_pair_is_centred_between_two_taps(tmp_path):
    # row 1 (FS): taps at 33.12 and 60.72 um leave a 59-site gap from 33.58 um, which the pair fills
    status, output = openroad(tmp_path, "place_pair r0 1 1 MX")
    assert status == 0, output
    assert "place: r0 in row 1 gap 1 at (33580 8160) MX" in output


def test_first_gap_of_a_row_with_a_short_start(tmp_path):
    # row 2 (N): the 30-site span before the tap at 19.32 um is too short, so gap 0 starts at 19.78 um
    status, output = openroad(tmp_path, "place_pair r0 2 0 R0")
    assert status == 0, output
    assert "place: r0 in row 2 gap 0 at (19780 10880) R0" in output


@pytest.mark.parametrize("row", [0, 10])
def test_first_and_last_rows_are_refused(tmp_path, row):
    status, output = openroad(tmp_path, f"place_pair r0 {row} 0 R0")
    assert status != 0
    assert f"row {row} is not an inner row" in output


def test_gap_past_the_row_is_refused(tmp_path):
    status, output = openroad(tmp_path, "place_pair r0 1 2 MX")
    assert status != 0
    assert "row 1 has 2 gaps" in output


def test_unknown_instance_is_refused(tmp_path):
    status, output = openroad(tmp_path, "place_pair r9 1 0 MX")
    assert status != 0
    assert "no instance r9" in output
