"""Divider alone at DC: the tap ratio of every code, from the divider that signoff hands over."""
import math
import sys

import trim

RAIL_V = 3.3
TAPS = [f"tap_{code}" for code in range(trim.CODES)]


def deck(header, netlist):
    nodes = " ".join(f"t{code}" for code in range(trim.CODES))
    taps = "\n".join(f"let tap_{code} = v(t{code})" for code in range(trim.CODES))
    return f"""veedaz divider at DC, every tap from the rail
{header}
{netlist}

vrail vrail 0 {RAIL_V}
xdut vrail 0 {nodes} divider

.control
set num_threads=1
set numdgt=10
op
{taps}
print {" ".join(TAPS)}
.endc
.end
"""


def read_taps(log):
    """The 32 tap voltages, t0 first; each must lie between the rails."""
    figures = trim.read_figures(log, TAPS)
    taps = [figures[name] for name in TAPS]
    for name, value in zip(TAPS, taps):
        if not (math.isfinite(value) and 0 < value < RAIL_V):
            raise trim.BenchError(f"{name} reads {value} V, outside the rails")
    return taps


def measure(header, netlist, workdir):
    trim.run_deck("divider", deck(header, netlist), workdir, [])
    taps = read_taps((workdir / "divider.log").read_text())
    return trim.ladder_figures(taps, [RAIL_V] * trim.CODES)


def main():
    header, netlist, workdir = trim.signoff_inputs()
    for name, value in measure(header, netlist, workdir).items():
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (trim.BenchError, KeyError, OSError) as error:
        print(f"divider bench failed: {error}", file=sys.stderr)
        sys.exit(1)
