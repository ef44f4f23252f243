"""Autozero and common-mode loops of the extracted comparator, opened at their gates."""
import pathlib
import sys

import opencore
import trim

ROOT = pathlib.Path(__file__).resolve().parent.parent
FIGURES = ["autozero_phase_dc_deg", "autozero_pm_deg", "autozero_ugf_mhz", "autozero_dc_gain_db",
           "cmfb_pm_deg", "cmfb_ugf_mhz", "cmfb_dc_gain_db"]


def opened_cores(netlist):
    ports, body = opencore.core_subckt(netlist)
    autozero, _ = opencore.open_gates(ports, body, "comparator_az", {"gp": "ginp", "gm": "ginm"})
    common, _ = opencore.open_gates(ports, body, "comparator_cm",
                                    {"gp": "ginp", "gm": "ginm", "cm": "cgate"}, expose=("op", "om"))
    return autozero + common


def main():
    header, netlist, workdir = trim.signoff_inputs()
    deck = (ROOT / "benches" / "stability.sp").read_text()
    deck = deck.replace("@INCLUDES@", "\n".join([header, netlist, opened_cores(netlist)]))
    figures = trim.run_deck("loops", deck, workdir, FIGURES)
    for name in FIGURES:
        print(f"{name} = {figures[name]:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (trim.BenchError, opencore.CoreError, KeyError, OSError) as error:
        print(f"stability bench failed: {error}", file=sys.stderr)
        sys.exit(1)
