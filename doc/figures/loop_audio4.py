import argparse
import math
import sys
from datetime import date

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from boma.loop import load, spectrum
from boma.loop.checks import sqnr_against_osr
from boma.loop.scale import tone
from boma.loop.sim import Loop


def main(argv=None):
    parser = argparse.ArgumentParser(description="plots of the loop plan for doc/loop_audio4.md")
    parser.add_argument("plan")
    parser.add_argument("--spectrum", default="doc/loop_audio4_spectrum.png")
    parser.add_argument("--osr", default="doc/loop_audio4_sqnr_osr.png")
    arguments = parser.parse_args(argv)
    run = f"python doc/figures/loop_audio4.py {arguments.plan}, run of {date.today().isoformat()}"

    # OUTPUT SPECTRUM AT -6 DBFS
    data, timing, coefficients = load(arguments.plan)
    sweep = data["sweep"]
    points, fs, signal_bin = sweep["points"], data["clock"]["fs_hz"], sweep["signal_bin"]
    bits, _ = Loop(timing, coefficients).run(tone(10 ** (-6 / 20), signal_bin, points)[:, 0])
    window = spectrum.WINDOWS["blackman_harris7"](points)
    power = np.abs(np.fft.rfft(bits * window)) ** 2 / (np.sum(window) / 2) ** 2
    frequency = np.arange(power.size) * fs / points
    figures = spectrum.analyse(bits, fs, signal_bin, band=(data["band_low_hz"], data["bw_hz"]))
    figure, axis = plt.subplots(figsize=(7, 4))
    axis.semilogx(frequency[1:], 10 * np.log10(power[1:] + 1e-30), linewidth=0.5)
    axis.axvline(data["bw_hz"], color="grey", linestyle="--", linewidth=0.8)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("dBFS per bin")
    axis.set_ylim(-220, 10)
    axis.set_title(f"-6 dBFS at {signal_bin * fs / points / 1e3:.2f} kHz, {points} points, 7-term Blackman-Harris: "
                   f"SQNR {float(figures['sqnr_db']):.1f} dB", fontsize=9)
    figure.text(0.01, 0.01, run, fontsize=7)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(arguments.spectrum, dpi=110)

    # SQNR AGAINST OSR
    result = sqnr_against_osr(order=data["order"], bw=data["bw_hz"], shared_from=data["shared_from"])
    octaves = np.log2(result["osr"])
    ideal = result["sqnr_db"][0] + result["ideal_slope_db_per_octave"] * (octaves - octaves[0])
    figure, axis = plt.subplots(figsize=(6, 4))
    axis.plot(result["osr"], result["sqnr_db"], "o-", label=f"numpy loop, fit {result['slope_db_per_octave']:.1f} dB/octave")
    axis.plot(result["osr"], ideal, "--", label=f"(2L+1) x 3.01 = {result['ideal_slope_db_per_octave']:.1f} dB/octave")
    axis.set_xscale("log", base=2)
    axis.set_xlabel("OSR")
    axis.set_ylabel("SQNR at -6 dBFS (dB)")
    axis.legend(fontsize=8)
    axis.grid(True, linewidth=0.3)
    figure.text(0.01, 0.01, run, fontsize=7)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(arguments.osr, dpi=110)
    print(result)
    return 0


if __name__ == "__main__":
    sys.exit(main())
