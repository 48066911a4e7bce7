"""DSB noise figure from .noise with the quad frozen at its LO phases (an estimate).

ngspice has no periodic noise analysis, so the noise bench runs .noise on the IP's analog
path (test mode off) at two operating points, the quad held at the LO's peaks by bench
currents into its gate nodes: one pair of switches on (state a), then the other (b).
Each state gives, for every contributor, the output noise over the RF band that the LO
converts to the 1-10 MHz IF, 2.401-2.410 GHz (noise_a.txt, noise_b.txt), and over the IF
band 1-10 MHz (noise_a_if.txt, noise_b_if.txt), integrated (ngspice's noise2-type plot)
and as spectral densities at the ten points of each sweep (the noise1-type plot:
noise_a_spectrum.txt, noise_a_if_spectrum.txt, and so for b).

Contributors up to the IF nodes are read in the RF band. There the RF side's noise is
what the mixer converts (white: the devices' flicker at the IF would be commutated away,
and the bench's RF couplers would block the source), and the loads' noise current meets
the same node impedance as the signal current, so every contributor's ratio to the
source's is the one at the IF. Those after the IF nodes (the IF buffer, the rectifier and
comparator of the self-test on the IF pins, the pins' 10 kohm), whose noise in the RF
band stays at the RF at the IF pins and is not converted, are read in the IF band, scaled
by the ratio of the RL loads' noise in the two bands (the loads sit on the IF nodes, so
their ratio to what follows them is the IF's). With N_s the total output noise power of
state s (so combined) and S_s that of the RF source's two 50 ohm resistances (rrfp,
rrfn):

    F_frozen = (N_a + N_b) / (S_a + S_b)
    NF_DSB   = 10 log10(F_frozen / (2 (2/pi)^2))

In mixing, the source's noise at the LO's two sidebands reaches the IF with the
conversion gain (2/pi) G of a square-wave commutation, so the DSB reference is
2 (2/pi)^2 of the frozen one, while white noise on the RF side folds from every odd LO
harmonic and sums to its frozen value, and the loads' noise is not converted. So the
figure holds for white noise and ideal switching; it leaves out the quad's noise while
it switches.

The band figure (nf_dsb_db) takes N and S integrated over the bands; the spot figures
(nf_dsb_1mhz_db and so on) take them as densities at one IF point f and at the RF point
LO + f, the loads' ratio too. A spectral record must hold every point asked of it and
integrate, by ngspice's power-law rule between points, to its integrated record's total
within 2%: the other band's plot, or one of other noise, fails; the two states' plots,
alike on a symmetric quad, it does not tell apart. The contributors are printed by
device and by block, as shares of the band's N.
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
DEVICES = 24  # the largest contributors printed one by one: every device above about 0.5% at tt
LO = 2.4e9
SPOTS_MHZ = (1, 2, 5, 10)  # IF points of the spot figures
TIE = 0.02  # a spectral record's integral against its integrated record's total power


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


def integrated_name(name):
    """A spectral vector's name as the integrated record has it (onoise_spectrum is the
    total; onoise_rrfp, onoise_r.X, onoise.m.X are onoise_total_rrfp, ...), or None."""
    if name == "onoise_spectrum":
        return "onoise_total"
    if name.startswith("onoise") and not name.startswith("onoise_total"):
        return "onoise_total" + name[len("onoise"):]
    return None


def read_spectrum(path):
    """[(frequency, {vector name: output noise density, V/sqrt(Hz)})] in frequency order,
    from a noise1-type plot written with wr_singlescale (a line of names, the first
    frequency, then a line for each point); the names as read_noise's."""
    if not path.is_file():
        raise MeasureError(f"no record {path}")
    lines = [line for line in path.read_text(errors="replace").split("\n") if line.strip()]
    if len(lines) < 3:
        raise MeasureError(f"{path}: {len(lines)} lines, not a line of names and a line for each of two or more points")
    names = [name.lower() for name in lines[0].split()]
    if names[0] != "frequency":
        raise MeasureError(f"{path}: the first column is {names[0]!r}, not frequency")
    keys = [integrated_name(name) for name in names]
    if "onoise_total" not in keys:
        raise MeasureError(f"{path}: no onoise_spectrum")
    points = []
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        if len(words) != len(names):
            raise MeasureError(f"{path}: line {number} has {len(words)} values for {len(names)} names")
        try:
            values = [float(word) for word in words]
        except ValueError as error:
            raise MeasureError(f"{path}: line {number}: unreadable number ({error})") from None
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path}: line {number}: a value is not finite")
        points.append((values[0], {key: value for key, value in zip(keys, values) if key}))
    freqs = [f for f, _ in points]
    if freqs[0] <= 0 or any(b <= a for a, b in zip(freqs, freqs[1:])):
        raise MeasureError(f"{path}: the frequencies do not rise from above 0")
    return points


def band_power(points):
    """The total output noise power over the points' span, a power law between each two
    points as ngspice integrates (V^2)."""
    power = 0.0
    for (f0, v0), (f1, v1) in zip(points, points[1:]):
        s0, s1 = v0["onoise_total"] ** 2, v1["onoise_total"] ** 2
        if s0 <= 0 or s1 <= 0:
            raise MeasureError(f"no output noise at {f0:g} or {f1:g} Hz")
        slope = math.log(s1 / s0) / math.log(f1 / f0)
        if abs(slope + 1) < 1e-9:
            power += s1 * f1 * math.log(f1 / f0)
        else:
            power += s1 * f1 / (slope + 1) * (1 - (f0 / f1) ** (slope + 1))
    return power


def tie(points, integrated, path):
    """Fail unless the spectral record integrates to its integrated record's total."""
    ratio = band_power(points) / integrated["onoise_total"] ** 2
    if abs(ratio - 1) > TIE:
        raise MeasureError(f"{path}: integrates to {ratio:.4g} of its integrated record's noise power: "
                           "not the same analysis")


def at(points, f, path):
    """The densities at frequency f."""
    found = [vectors for freq, vectors in points if abs(freq - f) <= 1e-6 * f]
    if len(found) != 1:
        raise MeasureError(f"{path}: {len(found)} points at {f / 1e6:.6g} MHz, not one")
    return found[0]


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


def frozen(runs):
    """(N_a + N_b, S_a + S_b, power by contributor) of (RF-band, IF-band) vectors for each state."""
    totals, sources, shares = 0.0, 0.0, {}
    for rf_band, if_band in runs:
        total, source, parts = combined(rf_band, if_band)
        totals, sources = totals + total, sources + source
        for key, value in parts.items():
            shares[key] = shares.get(key, 0.0) + value
    if sources <= 0:
        raise MeasureError("the source resistances make no noise")
    return totals, sources, shares


def figures(runs):
    """runs: (RF-band vectors, IF-band vectors) for each frozen state."""
    totals, sources, shares = frozen(runs)
    out = {"nf_frozen_db": 10 * math.log10(totals / sources), "nf_dsb_db": 10 * math.log10(totals / sources / DSB)}
    blocks = {}
    for key, value in shares.items():
        path = key.split(".")
        block = ".".join(path[:2]) if path[0] in IP and len(path) > 2 else "source" if key in SOURCE else path[0]
        blocks[block] = blocks.get(block, 0.0) + value
    for block, value in sorted(blocks.items(), key=lambda item: -item[1]):
        out["share_" + re.sub(r"\W", "_", block) + "_pct"] = 100 * value / totals
    for key, value in sorted(shares.items(), key=lambda item: -item[1])[:DEVICES]:
        out["device_" + re.sub(r"\W", "_", key) + "_pct"] = 100 * value / totals
    return out


def spot_figures(spectra):
    """spectra: ((RF-band points, path), (IF-band points, path)) for each frozen state;
    the DSB noise figure at each IF point of SPOTS_MHZ."""
    out = {}
    for mhz in SPOTS_MHZ:
        f = mhz * 1e6
        runs = [(at(rf, LO + f, rf_path), at(if_, f, if_path)) for (rf, rf_path), (if_, if_path) in spectra]
        totals, sources, _ = frozen(runs)
        out[f"nf_dsb_{mhz}mhz_db"] = 10 * math.log10(totals / sources / DSB)
    return out


def measure(folder):
    runs, spectra = [], []
    for s in "ab":
        records = {}
        for band in ("", "_if"):
            path = folder / f"noise_{s}{band}_spectrum.txt"
            integrated, points = read_noise(folder / f"noise_{s}{band}.txt"), read_spectrum(path)
            tie(points, integrated, path)
            records[band] = integrated, (points, path)
        runs.append((records[""][0], records["_if"][0]))
        spectra.append((records[""][1], records["_if"][1]))
    out = figures(runs)
    head = {key: out.pop(key) for key in ("nf_frozen_db", "nf_dsb_db")}
    return {**head, **spot_figures(spectra), **out}


if __name__ == "__main__":
    from meas.spectrum import main

    main(measure)
