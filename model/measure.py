"""Measurements on the waveforms of the model decks (benches/model_*.sp), whose event times are repeated here."""

import math
import re

import numpy as np

from model import readfail
from model.waveform import MeasurementError, crossing, falling_segment, value_at, vector

# model_read_current.sp: the read's access starts at 27 ns, BL is held until RAMP[0], ramps to ground by RAMP[1]
# and back to the supply by RAMP[2]
READ_START = 26.9e-9
RAMP = (28.5e-9, 32.5e-9, 36.5e-9)
CELL_NODES = ("q1", "qb1", "q2", "qb2", "q3", "qb3")
ROW_CELLS = 16

# model_sense_time.sp: the read's clock edge
CLOCK_EDGE = 1e-9

# model_offset.sp: bisection window and codes
OFFSET_WINDOW = 64e-3
OFFSET_RESOLUTION = 2 * OFFSET_WINDOW / 2**11
TRIM_CODES = (-8, 0, 8)
OFFSET_LINE = re.compile(r"^offset_mv\s+(\S+)\s+(\S+)\s+(\S+)\s*$", re.MULTILINE)

# model_column.sp: the access (or the discharge current, which ramps over DISCHARGE_RAMP) starts at ACCESS
ACCESS = 3e-9
DISCHARGE_RAMP = 0.02e-9

# model_integration.sp: SAE source edge
SAE_EDGE = 1e-9


def read_current(data, supply):
    """The freshly written cell on a held bitline.

    Returns I_read against v(BL), I_read at the supply, the onset of the current after WL 50 %, and the cell's
    levels just before the read.
    """
    time = vector(data, "time")
    current = -vector(data, "i(vbl)")
    levels = {node: value_at(time, vector(data, f"v(xcell.{node})"), READ_START) for node in CELL_NODES}
    # The main pair sets the read. The secondary pair can lag its write at 1.35 V (its gap is printed).
    if not levels["q1"] < supply / 2 < levels["qb1"]:
        raise MeasurementError(f"the write before the read did not take at {supply} V: {levels}")

    # The bitline's own capacitance adds C dV/dt to the source current, low on the way down and high on the way
    # back up, so the two ramps are averaged. The down ramp alone read 4 % low at ss_cold.
    branches = []
    for start, stop in zip(RAMP[:-1], RAMP[1:]):
        ramp = (time >= start) & (time <= stop)
        if ramp.sum() < 20:
            raise MeasurementError("too few points on the bitline ramp")
        voltage, unique = np.unique(vector(data, "v(bl)")[ramp], return_index=True)
        branches.append(readfail.ReadCurrent(voltage, current[ramp][unique]))
    down, up = branches
    characteristic = readfail.ReadCurrent(down.voltage, (down.current + up.at(down.voltage)) / 2)
    settled = value_at(time, current, RAMP[0])
    if settled <= 0:
        raise MeasurementError(f"the cell draws no read current at {supply} V")

    # The current rises with WL. Its onset is where a step of the settled current would have to start to
    # draw the same charge by the end of the held part.
    wl = crossing(time, vector(data, "v(wl)"), supply / 2, "rise", after=READ_START)
    points = np.concatenate(([wl], time[(time > wl) & (time < RAMP[0])], [RAMP[0]]))
    samples = np.interp(points, time, current)
    charge = float(np.sum(np.diff(points) * (samples[1:] + samples[:-1]) / 2))
    onset = RAMP[0] - wl - charge / settled
    return characteristic, settled, onset, levels


def bitline(data, discharge):
    """The shut column discharged by a known current from ACCESS on: charge against v(BL), with v(BLB)."""
    time, bl, blb = vector(data, "time"), vector(data, "v(bl)"), vector(data, "v(blb)")
    start = ACCESS + DISCHARGE_RAMP
    segment_time, segment_bl = falling_segment(time, bl, start, 0.0)
    precharge = value_at(time, bl, ACCESS)
    if not precharge > segment_bl[0]:
        raise MeasurementError("the bitline does not fall while the discharge current ramps up")
    # the ramp of the source draws half of a full step's charge
    charge = discharge * (segment_time - start + DISCHARGE_RAMP / 2)
    return readfail.Bitline(
        np.concatenate(([0.0], charge)),
        np.concatenate(([precharge], segment_bl)),
        np.concatenate(([value_at(time, blb, ACCESS)], np.interp(segment_time, time, blb))),
    )


def column_differential(data, supply, delays):
    """v(BLB) - v(BL) of the column read at each of `delays` after WL 50 %."""
    time = vector(data, "time")
    wl = crossing(time, vector(data, "v(wl)"), supply / 2, "rise", after=ACCESS)
    differentials = []
    for delay in delays:
        when = wl + delay
        differential = value_at(time, vector(data, "v(blb)"), when) - value_at(time, vector(data, "v(bl)"), when)
        if differential <= 0:
            raise MeasurementError(f"the column reads the cell the wrong way: v(BLB) - v(BL) = {differential:.4g} V")
        differentials.append(differential)
    return differentials


def sampling_window(data, supply):
    """Zero-input decision, from the amplifier's clock 50 % until the input pair's drains are one latch NMOS
    threshold below the outputs. Returns the window and the tail and drain levels in its middle.
    """
    time = vector(data, "time")
    start = crossing(time, vector(data, "v(xsense.clock)"), supply / 2, "rise", after=SAE_EDGE)
    outputs = (vector(data, "v(out)") + vector(data, "v(out_n)")) / 2
    drains = (vector(data, "v(xsense.drain_dl)") + vector(data, "v(xsense.drain_dlb)")) / 2
    end = crossing(time, outputs - drains - vector(data, "threshold"), 0.0, "rise", after=start)
    middle = (start + end) / 2
    return end - start, value_at(time, vector(data, "v(xsense.tail)"), middle), value_at(time, drains, middle)


def row_currents(data, supply):
    """Settled read current of every cell of the row (xcell and xrow1 to xrow15), each on its own held bitline."""
    time = vector(data, "time")
    names = ["i(vbl)"] + [f"i(vbl{k})" for k in range(1, ROW_CELLS)]
    currents = np.array([-value_at(time, vector(data, name), RAMP[0]) for name in names])
    if np.any(currents <= 0):
        raise MeasurementError(f"a cell of the row draws no read current at {supply} V, so its write did not take")
    return currents


def sense_time(data, supply):
    """Clock to WL and WL to SAE, each 50 % to 50 %, after the read's clock edge."""
    time = vector(data, "time")
    clock = crossing(time, vector(data, "v(clk)"), supply / 2, "rise", after=CLOCK_EDGE - 0.5e-9)
    wl = crossing(time, vector(data, "v(wl0)"), supply / 2, "rise", after=clock)
    sae = crossing(time, vector(data, "v(xperiphery.sae)"), supply / 2, "rise", after=clock)
    if sae <= wl:
        raise MeasurementError(f"SAE rises {(wl - sae) * 1e12:.0f} ps before WL")
    return wl - clock, sae - wl


def offsets(log, count, codes):
    """Offsets (V) that model_offset.sp printed, as {code: one value for each amplifier}.

    Every amplifier must have a value at every code, inside the bisection window.
    """
    found = {}
    for amplifier, code, value in OFFSET_LINE.findall(log):
        try:
            key = (int(float(amplifier)), int(float(code)))
            found[key] = float(value) * 1e-3
        except ValueError:
            raise MeasurementError(f"garbled offset line: {amplifier} {code} {value}") from None
    result = {}
    for code in codes:
        values = []
        for amplifier in range(count):
            if (amplifier, code) not in found:
                raise MeasurementError(f"no offset of amplifier {amplifier} at code {code}")
            value = found[(amplifier, code)]
            if not math.isfinite(value) or abs(value) >= OFFSET_WINDOW - OFFSET_RESOLUTION:
                raise MeasurementError(f"amplifier {amplifier} at code {code}: {value * 1e3} mV is at the window edge")
            values.append(value)
        result[code] = np.array(values)
    return result


def trim_step(offsets_by_code):
    """Mean offset step per code between the codes furthest apart, which must move the offset the designed way."""
    low, high = min(offsets_by_code), max(offsets_by_code)
    if high <= low:
        raise MeasurementError("a trim step needs two codes")
    steps = (offsets_by_code[low] - offsets_by_code[high]) / (high - low)
    if np.any(steps <= 0):
        raise MeasurementError(f"the trim moves the offset the wrong way: steps of {steps * 1e3} mV")
    return float(np.mean(steps))
