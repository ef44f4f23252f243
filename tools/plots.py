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
CROSSINGS = ROOT / "build" / "signoff" / "veedaz_crossings" / "spec"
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


def powerup(waves):
    data = numpy.loadtxt(waves)
    time = data[:, 0] * 1e6
    shown = time <= 16
    figure, axis = plt.subplots(figsize=(5, 3))
    axis.plot(time[shown], data[shown, 7], label="vdd")
    axis.plot(time[shown], data[shown, 5], label="bias_ok")
    axis.plot(time[shown], data[shown, 3] + 2.2, label="uv")
    axis.set_yticks([])
    axis.set_xlabel("time (us)")
    axis.set_title("power-up, tt, rail below the trip, reset released at 4.5 us", fontsize=9)
    axis.legend(loc="center right", fontsize=7)
    figure.tight_layout()
    figure.savefig(PLOTS / "powerup_tt.png", dpi=100)


def read_values(path, row):
    values = {}
    for line in pathlib.Path(path).read_text().splitlines()[1:]:
        name, where, value = line.split(",")[:3]
        if name == row:
            values[where] = float(value)
    return values


def threshold(corners_csv, crossings_csv):
    corners = read_values(corners_csv, "threshold_error")
    crossings = read_values(crossings_csv, "threshold_error") if crossings_csv.exists() else {}
    names = list(corners) + list(crossings)
    errors = [corners.get(name, crossings.get(name)) for name in names]
    figure, axis = plt.subplots(figsize=(6, 3))
    axis.axhspan(-5, 5, color="0.92")
    axis.bar(range(len(names)), errors, color=["C0"] * len(corners) + ["C1"] * len(crossings))
    axis.axhline(0, color="0.4", linewidth=0.8)
    axis.set_xticks(range(len(names)))
    axis.set_xticklabels(names, rotation=30, ha="right", fontsize=7)
    axis.set_ylim(-5.5, 5.5)
    axis.set_ylabel("error at the tap (mV)")
    axis.set_title("threshold error after trim, corners and crossings")
    figure.tight_layout()
    figure.savefig(PLOTS / "threshold_error.png", dpi=100)


def noise(run):
    figures = trim.read_figures((run / "command.log").read_text(),
                                ["compare_uv", "autozero_uv", "latch_uv", "input_noise_uv"])
    compare = numpy.loadtxt(run / "compare_spectrum.txt")
    autozero = numpy.loadtxt(run / "autozero_spectrum.txt")
    ktc_uv = 1e6 * (2 * 1.380649e-23 * 300.15 / 2e-12) ** 0.5
    figure, axis = plt.subplots(figsize=(5, 3.2))
    axis.loglog(compare[:, 0], 1e9 * compare[:, 1],
                label=f"compare phase at the tap, {figures['compare_uv']:.0f} uV")
    axis.loglog(autozero[:, 0], 1e9 * autozero[:, 1],
                label=f"held on the capacitors, {figures['autozero_uv']:.0f} uV (kT/C {ktc_uv:.0f} uV)")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("noise density (nV/rtHz)")
    axis.set_title(f"noise estimate, tt: {figures['input_noise_uv']:.0f} uV rms "
                   f"with the latch's {figures['latch_uv']:.0f} uV", fontsize=9)
    axis.legend(fontsize=7, loc="lower left")
    figure.tight_layout()
    figure.savefig(PLOTS / "noise_tt.png", dpi=100)


def overdrive(run):
    figures = trim.read_figures((run / "run.log").read_text(),
                                ["threshold_v", "threshold_tap_mv", "assert_cycles", "release_cycles"])
    data = numpy.loadtxt(run / "overdrive_waves.txt")
    time = data[:, 0] * 1e6
    shown = time >= 23
    ratio = figures["threshold_tap_mv"] / 1000 / figures["threshold_v"]
    figure, (rail, flags) = plt.subplots(2, 1, sharex=True, figsize=(6, 4))
    rail.plot(time[shown], 1000 * ratio * (data[shown, 7] - figures["threshold_v"]))
    rail.axhline(0, color="0.6", linestyle="--")
    rail.set_ylabel("rail step at the tap (mV)")
    rail.set_title(f"10 mV overdrive, tt: uv after {figures['assert_cycles']:.2f} and "
                   f"{figures['release_cycles']:.2f} cycles", fontsize=9)
    flags.plot(time[shown], data[shown, 5], label="clk", linewidth=0.6)
    flags.plot(time[shown], data[shown, 3] + 2.2, label="uv")
    flags.set_yticks([])
    flags.set_xlabel("time (us)")
    flags.legend(loc="upper right", fontsize=7)
    figure.tight_layout()
    figure.savefig(PLOTS / "overdrive_tt.png", dpi=100)


def main():
    runs = pathlib.Path(sys.argv[1]) if len(sys.argv) > 1 else RUNS
    crossings = pathlib.Path(sys.argv[2]) if len(sys.argv) > 2 else CROSSINGS
    PLOTS.mkdir(parents=True, exist_ok=True)
    ladder((runs / "trim" / "tt" / "ladder.log").read_text())
    function(runs / "function" / "tt" / "function_waves.txt")
    powerup(runs / "function" / "tt" / "function_waves.txt")
    threshold(runs / "values.csv", crossings / "values.csv")
    noise(runs / "noise" / "tt")
    overdrive(runs / "overdrive" / "tt")


if __name__ == "__main__":
    main()
