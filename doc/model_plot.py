#!/usr/bin/env python3
"""Draws doc/model_vs_core.png from the run folder of `make model-sweeps` (build/model-sweeps): the
model against the extracted core at tt, at every code where the core was run."""
import csv
import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
RUN = ROOT / "build/model-sweeps"
FITS = RUN / "fits/spec/model/tt"


def rows(path):
    if not path.exists():
        sys.exit(f"model_plot: {path} is missing; run make model-sweeps first")
    with open(path) as handle:
        return [{key: float(value) for key, value in row.items()} for row in csv.DictReader(handle)]


def column(table, name, scale=1.0):
    return [scale * row[name] for row in table]


def main():
    params = json.loads((FITS / "model_params.json").read_text())
    trimmed_code, vdd = params["trimmed_code"], params["vdd"]
    cores = {trimmed_code: rows(FITS / "transistors_trimmed/large_steps.csv"),
             params["far_code"]: rows(FITS / "transistors_far/large_steps.csv")}
    for folder in sorted((RUN / "core_tt").glob("code*")):
        cores[int(folder.name[4:])] = rows(folder / "large_steps.csv")

    figure, (power, gain, pae, current) = plt.subplots(1, 4, figsize=(13, 3.4))
    for index, code in enumerate(sorted(cores)):
        colour = f"C{index}"
        model = rows(RUN / "model/tt" / f"code{code}" / "model_steps.csv")
        label = f"{code:04b}" + (" trimmed" if code == trimmed_code else "")
        for axis, name in ((power, "pout_dbm"), (gain, "gain_db"), (pae, "pae_pct"), (current, "pdc_mw")):
            scale = 1 / vdd if name == "pdc_mw" else 1.0
            axis.plot(column(model, "pin_dbm"), column(model, name, scale), color=colour, label=f"model {label}")
            axis.plot(column(cores[code], "pin_dbm"), column(cores[code], name, scale), "o", color=colour,
                      markersize=3, label=f"core {label}")
    power.set_ylabel("Pout (dBm)")
    gain.set_ylabel("transducer gain (dB)")
    pae.set_ylabel("PAE (%)")
    current.set_ylabel("supply current (mA)")
    for axis in (power, gain, pae, current):
        axis.set_xlabel("available input power (dBm)")
        axis.grid(alpha=0.3)
    power.legend(fontsize=6)
    figure.suptitle(f"tt: model (lines) against the extracted core (dots), {len(cores)} codes (make model-sweeps)", fontsize=9)
    figure.tight_layout()
    figure.savefig(ROOT / "doc/model_vs_core.png", dpi=80)


if __name__ == "__main__":
    main()
