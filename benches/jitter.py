#!/usr/bin/env python3
import argparse
import ctypes
import math
import multiprocessing
import os
import pathlib
import re
import resource
import sys
import time

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import measure  # noqa: E402
import spice  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[1]
PERIOD = 5e-9
OUTPUT_HZ = 800e6
LOW_HZ = 10e3
HIGH_HZ = 100e6
POINTS_PER_DECADE = 5
STAGES = 8
BOLTZMANN = 1.380649e-23

# line deck
EDGE = 70e-12
SOURCE_OHMS = 100
FIRST_EDGE = 1e-9
# detector, two clkbuf_1 inputs and the pfd's input pair (about 6 fF of gate, estimated) with
# their wire; the stage nodes never see it
TAP_LOAD = "22f"
# the line input and the stage outputs, in order
STAGE_INPUTS = ["v(ref_line)"] + [f"v(xline.n{stage})" for stage in range(1, STAGES + 1)]
# 15 ps and cubic crossings read a 1 fC kick within about 5% of a 5 ps run, in half its time
MAX_STEP = 15e-12

# charge kicks
KICK_CHARGE = 1e-15
KICK_WIDTH = 10e-12
WARM_EDGES = 4
KICKED_STAGES = 7
MEASURED_STAGE = 5
NODES = ("xa", "ra", "mid", "xb", "rb", "out")
RISING = {"xa": False, "ra": True, "mid": False, "xb": True, "rb": False, "out": True}
# kick window of each node around its own crossing, in 20-80% transition times, and kicks in it
KICK_GRID = {
    "xa": (2.0, 0.5, 10),
    "ra": (1.6, 1.0, 5),
    "mid": (2.2, 0.7, 4),
    "xb": (1.6, 0.6, 11),
    "rb": (1.6, 1.0, 5),
    "out": (2.5, 3.0, 4),
}

# every device of delay_stage, by the node that its channel noise flows into
DEVICE_NODE = {
    "xasp": "xa", "xaip": "xa", "xain": "xa", "xasn": "xa",
    "xas0": "xa", "xas1": "xa", "xas2": "xa", "xas3": "xa",
    "xarp": "ra", "xarn": "ra", "xaop": "mid", "xaon": "mid",
    "xbsp": "xb", "xbip": "xb", "xbin": "xb", "xbsn": "xb",
    "xbs0": "xb", "xbs1": "xb", "xbs2": "xb", "xbs3": "xb",
    "xbrp": "rb", "xbrn": "rb", "xbop": "out", "xbon": "out",
}
SNAPSHOT_STEP = 10e-12
SENSITIVITY_HZ = 1e3
CAPACITANCE_HZ = 1e6

# standalone line search
SEARCH_EDGES = 3
SEARCH_RUNS = 5
SEARCH_TOLERANCE = 10e-12
GAIN_GUESS = 7.5e-9
DEFAULT_OVERLAP = 0.5e-9

REQUIRED = ("band", "vctrl_lock", "overlap")
POSITIVE = ("vctrl_lock", "overlap", "cloop", "line_gain", "icp", "vfast")
SOURCES = ("line_thermal", "line_flicker", "line_bias", "pump", "bias", "ktc")


class JitterError(RuntimeError):
    pass


# numerical parts

def check_spectrum(freqs, psd):
    freqs = np.asarray(freqs, dtype=float)
    psd = np.asarray(psd, dtype=float)
    if freqs.ndim != 1 or freqs.shape != psd.shape or len(freqs) < 2:
        raise JitterError("a spectrum needs equal one-dimensional frequency and density arrays")
    if not (np.all(np.isfinite(freqs)) and np.all(np.isfinite(psd))):
        raise JitterError("a spectrum holds a value that is not finite")
    if np.any(freqs <= 0) or np.any(np.diff(freqs) <= 0):
        raise JitterError("spectrum frequencies must be positive and increasing")
    if np.any(psd < 0):
        raise JitterError("a spectral density is negative")
    return freqs, psd


def integrate_spectrum(freqs, psd, low=LOW_HZ, high=HIGH_HZ):
    """Integral of a one-sided density from low to high, a power law between its points."""
    freqs, psd = check_spectrum(freqs, psd)
    if low < freqs[0] * (1 - 1e-9) or high > freqs[-1] * (1 + 1e-9) or not low < high:
        raise JitterError(f"{low:g} to {high:g} Hz is not inside the spectrum's {freqs[0]:g} to {freqs[-1]:g} Hz")
    inside = (freqs > low) & (freqs < high)
    grid = np.concatenate(([low], freqs[inside], [high]))
    if np.all(psd > 0):
        level = np.exp(np.interp(np.log(grid), np.log(freqs), np.log(psd)))
    else:
        level = np.interp(grid, freqs, psd)
    total = 0.0
    for f1, f2, s1, s2 in zip(grid[:-1], grid[1:], level[:-1], level[1:]):
        if s1 <= 0 or s2 <= 0:
            total += 0.5 * (s1 + s2) * (f2 - f1)
            continue
        slope = math.log(s2 / s1) / math.log(f2 / f1)
        if abs(slope + 1) < 1e-9:
            total += s1 * f1 * math.log(f2 / f1)
        else:
            total += s1 * f1 / (slope + 1) * ((f2 / f1) ** (slope + 1) - 1)
    return total


def rms_jitter(freqs, psd, low=LOW_HZ, high=HIGH_HZ):
    """rms timing error in s from its one-sided density in s^2/Hz."""
    return math.sqrt(integrate_spectrum(freqs, psd, low, high))


def phase_noise_dbc(psd, carrier=OUTPUT_HZ):
    """Single-sideband phase noise in dBc/Hz at the carrier from a timing density in s^2/Hz."""
    psd = np.asarray(psd, dtype=float)
    return 10 * np.log10(np.maximum((2 * np.pi * carrier) ** 2 * psd / 2, 1e-300))


def loop_coefficient(bw_hz, period=PERIOD):
    """Correction a per reference cycle of a loop whose phase step settles with 1/(2 pi bw)."""
    if not (isinstance(bw_hz, (int, float)) and math.isfinite(bw_hz) and bw_hz > 0):
        raise JitterError(f"loop bandwidth {bw_hz!r} is not a positive number")
    a = 1 - math.exp(-2 * math.pi * bw_hz * period)
    if not 0 < a < 1:
        raise JitterError(f"loop bandwidth {bw_hz:g} Hz gives a correction of {a:g} a cycle")
    return a


def loop_bandwidth(a, period=PERIOD):
    return -math.log(1 - a) / (2 * math.pi * period)


def loop_highpass(freqs, a, period=PERIOD):
    """|1 - L|^2: the share of the line's own delay noise left at tap 8 by the loop."""
    z = np.exp(-2j * np.pi * np.asarray(freqs, dtype=float) * period)
    return np.abs((1 - z) / (1 - (1 - a) * z)) ** 2


def loop_lowpass(freqs, a, period=PERIOD):
    """|H|^2 from a line delay step injected on vctrl each cycle to tap 8, 1/a^2 at low offsets."""
    z = np.exp(-2j * np.pi * np.asarray(freqs, dtype=float) * period)
    return np.abs(z / (1 - (1 - a) * z)) ** 2


def tap_share_independent(tap, freqs, a, period=PERIOD):
    """Share of the line's noise power at tap k when every stage's noise is its own.

    The loop holds tap 8 alone, so tap k keeps (k/8)(1 - k/8) of the line's noise
    below the bandwidth and k/8 above it.
    """
    share = tap / STAGES
    return share * (1 - share) + share ** 2 * loop_highpass(freqs, a, period)


def tap_share_common(tap, freqs, a, period=PERIOD):
    """Share at tap k of a line delay noise common to every stage, which the loop high-passes."""
    return (tap / STAGES) ** 2 * loop_highpass(freqs, a, period)


def area(values, times):
    values = np.asarray(values, dtype=float)
    times = np.asarray(times, dtype=float)
    return float(np.sum((values[1:] + values[:-1]) * np.diff(times)) / 2)


def white_edge_density(variance, period=PERIOD):
    """One-sided density, s^2/Hz up to half the edge rate, of a timing error drawn afresh
    on every edge with the given variance."""
    return 2 * variance * period


def tap_spectra(freqs, a, line, common, vctrl):
    """Timing density of each tap by source.

    line: the line's delay noise at tap 8 without the loop, each stage's its own;
    common: the same, alike in every stage; vctrl: noise on vctrl, already through the
    loop, at tap 8. Tap k takes k/8 of the line's delay and of vctrl's.
    """
    taps = {}
    for tap in range(1, STAGES + 1):
        spectra = {name: np.asarray(psd) * tap_share_independent(tap, freqs, a) for name, psd in line.items()}
        spectra.update({name: np.asarray(psd) * tap_share_common(tap, freqs, a) for name, psd in common.items()})
        spectra.update({name: np.asarray(psd) * (tap / STAGES) ** 2 for name, psd in vctrl.items()})
        taps[tap] = spectra
    return taps


def worst_tap(freqs, taps, low=LOW_HZ, high=HIGH_HZ):
    """The tap with the largest rms jitter, and every tap's, in s."""
    jitter = {tap: math.sqrt(sum(integrate_spectrum(freqs, psd, low, high) for psd in spectra.values()))
              for tap, spectra in taps.items()}
    return max(jitter, key=jitter.get), jitter


def check_samples(times, *columns):
    if times.ndim != 1 or len(times) < 2 or any(column.shape != times.shape for column in columns):
        raise JitterError("sensitivity and noise samples must be equal one-dimensional arrays")
    if not all(np.all(np.isfinite(column)) for column in (times,) + columns):
        raise JitterError("a sensitivity or noise sample is not finite")
    if np.any(np.diff(times) <= 0):
        raise JitterError("sample times must increase")


def thermal_variance(times, gamma, white):
    """Delay variance of one edge in s^2 from the sensitivity gamma (s/C) and a one-sided white
    current density (A^2/Hz), both against the time of the charge."""
    times, gamma, white = (np.asarray(x, dtype=float) for x in (times, gamma, white))
    check_samples(times, gamma, white)
    if np.any(white < 0):
        raise JitterError("a white current density is negative")
    return float(area(gamma ** 2 * white / 2, times))


def flicker_amplitude(times, gamma, density):
    """Delay of one edge per unit of a slow noise, s/sqrt(Hz), from gamma (s/C) and a device's
    current density (A/sqrt(Hz)) against the time of the charge.

    One device's 1/f noise is the same all through an edge, so it adds in amplitude; |gamma|
    takes every part of the edge with the same sign, an upper bound.
    """
    times, gamma, density = (np.asarray(x, dtype=float) for x in (times, gamma, density))
    check_samples(times, gamma, density)
    return float(area(np.abs(gamma) * density, times))


def crossings_cubic(time, value, level, edge):
    """Times at which value crosses level, from a cubic through the four samples around each."""
    linear = measure.crossings(time, value, level, edge)
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if len(time) < 4:
        raise JitterError("a cubic crossing needs four samples")
    result = []
    for estimate in linear:
        index = int(np.clip(np.searchsorted(time, estimate) - 2, 0, len(time) - 4))
        span = time[index:index + 4]
        scale = span[-1] - span[0]
        x = (span - span[0]) / scale
        coefficients = np.polyfit(x, value[index:index + 4] - level, 3)
        slope = np.polyder(coefficients)
        guess = (estimate - span[0]) / scale
        for _ in range(8):
            derivative = np.polyval(slope, guess)
            if derivative == 0:
                break
            guess -= np.polyval(coefficients, guess) / derivative
        if not -0.5 <= guess <= 1.5 or abs(guess * scale + span[0] - estimate) > scale:
            raise JitterError(f"cubic crossing near {estimate:g} s does not converge")
        result.append(span[0] + guess * scale)
    return np.array(result)


def check_params(params):
    missing = [key for key in REQUIRED if key not in params]
    if missing:
        raise JitterError(f"params lack {', '.join(missing)}")
    band = params["band"]
    if isinstance(band, bool) or not isinstance(band, (int, np.integer)) or not 0 <= band <= 15:
        raise JitterError(f"band {band!r} is not a code from 0 to 15")
    for key in POSITIVE:
        if key not in params:
            continue
        value = params[key]
        if isinstance(value, bool) or not isinstance(value, (int, float, np.floating)) \
                or not math.isfinite(value) or value <= 0:
            raise JitterError(f"{key} = {value!r} is not a positive number")


def corner_temperature(header_text):
    found = re.findall(r"^\s*\.temp\s+(\S+)", header_text, re.IGNORECASE | re.MULTILINE)
    if len(found) != 1:
        raise JitterError("the signoff header sets no single .temp")
    try:
        return float(found[0])
    except ValueError as error:
        raise JitterError(f"unreadable .temp {found[0]!r}") from error


def write_table(path, freqs, columns, notes=()):
    lines = [f"# {note}" for note in notes]
    lines.append(" ".join(["offset_hz"] + list(columns)))
    for index, freq in enumerate(freqs):
        lines.append(" ".join([f"{freq:.6e}"] + [f"{column[index]:.2f}" for column in columns.values()]))
    pathlib.Path(path).write_text("\n".join(lines) + "\n")


def read_table(path):
    """The phase noise table as a dict of arrays keyed by column name."""
    try:
        lines = [line for line in pathlib.Path(path).read_text().splitlines()
                 if line.strip() and not line.startswith("#")]
    except OSError as error:
        raise JitterError(f"{path}: {error.strerror}") from error
    if not lines or lines[0].split()[0] != "offset_hz":
        raise JitterError(f"{path}: no column names")
    names = lines[0].split()
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise JitterError(f"{path}: row {number} has {len(fields)} fields, {len(names)} expected")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise JitterError(f"{path}: row {number}: {error}") from error
    data = np.array(rows)
    if len(rows) < 2 or not np.all(np.isfinite(data)):
        raise JitterError(f"{path}: fewer than two rows, or a value that is not finite")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise JitterError(f"{path}: offsets do not increase")
    return {name: data[:, index] for index, name in enumerate(names)}


# simulation

class Simulator:
    """One libngspice session holding the corner's decks in turn."""

    def __init__(self, folder, header, netlist, vdd, band):
        self.folder = pathlib.Path(folder)
        self.vdd = vdd
        self.band = band
        for path in (header, netlist, ROOT / "circuits" / "delay_line.sp"):
            if not pathlib.Path(path).exists():
                raise JitterError(f"missing {path}")
        self.path("ip.spice").write_text(spice.unique_subckts(pathlib.Path(netlist).read_text()))
        self.includes = [str(header), str(self.path("ip.spice"))]
        self.session = spice.Session(self.path("ngspice.log"))
        library = self.session.library
        library.ngSpice_CurPlot.restype = ctypes.c_char_p
        library.ngSpice_AllVecs.restype = ctypes.POINTER(ctypes.c_char_p)
        library.ngSpice_AllVecs.argtypes = [ctypes.c_char_p]
        self.leaves = None
        for command in ("set wr_singlescale", "set wr_vecnames"):
            self.command(command)

    def close(self):
        self.session.close()

    def path(self, name):
        return self.folder / f"jitter_{name}"

    def command(self, text):
        self.session.command(text)

    def vector(self, name):
        info = self.session.library.ngGet_Vec_Info(name.encode())
        if not info or info.contents.length < 1:
            raise JitterError(f"no vector {name}")
        vector = info.contents
        if vector.real:
            return np.ctypeslib.as_array(vector.real, shape=(vector.length,)).copy()
        if not vector.complex:
            raise JitterError(f"vector {name} holds no data")
        pairs = np.ctypeslib.as_array(ctypes.cast(vector.complex, ctypes.POINTER(ctypes.c_double)),
                                      shape=(2 * vector.length,))
        return pairs[0::2] + 1j * pairs[1::2]

    def value(self, name):
        return float(np.real(self.vector(name)[-1]))

    def plot(self):
        return self.session.library.ngSpice_CurPlot().decode()

    def names(self):
        library = self.session.library
        pointer = library.ngSpice_AllVecs(library.ngSpice_CurPlot())
        names, index = [], 0
        while pointer[index]:
            names.append(pointer[index].decode())
            index += 1
        return names

    def load(self, name, lines):
        text = [f"guisca jitter {name}"] + [f".include {path}" for path in self.includes]
        text += [f"vdd vdd 0 {self.vdd}"]
        text += [f"vb{bit} b{bit} 0 dc {self.vdd if self.band >> bit & 1 else 0}" for bit in range(4)]
        text += lines + [".options method=trap", ".end"]
        path = self.path(f"{name}.sp")
        path.write_text("\n".join(text) + "\n")
        self.command(f"source {path}")
        self.command("option numdgt=10")
        self.leaves = None

    def analysis(self, text, kind):
        before = self.plot()
        self.command(text)
        after = self.plot()
        if after == before or not after.startswith(kind):
            raise JitterError(f"'{text}' made no {kind} plot (see jitter_ngspice.log)")
        return after

    def noise(self, output):
        """Output noise by generator, A or V per sqrt(Hz), at POINTS_PER_DECADE from LOW_HZ to HIGH_HZ."""
        summary = self.analysis(f"noise {output} vnoise_in dec {POINTS_PER_DECADE} {LOW_HZ:g} {HIGH_HZ:g} 1", "noise")
        self.command(f"setplot noise{int(summary[len('noise'):]) - 1}")
        if self.leaves is None:
            found = [name for name in self.names() if name.startswith("onoise") and name != "onoise_spectrum"]
            prefixes = {name.rsplit(".", 1)[0] for name in found} | {name.rsplit("_", 1)[0] for name in found}
            self.leaves = [name for name in found if name not in prefixes]
        freqs = self.vector("frequency").real
        total = self.vector("onoise_spectrum").real
        leaves = {name: self.vector(name).real for name in self.leaves}
        summed = np.sqrt(sum(density ** 2 for density in leaves.values()))
        if not np.allclose(summed, total, rtol=1e-6, atol=0):
            raise JitterError(f"noise generators of '{output}' do not add up to its total")
        return freqs, leaves

    def clear(self):
        self.command("destroy all")

    # line

    def load_line(self, name, vctrl, kicks=()):
        lines = [
            f"vref ref_source 0 pulse(0 {self.vdd} {FIRST_EDGE:.3e} {EDGE:.3e} {EDGE:.3e} "
            f"{PERIOD / 2 - EDGE:.4e} {PERIOD:.4e})",
            f"rsource ref_source ref_in {SOURCE_OHMS}",
            "xref vdd 0 ref_in ref_line ref_div ref_buffer",
            "cref_div ref_div 0 5f",
            f".include {ROOT / 'circuits' / 'delay_line.sp'}",
            "xline vdd 0 ref_line t0 t1 t2 t3 t4 t5 t6 t7 t8 vbn vbp b0 b1 b2 b3 delay_line",
            "xlbias vdd 0 vctrl vfast vbn vbp icp_n icp_p line_bias",
            f"vctrl vctrl 0 dc {vctrl:.6f}",
            "* the pump's reference diodes",
            "xdiode_p icp_p icp_p vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58",
            "xdiode_n icp_n icp_n 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58",
        ]
        lines += [f"ctap{tap} t{tap} 0 {TAP_LOAD}" for tap in range(9)]
        sources = {}
        for kick in kicks:
            sources.setdefault((kick["stage"], kick["node"]), []).append(kick["time"])
        height = 2 * KICK_CHARGE / KICK_WIDTH
        for (stage, node), times in sorted(sources.items()):
            points = ["0 0"]
            for time in sorted(times):
                points.append(f"{time - KICK_WIDTH / 2:.6e} 0 {time:.6e} {height:.6e} {time + KICK_WIDTH / 2:.6e} 0")
            target = f"xline.n{stage}" if node == "out" else f"xline.xs{stage}.{node}"
            lines.append(f"ikick_{stage}_{node} 0 {target} pwl({' '.join(points)})")
        self.load(name, lines)

    def line_run(self, name, edges, tail=1.3):
        probes = list(STAGE_INPUTS)
        probes += [f"v(xline.xs{MEASURED_STAGE}.{node})" for node in NODES if node != "out"]
        probes += ["v(vbn)", "v(vbp)"]
        self.command("save " + " ".join(probes))
        stop = FIRST_EDGE + (edges - 1 + tail) * PERIOD
        self.command(f"tran 1p {stop:.6e} 0 {MAX_STEP:.3e}")
        return self.session.vectors(self.path(f"{name}.txt"), probes)

    def stage_inputs(self, data, edges):
        """Rising crossings of ref_line and n1 to n8, one row an edge."""
        rows = []
        for probe in STAGE_INPUTS:
            found = crossings_cubic(data["time"], data[probe], self.vdd / 2, "rise")
            if len(found) < edges:
                raise JitterError(f"{probe} rose {len(found)} times, {edges} expected")
            rows.append(found[:edges])
        times = np.array(rows).T
        if np.any(np.diff(times, axis=1) <= 0) or np.any(np.diff(times, axis=0) <= 0):
            raise JitterError("the edges do not pass the stages in order")
        return times

    def line_delay(self, vctrl, name, edges=SEARCH_EDGES):
        """ref_line to n8 delay of the last edge; the t0 and t8 tap buffers are identical."""
        self.load_line(name, vctrl)
        times = self.stage_inputs(self.line_run(name, edges, tail=1.5), edges)
        return times[-1, STAGES] - times[-1, 0]

    # stage and bias

    def load_stage(self):
        lines = ["vbias_n svbn 0 dc 0 ac 0", "vbias_p svbp 0 dc 0 ac 0", "vforce_in sin 0 dc 0",
                 "xst vdd 0 sin sout svbn svbp b0 b1 b2 b3 delay_stage"]
        previous = "0"
        for node in NODES:
            pin = "sout" if node == "out" else f"xst.{node}"
            lines += [f"vsense_{node} {pin} force_{node} dc 0", f"vforce_{node} force_{node} 0 dc 0",
                      f"hsense_{node} sum_{node} {previous} vsense_{node} 1"]
            previous = f"sum_{node}"
        lines += ["vnoise_in noise_in 0 dc 0 ac 1", "rnoise_in noise_in 0 1k"]
        self.load("stage", lines)

    def load_bias(self, vctrl, kn, kp):
        lines = [
            f".include {ROOT / 'circuits' / 'delay_line.sp'}",
            "xline vdd 0 0 t0 t1 t2 t3 t4 t5 t6 t7 t8 vbn vbp b0 b1 b2 b3 delay_line",
            "xlbias vdd 0 vctrl vfast vbn vbp icp_n icp_p line_bias",
            f"vctrl vctrl 0 dc {vctrl:.6f} ac 0",
            "xbias vdd 0 nbias pbias bias",
            "xpump vdd 0 up upb dn dnb vctrl icp_n icp_p nbias charge_pump",
            "vup up 0 dc 0", f"vupb upb 0 dc {self.vdd}", "vdn dn 0 dc 0", f"vdnb dnb 0 dc {self.vdd}",
            "vhold hold 0 dc 0",
            "xfilter vdd 0 filter hold vfast b3 loop_filter",
            "vfilter vctrl filter dc 0",
            f"edelay_n delay_n 0 vbn 0 {kn:.6e}",
            f"edelay_p delay delay_n vbp 0 {kp:.6e}",
            "hpump pump_current 0 vctrl 1",
            "vnoise_in noise_in 0 dc 0 ac 1",
            "rnoise_in noise_in 0 1k",
        ]
        self.load("bias", lines)

    def pump(self, up, down):
        for name, on in (("up", up), ("dn", down)):
            self.command(f"alter v{name} dc = {self.vdd if on else 0}")
            self.command(f"alter v{name}b dc = {0 if on else self.vdd}")


def plan_kicks(simulator, data):
    """Kick times of each node after its stage's input edge, from the second edge of a short run."""
    times = simulator.stage_inputs(data, 2)
    start = times[1, MEASURED_STAGE - 1]
    offsets, widths, plan = {}, {}, {}
    for node in NODES:
        probe = f"v(xline.n{MEASURED_STAGE})" if node == "out" else f"v(xline.xs{MEASURED_STAGE}.{node})"
        edge = "rise" if RISING[node] else "fall"
        found = measure.crossings(data["time"], data[probe], simulator.vdd / 2, edge)
        found = found[(found > start - PERIOD / 8) & (found < start + PERIOD / 2)]
        if not len(found):
            raise JitterError(f"{node} of stage {MEASURED_STAGE} does not switch on the second edge")
        offsets[node] = found[0] - start
        widths[node] = transition_width(data["time"], data[probe], simulator.vdd, found[0], RISING[node])
        before, after, count = KICK_GRID[node]
        plan[node] = offsets[node] + np.linspace(-before * widths[node], after * widths[node], count)
    return plan, offsets, widths, times[1]


def transition_width(time, value, vdd, crossing, rising):
    """20% to 80% time of the transition through crossing."""
    edge = "rise" if rising else "fall"
    low = measure.crossings(time, value, 0.2 * vdd, edge)
    high = measure.crossings(time, value, 0.8 * vdd, edge)
    first, second = (low, high) if rising else (high, low)
    before = first[first <= crossing]
    after = second[second >= crossing]
    if not len(before) or not len(after):
        raise JitterError("a transition does not pass 20% and 80% of the supply")
    return after[0] - before[-1]


def schedule(plan, first_times):
    """Kicks on the edges after the warm-up, odd stages on one edge and even stages on the next.

    A kick is read over its own stage and the next, which no other kick of that edge
    touches. Stage 8 is left out, since the stage after it is the dummy.
    """
    pending = [(node, offset) for node in NODES for offset in plan[node]]
    kicks, edge = [], WARM_EDGES
    while pending:
        for stage in range(1 + (edge - WARM_EDGES) % 2, KICKED_STAGES + 1, 2):
            if not pending:
                break
            node, offset = pending.pop(0)
            start = first_times[stage - 1] + (edge - 1) * PERIOD
            kicks.append({"edge": edge, "stage": stage, "node": node, "time": start + offset})
        edge += 1
    return kicks, edge


def isf_from_kicks(times, kicks, reference_edges):
    """Sensitivity of the line delay to charge at each node of a stage (s/C), against the time
    of the kick after the stage's input edge.

    times holds the rising crossings of ref_line and n1 to n8, one row an edge. A kick on
    stage s is read as the change of n(s+1) minus n(s-1), so that a kick on the output node,
    which also slows the next stage, counts whole. The unkicked value comes from the two
    reference edges, linear in the edge number between them.
    """
    first, last = reference_edges
    spans = times[:, 2:] - times[:, :-2]
    drift = spans[last] - spans[first]
    points = {node: [] for node in NODES}
    for kick in kicks:
        edge, stage = kick["edge"], kick["stage"]
        if not first < edge < last or stage >= STAGES:
            raise JitterError(f"kick on stage {stage}, edge {edge} has no reference")
        unkicked = spans[first, stage - 1] + drift[stage - 1] * (edge - first) / (last - first)
        points[kick["node"]].append((kick["time"] - times[edge, stage - 1],
                                     (spans[edge, stage - 1] - unkicked) / KICK_CHARGE))
    missing = [node for node in NODES if not points[node]]
    if missing:
        raise JitterError(f"no kicks on {', '.join(missing)}")
    return {node: np.array(sorted(values)) for node, values in points.items()}, drift


def stage_noise(simulator, data, start, isf):
    """Noise of one stage at its bias points along an edge.

    The stage is copied with every switching node held by a source at its level at that
    time in the line run, so each source takes the short-circuit noise current of the
    devices on its node. Returns the snapshot times and, per snapshot, the white density
    of each node (A^2/Hz), the 1/f density of each device (A/sqrt(Hz)) at every offset,
    and each node's current per volt of vbn and of vbp.
    """
    low = min(points[0, 0] for points in isf.values())
    high = max(points[-1, 0] for points in isf.values())
    times = np.arange(low, high + SNAPSHOT_STEP / 2, SNAPSHOT_STEP)
    probes = {"in": f"v(xline.n{MEASURED_STAGE - 1})", "out": f"v(xline.n{MEASURED_STAGE})"}
    probes.update({node: f"v(xline.xs{MEASURED_STAGE}.{node})" for node in NODES if node != "out"})
    levels = {name: np.interp(start + times, data["time"], data[probe]) for name, probe in probes.items()}
    bias = {name: np.interp(start + times, data["time"], data[f"v({name})"]) for name in ("vbn", "vbp")}

    simulator.load_stage()
    white = {node: np.zeros(len(times)) for node in NODES}
    flicker, slopes, freqs = {}, {name: {node: np.zeros(len(times)) for node in NODES} for name in bias}, None
    for index in range(len(times)):
        simulator.command(f"alter vforce_in dc = {levels['in'][index]:.6f}")
        for node in NODES:
            simulator.command(f"alter vforce_{node} dc = {levels[node][index]:.6f}")
        simulator.command(f"alter vbias_n dc = {bias['vbn'][index]:.6f}")
        simulator.command(f"alter vbias_p dc = {bias['vbp'][index]:.6f}")

        freqs, leaves = simulator.noise("v(sum_out)")
        for name, density in leaves.items():
            if name.startswith("onoise_rnoise_in"):
                continue
            match = re.search(r"\.xst\.(\w+)\.", name)
            if not match or match.group(1) not in DEVICE_NODE:
                raise JitterError(f"noise generator {name} belongs to no known device of delay_stage")
            device = match.group(1)
            if name.endswith("1overf"):
                flicker.setdefault(device, np.zeros((len(times), len(freqs))))[index] = density
            else:
                white[DEVICE_NODE[device]][index] += density[-1] ** 2

        for name, source in (("vbn", "vbias_n"), ("vbp", "vbias_p")):
            simulator.command(f"alter {source} ac = 1")
            simulator.analysis(f"ac lin 1 {SENSITIVITY_HZ:g} {SENSITIVITY_HZ:g}", "ac")
            previous = 0.0
            for node in NODES:
                total = simulator.value(f"sum_{node}")
                slopes[name][node][index] = total - previous
                previous = total
            simulator.command(f"alter {source} ac = 0")
        simulator.clear()
    return times, freqs, white, flicker, slopes


def stage_budget(times, isf, white, flicker, slopes):
    """Per edge of one stage: thermal delay variance (s^2), 1/f delay density (s^2/Hz) at each
    offset, and the delay per volt of vbn and of vbp (s/V)."""
    gamma = {node: np.interp(times, isf[node][:, 0], isf[node][:, 1], left=0.0, right=0.0) for node in NODES}
    variance = sum(thermal_variance(times, gamma[node], white[node]) for node in NODES)
    columns = next(iter(flicker.values())).shape[1]
    slow = np.zeros(columns)
    for device, density in flicker.items():
        node = DEVICE_NODE[device]
        slow += np.array([flicker_amplitude(times, gamma[node], density[:, k]) for k in range(columns)]) ** 2
    per_volt = {name: sum(float(area(gamma[node] * slopes[name][node], times)) for node in NODES)
                for name in slopes}
    parts = {node: thermal_variance(times, gamma[node], white[node]) for node in NODES}
    return variance, slow, per_volt, parts


def largest_devices(leaves, freqs, at_hz, count=3):
    """The devices with the largest share of a noise at one offset."""
    index = int(np.argmin(np.abs(np.log(freqs / at_hz))))
    power = {}
    for name, density in leaves.items():
        device = ".".join(part for part in name.split(".")[1:] if part.startswith("x")) or name
        power[device] = power.get(device, 0.0) + density[index] ** 2
    total = sum(power.values())
    ranked = sorted(power.items(), key=lambda item: -item[1])[:count]
    return f"at {freqs[index] / 1e6:.2g} MHz " + ", ".join(f"{device} {value / total:.0%}" for device, value in ranked)


def bias_noise(simulator, vctrl, kn, kp):
    """line_bias's delay noise on the whole line, the pump's current noise with both switches
    on, the pump currents, the bias slopes against vctrl and the loop filter's capacitance."""
    simulator.load_bias(vctrl, kn, kp)
    result = {}
    simulator.analysis("op", "op")
    result["vbn"], result["vbp"] = simulator.value("vbn"), simulator.value("vbp")
    simulator.command("alter vctrl ac = 1")
    simulator.analysis(f"ac dec 1 {SENSITIVITY_HZ:g} {CAPACITANCE_HZ:g}", "ac")
    freqs = simulator.vector("frequency").real
    if not (np.isclose(freqs[0], SENSITIVITY_HZ) and np.isclose(freqs[-1], CAPACITANCE_HZ)):
        raise JitterError("the ac run on vctrl missed its frequencies")
    result["dvbn"] = float(np.real(simulator.vector("vbn")[0]))
    result["dvbp"] = float(np.real(simulator.vector("vbp")[0]))
    for name, source in (("filter_farad", "vfilter"), ("vctrl_farad", "vctrl")):
        current = simulator.vector(f"{source}#branch")[-1]
        result[name] = abs(float(np.imag(current))) / (2 * np.pi * CAPACITANCE_HZ)
    simulator.command("alter vctrl ac = 0")

    freqs, leaves = simulator.noise("v(delay)")
    result["line_bias_devices"] = largest_devices({n: d for n, d in leaves.items() if ".xlbias." in n}, freqs, 1e6)
    line_bias = sum(density ** 2 for name, density in leaves.items() if ".xlbias." in name)
    others = sum(density ** 2 for name, density in leaves.items() if ".xlbias." not in name)
    result["freqs"], result["line_bias"] = freqs, line_bias
    result["line_bias_others"] = float(np.max(others / line_bias))

    for name, up, down in (("iup", True, False), ("idn", False, True)):
        simulator.pump(up, down)
        simulator.analysis("op", "op")
        result[name] = abs(simulator.value("vctrl#branch"))
    simulator.pump(True, True)
    freqs, leaves = simulator.noise("v(pump_current)")
    result["pump_devices"] = largest_devices(leaves, freqs, 1e6)
    result["pump_density"] = np.sqrt(sum(density ** 2 for density in leaves.values()))[[0, -1]]
    for part, keep in (("pump", lambda name: ".xbias." not in name), ("bias", lambda name: ".xbias." in name)):
        chosen = {name: density for name, density in leaves.items() if keep(name)}
        result[f"{part}_white"] = float(np.max(sum(d ** 2 for n, d in chosen.items() if not n.endswith("1overf"))))
        result[f"{part}_flicker"] = sum(d ** 2 for n, d in chosen.items() if n.endswith("1overf"))
    simulator.pump(False, False)
    simulator.clear()
    return result


def kick_run(simulator, vctrl, notes):
    """Impulse sensitivity of a stage's nodes from charge kicks."""
    simulator.load_line("plan", vctrl)
    plan, offsets, widths, first_times = plan_kicks(simulator, simulator.line_run("plan", 2))
    kicks, trailing = schedule(plan, first_times)
    edges = trailing + 1
    simulator.load_line("kicks", vctrl, kicks)
    data = simulator.line_run("kicks", edges)
    times = simulator.stage_inputs(data, edges)
    isf, drift = isf_from_kicks(times, kicks, (WARM_EDGES - 1, trailing))
    notes.append(f"{len(kicks)} kicks of {KICK_CHARGE * 1e15:g} fC on edges {WARM_EDGES} to {trailing - 1}, "
                 f"unkicked spans drift by at most {np.max(np.abs(drift)) * 1e12:.3f} ps over them")
    for node in NODES:
        peak = np.max(np.abs(isf[node][:, 1]))
        ends = max(abs(isf[node][0, 1]), abs(isf[node][-1, 1])) / peak
        notes.append(f"isf {node}: crossing {offsets[node] * 1e12:.0f} ps after the stage input, "
                     f"20-80% in {widths[node] * 1e12:.0f} ps, peak {peak:.0f} s/C, window ends at {ends:.0%} of it")
    rows = [f"{node} {offset * 1e12:.2f} {gamma:.1f}" for node in NODES for offset, gamma in isf[node]]
    simulator.path("isf.txt").write_text("node offset_ps isf_s_per_c\n" + "\n".join(rows) + "\n")
    return isf, data, times[WARM_EDGES - 1, MEASURED_STAGE - 1]


def simulate(folder, header, netlist, vdd, band, vctrl):
    """Every simulation of the estimate, in one libngspice session."""
    notes = []
    simulator = Simulator(folder, header, netlist, vdd, band)
    clock = [time.process_time()]
    try:
        isf, data, start = kick_run(simulator, vctrl, notes)
        clock.append(time.process_time())
        times, freqs, white, flicker, slopes = stage_noise(simulator, data, start, isf)
        clock.append(time.process_time())
        variance, slow, per_volt, parts = stage_budget(times, isf, white, flicker, slopes)
        kn, kp = STAGES * per_volt["vbn"], STAGES * per_volt["vbp"]
        bias = bias_noise(simulator, vctrl, kn, kp)
        clock.append(time.process_time())
    finally:
        simulator.close()
    notes.append(f"cpu: kicks {clock[1] - clock[0]:.1f} s, {len(times)} stage bias points "
                 f"{clock[2] - clock[1]:.1f} s, line_bias and pump {clock[3] - clock[2]:.1f} s")
    if not np.allclose(bias["freqs"], freqs):
        raise JitterError("the stage and bias noise runs disagree on their offsets")
    return {"notes": notes, "freqs": freqs, "variance": variance, "slow": slow, "parts": parts,
            "kn": kn, "kp": kp, "bias": bias}


def in_child(function, *args):
    """function(*args) in a forked process, which leaves a caller's own ngspice session as it was."""
    with multiprocessing.get_context("fork").Pool(1) as pool:
        return pool.apply(function, args)


def random_jitter(folder, header, netlist, vdd, params, bw_hz):
    """Random jitter at 800 MHz, 10 kHz to 100 MHz, noiseless reference: an estimate from
    .noise at the bias points of an edge and delay sensitivities from charge kicks.

    params: band, vctrl_lock (V), overlap (s, PFD reset overlap); cloop (F), line_gain (s/V)
    and icp (A) where known, else the capacitance on vctrl and the line gain are taken from
    this bench's own runs. bw_hz None takes the loop's correction a cycle from the pump
    current, line gain and capacitance. Returns the worst tap's rms jitter and each source's
    share of it in ps, and writes jitter_phase_noise.txt and jitter_report.txt in folder.
    """
    check_params(params)
    folder = pathlib.Path(folder)
    kelvin = corner_temperature(pathlib.Path(header).read_text()) + 273.15
    vctrl = float(params["vctrl_lock"])
    raw = in_child(simulate, folder, str(header), str(netlist), vdd, int(params["band"]), vctrl)
    notes = ["estimate: .noise at the bias points of a rising edge and delay sensitivities from charge kicks; "
             "ngspice has no periodic noise analysis and its devices are silent in transient",
             "left out: ref_buffer, tap buffers, transition detectors, edge_combiner with its TPL, clock_buffer, "
             "supply noise; the reference is noiseless"] + raw["notes"]
    freqs, variance, slow, parts = raw["freqs"], raw["variance"], raw["slow"], raw["parts"]
    kn, kp, bias = raw["kn"], raw["kp"], raw["bias"]

    gain_isf = kn * bias["dvbn"] + kp * bias["dvbp"]
    line_gain = abs(float(params["line_gain"])) if "line_gain" in params else abs(gain_isf)
    cloop = float(params.get("cloop", bias["vctrl_farad"]))
    icp = 0.5 * (bias["iup"] + bias["idn"])
    a_pump = icp * abs(line_gain) / cloop
    if bw_hz is None:
        if not 0 < a_pump < 1:
            raise JitterError(f"the simulated loop corrects {a_pump:g} of an error a cycle")
        bw_hz = loop_bandwidth(a_pump)
        notes.append(f"bandwidth {bw_hz / 1e6:.2f} MHz from the simulated pump current, line gain and capacitance")
    a = loop_coefficient(bw_hz)
    notes += [
        f"band {params['band']}, vctrl {vctrl:.4f} V, vbn {bias['vbn']:.4f} V, vbp {bias['vbp']:.4f} V, {kelvin - 273.15:g} C",
        f"line gain {line_gain * 1e9:.3f} ns/V ({'params' if 'line_gain' in params else 'from the kicks'}), "
        f"{abs(gain_isf) * 1e9:.3f} ns/V from the kicks and the bias slopes",
        f"line delay per volt: vbn {kn * 1e9:.3f} ns/V, vbp {kp * 1e9:.3f} ns/V",
        f"loop capacitance {cloop * 1e12:.3f} pF ({'params' if 'cloop' in params else 'all of vctrl, simulated'}), "
        f"loop filter alone {bias['filter_farad'] * 1e12:.3f} pF, all of vctrl {bias['vctrl_farad'] * 1e12:.3f} pF, "
        f"pump up {bias['iup'] * 1e6:.2f} uA, down {bias['idn'] * 1e6:.2f} uA",
        f"loop a {a:.4f} from {bw_hz / 1e6:.2f} MHz; pump current, line gain and capacitance give {a_pump:.4f}",
        f"pump on for {params['overlap'] * 1e12:.0f} ps a cycle (params overlap)",
        f"one stage: thermal {math.sqrt(variance) * 1e15:.1f} fs rms an edge, by node (fs): "
        + " ".join(f"{node} {math.sqrt(part) * 1e15:.0f}" for node, part in parts.items()),
        f"noise on vbn and vbp from devices outside line_bias: at most {bias['line_bias_others']:.1e} of line_bias's",
        f"line_bias delay noise, largest devices {bias['line_bias_devices']}",
        f"pump current noise with both switches on {bias['pump_density'][0] * 1e12:.2f} pA/rtHz at "
        f"{LOW_HZ / 1e3:g} kHz, {bias['pump_density'][1] * 1e12:.2f} at {HIGH_HZ / 1e6:g} MHz, "
        f"largest devices {bias['pump_devices']}",
    ]
    if "icp" in params:
        notes.append(f"pump current {params['icp'] * 1e6:.2f} uA given, {icp * 1e6:.2f} uA simulated")

    # timing densities at tap 8 before the taps' shares, s^2/Hz
    on_time = float(params["overlap"])
    to_delay = (line_gain / cloop) ** 2 * loop_lowpass(freqs, a)
    ktc_white = BOLTZMANN * kelvin / cloop * (1 - (1 - a) ** 2)
    line = {
        "line_thermal": np.full(len(freqs), STAGES * white_edge_density(variance)),
        "line_flicker": STAGES * slow,
    }
    common = {"line_bias": bias["line_bias"]}
    vctrl_noise = {
        part: to_delay * (bias[f"{part}_white"] * on_time * PERIOD + bias[f"{part}_flicker"] * on_time ** 2)
        for part in ("pump", "bias")
    }
    vctrl_noise["ktc"] = line_gain ** 2 * 2 * ktc_white * PERIOD * loop_lowpass(freqs, a)

    taps = tap_spectra(freqs, a, line, common, vctrl_noise)
    worst, jitter = worst_tap(freqs, taps)
    result = {"rj_ps": jitter[worst] * 1e12}
    for name in SOURCES:
        result[f"{name}_ps"] = math.sqrt(integrate_spectrum(freqs, taps[worst][name])) * 1e12
    result["worst_tap"] = worst
    result["rms_over_taps_ps"] = math.sqrt(np.mean([value ** 2 for value in jitter.values()])) * 1e12

    notes.append("tap jitter, ps: " + " ".join(f"t{tap} {value * 1e12:.2f}" for tap, value in jitter.items()))
    columns = {name: phase_noise_dbc(taps[worst][name]) for name in SOURCES}
    columns["total"] = phase_noise_dbc(sum(taps[worst].values()))
    write_table(folder / "jitter_phase_noise.txt", freqs, columns, notes=[
        f"phase noise in dBc/Hz at {OUTPUT_HZ / 1e6:g} MHz, tap {worst} (the worst), noiseless reference",
        "estimate from .noise and delay sensitivities, not a periodic noise analysis"])
    (folder / "jitter_report.txt").write_text("\n".join(notes) + "\n")
    return result


def search(simulator, notes):
    """Largest band whose line is not longer than a period at vfast, the vctrl that makes it
    one period long, by secant steps from vfast, and the last secant's line gain."""
    simulator.load_line("search_op", 0.0)
    simulator.analysis("op", "op")
    vfast = simulator.value("vfast")
    delays, band = {}, 0
    for bit in (3, 2, 1, 0):
        simulator.band = band | 1 << bit
        delay = simulator.line_delay(vfast, f"search_band{simulator.band}")
        notes.append(f"band {simulator.band:2d} at vfast {vfast:.4f} V: line {delay * 1e9:.4f} ns")
        if delay <= PERIOD:
            band = simulator.band
            delays[band] = delay
    simulator.band = band
    if band not in delays:
        delays[band] = simulator.line_delay(vfast, f"search_band{band}")
        if delays[band] > PERIOD:
            raise JitterError("band 0 is longer than a period at vfast")
    points = [(vfast, delays[band])]
    level = vfast + (delays[band] - PERIOD) / GAIN_GUESS
    for run in range(SEARCH_RUNS):
        delay = simulator.line_delay(level, f"search_vctrl{run}")
        points.append((level, delay))
        notes.append(f"band {band:2d} at vctrl {level:.4f} V: line {delay * 1e9:.4f} ns")
        (v1, d1), (v2, d2) = points[-2:]
        if d1 == d2:
            raise JitterError(f"line delay does not move between vctrl {v1:.4f} and {v2:.4f} V")
        gain = (d2 - d1) / (v2 - v1)
        if abs(delay - PERIOD) < SEARCH_TOLERANCE:
            return band, level, vfast, abs(gain)
        level = v2 + (PERIOD - d2) / gain
    raise JitterError(f"no vctrl within {SEARCH_TOLERANCE * 1e12:.0f} ps of a period in {SEARCH_RUNS} runs")


def main():
    parser = argparse.ArgumentParser(description="random jitter estimate at one corner")
    parser.add_argument("--band", type=int)
    parser.add_argument("--vctrl", type=float)
    parser.add_argument("--overlap", type=float, default=DEFAULT_OVERLAP)
    parser.add_argument("--bw", type=float)
    args = parser.parse_args()
    if (args.band is None) != (args.vctrl is None):
        parser.error("give both --band and --vctrl, or neither")

    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    notes = []
    try:
        header = os.environ.get("SIGNOFF_HEADER")
        netlist = os.environ.get("SIGNOFF_NETLIST")
        if not header or not netlist:
            raise JitterError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set (run through signoff)")
        vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
        if args.band is None:
            simulator = Simulator(folder, header, netlist, vdd, 0)
            try:
                band, vctrl, vfast, gain = search(simulator, notes)
            finally:
                simulator.close()
            notes.append(f"lock: band {band}, vctrl {vctrl:.4f} V (vfast {vfast:.4f} V), "
                         f"secant line gain {gain * 1e9:.3f} ns/V")
        else:
            band, vctrl = args.band, args.vctrl
            notes.append(f"lock: band {band}, vctrl {vctrl:.4f} V (given)")
        params = {"band": band, "vctrl_lock": vctrl, "overlap": args.overlap}
        if args.band is None:
            params["line_gain"] = gain
        notes.append(f"pump on for {args.overlap * 1e12:.0f} ps a cycle, assumed, not simulated here")
        result = random_jitter(folder, header, netlist, vdd, params, args.bw)
    except (JitterError, measure.MeasureError, spice.SpiceError, OSError) as error:
        print("\n".join(notes))
        print(f"jitter bench failed: {error}", file=sys.stderr)
        return 1

    print("\n".join(notes))
    print((folder / "jitter_report.txt").read_text(), end="")
    usage = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    print(f"cpu_s = {sum(item.ru_utime + item.ru_stime for item in usage):.1f}")
    for name, value in result.items():
        print(f"{name} = {value:.3f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
