#!/usr/bin/env python3
"""Closed-loop bench of guisca_analog on transistors at one corner.

Band pick (hold high, the search's rule), vctrl preset 300 ps short, then the
closed loop: settle, 20 held cycles, a 50 ps reference phase step, settle.
"""

import argparse
import os
import pathlib
import re
import subprocess
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import measure  # noqa: E402

PERIOD = 5e-9
EDGE = 70e-12
SOURCE_OHMS = 100
LOAD = "200f"
LOCK_WINDOW = 50e-12
SHORT = 300e-12
PHASE_STEP = 50e-12
SETTLE_CYCLES = 40
HELD_CYCLES = 20
AFTER_STEP_CYCLES = 30
SEARCH_CYCLES = 8
MAX_STEP = 5e-12
PRESET_LEVELS = (-0.25, -0.15, -0.08, -0.04, 0.0, 0.05, 0.1)
PRESET_CYCLES = 3
VHI_ABOVE_VFAST = 0.1
RELEASE = 0.2e-9

ROOT = pathlib.Path.cwd()
PROJECT_LEVELS = ("circuits/delay_line.sp", "circuits/guisca_analog.sp")
PROBES = ["v(xdut.t0)", "v(xdut.t8)", "v(clk_out)", "v(xdut.vctrl)", "i(vip)"]


class BenchError(RuntimeError):
    pass


def subckt_names(text):
    return set(re.findall(r"^\s*\.subckt\s+(\S+)", text, flags=re.IGNORECASE | re.MULTILINE))


def drop_subckts(text, names):
    kept, skipping = [], False
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt" and len(words) > 1 and words[1] in names:
            skipping = True
        if not skipping:
            kept.append(line)
        if skipping and words and words[0].lower() == ".ends":
            skipping = False
    return "\n".join(kept) + "\n"


class Deck:
    """Netlist of the IP with the corner's models, and the stimuli around it."""

    def __init__(self, folder, vdd, behavioural=None):
        self.folder = folder
        self.vdd = vdd
        header = os.environ.get("SIGNOFF_HEADER")
        netlist = os.environ.get("SIGNOFF_NETLIST")
        if not header or not netlist:
            raise BenchError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set (run through signoff)")
        cells = pathlib.Path(netlist).read_text()
        levels = [ROOT / path for path in PROJECT_LEVELS]
        extra = ""
        if behavioural:
            extra = pathlib.Path(behavioural).read_text()
            replaced = subckt_names(extra)
            cells = drop_subckts(cells, replaced)
            levels = [path for path in levels if path.stem not in replaced]
        for path in levels:
            if not path.exists():
                raise BenchError(f"missing {path}")
        (folder / "ip.spice").write_text(cells + extra)
        self.includes = [header, str(folder / "ip.spice")] + [str(path) for path in levels]

    def write(self, name, body, stop, probes, tstart=0.0):
        deck = self.folder / f"{name}.sp"
        data = self.folder / f"{name}.txt"
        lines = [f"guisca {name}"]
        lines += [f".include {path}" for path in self.includes]
        lines += [
            f"vip vdd 0 {self.vdd}",
            "xdut vdd 0 ref_in clk_out clk_logic b0 b1 b2 b3 en1 en2 en3 en4 en5 en6 en7 en8 hold early late long guisca_analog",
            f"cload clk_out 0 {LOAD}",
            f"rsource ref_source ref_in {SOURCE_OHMS}",
            body,
            ".options method=trap",
            ".control",
            "set num_threads=1",
            "set wr_singlescale",
            "set wr_vecnames",
            "option numdgt=10",
            f"save {' '.join(probes)}",
            f"tran 1p {stop:.6e} {tstart:.6e} {MAX_STEP:.1e}",
            f"wrdata {data} {' '.join(probes)}",
            ".endc",
            ".end",
        ]
        deck.write_text("\n".join(lines) + "\n")
        log = self.folder / f"{name}.log"
        result = subprocess.run(["ngspice", "-b", str(deck)], stdout=open(log, "w"), stderr=subprocess.STDOUT)
        text = log.read_text()
        if result.returncode != 0 or re.search(r"^\s*error|simulation interrupted|timestep too small", text, re.I | re.M):
            raise BenchError(f"ngspice failed on {deck}, see {log}")
        return measure.read_wrdata(data, probes)


def reference_source(vdd, cycles, step_at=None, step=0.0):
    points = ["0 0"]
    for cycle in range(cycles):
        start = (cycle + 0.5) * PERIOD
        if step_at is not None and cycle >= step_at:
            start += step
        points.append(f"{start:.6e} 0 {start + EDGE:.6e} {vdd}")
        fall = start + PERIOD / 2
        points.append(f"{fall:.6e} {vdd} {fall + EDGE:.6e} 0")
    return "vref ref_source 0 pwl(" + " ".join(points) + ")"


def logic_sources(vdd, band, enables, hold):
    lines = [f"vb{bit} b{bit} 0 {vdd if band >> bit & 1 else 0}" for bit in range(4)]
    lines += [f"ven{tap} en{tap} 0 {vdd if tap in enables else 0}" for tap in range(1, 9)]
    if hold:
        lines.append(f"vhold hold 0 {vdd}")
    else:
        # released before the first reference edge, so the PFD's retimed
        # enable pairs tap 8 of each edge with the next reference edge
        lines.append(f"vhold hold 0 pwl(0 {vdd} {RELEASE:.3e} {vdd} {RELEASE + EDGE:.3e} 0)")
    return "\n".join(lines)


def line_delays(data, vdd):
    """t8 edge caused by each t0 edge, minus that t0 edge."""
    level = vdd / 2
    t0 = measure.crossings(data["time"], data["v(xdut.t0)"], level, "rise")
    t8 = measure.crossings(data["time"], data["v(xdut.t8)"], level, "rise")
    delays = []
    for edge in t0:
        later = t8[t8 > edge + 0.5 * PERIOD]
        if len(later) and later[0] < edge + 1.5 * PERIOD:
            delays.append((edge, later[0] - edge))
    if not delays:
        raise BenchError("no t0 to t8 delay within half to one and a half periods")
    return np.array(delays)


def search_band(deck, vdd, log):
    """Largest band that is not late at vfast, halving the code as the logic does."""
    def decide(band):
        probes = ["v(xdut.t0)", "v(xdut.t8)", "v(late)", "v(long)", "v(xdut.vfast)"]
        body = reference_source(vdd, SEARCH_CYCLES + 1) + "\n" + logic_sources(vdd, band, (4, 8), hold=True)
        data = deck.write(f"search_band{band}", body, SEARCH_CYCLES * PERIOD, probes)
        votes = []
        for cycle in range(SEARCH_CYCLES - 4, SEARCH_CYCLES):
            at = (cycle + 0.25) * PERIOD
            late = np.interp(at, data["time"], data["v(late)"]) > vdd / 2
            long = np.interp(at, data["time"], data["v(long)"]) > vdd / 2
            votes.append(late or long)
        delays = line_delays(data, vdd)
        vfast = float(data["v(xdut.vfast)"][-1])
        is_late = sum(votes) > len(votes) / 2
        log.append(f"band {band:2d} at vfast {vfast:.3f} V: delay {delays[-1, 1] * 1e9:.3f} ns, "
                   f"{'late' if is_late else 'not late'} ({sum(votes)} of {len(votes)} late)")
        return is_late, vfast

    band = 0
    for bit in (3, 2, 1, 0):
        trial = band | 1 << bit
        is_late, vfast = decide(trial)
        if not is_late:
            band = trial
    if band == 0:
        is_late, vfast = decide(0)
        if is_late:
            raise BenchError("band 0 reads late at vfast: calibration would fail")
    else:
        vfast = decide(band)[1]
    return band, vfast


def preset_vctrl(deck, vdd, band, vfast, log):
    """vctrl that makes the line 300 ps short in the chosen band."""
    levels = [vfast + offset for offset in PRESET_LEVELS]
    points = []
    for index, level in enumerate(levels):
        start = index * PRESET_CYCLES * PERIOD
        points.append(f"{start:.6e} {level:.4f} {start + PRESET_CYCLES * PERIOD - 10e-12:.6e} {level:.4f}")
    cycles = PRESET_CYCLES * len(levels)
    body = "\n".join([
        reference_source(vdd, cycles + 1),
        logic_sources(vdd, band, (4, 8), hold=False),
        "vforce xdut.vctrl 0 pwl(" + " ".join(points) + ")",
    ])
    data = deck.write("preset", body, cycles * PERIOD + PERIOD, ["v(xdut.t0)", "v(xdut.t8)"])
    delays = line_delays(data, vdd)
    curve = []
    for index, level in enumerate(levels):
        # last t0 edge of each level, once the line has flushed the previous one
        inside = delays[(delays[:, 0] > (index * PRESET_CYCLES + 1) * PERIOD)
                        & (delays[:, 0] < (index + 1) * PRESET_CYCLES * PERIOD)]
        if not len(inside):
            raise BenchError(f"no settled delay at vctrl {level:.3f} V")
        curve.append((level, inside[-1, 1]))
        log.append(f"preset: vctrl {level:.3f} V, line {inside[-1, 1] * 1e9:.3f} ns")
    curve = np.array(curve)
    target = PERIOD - SHORT
    vctrl = measure.interpolate_level(curve[:, 0], curve[:, 1], target)
    if vctrl > vfast + VHI_ABOVE_VFAST:
        raise BenchError(f"300 ps short needs vctrl {vctrl:.3f} V, above vhi")
    slope = np.gradient(curve[:, 1], curve[:, 0])
    gain = float(np.interp(vctrl, curve[:, 0], slope))
    return vctrl, gain


def closed_loop(deck, vdd, band, vctrl, log):
    cycles = SETTLE_CYCLES + HELD_CYCLES + AFTER_STEP_CYCLES
    step_at = SETTLE_CYCLES + HELD_CYCLES + 1
    body = "\n".join([
        reference_source(vdd, cycles + 2, step_at=step_at, step=PHASE_STEP),
        logic_sources(vdd, band, range(1, 9), hold=False),
        f".ic v(xdut.vctrl)={vctrl:.5f}",
    ])
    data = deck.write("loop", body, (cycles + 1) * PERIOD, PROBES)
    level = vdd / 2
    t0 = measure.crossings(data["time"], data["v(xdut.t0)"], level, "rise")
    t8 = measure.crossings(data["time"], data["v(xdut.t8)"], level, "rise")
    out = measure.crossings(data["time"], data["v(clk_out)"], level, "rise")
    hold_start = (SETTLE_CYCLES + 0.5) * PERIOD
    figures = measure.lock_figures(t0, t8, out, data["time"], data["i(vip)"], vdd,
                                   hold_start, HELD_CYCLES, LOCK_WINDOW)
    kept, errors = measure.phase_errors(t8, t0)
    trace = np.column_stack([kept, errors, np.interp(kept, data["time"], data["v(xdut.vctrl)"])])
    np.savetxt(deck.folder / "lock_trace.txt", trace, header="time_s phase_error_s vctrl_v")
    log.append(f"closed loop: {len(errors)} compared edges, last error {errors[-1] * 1e12:.1f} ps")
    return figures


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--behavioural", help="subcircuits that replace cells of the same name")
    args = parser.parse_args()

    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    log = []
    try:
        deck = Deck(folder, vdd, args.behavioural)
        band, vfast = search_band(deck, vdd, log)
        vctrl, gain = preset_vctrl(deck, vdd, band, vfast, log)
        figures = closed_loop(deck, vdd, band, vctrl, log)
    except (BenchError, measure.MeasureError, OSError) as error:
        print("\n".join(log))
        print(f"loop bench failed: {error}", file=sys.stderr)
        return 1

    print("\n".join(log))
    print(f"band = {band}")
    print(f"vfast_v = {vfast:.4f}")
    print(f"vctrl_preset_v = {vctrl:.4f}")
    print(f"line_gain_ns_per_v = {abs(gain) * 1e9:.3f}")
    for name in ("locked", "static_phase_ps", "worst_phase_ps", "power_mw", "dj_pp_ps", "out_period_ps"):
        value = figures[name]
        print(f"{name} = {value}" if name == "locked" else f"{name} = {value:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
