#!/usr/bin/env python3
import os
import shutil
import subprocess
import sys
import tempfile

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as pyplot

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from datasheet import SheetError, column, dropout_curve, loop_curve, read_config, read_waveform, scale, window

EXTREMES = ["tt", "slow_hot", "slow_cold", "fast_cold", "fast_hot"]
COLOURS = {"tt": "tab:blue", "slow_hot": "tab:red", "slow_cold": "tab:purple",
           "fast_cold": "tab:green", "fast_hot": "tab:orange"}


def run_file(folder, bench, run, name):
    path = os.path.join(folder, bench, run, name)
    if not os.path.isfile(path):
        raise SheetError(f"{path}: no such file")
    return path


# loopgain.tcl measures the plotted curve, so the legend agrees with the sign-off figures
def margin(path):
    result = subprocess.run(["tclsh", "scripts/loopgain.tcl", path], capture_output=True, text=True)
    if result.returncode:
        raise SheetError(f"loopgain.tcl {path}: {result.stderr.strip()}")
    figures = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
    if "phase_margin_deg" not in figures or "unity_hz" not in figures:
        raise SheetError(f"loopgain.tcl {path} printed no phase margin")
    return float(figures["phase_margin_deg"]), float(figures["unity_hz"])


def limit(config, name, key):
    for row in read_config(config)[1]:
        if row["name"] == name and key in row:
            return row[key]
    raise SheetError(f"{config}: no {key} for row {name}")


def save(figure, path):
    if not figure.legends:
        figure.tight_layout()
    figure.savefig(path, dpi=100, metadata={"Software": None})
    pyplot.close(figure)


def load_step(signoff, output):
    figure, (rise, fall) = pyplot.subplots(1, 2, figsize=(6, 4), sharey=True)
    for corner in ["tt", "slow_hot"]:
        wave = read_waveform(run_file(signoff, "loadstep", f"{corner}_vset_1.2", "loadstep.txt"))
        for axes, edge in [(rise, 1e-6), (fall, 22e-6)]:
            times, values = window(wave, "output", edge - 0.5e-6, edge + 9.5e-6)
            axes.plot([(time - edge) * 1e6 for time in times], values, color=COLOURS[corner], label=corner)
    rise.set_title("0 to 20 mA", fontsize=10)
    fall.set_title("20 to 0 mA", fontsize=10)
    rise.set_ylabel("VOUT (V)")
    for axes in (rise, fall):
        axes.set_xlabel("time from the edge (us)")
        axes.grid(alpha=0.3)
    rise.legend(fontsize=8)
    figure.suptitle("load step, 100 ns edges, 100 pF, 1.2 V, extracted core", fontsize=10)
    save(figure, os.path.join(output, "loadstep.png"))


def frequency_text(frequency):
    return f"{frequency / 1e6:.2f} MHz" if frequency >= 1e6 else f"{frequency / 1e3:.0f} kHz"


def loop_gain(signoff, output):
    figure, (gain_axes, phase_axes) = pyplot.subplots(2, 1, figsize=(6, 5), sharex=True)
    for load, colour in [("0", "tab:blue"), ("0.02", "tab:red")]:
        for probe, style in [("tap", "-"), ("output", "--")]:
            path = run_file(signoff, "stability", f"tt_cload_1e-10_iload_{load}_vset_1.2", f"loop_{probe}.txt")
            frequencies, gains, phases = loop_curve(read_waveform(path))
            kept = [index for index, frequency in enumerate(frequencies) if 1 <= frequency <= 1e8]
            phase_margin, unity = margin(path)
            label = f"{float(load) * 1e3:g} mA at the {probe}, {phase_margin:.1f} deg at {frequency_text(unity)}"
            frequencies = [frequencies[index] for index in kept]
            gain_axes.semilogx(frequencies, [gains[index] for index in kept], style, color=colour, label=label)
            phase_axes.semilogx(frequencies, [phases[index] for index in kept], style, color=colour)
    gain_axes.set_ylabel("gain (dB)")
    phase_axes.set_ylabel("phase (deg)")
    phase_axes.set_xlabel("frequency (Hz)")
    phase_axes.set_ylim(-360, 0)
    phase_axes.set_yticks([-360, -270, -180, -90, 0])
    for axes in (gain_axes, phase_axes):
        axes.grid(alpha=0.3, which="both")
    gain_axes.set_title("loop gain, tt, 100 pF, 1.2 V, extracted core", fontsize=10)
    figure.tight_layout(rect=(0, 0.12, 1, 1))
    figure.legend(loc="lower center", ncol=2, fontsize=7)
    save(figure, os.path.join(output, "loop_gain.png"))


def supply_rejection(config, datasheet, output):
    figure, axes = pyplot.subplots(figsize=(6, 4))
    for corner in ["tt", "slow_hot"]:
        wave = read_waveform(run_file(datasheet, "psr_sweep", f"{corner}_vset_1.2", "psr.txt"))
        axes.semilogx(scale(wave), column(wave, "rejection"), color=COLOURS[corner], label=corner)
    least = limit(config, "psr", "min")
    axes.plot([1e3], [least], "kx", label=f"{least:g} dB at 1 kHz (stretch)")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("PSR (dB)")
    axes.grid(alpha=0.3, which="both")
    axes.legend(fontsize=8)
    axes.set_title("supply rejection, 20 mA, 100 pF, 1.2 V, extracted core", fontsize=10)
    save(figure, os.path.join(output, "psr.png"))


def load_regulation(datasheet, output):
    figure, axes = pyplot.subplots(figsize=(6, 4))
    for corner in EXTREMES:
        wave = read_waveform(run_file(datasheet, "load_regulation", f"{corner}_vset_1.2", "load.txt"))
        axes.plot([load * 1e3 for load in scale(wave)], [(value - 1.2) * 1e3 for value in column(wave, "output")],
                  color=COLOURS[corner], label=corner)
    axes.set_xlabel("load (mA)")
    axes.set_ylabel("VOUT - 1.2 V (mV)")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8)
    axes.set_title("load regulation, dc, VIN at the corner's supply, extracted core", fontsize=10)
    save(figure, os.path.join(output, "load_regulation.png"))


def line_regulation(datasheet, output):
    figure, axes = pyplot.subplots(figsize=(6, 4))
    for corner in EXTREMES:
        for load, style in [("0.0", "--"), ("0.02", "-")]:
            wave = read_waveform(run_file(datasheet, "line_regulation", f"{corner}_iload_{load}_vset_1.2", "line.txt"))
            axes.plot(scale(wave), [(value - 1.2) * 1e3 for value in column(wave, "output")], style,
                      color=COLOURS[corner], label=corner if load == "0.02" else None)
    axes.set_xlabel("VIN (V)")
    axes.set_ylabel("VOUT - 1.2 V (mV)")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8)
    axes.set_title("line regulation, dc, 20 mA solid, no load dashed, extracted core", fontsize=10)
    save(figure, os.path.join(output, "line_regulation.png"))


def start_up(signoff, output):
    figure, (ramp, enable) = pyplot.subplots(1, 2, figsize=(6, 4), sharey=True)
    for setting, style in [("1.2", "-"), ("1.0", "--")]:
        wave = read_waveform(run_file(signoff, "startup", f"tt_vset_{setting}", "startup.txt"))
        for axes, name in [(ramp, "ramp"), (enable, "enable")]:
            times, values = window(wave, name, 0, 40e-6)
            axes.plot([time * 1e6 for time in times], values, style, color="tab:blue", label=f"{setting} V")
    ramp.set_title("VIN 0 to 3.3 V in 10 us", fontsize=10)
    enable.set_title("EN rising at 5 us", fontsize=10)
    ramp.set_ylabel("VOUT (V)")
    for axes in (ramp, enable):
        axes.set_xlabel("time (us)")
        axes.grid(alpha=0.3)
    ramp.legend(fontsize=8)
    figure.suptitle("start-up, tt, 1 mA, 100 pF, extracted core", fontsize=10)
    save(figure, os.path.join(output, "startup.png"))


def dropout(config, datasheet, output):
    figure, axes = pyplot.subplots(figsize=(6, 4))
    curves = dropout_curve(os.path.join(datasheet, "dropout_load"))
    for corner in ["tt", "slow_hot"]:
        if corner not in curves:
            raise SheetError(f"{datasheet}: no dropout runs at {corner}")
        points = curves[corner]
        axes.plot([load * 1e3 for load, _ in points], [value for _, value in points], "o-",
                  color=COLOURS[corner], label=corner)
    most = limit(config, "dropout", "max")
    axes.plot([20], [most], "kx", label=f"{most:g} mV at 20 mA, slow_hot")
    axes.set_xlabel("load (mA)")
    axes.set_ylabel("VIN - VOUT (mV)")
    axes.set_xlim(left=0)
    axes.set_ylim(bottom=0)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8)
    axes.set_title("dropout, VOUT 2% below its value at 1.6 V, 1.2 V, extracted core", fontsize=10)
    save(figure, os.path.join(output, "dropout.png"))


def main(arguments):
    if len(arguments) != 4:
        print("usage: curves.py CONFIG SIGNOFF_SPEC DATASHEET_BUILD OUTPUT", file=sys.stderr)
        return 2
    config, signoff, datasheet, output = arguments

    # every plot is drawn before any replaces its committed copy, so a failure leaves no mixed set
    with tempfile.TemporaryDirectory() as drawn:
        load_step(signoff, drawn)
        loop_gain(signoff, drawn)
        start_up(signoff, drawn)
        supply_rejection(config, os.path.join(datasheet, "supply", "spec"), drawn)
        load_regulation(os.path.join(datasheet, "supply", "spec"), drawn)
        line_regulation(os.path.join(datasheet, "line", "spec"), drawn)
        dropout(config, os.path.join(datasheet, "dropout", "spec"), drawn)
        os.makedirs(output, exist_ok=True)
        for name in sorted(os.listdir(drawn)):
            shutil.copyfile(os.path.join(drawn, name), os.path.join(output, name))
            print(f"{os.path.join(output, name)}: {os.path.getsize(os.path.join(output, name)) // 1024} kB")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except SheetError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
