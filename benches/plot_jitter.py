#!/usr/bin/env python3
"""Random-jitter estimate by source, from the model bench's run folders."""

import argparse
import math
import pathlib
import re
import sys

SOURCES = ("line_thermal", "line_flicker", "line_bias", "pump", "bias", "ktc")
LABELS = {
    "line_thermal": "line stages, thermal",
    "line_flicker": "line stages, flicker",
    "line_bias": "line_bias",
    "pump": "charge_pump",
    "bias": "bias",
    "ktc": "loop capacitor kT/C",
}
FIGURE = re.compile(r"^(\w+) = (\S+)$")


def read_shares(path):
    """Each source's rms jitter at the worst tap and the total, in ps, from the bench's log."""
    wanted = {f"rj_{source}_ps": source for source in SOURCES}
    shares, total = {}, None
    for line in pathlib.Path(path).read_text().splitlines():
        match = FIGURE.match(line.strip())
        if not match or not (match.group(1) in wanted or match.group(1) == "rj_ps"):
            continue
        value = float(match.group(2))
        if not math.isfinite(value) or value < 0:
            raise ValueError(f"{path}: {line.strip()}")
        if match.group(1) == "rj_ps":
            total = value
        else:
            shares[wanted[match.group(1)]] = value
    missing = [name for name, source in wanted.items() if source not in shares]
    if total is None:
        missing.append("rj_ps")
    if missing:
        raise ValueError(f"{path}: no {', '.join(missing)}")

    # the sources are independent, so the total is their root sum of squares
    summed = math.sqrt(sum(value ** 2 for value in shares.values()))
    if abs(summed - total) > 0.01 * total + 1e-3:
        raise ValueError(f"{path}: sources sum to {summed:.4f} ps against rj_ps = {total:.4f}")
    return shares, total


def read_phase_noise(path):
    """Offsets in Hz and each column of jitter_phase_noise.txt, in dBc/Hz."""
    header, rows = None, []
    for number, line in enumerate(pathlib.Path(path).read_text().splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        fields = line.split()
        if header is None:
            header = fields
            if header[0] != "offset_hz" or not set(SOURCES) <= set(header[1:]):
                raise ValueError(f"{path}:{number}: header {line!r}")
            continue
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise ValueError(f"{path}:{number}: {line!r}") from None
        if len(values) != len(header):
            raise ValueError(f"{path}:{number}: {len(values)} columns against {len(header)}")
        rows.append(values)
    if len(rows) < 2:
        raise ValueError(f"{path}: fewer than two offsets")
    return {name: [row[index] for row in rows] for index, name in enumerate(header)}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("png")
    parser.add_argument("runs", nargs="+", help="corner=folder, the first one's phase noise is drawn")
    parser.add_argument("--title", required=True)
    args = parser.parse_args()

    corners = []
    try:
        for item in args.runs:
            corner, _, folder = item.partition("=")
            if not folder:
                raise ValueError(f"{item}: expected corner=folder")
            corners.append((corner, *read_shares(pathlib.Path(folder) / "command.log")))
        noise = read_phase_noise(pathlib.Path(args.runs[0].partition("=")[2]) / "jitter_phase_noise.txt")
    except (OSError, ValueError) as error:
        print(f"plot_jitter: {error}", file=sys.stderr)
        return 1

    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (spectrum, bars) = plt.subplots(1, 2, figsize=(9, 3.6), dpi=100)
    for source in SOURCES:
        spectrum.semilogx(noise["offset_hz"], noise[source], linewidth=0.9, label=LABELS[source])
    spectrum.semilogx(noise["offset_hz"], noise["total"], color="black", linewidth=1.4, label="total")
    spectrum.set_xlabel("offset (Hz)")
    spectrum.set_ylabel("L(f) at 800 MHz (dBc/Hz)")
    spectrum.set_title(f"phase noise by source, {corners[0][0]}", fontsize=9)
    spectrum.legend(fontsize=6, loc="lower left")

    width = 0.8 / len(corners)
    for index, (corner, shares, total) in enumerate(corners):
        positions = [slot + (index - (len(corners) - 1) / 2) * width for slot in range(len(SOURCES))]
        bars.bar(positions, [shares[source] for source in SOURCES], width, label=f"{corner}, total {total:.2f} ps")
    bars.set_xticks(range(len(SOURCES)))
    bars.set_xticklabels([LABELS[source] for source in SOURCES], rotation=30, ha="right", fontsize=7)
    bars.set_ylabel("rms jitter, 10 kHz to 100 MHz (ps)")
    bars.set_title("share of the estimate at tap 8", fontsize=9)
    bars.legend(fontsize=7)

    for axis in (spectrum, bars):
        axis.grid(True, linewidth=0.3)
    figure.suptitle(args.title, fontsize=9)
    figure.tight_layout()
    figure.savefig(args.png)
    return 0


if __name__ == "__main__":
    sys.exit(main())
