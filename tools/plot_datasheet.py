#!/usr/bin/env python3
"""Datasheet curves from the model."""

import argparse
import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from dabsarcal import constants as k  # noqa: E402
from dabsarcal import controller, measure, model, model_bench  # noqa: E402

SHARES = (0.02, 0.05, 0.1, 0.15, 0.2, 0.25, 0.3, 0.35, 0.4, 0.45, 0.49)


def load(folder):
    record = json.loads((Path(folder) / model_bench.PARAMETERS_FILE).read_text())
    fields = record["parameters"]
    fields["ron_ohm"] = tuple(fields["ron_ohm"])
    fields["history"] = tuple(tuple(point) for point in fields["history"])
    return record["corner"], model.Parameters(**fields), record["capacitors"]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("runs", nargs="+", help="model bench run folders, each holding parameters.json")
    parser.add_argument("--out", default="doc")
    parser.add_argument("--label", default="", help="the run that made the block figures, for the titles")
    options = parser.parse_args()
    out = Path(options.out)

    spectrum, axes = plt.subplots(figsize=(6, 3.6))
    for folder in options.runs:
        corner, parameters, capacitors = load(folder)
        print(f"corner {corner}: calibrating {len(model.SEEDS)} draws", flush=True)
        draws = [model_bench.draw_converter(parameters, capacitors, seed) for seed in model.SEEDS]
        signal, _ = model.test_sine()
        results = model.calibrate_many(draws, [signal] * len(draws))
        sndr = [model.sine_figures(converter, state)[0].sndr_db for converter, (state, _) in zip(draws, results)]
        worst = int(np.argmin(sndr))
        converter, (state, snapshots) = draws[worst], results[worst]
        print(f"corner {corner}: worst draw {model.SEEDS[worst]}, SNDR {sndr[worst]:.2f} dB", flush=True)

        # SNDR and SFDR against input frequency
        rows = []
        for share in SHARES:
            figures, _ = model.sine_figures(converter, state, share=share)
            frequency = measure.coherent_bin(model.RECORD, share) / model.RECORD * model.SAMPLE_RATE_HZ
            rows.append((frequency / 1e3, figures.sndr_db, figures.sfdr_db))
            print(f"  {frequency / 1e3:7.1f} kHz  SNDR {figures.sndr_db:6.2f} dB  SFDR {figures.sfdr_db:6.2f} dB", flush=True)
        rows = np.array(rows)
        axes.plot(rows[:, 0], rows[:, 1], "o-", label=f"SNDR, {corner}")
        axes.plot(rows[:, 0], rows[:, 2], "s--", label=f"SFDR, {corner}")

        # linearity before and after calibration
        before = model.ramp_linearity(converter, controller.Controller())
        after = model.ramp_linearity(converter, state)
        figure, (top, middle, bottom) = plt.subplots(3, 1, figsize=(6, 5.6), sharex=True)
        for axis, name, values in ((top, "DNL", (before.dnl, after.dnl)), (middle, "INL", (before.inl, after.inl))):
            axis.plot(before.codes, values[0], lw=0.6, label="reset weights")
            axis.plot(after.codes, values[1], lw=0.6, label="calibrated")
            axis.set_ylabel(f"{name}, code (LSB)")
            axis.grid(alpha=0.3)
            print(f"  {name} of the code, reset {np.abs(values[0]).max():.2f} LSB, calibrated {np.abs(values[1]).max():.2f} LSB",
                  flush=True)
        for weights, label in ((controller.Controller(), "reset weights"), (state, "calibrated")):
            codes, error = model.transfer_error(converter, weights)
            bottom.plot(codes, error, lw=0.6, label=label)
            print(f"  error of D from a line, {label}: {np.abs(error).max():.3f} LSB", flush=True)
        bottom.set_ylabel("D from a line (LSB)")
        bottom.grid(alpha=0.3)
        top.legend(fontsize=7, loc="upper right")
        bottom.set_xlabel("code")
        top.set_title(f"Model, {corner}, draw {model.SEEDS[worst]} of 3% unit mismatch, no noise {options.label}", fontsize=8)
        figure.tight_layout()
        figure.savefig(out / f"datasheet_linearity_{corner}.png", dpi=110)

        # convergence of the group weights
        pairs = np.array([count for count, _ in snapshots])
        errors = np.array([model.group_errors(frozen, converter) for _, frozen in snapshots])
        figure, axis = plt.subplots(figsize=(6, 3))
        for number in range(len(k.UNARY_GROUPS)):
            axis.plot(pairs, errors[:, number], lw=0.8, label=f"group {number + 1}")
        axis.axhline(0, color="black", lw=0.5)
        axis.set_xlabel("calibration pairs")
        axis.set_ylabel("group weight error (LSB)")
        axis.set_title(f"Model, {corner}, draw {model.SEEDS[worst]}, calibration on the test sine {options.label}", fontsize=8)
        axis.legend(fontsize=7)
        axis.grid(alpha=0.3)
        figure.tight_layout()
        figure.savefig(out / f"datasheet_weights_{corner}.png", dpi=110)

    axes.set_xlabel("input frequency (kHz)")
    axes.set_ylabel("dB")
    axes.set_title(f"Model, -0.5 dBFS, fine code, worst of eight draws after calibration {options.label}", fontsize=8)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7)
    spectrum.tight_layout()
    spectrum.savefig(out / "datasheet_dynamic.png", dpi=110)
    return 0


if __name__ == "__main__":
    sys.exit(main())
