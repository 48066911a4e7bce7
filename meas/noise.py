"""DSB noise figure from .noise with the quad frozen at its LO phases (an estimate).

Each state s (one pair of quad switches on, then the other) gives the integrated
output noise over 1-10 MHz of every contributor (noise_a.txt, noise_b.txt: ngspice's
noise2 plot written by wrdata: a line of names, a line of values, each vector after
its scale). With N_s the total output noise power and S_s that of the RF source's two
50 ohm resistances (rrfp, rrfn):

    F_frozen = (N_a + N_b) / (S_a + S_b)
    NF_DSB   = 10 log10(F_frozen / (2 (2/pi)^2))

In mixing, the source's noise at the LO's two sidebands reaches the IF with the
conversion gain (2/pi) G of a square-wave commutation, so the DSB reference is
2 (2/pi)^2 of the frozen one, while white noise on the RF side folds from every odd LO
harmonic and sums to its frozen value, and the loads' noise is not converted. So the
figure holds for white noise and ideal switching; it leaves out the quad's noise while
it switches. The contributors are printed by device and by block, as shares of N.
"""
import math
import re

from meas.spectrum import MeasureError

SOURCE = ("rrfp", "rrfn")
DSB = 2 * (2 / math.pi) ** 2


def read_noise(path):
    """{vector name: integrated output noise, V rms} of the onoise_total vectors."""
    if not path.is_file():
        raise MeasureError(f"no record {path}")
    lines = [line for line in path.read_text(errors="replace").split("\n") if line.strip()]
    if len(lines) != 2:
        raise MeasureError(f"{path}: {len(lines)} lines, not a line of names and a line of values")
    names, values = lines[0].split(), lines[1].split()
    if len(names) != len(values) or len(names) % 2:
        raise MeasureError(f"{path}: {len(names)} names against {len(values)} values")
    try:
        pairs = {names[k].lower(): float(values[k]) for k in range(1, len(names), 2)}
    except ValueError as error:
        raise MeasureError(f"{path}: unreadable number ({error})") from None
    out = {name: value for name, value in pairs.items() if name.startswith("onoise_total")}
    if "onoise_total" not in out:
        raise MeasureError(f"{path}: no onoise_total")
    return out


def contributors(vectors):
    """Noise power by contributor: MOS devices, kit resistors (body and heads) and plain resistors."""
    power = {}
    for name, value in vectors.items():
        mos = re.fullmatch(r"onoise_total\.m\.(.+)\.msky130_fd_pr__\w+", name)
        res = re.fullmatch(r"onoise_total_r\.(.+)\.r(body|head)", name)
        plain = re.fullmatch(r"onoise_total_(r[^.]+?)", name)
        if plain and plain[1].endswith(("_1overf", "_thermal")):
            plain = None
        key = mos[1] if mos else res[1] if res else plain[1] if plain else None
        if key:
            power[key] = power.get(key, 0.0) + value ** 2
    return power


def state(vectors):
    total = vectors["onoise_total"] ** 2
    parts = contributors(vectors)
    missing = [name for name in SOURCE if name not in parts]
    if missing:
        raise MeasureError(f"no noise of the source resistance {', '.join(missing)}")
    if not 0.95 < sum(parts.values()) / total < 1.05:
        raise MeasureError(f"the contributors sum to {sum(parts.values()) / total:.3g} of the total: some were not read")
    return total, sum(parts[name] for name in SOURCE), parts


def figures(runs):
    totals, sources, shares = 0.0, 0.0, {}
    for vectors in runs:
        total, source, parts = state(vectors)
        totals, sources = totals + total, sources + source
        for key, value in parts.items():
            shares[key] = shares.get(key, 0.0) + value
    if sources <= 0:
        raise MeasureError("the source resistances make no noise")
    out = {"nf_frozen_db": 10 * math.log10(totals / sources), "nf_dsb_db": 10 * math.log10(totals / sources / DSB)}
    blocks = {}
    for key, value in shares.items():
        block = ".".join(key.split(".")[:2]) if key.startswith("xip.") else "source" if key in SOURCE else key
        blocks[block] = blocks.get(block, 0.0) + value
    for block, value in sorted(blocks.items(), key=lambda item: -item[1]):
        out["share_" + re.sub(r"\W", "_", block) + "_pct"] = 100 * value / totals
    for key, value in sorted(shares.items(), key=lambda item: -item[1])[:12]:
        out["device_" + re.sub(r"\W", "_", key) + "_pct"] = 100 * value / totals
    return out


def measure(folder):
    return figures([read_noise(folder / "noise_a.txt"), read_noise(folder / "noise_b.txt")])


if __name__ == "__main__":
    from meas.spectrum import main

    main(measure)
