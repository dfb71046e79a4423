#!/usr/bin/env python3
"""Stability against a ground bond (R25): least K from 0.5 to 20 GHz as the macro's vss inductance goes
from 0 to 0.5 nH, on the extracted core as drawn and on copies of it with the changes that were tried.

Each corner's header, cells and trimmed code come from one run of the sp bench (signoff sim, into
build/ground/CORNER). A variant edits pa_stage in a copy of those cells only; the product netlists are
untouched. vss keeps 0.05 ohm and vdd 1 nH and 0.1 ohm at every step, as in the sp bench's package pass.

    python3 benches/sweeps/ground.py                       # every variant (about 15 minutes on 8 cores)
    python3 benches/sweeps/ground.py --variants drawn,undamped --corners tt,ss_hot
"""
import argparse
import concurrent.futures
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1].parent
sys.path[:0] = [str(ROOT / "benches"), str(ROOT)]
import trimmed  # noqa: E402
from ngshared import Session  # noqa: E402

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
STEPS_NH = np.round(np.arange(0, 0.5001, 0.025), 3)
PACKAGE = "alterparam pkg_rvss=0.05", "alterparam pkg_lvdd=1n", "alterparam pkg_rvdd=0.1"


# ---- edits of pa_stage's extracted subcircuit ----

def damping(ohms):
    """Rd replaced by an ideal resistance (0: Cvb straight on vss, as before R25)."""
    def edit(body):
        body = "\n".join(line for line in body.split("\n") if not re.match(r"(?i)^X\S* (vb vss|vss vb) \S+ \S*res_high_po", line))
        if ohms == 0:
            return re.sub(r"\bvb\b", "vss", body)
        return body + f"\nRdamp vb vss {ohms}\n"
    return edit


def bus_on_vb(body):
    """The cg bus's extracted capacitance to vss moved onto Cvb's damped plate."""
    return re.sub(r"(?m)^(Cw\d+) (cg vss|vss cg) ", r"\1 cg vb ", body)


def cg_body(node):
    """The cascode's body on another net (as an isolated p-well would allow)."""
    def edit(body):
        return re.sub(r"(?m)^(X\S+ \S+ cg \S+ )vss( \S*nfet_g5v0d10v5)", rf"\g<1>{node}\2", body)
    return edit


def added(*lines):
    def edit(body):
        return body + "\n" + "\n".join(lines) + "\n"
    return edit


def cs_gate_series(ohms):
    def edit(body):
        return re.sub(r"(?m)^(X\S+ \S+ )gi( \S+ \S+ \S*nfet_01v8 .*w=240)", r"\1gs\2", body) + f"\nRgate gi gs {ohms}\n"
    return edit


def halved_feedback(body):
    line = next(line for line in body.split("\n") if re.match(r"(?i)^X\S* (g f|f g) vss \S*res_high_po_1p41", line))
    return body + "\n" + re.sub(r"^(\S+)", r"\1_twin", line) + "\n"


# Variant name: (edits, corners, with the function deck at ss_hot)
VARIANTS = {
    "drawn": ([], CORNERS, True),
    "undamped": ([damping(0)], CORNERS, True),
    # attempt 1: more damping in Cvb's return
    "rd20": ([damping(20)], ("ss_hot", "ff_cold"), True),
    "rd30": ([damping(30)], ("ss_hot", "ff_cold"), True),
    "rd40_bus": ([damping(40), bus_on_vb], ("ss_hot", "ff_cold"), True),
    # attempt 2: loss elsewhere, beside 10 ohm in the return
    "feedback_half": ([halved_feedback], ("ss_hot", "ff_cold"), True),
    "drain_rc": ([added("Rsnub d snub 100", "Csnub snub vss 0.3p")], ("ss_hot", "ff_cold"), True),
    "gate_series50": ([cs_gate_series(50)], ("ss_hot", "ff_cold"), True),
    # attempt 3: the cascode's body off the bouncing ground
    "body_vb_rd20": ([damping(20), bus_on_vb, cg_body("vb")], ("ss_hot", "ff_cold"), True),
    "body_x_rd20": ([damping(20), bus_on_vb, cg_body("x")], ("ss_hot", "ff_cold"), True),
}


def edited_cells(cells, edits):
    start = cells.index(".subckt pa_stage ")
    head_end = cells.index("\n", start) + 1
    end = cells.index(".ends", head_end)
    body = cells[head_end:end]
    if not re.search(r"\bvb\b", body):
        sys.exit("ground.py: pa_stage has no net vb (Cvb's damped plate): rebuild the extraction")
    for edit in edits:
        edited = edit(body)
        if edited == body:
            sys.exit(f"ground.py: the edit {edit.__qualname__} found nothing to change in pa_stage")
        body = edited
    return cells[:head_end] + body + cells[end:]


def corner_run(corner):
    """The sp bench once at this corner; its folder gives the header, the cells and the trimmed code."""
    out = ROOT / "build/ground" / corner
    folder = out / "spec/sp" / corner
    sources = [*ROOT.glob("build/extracted/merged/*.spice"), *ROOT.glob("build/cells/*.spice")]
    log_path = folder / "command.log"
    if not log_path.exists() or any(path.stat().st_mtime > log_path.stat().st_mtime for path in sources):
        subprocess.run(["signoff", "sim", "signoff/aucab.toml", "sp", "--corner", corner, "--out", str(out)],
                       cwd=ROOT, capture_output=True, text=True)
    log = (folder / "command.log").read_text() if (folder / "command.log").exists() else ""
    code = re.search(r"(?m)^trim_code = (\d+)", log)
    if not code:
        sys.exit(f"ground.py: the sp bench at {corner} printed no trim code (see {folder})")
    vdd = float(re.search(r"(?m)^\.param vdd=(\S+)", (folder / "header.spice").read_text())[1])
    return folder, int(code[1]), vdd


def sweep(name, corner, setup):
    folder, code, vdd = setup
    edits, _, _ = VARIANTS[name]
    work = ROOT / "build/ground" / "variants" / f"{name}.{corner}"
    work.mkdir(parents=True, exist_ok=True)
    cells = work / "cells.spice"
    cells.write_text(edited_cells((folder / "cells.spice").read_text(), edits))
    text = trimmed.compose("sp", str(folder / "header.spice"), str(cells), code, vdd)
    text = re.sub(r"(?ims)^\.control\b.*?^\.endc\b", "", text)
    rows = []
    with Session() as spice:
        spice.load(text)
        for command in PACKAGE:
            spice.command(command)
        for nh in STEPS_NH:
            spice.command(f"alterparam pkg_lvss={nh:.3f}n")
            spice.command("reset")
            spice.run("sp lin 1 2.45g 2.45g")
            gain = 20 * np.log10(abs(spice.vector("s_2_1")[0]))
            spice.run("sp lin 391 0.5g 20g")
            k, _ = trimmed.rollett(*(spice.vector(f"s_{a}_{b}") for a, b in ("11", "12", "21", "22")))
            at = int(np.argmin(k))
            rows.append((nh, gain, float(k[at]), float(spice.vector("frequency").real[at]) / 1e9))
    stable = 0.0
    for nh, _, k, _ in rows:
        if k <= 1:
            break
        stable = nh
    return rows, stable


def function_pout(name):
    """Output power from +3 dBm available at ss_hot (the locked row function needs 12 dBm)."""
    folder, code, vdd = corner_run("ss_hot")
    edits = VARIANTS[name][0]
    work = ROOT / "build/ground" / "variants" / f"{name}.function"
    work.mkdir(parents=True, exist_ok=True)
    cells = work / "cells.spice"
    cells.write_text(edited_cells((folder / "cells.spice").read_text(), edits))
    text = trimmed.compose("function", str(folder / "header.spice"), str(cells), code, vdd)
    deck = work / "function.sp"
    deck.write_text(text)
    trimmed.run_ngspice(deck, work)
    return trimmed.post_function(work, trimmed.deck_params(text), None, None)["pout_dbm"]


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--variants", default=",".join(VARIANTS))
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("-j", type=int, default=8)
    args = parser.parse_args()
    names = args.variants.split(",")
    corners = [c for c in args.corners.split(",") if any(c in VARIANTS[n][1] for n in names)]
    with concurrent.futures.ThreadPoolExecutor(max_workers=min(5, args.j)) as pool:
        setups = dict(zip(corners, pool.map(corner_run, corners)))
    jobs = [(name, corner) for name in names for corner in VARIANTS[name][1] if corner in setups]
    with concurrent.futures.ProcessPoolExecutor(max_workers=args.j) as pool:
        sweeps = dict(zip(jobs, pool.map(sweep, *zip(*[(n, c, setups[c]) for n, c in jobs]))))
        with_function = [name for name in names if VARIANTS[name][2] and "ss_hot" in setups]
        pouts = dict(zip(with_function, pool.map(function_pout, with_function)))
    print("# least K (0.5 to 20 GHz) against the vss bond, extracted core, trimmed; vss 0.05 ohm, vdd 1 nH 0.1 ohm")
    print("| variant | corner | gain at 0 nH dB | gain at 0.2 nH dB | K at 0.1 nH | K at 0.2 nH (GHz) | largest stable nH |")
    print("|---|---|---|---|---|---|---|")
    table = []
    for (name, corner), (rows, stable) in sweeps.items():
        at = {row[0]: row for row in rows}
        k02 = at[0.2]
        print(f"| {name} | {corner} | {rows[0][1]:.2f} | {k02[1]:.2f} | {at[0.1][2]:.2f} | {k02[2]:.2f} ({k02[3]:.1f}) | {stable:.3f} |")
        table += [f"{name},{corner},{nh},{gain:.4f},{k:.4f},{f:.3f}" for nh, gain, k, f in rows]
    print("\n| variant | Pout from +3 dBm at ss_hot, dBm (function row: 12) |")
    print("|---|---|")
    for name, pout in pouts.items():
        print(f"| {name} | {pout:.2f} |")
    (ROOT / "build/ground/ground.csv").write_text("variant,corner,lvss_nh,gain_db,k_min,k_min_ghz\n" + "\n".join(table) + "\n")


if __name__ == "__main__":
    main()
