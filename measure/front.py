"""Track-and-hold figures from the front bench: thin-oxide stress and the model's parameters."""
import re
from pathlib import Path

import numpy as np

from measure.common import MeasureError, emit, main, read_figures, read_table, run_dir
from measure.edges import crossings

INPUT_HZ = 193.75e6
AMPLITUDE_V = 0.4
OVERRANGE = 1.2
# bench/front.sp starts the overrange after 33 input cycles
OVERRANGE_START = 33 / INPUT_HZ
SETTLING_CYCLES = 4
# bench/front.sp's clock source, PULSE(vdd 0 1.2n 50p 50p 1.2n 2.5n), crosses mid-supply 25 ps
# into each fall
SOURCE_FALL_S = 1.225e-9
PERIOD_S = 2.5e-9
HOLD_END_MARGIN = 50e-12
TRACK_END_MARGIN = 50e-12
AMPLITUDE_TOLERANCE = 0.01

NETLIST = Path("netlist/th.sp")
TOP = "th"
THIN_OXIDE = re.compile(r"sky130_fd_pr__[np]fet_01v8(_\w+)?$")
GROUND = ("0", "gnd")

# top-level nodes on the th ports VI VO CLK VBN VDD VSS of each side
SIDES = {
    "p": {"vi": "vip", "vo": "vop", "clk": "clk", "vbn": "vbn", "vdd": "vdd", "vss": "0"},
    "n": {"vi": "vin", "vo": "von", "clk": "clk", "vbn": "vbn", "vdd": "vdd", "vss": "0"},
}
COLUMNS = ["time", "v(sp)", "v(sn)", "v(clk)", "v(vdd)", "v(xtp.h)", "v(xtn.h)"]


# netlist reading

def netlist_lines(text):
    """Lines with comments removed and continuations joined, lower case."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].split(";")[0].strip().lower()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise MeasureError("the netlist starts with a continuation line")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def read_subcircuits(text):
    """Each subcircuit's ports and instances, as {name: (ports, [(instance, nodes, model)])}."""
    subcircuits = {}
    current = None
    for line in netlist_lines(text):
        words = line.split()
        if words[0] == ".subckt":
            if current is not None:
                raise MeasureError(f".subckt {words[1]} opens inside .subckt {current}")
            current = words[1]
            ports = [word for word in words[2:] if "=" not in word]
            subcircuits[current] = (ports, [])
        elif words[0] == ".ends":
            current = None
        elif current is not None and words[0][0] in "xm":
            plain = [word for word in words[1:] if "=" not in word]
            if len(plain) < 2:
                raise MeasureError(f"instance {words[0]} in {current} has no model")
            subcircuits[current][1].append((words[0], plain[:-1], plain[-1]))
    if current is not None:
        raise MeasureError(f".subckt {current} has no .ends")
    return subcircuits


def thin_oxide_devices(text, top=TOP):
    """Every thin-oxide MOSFET under top, as (path, gate, drain, source, body).

    A node is a port name of top, or an inner node by its path below top (g, xf.n1).
    """
    subcircuits = read_subcircuits(text)
    if top not in subcircuits:
        raise MeasureError(f"the netlist has no .subckt {top}")
    devices = []

    def walk(name, mapping, prefix, depth):
        if depth > 10:
            raise MeasureError(f"subcircuit {name} nests too deep")
        for instance, nodes, model in subcircuits[name][1]:
            here = [node if node in GROUND else mapping.get(node, prefix + node) for node in nodes]
            if model in subcircuits:
                inner_ports = subcircuits[model][0]
                if len(inner_ports) != len(here):
                    raise MeasureError(f"{prefix}{instance} gives {len(here)} nodes to {model}, "
                                       f"which has {len(inner_ports)} ports")
                walk(model, dict(zip(inner_ports, here)), f"{prefix}{instance}.", depth + 1)
            elif THIN_OXIDE.match(model):
                if len(here) != 4:
                    raise MeasureError(f"{prefix}{instance} ({model}) has {len(here)} terminals, not 4")
                drain, gate, source, body = here
                devices.append((prefix + instance, gate, drain, source, body))

    ports = subcircuits[top][0]
    walk(top, {port: port for port in ports}, "", 0)
    if not devices:
        raise MeasureError(f"no thin-oxide device found under .subckt {top}")
    return devices


# thin-oxide stress

def node_voltage(table, side, node):
    """A th node of one side, from the bench's saved columns."""
    ports = SIDES[side]
    name = ports[node] if node in ports else node if node in GROUND else f"xt{side}.{node}"
    if name in GROUND:
        return np.zeros_like(table["time"])
    column = f"v({name})"
    if column not in table:
        raise MeasureError(f"the bench saved no {column}, which a thin-oxide device touches")
    return table[column]


def oxide_peak(table, devices):
    """Largest gate-to-drain, gate-to-source or gate-to-body voltage, both sides; and where it is."""
    peak, where = -1.0, None
    for side in SIDES:
        for path, gate, *others in devices:
            gate_voltage = node_voltage(table, side, gate)
            for other in others:
                stress = np.abs(gate_voltage - node_voltage(table, side, other))
                index = int(np.argmax(stress))
                if stress[index] > peak:
                    peak = float(stress[index])
                    where = (f"xt{side}.{path}", other, float(table["time"][index]))
    return peak, where


# model parameters

def sine_fit(times, values, frequency):
    """Least-squares a sin(w t) + b cos(w t) + c through the points; returns (a, b, c)."""
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    if times.shape != values.shape or times.size < 4:
        raise MeasureError(f"a sine fit needs four points or more, with a value for each time ({times.size} given)")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(values))):
        raise MeasureError("a sine fit was given a value that is not finite")
    phase = 2 * np.pi * frequency * times
    basis = np.column_stack([np.sin(phase), np.cos(phase), np.ones_like(phase)])
    solution, _, rank, _ = np.linalg.lstsq(basis, values, rcond=None)
    if rank < 3:
        raise MeasureError("the sine fit's instants do not separate sine, cosine and offset")
    return tuple(float(value) for value in solution)


def sampling_delay(times, values, frequency):
    """The delay after each time at which values follow a sine of zero phase, x(t) = A sin(w t)."""
    a, b, _ = sine_fit(times, values, frequency)
    return float(np.arctan2(b, a) / (2 * np.pi * frequency))


def fit_phase(a, b):
    return float(np.arctan2(b, a))


def wrapped(angle):
    return float((angle + np.pi) % (2 * np.pi) - np.pi)


def odd_fit(inputs, values):
    """Least-squares g1 x + g3 x^3 + c; returns (g1, g3)."""
    inputs = np.asarray(inputs, dtype=float)
    values = np.asarray(values, dtype=float)
    if inputs.size < 4 or inputs.shape != values.shape:
        raise MeasureError(f"a third-order fit needs four points or more ({inputs.size} given)")
    basis = np.column_stack([inputs, inputs**3, np.ones_like(inputs)])
    solution, _, rank, _ = np.linalg.lstsq(basis, values, rcond=None)
    if rank < 3:
        raise MeasureError("the inputs of the third-order fit are too few distinct values")
    return float(solution[0]), float(solution[1])


def sampling_model(falls, held, source, frequency):
    """Aperture (s), gain and third-order coefficient (1/V^2) of held values against the source.

    held is the value of each hold, and source a function giving the source at any instant.
    The held values are fitted as a sine at the falling edges, so the held value follows
    the source at fall + aperture.
    """
    held_fit = sine_fit(falls, held, frequency)
    source_fit = sine_fit(falls, source(falls), frequency)
    omega = 2 * np.pi * frequency
    aperture = wrapped(fit_phase(*held_fit[:2]) - fit_phase(*source_fit[:2])) / omega
    source_amplitude = np.hypot(*source_fit[:2])
    gain = float(np.hypot(*held_fit[:2]) / source_amplitude)
    g1, g3 = odd_fit(source(falls + aperture) - source_fit[2], held)
    if g1 <= 0:
        raise MeasureError(f"the held values fall as the input rises (linear gain {g1:.3g})")
    return aperture, gain, g3 / g1


def track_tau(instants, tracked, source, frequency):
    """Time constant of a single pole with the phase lag of tracked against the source."""
    omega = 2 * np.pi * frequency
    tracked_fit = sine_fit(instants, tracked, frequency)
    source_fit = sine_fit(instants, source(instants), frequency)
    lag = wrapped(fit_phase(*source_fit[:2]) - fit_phase(*tracked_fit[:2]))
    if not 0 < lag < np.pi / 2:
        raise MeasureError(f"the hold nodes lag the input by {np.degrees(lag):.2f} degrees in track, "
                           "which no single pole gives")
    return float(np.tan(lag) / omega)


def held_values(time, hold, falls, rises, stop):
    """CLK falls and the value held at the end of each whole hold after the settling cycles.

    A hold counts when the CLK rise that ends it comes no later than stop, and it is read just
    before that rise.
    """
    holds = []
    for fall in falls[SETTLING_CYCLES:]:
        later = rises[rises > fall]
        if later.size and later[0] <= stop:
            holds.append((fall, later[0] - HOLD_END_MARGIN))
    if len(holds) < 8:
        raise MeasureError(f"{len(holds)} whole holds after the settling cycles, the fits need 8")
    hold_falls = np.array([fall for fall, _ in holds])
    return hold_falls, np.interp([end for _, end in holds], time, hold)


def clock_lag(falls, first_fall, period):
    """Mean delay of the CLK pin's falling edges behind its source's."""
    falls = np.asarray(falls, dtype=float)
    if falls.size == 0:
        raise MeasureError("no falling clock edges")
    cycles = np.round((falls - first_fall) / period)
    lag = falls - (first_fall + cycles * period)
    if np.any(np.abs(lag) > 0.25 * period):
        raise MeasureError("the clock pin's edges are a quarter period or more from its source's")
    return float(np.mean(lag))


def check_source(times, source, amplitude):
    """The stimulus must be amplitude x sin(w t), as the model assumes."""
    a, b, _ = sine_fit(times, source(times), INPUT_HZ)
    if abs(np.hypot(a, b) / amplitude - 1) > AMPLITUDE_TOLERANCE or abs(fit_phase(a, b)) > 0.01:
        raise MeasureError(f"the input is {np.hypot(a, b):.4f} V at {np.degrees(fit_phase(a, b)):.2f} degrees, "
                           f"not {amplitude} V at 0 degrees")


def measure():
    folder = run_dir()
    if not NETLIST.is_file():
        raise MeasureError(f"{NETLIST} is missing")
    devices = thin_oxide_devices(NETLIST.read_text())
    table = read_table(folder / "front_tran.txt", COLUMNS)
    figures = read_figures(folder / "run.log")
    if "onoise_total" not in figures:
        raise MeasureError("run.log holds no onoise_total from the noise analysis")

    time = table["time"]
    supply = float(np.median(table["v(vdd)"]))
    falls = crossings(time, table["v(clk)"], supply / 2, "fall")
    rises = crossings(time, table["v(clk)"], supply / 2, "rise")
    hold = table["v(xtp.h)"] - table["v(xtn.h)"]
    input_difference = table["v(sp)"] - table["v(sn)"]

    def source(instants):
        return np.interp(instants, time, input_difference)

    hold_falls, held = held_values(time, hold, falls, rises, OVERRANGE_START)

    # The switch conducts only 0.35 to 0.85 ns into the 1.25 ns track (ff_hot to ss_cold), and
    # the hold nodes shake off the previous sample some 0.3 ns later, so the middle of the track
    # is still acquisition. The tracking lag is read just before CLK falls instead.
    track_ends = hold_falls - TRACK_END_MARGIN
    overrange = falls[falls > OVERRANGE_START + 1 / INPUT_HZ]
    check_source(hold_falls, source, AMPLITUDE_V)
    if overrange.size < 4:
        raise MeasureError(f"{overrange.size} holds in the overrange segment")
    check_source(overrange, source, AMPLITUDE_V * OVERRANGE)

    aperture, gain, cubic = sampling_model(hold_falls, held, source, INPUT_HZ)
    tau = track_tau(track_ends, np.interp(track_ends, time, hold), source, INPUT_HZ)
    peak, (device, other, instant) = oxide_peak(table, devices)

    print(f"thin-oxide peak on {device}, gate to {other}, at {instant * 1e9:.3f} ns")
    emit("oxide_peak_v", peak)
    emit("aperture_ns", aperture * 1e9)
    emit("th_gain", gain)
    emit("th_a3_per_v2", cubic)
    emit("track_tau_ps", tau * 1e12)
    emit("noise_uv", figures["onoise_total"] * 1e6)
    emit("clk_lag_ps", clock_lag(falls, SOURCE_FALL_S, PERIOD_S) * 1e12)


if __name__ == "__main__":
    main(measure)
