import os
import pathlib
import re
import sys

from flow_timing import BenchError, check_fresh, sources

ROOT = pathlib.Path(__file__).resolve().parent.parent
POWER_REPORT = ROOT / "build" / "flow" / "power.rpt"
LIBRARY = "sky130_fd_sc_hd__tt_025C_1v80"
SUPPLY_V = 1.80
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def read_logic_power(text):
    """Return the total power (W) of a report_power table at LIBRARY."""
    libraries = re.findall(r"^library (\S+)\s*$", text, re.MULTILINE)
    if libraries != [LIBRARY]:
        raise BenchError(f"the power report is not at {LIBRARY}: {libraries}")

    if not re.search(r"^Group\s+Internal\s+Switching\s+Leakage\s+Total\s*$", text, re.MULTILINE):
        raise BenchError("the power report has no report_power table")
    totals = re.findall(
        rf"^Total\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+{NUMBER}%\s*$",
        text, re.MULTILINE)
    if len(totals) != 1:
        raise BenchError(f"expected one line of totals in the power report, found {len(totals)}")
    internal, switching, leakage, total = (float(value) for value in totals[0])
    if min(internal, switching, leakage) < 0 or total <= 0:
        raise BenchError(f"the power report's totals are not powers: {totals[0]}")
    if abs(internal + switching + leakage - total) > 0.01 * total:
        raise BenchError(f"the power report's totals do not add up: {totals[0]}")
    return total


def read_transistor_current(text):
    """Return ivdd_ua as current.sp printed it once in run.log."""
    values = re.findall(r"^ivdd_ua\s*=\s*(\S+)\s*$", text, re.MULTILINE)
    if len(values) != 1:
        raise BenchError(f"expected one line 'ivdd_ua = X' in run.log, found {len(values)}")
    if not re.fullmatch(NUMBER, values[0]):
        raise BenchError(f"ivdd_ua is not a number: {values[0]}")
    return float(values[0])


def currents(report_text, log_text):
    logic_ua = 1e6 * read_logic_power(report_text) / SUPPLY_V
    return logic_ua, read_transistor_current(log_text) + logic_ua


def main():
    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    try:
        # the power report is at typical only
        if corner != "tt":
            raise BenchError(f"the logic's power report is at {LIBRARY}, not at {corner}")
        check_fresh(POWER_REPORT, sources())
        folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
        logic_ua, macro_ua = currents(POWER_REPORT.read_text(), (folder / "run.log").read_text())
    except (BenchError, OSError) as error:
        print(f"logic current: {error}", file=sys.stderr)
        return 1

    print(f"logic_ua = {logic_ua:.3f}")
    print(f"macro_ua = {macro_ua:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
