#!/usr/bin/env python3
"""The model's sweeps at the five corners and all sixteen codes, against the extracted core at tt.

    python3 benches/sweeps/model_sweeps.py        # make model-sweeps: fits, sweeps and the doc table

1. signoff sim runs the model bench at every corner (the fits, on the extracted core).
2. The compiled model runs from -20 to +10 dBm available in 0.5 dB steps at each corner and code.
3. At tt the large deck runs on the extracted core at three more codes, which the fit never saw,
   to show how far the model's code laws carry.
Writes doc/model_sweeps.md (a generated table) and model/corners.spice (the five fitted parameter
sets as .model cards); doc/model_plot.py draws doc/model_vs_core.png from the same run folder.
"""
import argparse
import csv
import json
import os
import subprocess
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]

import model_bench as bench  # noqa: E402
from aucab import rf  # noqa: E402

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
CHECK_CODES = (4, 12, 15)
OSDI = ROOT / "build/model/aucab_pa.osdi"


def spiceinit(folder):
    """ngspice's start-up file for runs outside signoff: signoff's settings and the compiled model."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\nset norefvalue\n"
                                       f"osdi '{OSDI}'\n")


def model_run(job):
    corner, code, card, vdd, folder = job
    os.environ["SPICE_USERINIT_DIR"] = str(folder)
    spiceinit(folder)
    rows, _ = bench.model_steps(folder, card, code, 0.0, vdd)
    return corner, code, rows


def core_run(job):
    code, header, cells, vdd, folder = job
    return code, bench.transistor_steps(header, cells, folder, code, vdd)


def core_figures(rows):
    """The core's staircase: small-signal gain, the 12 dBm point and PAE there (None if never reached)."""
    pins, pouts = bench.column(rows, "pin_dbm"), bench.column(rows, "pout_dbm")
    at12 = bench.point_or_none(pins, pouts, "the core")
    return {"gain_db": rows[0]["gain_db"], "pin_12dbm_dbm": at12,
            "pae_pct": None if at12 is None else rf.value_at(pins, bench.column(rows, "pae_pct"), at12)}


def cell(value, spec, low=None):
    if value is None:
        return "none"
    text = spec.format(value)
    return f"**{text}**" if low is not None and value < low else text


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--run", default=str(ROOT / "build/model-sweeps"))
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 2)
    args = parser.parse_args()
    run = Path(args.run)

    # 1. fits at every corner
    subprocess.run(["signoff", "sim", "signoff/aucab.toml", "model", "-j", str(min(args.jobs, 5)), "--out", str(run / "fits")],
                   cwd=ROOT, check=True)
    fits = {}
    for corner in CORNERS:
        folder = run / "fits/spec/model" / corner
        params = folder / "model_params.json"
        if not params.exists():
            sys.exit(f"model_sweeps: the model bench left no fit at {corner} ({params})")
        fits[corner] = (folder, json.loads(params.read_text()))

    # 2. the model at every corner and code, and 3. the core at tt at codes the fit never saw
    tt_folder, tt_params = fits["tt"]
    jobs = [(corner, code, folder / "aucab_model.spice", params["vdd"], run / "model" / corner / f"code{code}")
            for corner, (folder, params) in fits.items() for code in range(16)]
    core_jobs = [(code, tt_folder / "header.spice", tt_folder / "cells.spice", tt_params["vdd"], run / "core_tt" / f"code{code}")
                 for code in CHECK_CODES]
    with ProcessPoolExecutor(args.jobs) as pool:
        cores = pool.map(core_run, core_jobs)
        sweeps = {(corner, code): rows for corner, code, rows in pool.map(model_run, jobs)}
        cores = dict(cores)
    trimmed_code = tt_params["trimmed_code"]
    for code, which in ((trimmed_code, "trimmed"), (tt_params["far_code"], "far")):
        with open(tt_folder / f"transistors_{which}/large_steps.csv") as handle:
            cores[code] = [{key: float(value) for key, value in row.items()} for row in csv.DictReader(handle)]

    # sweep table
    with open(run / "model_sweeps.csv", "w") as handle:
        handle.write("corner,code,pin_dbm,pout_dbm,gain_db,pae_pct,pdc_mw,idd_ma\n")
        for (corner, code), rows in sweeps.items():
            for row in rows:
                handle.write(f"{corner},{code},{row['pin_dbm']:.1f},{row['pout_dbm']:.4f},{row['gain_db']:.4f},"
                             f"{row['pae_pct']:.4f},{row['pdc_mw']:.4f},{row['pdc_mw'] / fits[corner][1]['vdd']:.4f}\n")
    write_doc(run, fits, sweeps, cores)
    write_cards(fits)


def write_doc(run, fits, sweeps, cores):
    lines = ["<!-- Generated by `make model-sweeps` (benches/sweeps/model_sweeps.py); do not edit by hand. -->",
             "# Model sweeps", "",
             "Source: the behavioural model (model/aucab_pa.va), fitted by the model bench at each corner on the",
             "extracted core (`signoff sim signoff/aucab.toml model`, run folder build/model-sweeps/fits), then run",
             "in ngspice from -20 to +10 dBm available in 0.5 dB steps at every code. Figures in bold miss the",
             "specification's limit (gain at least 10 dB, PAE at 12 dBm at least 20 %); none means that the sweep",
             "does not reach that point. The trimmed code of each corner is marked with an asterisk.", ""]
    lines += ["| corner | code | gain dB | Pout at +10 dBm in | 12 dBm point, dBm in | PAE at 12 dBm % | OP1dB dBm | PAE at 6 dBm % |",
              "|---|---|---|---|---|---|---|---|"]
    for corner in CORNERS:
        trimmed_code = fits[corner][1]["trimmed_code"]
        for code in range(16):
            f = bench.sweep_figures(sweeps[(corner, code)])
            mark = "*" if code == trimmed_code else ""
            lines.append(f"| {corner} | {code:04b}{mark} | {cell(f['gain_db'], '{:.2f}', 10)} | {f['pout_10dbm_dbm']:.2f} "
                         f"| {cell(f.get('pin_12dbm_dbm'), '{:.2f}')} | {cell(f.get('pae_pct'), '{:.1f}', 20)} "
                         f"| {cell(f.get('op1db_dbm'), '{:.2f}')} | {cell(f.get('pae6_pct'), '{:.1f}')} |")
    lines += ["", "## Model against the extracted core at tt", "",
              "The core's staircase is the large deck at the code shown (build/model-sweeps/core_tt, and the fits'",
              "own runs at the trimmed and far codes). The fit used only the trimmed and the far code; the others",
              "test the model's code laws.", "",
              "| code | used by the fit | gain dB, core / model | 12 dBm point dBm in, core / model | model Pout at the core's 12 dBm point, dBm | PAE at 12 dBm %, core / model |",
              "|---|---|---|---|---|---|"]
    tt = fits["tt"][1]
    for code in sorted(cores):
        core, model_rows = core_figures(cores[code]), sweeps[("tt", code)]
        modelled = bench.sweep_figures(model_rows)
        at = None
        if core["pin_12dbm_dbm"] is not None:
            pins = bench.column(model_rows, "pin_dbm")
            at = rf.value_at(pins, bench.column(model_rows, "pout_dbm"), core["pin_12dbm_dbm"])
        used = "yes" if code in (tt["trimmed_code"], tt["far_code"]) else "no"
        lines.append(f"| {code:04b} | {used} | {core['gain_db']:.2f} / {modelled['gain_db']:.2f} "
                     f"| {cell(core['pin_12dbm_dbm'], '{:.2f}')} / {cell(modelled.get('pin_12dbm_dbm'), '{:.2f}')} "
                     f"| {cell(at, '{:.2f}')} | {cell(core['pae_pct'], '{:.1f}')} / {cell(modelled.get('pae_pct'), '{:.1f}')} |")
    (ROOT / "doc/model_sweeps.md").write_text("\n".join(lines) + "\n")


def write_cards(fits):
    lines = ["* Generated by `make model-sweeps` (benches/sweeps/model_sweeps.py); do not edit by hand.",
             "* Aucab behavioural model (model/aucab_pa.va): the parameter set fitted at each corner on the",
             "* extracted core by the model bench. Use the card of the corner simulated; each holds at its own",
             "* supply and temperature only."]
    for corner, (folder, params) in fits.items():
        card = [line for line in (folder / "aucab_model.spice").read_text().split("\n") if line.startswith(".model")]
        if len(card) != 1:
            sys.exit(f"model_sweeps: no single .model line in {folder / 'aucab_model.spice'}")
        lines += [f"* {corner}: {params['vdd']} V, {params['temp']} C, trimmed code {params['trimmed_code']:04b}",
                  card[0].replace(f".model {bench.MODEL_NAME} ", f".model aucab_pa_{corner} ")]
    (ROOT / "model/corners.spice").write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
