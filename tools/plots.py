"""Datasheet plots from the last sign-off run at tt."""
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import trim  # noqa: E402

RUNS = ROOT / "build" / "signoff" / "veedaz" / "spec"
PLOTS = ROOT / "doc" / "plots"


def ladder(log):
    names = [f"{kind}_{code}" for kind in ("tap", "rail") for code in range(trim.CODES)]
    figures = trim.read_figures(log, names)
    steps = trim.ladder_steps_mv([figures[f"tap_{code}"] for code in range(trim.CODES)],
                                 [figures[f"rail_{code}"] for code in range(trim.CODES)])
    figure, axis = plt.subplots(figsize=(5, 3))
    axis.plot(range(1, trim.CODES), steps, "o-", markersize=3)
    axis.axhspan(trim.STEP_MV * (1 - trim.STEP_TOLERANCE), trim.STEP_MV * (1 + trim.STEP_TOLERANCE),
                 color="0.9")
    axis.set_xlabel("code")
    axis.set_ylabel("step at the trip (mV)")
    axis.set_title("trim step, tt, divider and tap mux schematic")
    figure.tight_layout()
    figure.savefig(PLOTS / "trim_steps_tt.png", dpi=100)


def function(waves):
    data = numpy.loadtxt(waves)
    time = data[:, 0] * 1e6
    figure, (rail, flags) = plt.subplots(2, 1, sharex=True, figsize=(6, 4))
    rail.plot(time, data[:, 1])
    rail.axhline(trim.TRIP_V, color="0.6", linestyle="--")
    rail.set_ylabel("vrail (V)")
    rail.set_title("power-up, trim search and rail dips, tt, comparator extracted")
    flags.plot(time, data[:, 3], label="uv")
    flags.plot(time, data[:, 5] + 2.2, label="bias_ok")
    flags.plot(time, data[:, 9] + 4.4, label="trim_done")
    flags.set_yticks([])
    flags.set_xlabel("time (us)")
    flags.legend(loc="upper right", fontsize=7)
    figure.tight_layout()
    figure.savefig(PLOTS / "function_tt.png", dpi=100)


def main():
    runs = pathlib.Path(sys.argv[1]) if len(sys.argv) > 1 else RUNS
    PLOTS.mkdir(parents=True, exist_ok=True)
    ladder((runs / "trim" / "tt" / "ladder.log").read_text())
    function(runs / "function" / "tt" / "function_waves.txt")


if __name__ == "__main__":
    main()
