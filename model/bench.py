"""Model bench: block runs at the corner, the column's own read, and the read-failure model between them."""

import argparse
import math
import os
import sys
from pathlib import Path

from model import measure, netlist, ngspice, readfail
from model.waveform import MeasurementError, read_wrdata, vector

# WL 50 % to SAE 50 % in the periphery bench (s). This bench does not build the delay chain.
SENSE_DELAY = {"tt": 1.0e-9, "ss_cold": 2.37e-9, "ff_hot": 0.80e-9}

SUPPLIES = (1.5, 1.65, 1.8, 1.95)
KIT_CELLS = Path("/opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")
KIT_NEEDED = ("sky130_fd_sc_hd__buf_2",)
PROJECT_NEEDED = ("shield_column",)

# a discharge run lasts long enough to take a bitline of this capacitance to ground
LARGEST_BITLINE = 150e-15


class Bench:
    def __init__(self, root, folder, header, netlist_path, corner):
        self.root, self.folder, self.corner = Path(root), Path(folder), corner
        self.includes = [Path(header), Path(netlist_path)]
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

    def run(self, deck, folder, files=None, **parameters):
        folder = self.folder / folder
        lines = [f"* {self.corner}, model bench"] + [f".include {path}" for path in self.includes]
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

        return {
            "label": label, "read_current": current, "settled": settled, "onset": onset, "levels": levels,
            "bitline": bitline, "capacitance": bitline.capacitance(0.1), "noise": noise, "window": window,
        }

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
    parser.add_argument("--t-sense-ns", type=float, help="WL to SAE delay, by default the corner's")
    parser.add_argument("--lsb-mv", type=float, default=3.2, help="trim LSB; the residual is uniform within one")
    parser.add_argument("--pretrim-mv", type=float, default=7.0, help="offset sigma before trim")
    parser.add_argument("--offset-after-mv", type=float, default=0.0, help="trimmed offset held against the read")
    parser.add_argument("--supplies", type=float, nargs="+", default=SUPPLIES)
    return parser.parse_args(argv)


def figures(args, supply, t_sense, blocks, transistors, trimmed):
    """Every printed figure, by name."""
    here = blocks[supply]
    model = [readfail.bitline_differential(here["read_current"], here["bitline"], delay, here["onset"])
             for delay in (t_sense, t_sense / 2)]
    linear = readfail.linear_differential(here["settled"], here["capacitance"], t_sense - here["onset"])
    residual = readfail.residual_sigma(args.lsb_mv * 1e-3)
    result = {
        "bl_diff_error_pct": readfail.error_percent(model[0], transistors[0]),
        "bl_diff_model_mv": model[0] * 1e3,
        "bl_diff_transistor_mv": transistors[0] * 1e3,
        "bl_diff_linear_mv": linear * 1e3,
        "bl_diff_half_error_pct": readfail.error_percent(model[1], transistors[1]),
        "t_sense_ns": t_sense * 1e9,
        "read_current_ua": here["settled"] * 1e6,
        "read_onset_ps": here["onset"] * 1e12,
        "bitline_ff": here["capacitance"] * 1e15,
        "bitline_trim15_ff": trimmed.capacitance(0.1) * 1e15,
        "precharge_v": here["bitline"].precharge,
        "latch_noise_uv": here["noise"] * 1e6,
        "sampling_ps": here["window"] * 1e12,
        "sigma_trimmed_mv": readfail.total_sigma(residual, here["noise"]) * 1e3,
        "p_fail_pretrim_log10": readfail.log10_failure_probability(
            model[0], 0.0, readfail.total_sigma(args.pretrim_mv * 1e-3, here["noise"])),
    }
    for block in blocks.values():
        differential = readfail.bitline_differential(block["read_current"], block["bitline"], t_sense, block["onset"])
        sigma = readfail.total_sigma(residual, block["noise"])
        result[f"bl_diff_model_{block['label']}_mv"] = differential * 1e3
        result[f"p_fail_log10_{block['label']}"] = readfail.log10_failure_probability(
            differential, args.offset_after_mv * 1e-3, sigma)
    for name, value in result.items():
        if not math.isfinite(value):
            raise MeasurementError(f"{name} is not finite")
    return result


def main(argv=None):
    args = arguments(argv)
    env = environment()
    corner, supply = env["SIGNOFF_CORNER"], float(env["SIGNOFF_VDD"])
    if args.t_sense_ns is not None:
        t_sense = args.t_sense_ns * 1e-9
    elif corner in SENSE_DELAY:
        t_sense = SENSE_DELAY[corner]
    else:
        raise ngspice.SimulationError(f"no WL to SAE delay is known at corner {corner}; give --t-sense-ns")

    bench = Bench(Path.cwd(), env["SIGNOFF_DIR"], env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], corner)
    blocks = {value: bench.blocks(value) for value in sorted(set(args.supplies) | {supply})}
    # Half the sense time is compared too, because at tt the bitline has bottomed out by SAE.
    transistors = bench.transistors(supply, blocks[supply]["levels"], (t_sense, t_sense / 2))
    # All 15 trim units on the DL side must not load DL.
    trimmed = bench.discharge(supply, "trimmed", blocks[supply]["levels"], blocks[supply]["settled"], supply)
    result = figures(args, supply, t_sense, blocks, transistors, trimmed)

    Path(env["SIGNOFF_DIR"], "runs.txt").write_text("".join(f"{name} {s:.1f} s\n" for name, s in bench.seconds))
    for name, value in result.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, ValueError, OSError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
