# Readers of the flow's reports

import math
import re
from pathlib import Path


class ReportError(Exception):
    pass


def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"report not found: {path}")
    try:
        return path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise ReportError(f"report unreadable: {path}: {error}") from error


def drc_violations(path):
    """Count the entries of a detailed-route DRC report (-output_drc)."""
    count = 0
    for number, line in enumerate(read_text(path).splitlines(), 1):
        if not line.strip():
            continue
        if line.startswith("violation type:"):
            count += 1
        elif line[0].isspace() and count > 0:
            # Details of the entry above (srcs, bbox)
            continue
        else:
            raise ReportError(f"{path}:{number}: unrecognised DRC line: {line.strip()}")
    return count


def last_count(text, pattern, path, what):
    found = re.findall(pattern, text, flags=re.MULTILINE)
    if not found:
        raise ReportError(f"{path}: no {what} found")
    return int(found[-1])


def route_log_violations(path):
    """Final detailed-route and antenna counts from the detailed-route log."""
    text = read_text(path)
    if "DRT-0198" not in text:
        raise ReportError(f"{path}: detailed routing did not complete")
    drc = last_count(text, r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", path,
                     "detailed-route violation count")
    antenna = last_count(text, r"\[INFO ANT-0002\] Found (\d+) net violations\.", path,
                         "antenna net violation count")
    return drc, antenna


def route_violations(drc_report, route_log):
    """Routing violations of the final design: DRC entries plus antenna nets."""
    reported = drc_violations(drc_report)
    logged, antenna = route_log_violations(route_log)
    if reported != logged:
        raise ReportError(f"{drc_report}: {reported} entries, but the log counts {logged}")
    return reported + antenna


def worst_slack(path):
    """Worst of setup and hold slack in ns from report_worst_slack -max and -min."""
    text = read_text(path)
    slacks = {}
    for side in ("max", "min"):
        found = re.findall(rf"^worst slack {side} (\S+)$", text, flags=re.MULTILINE)
        if len(found) != 1:
            raise ReportError(f"{path}: expected one 'worst slack {side}' line, found {len(found)}")
        try:
            value = float(found[0])
        except ValueError:
            raise ReportError(f"{path}: worst slack {side} is not a number: {found[0]}") from None
        if not math.isfinite(value):
            raise ReportError(f"{path}: worst slack {side} is {found[0]}, so no path is timed")
        slacks[side] = value
    return min(slacks.values())
