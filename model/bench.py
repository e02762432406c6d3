"""the model bench: block runs at the corner, the model's read and the transistors' read of one window"""

import math
import os
import sys
from pathlib import Path

from model import blocks, params, read, spice
from wolframcup.cpu import cpu_line
from wolframcup.measure import MeasureError


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise spice.SimulationError(f"{name} is not set; the model bench runs under signoff")
    return value


def block_parameters(folder, text, corner, temp):
    values = {"corner": corner, "temp": temp}
    values.update(blocks.core(spice.run(folder, "core", text("core", "model block, core"))))
    values.update(blocks.ota(spice.run(folder, "ota", text("ota", "model block, ota"))))
    values.update(blocks.follower(spice.run(folder, "follower", text("follower", "model block, follower"))))
    values.update(blocks.adc(spice.run(folder, "adc", text("adc", "model block, adc load"))))
    for name, high in (("pedestal_low", 0), ("pedestal_high", 1)):
        deck = text("pedestal", f"model block, {name}", channel=True, high=high)
        values[name] = blocks.pedestal(spice.run(folder, name, deck))
    values.update(blocks.noise(spice.run(folder, "noise", text("noise", "model block, noise", channel=True))))
    return read.Parameters(**values)


def main():
    folder = Path(environment("SIGNOFF_DIR"))
    header, netlist = environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST")
    corner, temp = environment("SIGNOFF_CORNER"), float(environment("SIGNOFF_TEMP"))

    def text(name, title, channel=False, **deck_params):
        return spice.deck(name, title, header, netlist, deck_params, channel)

    # the long transistor run goes alongside the block runs
    window_run = spice.start(folder, "channel", text("channel", "model check, one low-range window", channel=True))

    try:
        parameters = block_parameters(folder, text, corner, temp)
    except BaseException:
        window_run.kill()
        window_run.wait()
        window_run.log_file.close()
        raise
    params.save(parameters, folder / "parameters.json")

    transistors = blocks.channel(spice.finish(folder, "channel", window_run))
    model_read = read.adc_read(transistors["charge"], transistors["window"], parameters)

    figures = {
        "err_mv": (model_read - transistors["read"]) * 1e3,
        "read_model_mv": model_read * 1e3,
        "read_transistors_mv": transistors["read"] * 1e3,
        "leak_pa": parameters.leakage() * 1e12,
        "leak_high_pa": parameters.leakage(high=True) * 1e12,
        "c_low_pf": parameters.c_low * 1e12,
        "c_high_pf": parameters.c_high * 1e12,
        "ota_gain_db": 20 * math.log10(parameters.ota_gain),
        "ota_offset_mv": parameters.ota_offset * 1e3,
        "follower_gain": parameters.follower_gain,
        "adc_gain": parameters.adc_gain,
        "pedestal_low_mv": parameters.pedestal_low * 1e3,
        "pedestal_high_mv": parameters.pedestal_high * 1e3,
        "q_ped_low_fc": read.pedestal_charge(parameters) * 1e15,
        "q_ped_high_fc": read.pedestal_charge(parameters, high=True) * 1e15,
        "vn_out_mv": read.output_noise(parameters) * 1e3,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(cpu_line())


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, MeasureError, params.ParameterError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
