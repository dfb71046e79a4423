#!/usr/bin/env python3
"""vcas sweep of review finding R4: headroom at ss_cold against the CS drain's stress at ff_hot.

For each vcas (a fraction of VDD, from an ideal source) the schematic of pa_stage with the
product networks (benches/match_in.spice, benches/match_out.spice) is driven by a 50 ohm CW
source at 2.45 GHz, gate at the 4 mA idle voltage of that corner and vcas plus the adaptive-bias
stand-in of loadline.py (+0/+50/+80 mV as drive rises):

    ss_cold: compression at the 12 dBm point, the CS drain voltage where the drain current peaks
             at 50 mA (R4 keeps 0.3 V there), PAE at the 12 dBm point
    ff_hot:  the CS drain's peak voltage over every drive up to +10 dBm available (locked row
             cs_drain: at most 1.8 V)

    python3 benches/sweeps/vcas.py                     # from the repository root; table on stdout
    python3 benches/sweeps/vcas.py --k 0.58,0.60,0.62
"""
import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from loadline import ROOT, SS_DBM, Bench, cw_sweep, idle_gate, point_12dbm  # noqa: E402



def at_current(rows, i_ma):
    """CS drain voltage at the instant of the drain-current peak, interpolated to a peak of i_ma."""
    pts = sorted((r["id_peak_ma"], r["vcs_at_idpeak_v"]) for r in rows)
    ids, vcs = zip(*pts)
    if not ids[0] <= i_ma <= ids[-1]:
        return None
    return float(np.interp(i_ma, ids, vcs))


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--k", default="0.55,0.57,0.59,0.60,0.61,0.6154,0.62", help="vcas / VDD values")
    ap.add_argument("--run", default=str(ROOT / "build/sweeps/vcas"), help="run folder")
    args = ap.parse_args()
    ks = [float(x) for x in args.k.split(",")]
    bench = Bench(args.run)
    nets = bench.run / "networks.spice"
    nets.write_text((ROOT / "benches/match_in.spice").read_text() + (ROOT / "benches/match_out.spice").read_text())
    cold = [SS_DBM] + list(range(-8, 4))
    hot = [SS_DBM] + list(range(-8, 4)) + [6, 8, 10]
    print("# vcas sweep (R4), schematic pa_stage, product networks, vcas ideal at k x VDD")
    print("| vcas/VDD | vcas ss_cold V | vcas ff_hot V | comp ss_cold dB | PAE ss_cold % | CS drain at 50 mA peak, ss_cold V "
          "| CS drain min at 12 dBm, ss_cold V | Pout +3 dBm ss_cold dBm | CS drain peak to +10 dBm, ff_hot V "
          "| CS drain peak at 12 dBm, ff_hot V | d max ff_hot V |")
    print("|---|---|---|---|---|---|---|---|---|---|---|")
    for k in ks:
        vg, _ = idle_gate(bench, ["ss_cold", "ff_hot"], k)
        sc = cw_sweep(bench, "ss_cold", cold, vg["ss_cold"], k, nets, f"k{k:.3f}")
        fh = cw_sweep(bench, "ff_hot", hot, vg["ff_hot"], k, nets, f"k{k:.3f}")
        p_sc, p_fh = point_12dbm(sc), point_12dbm(fh)
        v50 = at_current(sc, 50.0)
        fmt = lambda v, spec="{:.3f}": "n/a" if v is None else spec.format(v)  # noqa: E731
        print(f"| {k:.4f} | {3.0*k:.3f} | {3.6*k:.3f} | {fmt(p_sc and p_sc['compression_db'], '{:.2f}')} "
              f"| {fmt(p_sc and p_sc['pae_pct'], '{:.1f}')} | {fmt(v50)} | {fmt(p_sc and p_sc['vcs_min_v'])} "
              f"| {sc[-1]['pout_dbm']:.2f} | {max(r['vcs_peak_v'] for r in fh):.3f} | {fmt(p_fh and p_fh['vcs_peak_v'])} "
              f"| {max(r['vd_max_v'] for r in fh):.2f} |", flush=True)


if __name__ == "__main__":
    main()
