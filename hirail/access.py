"""Pin access and register orientation in a routed block."""

import argparse
import re
import sys
from pathlib import Path

REGISTER = "drsdfp_1"
ORIENTATIONS = ("N", "FS")
DRC_LIMIT = 0

# log lines
ACCESS_FAILURE = re.compile(r"no (valid |preferred )?access points?\b|does not have (valid |any )?access point"
                            r"|access pattern (combination )?not found|access point generation .* did not meet"
                            r"|mismatch in access points", re.IGNORECASE)
TOOL_MESSAGE = re.compile(r"^\[(ERROR|WARNING) DRT-\d+\]")
PIN_ACCESS_START = "[INFO DRT-0165] Start pin access."
PIN_ACCESS_DONE = "[INFO DRT-0166] Complete pin access."
NO_ACCESS_COUNT = re.compile(r"^#(stdCellPinNoAp|macroNoAp)\s*=\s*(\d+)\s*$")
VIOLATIONS = re.compile(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.?\s*$")
ROUTE_DONE = "[INFO DRT-0198] Complete detail routing."

# DEF
COMPONENTS = re.compile(r"^\s*COMPONENTS\s+(\d+)\s*;\s*$")
COMPONENT = re.compile(r"^-\s+(\S+)\s+(\S+)(.*)$", re.DOTALL)
PLACEMENT = re.compile(r"\+\s*(PLACED|FIXED|COVER)\s*\(\s*-?\d+\s+-?\d+\s*\)\s*(N|S|E|W|FN|FS|FE|FW)\b")
ROUTED = re.compile(r"\+\s*ROUTED\b")


class AccessError(Exception):
    pass


def read(path: Path) -> list:
    path = Path(path)
    if not path.is_file():
        raise AccessError(f"{path}: missing")
    text = path.read_text(errors="replace")
    if not text.strip():
        raise AccessError(f"{path}: empty")
    return text.splitlines()


def pin_access(path: Path, lines: list) -> list:
    """Problems with pin access in one log. The router runs it in global routing and again in detailed routing."""
    problems, starts, done, counts = [], 0, 0, 0
    for number, line in enumerate(lines, 1):
        text = line.strip()
        if text == PIN_ACCESS_START:
            starts += 1
        elif text == PIN_ACCESS_DONE:
            done += 1
        if ACCESS_FAILURE.search(text) or (TOOL_MESSAGE.match(text) and "access" in text.lower()):
            problems.append(f"{path}:{number}: {text}")
        if text.startswith(("#stdCellPinNoAp", "#macroNoAp")):
            found = NO_ACCESS_COUNT.match(text)
            if not found:
                raise AccessError(f"{path}:{number}: cannot parse {text!r}")
            counts += 1
            if int(found.group(2)) > 0:
                problems.append(f"{path}:{number}: {found.group(2)} pins without an access point ({found.group(1)})")
    if starts == 0:
        raise AccessError(f"{path}: no pin access step")
    if done < starts:
        problems.append(f"{path}: pin access did not complete ({starts} started, {done} completed)")
    elif counts == 0:
        raise AccessError(f"{path}: no pin access statistics")
    return problems


def violations(path: Path, lines: list) -> int:
    """The detailed router's last DRC count, which must come before its completion line."""
    last_count, last_count_line, last_done_line = None, 0, 0
    for number, line in enumerate(lines, 1):
        text = line.strip()
        if "Number of violations" in text:
            found = VIOLATIONS.match(text)
            if not found:
                raise AccessError(f"{path}:{number}: cannot parse {text!r}")
            last_count, last_count_line = int(found.group(1)), number
        elif text == ROUTE_DONE:
            last_done_line = number
    if last_count is None:
        raise AccessError(f"{path}: no DRC count from the detailed router")
    if last_done_line < last_count_line:
        raise AccessError(f"{path}: detailed routing did not complete after line {last_count_line}")
    return last_count


def orientations(path: Path, lines: list) -> dict:
    """Orientation of every placed instance of each master in the DEF's COMPONENTS section."""
    declared, body, routed = None, [], False
    section = None
    for number, line in enumerate(lines, 1):
        text = line.strip()
        if section is None:
            found = COMPONENTS.match(text)
            if found:
                if declared is not None:
                    raise AccessError(f"{path}:{number}: second COMPONENTS section")
                declared, section = int(found.group(1)), "components"
            elif re.match(r"^NETS\s+\d+\s*;$", text):
                section = "nets"
        elif section == "components":
            if text == "END COMPONENTS":
                section = None
            else:
                body.append(text)
        elif section == "nets":
            if text == "END NETS":
                section = None
            elif ROUTED.search(text):
                routed = True
    if declared is None:
        raise AccessError(f"{path}: no COMPONENTS section")
    if section is not None:
        raise AccessError(f"{path}: {section.upper()} section does not end")
    if not routed:
        raise AccessError(f"{path}: no routed net")

    found = {}
    statements = [statement.strip() for statement in " ".join(body).split(";") if statement.strip()]
    for statement in statements:
        component, placement = COMPONENT.match(statement), PLACEMENT.search(statement)
        if not component or not placement:
            raise AccessError(f"{path}: cannot parse component {statement!r}")
        found.setdefault(component.group(2), {})[component.group(1)] = placement.group(2)
    if len(statements) != declared:
        raise AccessError(f"{path}: COMPONENTS declares {declared} and holds {len(statements)}")
    return found


def check(grt_log: Path, route_log: Path, def_path: Path) -> tuple:
    """Problems and, when there are none, summary lines."""
    problems, summary = [], []

    # pin access
    route_lines = None
    for path in (grt_log, route_log):
        try:
            lines = read(path)
            problems += pin_access(path, lines)
        except AccessError as error:
            problems.append(str(error))
            continue
        if path == route_log:
            route_lines = lines

    # detailed routing DRC
    if route_lines is not None:
        try:
            count = violations(route_log, route_lines)
            if count > DRC_LIMIT:
                problems.append(f"{route_log}: detailed routing ends with {count} DRC violations "
                                f"(limit {DRC_LIMIT})")
            summary.append(f"access: detailed routing ends with {count} DRC violations")
        except AccessError as error:
            problems.append(str(error))

    # register orientations
    try:
        placed = orientations(def_path, read(def_path)).get(REGISTER, {})
        seen = sorted(set(placed.values()))
        missing = [orient for orient in ORIENTATIONS if orient not in seen]
        if missing:
            problems.append(f"{def_path}: no {REGISTER} in {' or '.join(missing)} "
                            f"({len(placed)} placed, in {', '.join(seen) or 'none'})")
        summary.append(f"access: {len(placed)} {REGISTER} placed in {', '.join(seen)}")
    except AccessError as error:
        problems.append(str(error))

    if not problems:
        summary.insert(0, "access: every pin has an access point")
    return problems, summary


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="hirail.access")
    parser.add_argument("--grt", required=True, type=Path, help="the flow's global routing log (5_1_grt.log)")
    parser.add_argument("--route", required=True, type=Path, help="the flow's detailed routing log (5_2_route.log)")
    parser.add_argument("--def", dest="def_path", required=True, type=Path, help="the routed DEF")
    args = parser.parse_args(argv)
    try:
        problems, summary = check(args.grt, args.route, args.def_path)
    except (OSError, ValueError) as error:
        print(f"access: {error}", file=sys.stderr)
        return 1
    if problems:
        for problem in problems:
            print(f"access: {problem}", file=sys.stderr)
        print("access: FAIL", file=sys.stderr)
        return 1
    print("\n".join(summary))
    print("access: PASS")
    return 0


if __name__ == "__main__":
    sys.exit(main())
