"""Model bench: block runs at the corner, the column's own read, and the read-failure model between them."""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np
import scipy.stats

from model import measure, netlist, ngspice, readfail
from model.waveform import MeasurementError, read_wrdata, vector

SUPPLIES = (1.35, 1.5, 1.65, 1.8, 1.95)
KIT_CELLS = Path("/opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")
KIT_NEEDED = ("sky130_fd_sc_hd__buf_2", "sky130_fd_sc_hd__buf_8")
PROJECT_NEEDED = ("shield_column", "sram_periphery")

# mismatch samples, each run with its own fixed seed
OFFSET_SEEDS = (101, 102, 103, 104)
OFFSET_AMPLIFIERS = 8
READ_SEEDS = (201, 202)

# a discharge run lasts long enough to take a bitline of this capacitance to ground
LARGEST_BITLINE = 150e-15


class Bench:
    def __init__(self, root, folder, header, netlist_path, corner):
        self.root, self.folder, self.corner = Path(root), Path(folder), corner
        self.includes = [Path(header), Path(netlist_path)]
        self.header = Path(header)
        self.seconds = []
        for path in self.includes:
            if not path.is_file():
                raise ngspice.SimulationError(f"{path}: no such file")

        # Add the column and any kit buffer that the listed cells did not bring, never a second copy.
        text = Path(netlist_path).read_text()
        self.includes += [self.root / "cells" / f"{name}.spice" for name in PROJECT_NEEDED
                          if not netlist.defines(text, name)]
        missing = [name for name in KIT_NEEDED if not netlist.defines(text, name)]
        if missing:
            library = KIT_CELLS.read_text()
            path = self.folder / "kit_cells.spice"
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text("".join(netlist.subckt_text(library, name) + "\n" for name in missing))
            self.includes.append(path)
        self.input_device = netlist.gate_device(text, "sense_amp", "DL") + "\n"

    def run(self, deck, folder, files=None, seed=None, **parameters):
        """Runs a deck with the corner's header, or with the kit's mismatch switched on under `seed`."""
        folder = self.folder / folder
        includes = list(self.includes)
        if seed is not None:
            path = self.folder / f"header_seed{seed}.spice"
            path.write_text(netlist.mismatch_header(self.header.read_text(), seed))
            includes[0] = path
        lines = [f"* {self.corner}, model bench"] + [f".include {path}" for path in includes]
        lines += [f".param {name}={value:.6g}" for name, value in parameters.items()]
        files = {"setup.inc": "\n".join(lines) + "\n", **(files or {})}
        seconds = ngspice.run(self.root / "benches" / deck, folder, files)
        self.seconds.append((str(folder.relative_to(self.folder)), seconds))
        return folder

    def column(self, supply, folder, levels, acc_level, discharge, t_stop, trim_level=0.0):
        parameters = {f"{node}_level": value for node, value in levels.items()}
        folder = self.run("model_column.sp", folder, supply=supply, acc_level=acc_level, i_discharge=discharge,
                          t_stop=t_stop, trim_level=trim_level, **parameters)
        return read_wrdata(folder / "column.txt")

    def discharge(self, supply, folder, levels, current, trim_level=0.0):
        """The shut column with `current` drawn from BL: its charge against v(BL) and v(BLB)."""
        t_stop = measure.ACCESS + 1.3 * LARGEST_BITLINE * supply / current
        data = self.column(supply, folder, levels, 0.0, current, t_stop, trim_level)
        return measure.bitline(data, current)

    def blocks(self, supply):
        """The model's parameters from block runs at one supply."""
        label = f"{supply:.2f}".replace(".", "v")

        # read current of a freshly written cell
        folder = self.run("model_read_current.sp", f"{label}/read_current", supply=supply)
        current, settled, onset, levels = measure.read_current(read_wrdata(folder / "read_current.txt"), supply)

        # bitline charge, drawn at the read current
        bitline = self.discharge(supply, f"{label}/discharge", levels, settled)

        # latch noise, from one input device at the bias of the middle of its sampling window
        folder = self.run("model_integration.sp", f"{label}/integration", supply=supply)
        window, source_level, drain_level = measure.sampling_window(read_wrdata(folder / "integration.txt"), supply)
        folder = self.run("model_noise.sp", f"{label}/noise", {"input_device.inc": self.input_device},
                          supply=supply, source_level=source_level, drain_level=drain_level)
        if float(vector(read_wrdata(folder / "bias.txt"), "i(vsense)")[0]) <= 0:
            raise MeasurementError("the input device carries no current at its sampling bias")
        spectrum = read_wrdata(folder / "noise.txt")
        # both devices of the pair, uncorrelated
        density = vector(spectrum, "inoise_spectrum") * math.sqrt(2)
        noise = readfail.latch_noise(vector(spectrum, "frequency"), density, window)

        # WL to SAE through the periphery
        folder = self.run("model_sense_time.sp", f"{label}/sense_time", supply=supply, t_stop=8e-9)
        clock_to_wl, t_sense = measure.sense_time(read_wrdata(folder / "sense_time.txt"), supply)

        # trim step of the nominal amplifier
        step = measure.trim_step(self.offsets(supply, f"{label}/offset", 1, measure.TRIM_CODES))

        # read currents under mismatch
        currents = self.current_spread(supply)

        return {
            "label": label, "read_current": current, "settled": settled, "onset": onset, "levels": levels,
            "bitline": bitline, "capacitance": bitline.capacitance(0.1), "noise": noise, "window": window,
            "t_sense": t_sense, "clock_to_wl": clock_to_wl, "step": step, "currents": currents,
            "current_sigma": float(np.std(currents, ddof=1) / np.mean(currents)),
        }

    def offsets(self, supply, folder, count, codes, seed=None):
        amplifiers = "".join(
            f"vdl{k} dl{k} 0 0\nvdlb{k} dlb{k} 0 0\n"
            f"xsense{k} dl{k} dlb{k} sae out{k} out_n{k} t4 t3 t2 t1 t0 VDD 0 sense_amp\n" for k in range(count))
        folder = self.run("model_offset.sp", folder, {"amplifiers.inc": amplifiers}, seed=seed, supply=supply,
                          amplifiers=count, first_code=min(codes), last_code=max(codes))
        return measure.offsets((folder / "run.log").read_text(), count, codes)

    def offset_spread(self, supply):
        """Pre-trim offsets of the mismatch samples at one supply."""
        label = f"{supply:.2f}".replace(".", "v")
        return np.concatenate([self.offsets(supply, f"{label}/offset_seed{seed}", OFFSET_AMPLIFIERS, (0,), seed)[0]
                               for seed in OFFSET_SEEDS])

    def current_spread(self, supply):
        """Read currents of the row's 16 cells in each mismatch sample at one supply."""
        label = f"{supply:.2f}".replace(".", "v")
        currents = []
        for seed in READ_SEEDS:
            folder = self.run("model_read_current.sp", f"{label}/read_current_seed{seed}", seed=seed, supply=supply)
            currents.append(measure.row_currents(read_wrdata(folder / "read_current.txt"), supply))
        return np.concatenate(currents)

    def transistors(self, supply, levels, delays):
        """The column's own read: v(BLB) - v(BL) at each delay after WL 50 %."""
        data = self.column(supply, "column", levels, supply, 0.0, measure.ACCESS + 1.8e-9 + max(delays))
        return measure.column_differential(data, supply, delays)


def environment():
    names = ("SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise ngspice.SimulationError(f"run by signoff, or set {', '.join(missing)}")
    return {name: os.environ[name] for name in names}


def arguments(argv):
    parser = argparse.ArgumentParser(description="Read-failure model against the transistors of the column.")
    parser.add_argument("--offset-after-mv", type=float, default=0.0, help="trimmed offset held against the read")
    parser.add_argument("--supplies", type=float, nargs="+", default=SUPPLIES)
    return parser.parse_args(argv)


def failure(args, block, pretrim_sigma):
    """log10 P_fail after and before trim at one supply, over the read current's spread."""
    after = readfail.total_sigma(readfail.residual_sigma(block["step"]), block["noise"])
    before = readfail.total_sigma(pretrim_sigma, block["noise"])
    arguments = (block["read_current"], block["bitline"], block["t_sense"], block["onset"], block["current_sigma"])
    return (readfail.log10_failure_probability_spread(*arguments, args.offset_after_mv * 1e-3, after),
            readfail.log10_failure_probability_spread(*arguments, 0.0, before))


def figures(args, supply, blocks, offsets, transistors, trimmed):
    """Every printed figure, by name."""
    here = blocks[supply]
    t_sense = here["t_sense"]
    model = [readfail.bitline_differential(here["read_current"], here["bitline"], delay, here["onset"])
             for delay in (t_sense, t_sense / 2)]
    linear = readfail.linear_differential(here["settled"], here["capacitance"], t_sense - here["onset"])
    residual = readfail.residual_sigma(here["step"])
    pretrim_sigma = float(np.std(offsets, ddof=1))
    after, before = failure(args, here, pretrim_sigma)
    # a cell two sigma weak
    factor = 1 - 2 * here["current_sigma"]
    weak = 0.0
    if factor > 0:
        weak = readfail.bitline_differential(readfail.scaled(here["read_current"], factor), here["bitline"], t_sense,
                                             here["onset"])
    result = {
        "bl_diff_error_pct": readfail.error_percent(model[0], transistors[0]),
        "bl_diff_model_mv": model[0] * 1e3,
        "bl_diff_transistor_mv": transistors[0] * 1e3,
        "bl_diff_linear_mv": linear * 1e3,
        "bl_diff_half_error_pct": readfail.error_percent(model[1], transistors[1]),
        "t_sense_ns": t_sense * 1e9,
        "clock_to_wl_ns": here["clock_to_wl"] * 1e9,
        "trim_step_mv": here["step"] * 1e3,
        "pretrim_sigma_mv": pretrim_sigma * 1e3,
        "pretrim_worst_mv": float(np.max(np.abs(offsets))) * 1e3,
        "offset_samples": len(offsets),
        "read_current_sigma_pct": here["current_sigma"] * 100,
        "read_current_samples": len(here["currents"]),
        "read_current_skew": float(scipy.stats.skew(here["currents"])),
        "bl_diff_weak_2sigma_mv": weak * 1e3,
        "read_current_ua": here["settled"] * 1e6,
        "read_onset_ps": here["onset"] * 1e12,
        "bitline_ff": here["capacitance"] * 1e15,
        "bitline_trim15_ff": trimmed.capacitance(0.1) * 1e15,
        "precharge_v": here["bitline"].precharge,
        "latch_noise_uv": here["noise"] * 1e6,
        "sampling_ps": here["window"] * 1e12,
        "sigma_trimmed_mv": readfail.total_sigma(residual, here["noise"]) * 1e3,
        "p_fail_log10": after,
        "p_fail_pretrim_log10": before,
    }
    for block in blocks.values():
        differential = readfail.bitline_differential(block["read_current"], block["bitline"], block["t_sense"],
                                                     block["onset"])
        after, before = failure(args, block, pretrim_sigma)
        label = block["label"]
        result[f"t_sense_ns_{label}"] = block["t_sense"] * 1e9
        result[f"secondary_gap_v_{label}"] = block["levels"]["qb2"] - block["levels"]["q2"]
        result[f"trim_step_mv_{label}"] = block["step"] * 1e3
        result[f"read_current_sigma_pct_{label}"] = block["current_sigma"] * 100
        result[f"bl_diff_model_{label}_mv"] = differential * 1e3
        result[f"p_fail_log10_{label}"] = after
        result[f"p_fail_pretrim_log10_{label}"] = before
    for name, value in result.items():
        if not math.isfinite(value):
            raise MeasurementError(f"{name} is not finite")
    return result


def main(argv=None):
    args = arguments(argv)
    env = environment()
    corner, supply = env["SIGNOFF_CORNER"], float(env["SIGNOFF_VDD"])

    bench = Bench(Path.cwd(), env["SIGNOFF_DIR"], env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], corner)
    blocks = {value: bench.blocks(value) for value in sorted(set(args.supplies) | {supply})}
    offsets = bench.offset_spread(supply)
    # the differential at half the sense time is printed too
    t_sense = blocks[supply]["t_sense"]
    transistors = bench.transistors(supply, blocks[supply]["levels"], (t_sense, t_sense / 2))
    # All 15 trim units on the DL side must not load DL.
    trimmed = bench.discharge(supply, "trimmed", blocks[supply]["levels"], blocks[supply]["settled"], supply)
    result = figures(args, supply, blocks, offsets, transistors, trimmed)

    Path(env["SIGNOFF_DIR"], "runs.txt").write_text("".join(f"{name} {s:.1f} s\n" for name, s in bench.seconds))
    for name, value in result.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, ValueError, OSError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
