"""The datasheet's plots, from the run records (make plots).

    build/py/bin/python doc/plots.py [--runs DIR] [--crossings DIR] [--blocks DIR]
                                     [--sweep CSV] [--two-tone CSV] [--noise DIR] [--out DIR]

Reads the figures that the benches printed ('name = number' in each run's post.log and
run.log) under the folders that signoff leaves, and writes small PNGs into doc/:

- conversion_gain.png: conv's gain at the four corners (a `signoff run` of
  signoff/bielt.toml, --runs: its build folder) and at the crossings (make crossings,
  --crossings), the Gilbert core extracted in both, against the 8 dB row;
- selftest_margins.png: the self-test's pass margin (the -3 dB step's IF level over
  the threshold, in dB of tone) and its fail margin (the same with the tone 10 dB
  lower) by corner: the IF level and step error from the same signoff run's atten
  bench, the threshold from the rectifier_law block bench at that corner (make
  corners, --blocks);
- two_tone.png: the model's IF tone, IM3 and IM2 against input power with the
  intercepts that it returns (make model-sweep, --sweep; open markers where it is outside
  its fit), the mixer path's transistors at the same tones beside it where make two-tone's
  record is there (--two-tone; else the plot says that it holds the model alone), and the
  IP's IIP3 from the same signoff run's iip3 bench at tt;
- noise_figure.png: the noise bench's DSB noise figure at the IF points 1, 2, 5 and
  10 MHz, its figure over the 1-10 MHz band as a line, against the stretch row's 14 dB,
  from one noise run (--noise: its folder, by default the signoff run's spec/noise/tt).

A missing run, a figure not printed, or an unreadable number stops the script (exit 1)
and no plot is written from a guess.
"""
import argparse
import csv
import math
import re
import sys
from pathlib import Path

CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold"]
FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S+)\s*$")
CROSSING_NAMES = {
    "slow_cold_lo": "ss, 1.62 V, -40 C",
    "slow_cold_hi": "ss, 1.98 V, -40 C",
    "fast_hot_lo": "ff, 1.62 V, 125 C",
    "ffrh_hot_lo": "ff, R/C high, 1.62 V, 125 C",
    "ffrh_cold_hi": "ff, R/C high, 1.98 V, -40 C",
    "ssrl_hot_lo": "ss, R/C low, 1.62 V, 125 C",
    "ssrl_cold_hi": "ss, R/C low, 1.98 V, -40 C",
}


class RecordError(Exception):
    pass


def figures(folder):
    """Every 'name = number' that a run printed (post.log, then run.log)."""
    folder = Path(folder)
    found = {}
    logs = [folder / "post.log", folder / "run.log"]
    if not any(log.is_file() for log in logs):
        raise RecordError(f"no run in {folder}")
    for log in logs:
        if not log.is_file():
            continue
        for line in log.read_text(errors="replace").splitlines():
            m = FIGURE.match(line.strip())
            if m and m.group(1) not in found:
                try:
                    found[m.group(1)] = float(m.group(2))
                except ValueError:
                    raise RecordError(f"{log}: {m.group(1)} = {m.group(2)!r}") from None
    return found


def figure(folder, name):
    values = figures(folder)
    if name not in values:
        raise RecordError(f"{folder}: no figure {name}")
    return values[name]


def the_run(folder):
    """The one run folder of a bench in a signoff sim output (its name holds the point)."""
    runs = [p for p in Path(folder).iterdir() if p.is_dir()] if Path(folder).is_dir() else []
    if len(runs) != 1:
        raise RecordError(f"{folder}: {len(runs)} runs, not one")
    return runs[0]


def pass_margin_db(if_0db_mv, error_3db, threshold_mv):
    """The -3 dB step's IF level over the threshold, in dB (the IF is linear in the tone)."""
    if min(if_0db_mv, threshold_mv) <= 0:
        raise RecordError("an IF level or threshold that is not positive")
    return 20 * math.log10(if_0db_mv / threshold_mv) - 3.0 + error_3db


def read_sweep(path):
    rows = list(csv.DictReader(open(path)))
    if not rows:
        raise RecordError(f"{path}: no rows")
    return rows


def plot_gain(plt, runs, crossings, out):
    labels, gains = [], []
    for corner in CORNERS:
        labels.append(corner)
        gains.append(figure(Path(runs) / "spec" / "conv" / corner, "gain_db"))
    for name, label in CROSSING_NAMES.items():
        labels.append(label)
        gains.append(figure(the_run(Path(crossings) / f"{name}-conv" / "spec" / "conv"), "gain_db"))
    fig, ax = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    colours = ["tab:blue"] * len(CORNERS) + ["tab:orange"] * len(CROSSING_NAMES)
    ax.barh(range(len(gains)), gains, color=colours)
    ax.axvline(8, color="red", linestyle="--")
    ax.set_yticks(range(len(gains)), labels, fontsize=7)
    ax.invert_yaxis()
    ax.set_xlabel("conversion gain (dB), RF 2.405 GHz, IF 5 MHz")
    ax.set_title("Conversion gain, Gilbert core extracted (blue: corners, orange: crossings;\n"
                 "red: the row's 8 dB)", fontsize=8)
    for y, g in enumerate(gains):
        ax.text(g + 0.1, y, f"{g:.2f}", va="center", fontsize=7)
    ax.set_xlim(0, max(gains) + 2)
    fig.tight_layout()
    fig.savefig(Path(out) / "conversion_gain.png")
    plt.close(fig)


def plot_margins(plt, runs, blocks, out):
    passing, failing = [], []
    for corner in CORNERS:
        atten = Path(runs) / "spec" / "atten" / corner
        thr = figure(Path(blocks) / "spec" / "rectifier_law" / corner, "threshold_pins_mv")
        m = pass_margin_db(figure(atten, "if_0db_mv"), figure(atten, "error_3db"), thr)
        passing.append(m)
        failing.append(m - 10.0)
    fig, ax = plt.subplots(figsize=(6.4, 3.4), dpi=100)
    x = range(len(CORNERS))
    ax.bar([i - 0.2 for i in x], passing, width=0.4, label="pass margin: -25 dBm tone, -3 dB step")
    ax.bar([i + 0.2 for i in x], failing, width=0.4, label="fail margin: tone 10 dB lower")
    ax.axhline(0, color="black", linewidth=0.8)
    ax.set_xticks(list(x), CORNERS)
    ax.set_ylabel("IF level over threshold (dB of tone)")
    ax.set_title("Self-test margins by corner (atten bench, rectifier_law threshold)", fontsize=8)
    for i, (p, f) in enumerate(zip(passing, failing)):
        ax.text(i - 0.2, p + 0.2, f"{p:+.2f}", ha="center", fontsize=7)
        ax.text(i + 0.2, f - 0.8, f"{f:+.2f}", ha="center", fontsize=7)
    ax.set_ylim(min(failing) - 2, max(passing) + 3.5)
    ax.legend(fontsize=7, loc="upper center", ncol=2)
    fig.tight_layout()
    fig.savefig(Path(out) / "selftest_margins.png")
    plt.close(fig)


def sweep_columns(path, need):
    """The named columns of a two-tone CSV as floats."""
    rows = read_sweep(path)
    for key in need:
        if key not in rows[0]:
            raise RecordError(f"{path}: no column {key}")
    try:
        found = {key: [float(r[key]) for r in rows] for key in need}
    except (TypeError, ValueError) as error:
        raise RecordError(f"{path}: {error}") from None
    if not all(math.isfinite(x) for values in found.values() for x in values):
        raise RecordError(f"{path}: a value is not finite")
    return found


def plot_two_tone(plt, sweep, runs, out, two_tone=None):
    col = sweep_columns(sweep, ["pin_dbm", "if_tone_dbm", "im3_dbm", "im2_dbm", "iip3_dbm", "iip2_dbm", "extrapolated"])
    pin, fund, im3, im2 = col["pin_dbm"], col["if_tone_dbm"], col["im3_dbm"], col["im2_dbm"]
    inside = [flag == 0 for flag in col["extrapolated"]]
    # the model's intercepts as it returns them at the lowest input power
    iip3, iip2 = col["iip3_dbm"][0], col["iip2_dbm"][0]
    iip3_ip = figure(Path(runs) / "spec" / "iip3" / "tt", "iip3_dbm")
    ip = None
    if two_tone and Path(two_tone).is_file():
        ip = sweep_columns(two_tone, ["ip_pin_dbm", "ip_if_tone_dbm", "ip_im3_dbm", "ip_im2_dbm"])
    elif two_tone:
        print(f"plots: no {two_tone} (make two-tone): two_tone.png holds the model alone", file=sys.stderr)
    fig, ax = plt.subplots(figsize=(6.4, 4.4), dpi=100)
    for values, marker, color, name in ((fund, "o", "tab:blue", "IF tone"), (im3, "s", "tab:orange", "IM3"),
                                        (im2, "^", "tab:green", "IM2")):
        ax.plot(pin, values, "-", color=color, linewidth=1, label=f"{name} (model)")
        ax.plot([x for x, ok in zip(pin, inside) if ok], [y for y, ok in zip(values, inside) if ok], marker,
                color=color, markersize=3)
        ax.plot([x for x, ok in zip(pin, inside) if not ok], [y for y, ok in zip(values, inside) if not ok], marker,
                color=color, markersize=4, markerfacecolor="none")
    if ip:
        for key, marker, name in (("ip_if_tone_dbm", "o", "IF tone"), ("ip_im3_dbm", "s", "IM3"), ("ip_im2_dbm", "^", "IM2")):
            ax.plot(ip["ip_pin_dbm"], ip[key], marker, color="black", markersize=5, markerfacecolor="none",
                    label=f"{name} (transistors)")
    # extrapolations from the lowest input power, slopes 1, 3 and 2
    p0 = pin[0]
    top = max(iip2, iip3) + 2
    ax.plot([p0, top], [fund[0], fund[0] + top - p0], ":", color="tab:blue")
    ax.plot([p0, iip3 + 2], [im3[0], im3[0] + 3 * (iip3 + 2 - p0)], ":", color="tab:orange")
    ax.plot([p0, iip2 + 2], [im2[0], im2[0] + 2 * (iip2 + 2 - p0)], ":", color="tab:green")
    ax.axvline(iip3, color="tab:orange", linestyle="--", linewidth=0.8, label=f"model's IIP3 {iip3:+.1f} dBm")
    ax.axvline(iip2, color="tab:green", linestyle="--", linewidth=0.8, label=f"model's IIP2 {iip2:+.1f} dBm")
    ax.axvline(iip3_ip, color="black", linestyle="-.", linewidth=0.8,
               label=f"IP's IIP3 {iip3_ip:+.1f} dBm (iip3 bench, tt)")
    lows = im3 + im2 + (ip["ip_im3_dbm"] + ip["ip_im2_dbm"] if ip else [])
    ax.set_ylim(min(lows) - 5, max(fund) + 25)
    ax.set_xlabel("input power a tone at the RF port (dBm, 100 ohm)")
    ax.set_ylabel("IF output (dBm, 100 ohm)")
    beside = "black: the mixer path's transistors, worst mismatch sample" if ip else "no transistors' record"
    ax.set_title("Two tones at 2.408 and 2.412 GHz: the Verilog-A model fitted at tt\n"
                 f"(open markers: outside its fit; {beside})", fontsize=8)
    ax.legend(fontsize=6, loc="lower right")
    fig.tight_layout()
    fig.savefig(Path(out) / "two_tone.png")
    plt.close(fig)


def plot_noise(plt, noise, out):
    points = [(mhz, figure(noise, f"nf_dsb_{mhz}mhz_db")) for mhz in (1, 2, 5, 10)]
    band = figure(noise, "nf_dsb_db")
    fig, ax = plt.subplots(figsize=(6.4, 3.4), dpi=100)
    ax.plot([f for f, _ in points], [nf for _, nf in points], "o-", color="tab:blue", label="at the IF point")
    ax.axhline(band, color="tab:blue", linestyle=":", label=f"over the 1-10 MHz band: {band:.2f} dB")
    ax.axhline(14, color="red", linestyle="--", label="the stretch row's 14 dB")
    for f, nf in points:
        ax.text(f, nf + 0.15, f"{nf:.2f}", ha="center", fontsize=7)
    ax.set_xscale("log")
    ax.set_xticks([1, 2, 5, 10], ["1", "2", "5", "10"])
    ax.set_xlim(0.8, 12.5)
    nfs = [nf for _, nf in points] + [band, 14]
    ax.set_ylim(min(nfs) - 1, max(nfs) + 1)
    ax.set_xlabel("IF (MHz); RF at 2.4 GHz + IF")
    ax.set_ylabel("DSB noise figure (dB)")
    ax.set_title(f"DSB noise figure, an estimate from .noise with the quad frozen at its LO phases\n"
                 f"(noise bench, {Path(noise).name})", fontsize=8)
    ax.legend(fontsize=7, loc="lower right")
    fig.tight_layout()
    fig.savefig(Path(out) / "noise_figure.png")
    plt.close(fig)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    parser.add_argument("--runs", default="build/signoff/bielt")
    parser.add_argument("--crossings", default="build/crossings")
    parser.add_argument("--blocks", default="build/blocks/corners")
    parser.add_argument("--sweep", default="build/model-sweep/model_sweep_tt.csv")
    parser.add_argument("--two-tone", default="build/two-tone/two_tone_tt.csv")
    parser.add_argument("--noise")
    parser.add_argument("--out", default="doc")
    args = parser.parse_args(argv)
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    try:
        plot_gain(plt, args.runs, args.crossings, args.out)
        plot_margins(plt, args.runs, args.blocks, args.out)
        plot_two_tone(plt, args.sweep, args.runs, args.out, args.two_tone)
        plot_noise(plt, args.noise or Path(args.runs) / "spec" / "noise" / "tt", args.out)
    except (OSError, RecordError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
