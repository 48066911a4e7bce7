"""DSB noise figure from .noise with the quad frozen at its LO phases (an estimate).

Each state s (one pair of quad switches on, then the other) gives the integrated
output noise of every contributor over the RF band that the LO converts to 1-10 MHz
(2.401-2.410 GHz: noise_a.txt, noise_b.txt; the bench says why there) and over the
IF band 1-10 MHz (noise_a_if.txt, noise_b_if.txt). Contributors up to the IF nodes are
read in the RF band; those after them (the IF buffer, the rectifier and comparator of the
self-test on the IF pins, the pins' 10 kohm), whose noise in the RF band stays at the RF
at the IF pins and is not converted, in the IF band, scaled by the ratio of
the RL loads' noise in the two bands (the loads sit on the IF nodes, so their ratio to
what follows them is the IF's). Each record is ngspice's noise2 plot written by wrdata:
a line of names, a line of values, each vector after its scale. With N_s the total
output noise power (so combined) and S_s that of the RF source's two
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
IP = ("xip", "xan")  # the IP's instance in the benches: the whole IP, or its analog path
LOAD = (".xgc.xrlp", ".xgc.xrln")  # the RL loads on the IF nodes
AFTER_IF = ("xib", "xre", "xcmp")  # the blocks after the IF nodes: IF buffer, rectifier, comparator
IF_LOAD = ("rifl",)  # the bench's 10 kohm between the IF pins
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


def output_side(key):
    """Contributors after the IF nodes (the IF buffer, the self-test's rectifier and
    comparator on the IF pins, the pins' load), read at the IF."""
    path = key.split(".")
    return (path[0] in IP and len(path) > 2 and path[1] in AFTER_IF) or key in IF_LOAD


def combined(rf_band, if_band):
    """One state's contributors, each from the band in which its ratio to the source holds.

    Up to the IF nodes: the RF band. After them: the IF band, scaled by the loads' noise
    (RL, on the IF nodes: the same in both bands relative to what follows) of the RF band
    over that of the IF band, which refers them to the RF band's source.
    """
    total, source, rf = state(rf_band)
    _, _, at_if = state(if_band)
    load_rf = sum(value for key, value in rf.items() if key.endswith(LOAD))
    load_if = sum(value for key, value in at_if.items() if key.endswith(LOAD))
    if load_rf <= 0 or load_if <= 0:
        raise MeasureError("no noise of the loads RL in one of the bands")
    parts = {key: value for key, value in rf.items() if not output_side(key)}
    for key, value in at_if.items():
        if output_side(key):
            parts[key] = value * load_rf / load_if
    return sum(parts.values()), source, parts


def figures(runs):
    """runs: (RF-band vectors, IF-band vectors) for each frozen state."""
    totals, sources, shares = 0.0, 0.0, {}
    for rf_band, if_band in runs:
        total, source, parts = combined(rf_band, if_band)
        totals, sources = totals + total, sources + source
        for key, value in parts.items():
            shares[key] = shares.get(key, 0.0) + value
    if sources <= 0:
        raise MeasureError("the source resistances make no noise")
    out = {"nf_frozen_db": 10 * math.log10(totals / sources), "nf_dsb_db": 10 * math.log10(totals / sources / DSB)}
    blocks = {}
    for key, value in shares.items():
        path = key.split(".")
        block = ".".join(path[:2]) if path[0] in IP and len(path) > 2 else "source" if key in SOURCE else path[0]
        blocks[block] = blocks.get(block, 0.0) + value
    for block, value in sorted(blocks.items(), key=lambda item: -item[1]):
        out["share_" + re.sub(r"\W", "_", block) + "_pct"] = 100 * value / totals
    for key, value in sorted(shares.items(), key=lambda item: -item[1])[:12]:
        out["device_" + re.sub(r"\W", "_", key) + "_pct"] = 100 * value / totals
    return out


def measure(folder):
    return figures([(read_noise(folder / f"noise_{s}.txt"), read_noise(folder / f"noise_{s}_if.txt")) for s in "ab"])


if __name__ == "__main__":
    from meas.spectrum import main

    main(measure)
