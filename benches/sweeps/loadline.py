#!/usr/bin/env python3
"""Swept-load run of review finding R5: choose the load line that match_out presents at the drain.

For each load line R_L the output network (the choke, which also resonates the drain capacitance,
and a series MIM to the 50 ohm load) and the input L-match (series MIM from the source, shunt
inductor at rfin, Cin of pa_stage folded in) are designed at tt from the bare stage's two-port,
then the schematic of pa_stage is driven by a 50 ohm CW source at 2.45 GHz in transient:

    compression at ss_cold, PAE at ff_cold and ff_hot (at the 12 dBm point), gain at ss_hot (.sp)

    python3 benches/sweeps/loadline.py                 # from the repository root; table on stdout
    python3 benches/sweeps/loadline.py --rl 75,85 --kvcas 0.60

Bench (the same in vcas.py): vcas from an ideal source at kvcas x VDD (the sweep variable of
R4), the gate biased from an ideal source through 4 kohm (the adaptive bias's Rg, so g sees the
same load as in the macro) at the voltage that gives 4 mA idle drain current at that corner
(found by a transient, checked by a second one), plus a rise standing in for the adaptive bias:
+0 mV up to -10 dBm available, +50 mV above, +80 mV from +3 dBm.  Inductors are ideal L with a
series R for Q = 15 at every frequency; capacitors are the kit's cap_mim_m3_1.  Pout is the
2.45 GHz fundamental in the 50 ohm load by a DFT over the last 10 whole periods; PAE counts the
drain feed (the ideal vcas and gate sources stand in for blocks that draw about 0.6 mA from vdd,
which the large bench of the macro counts).
"""
import argparse
import re
import subprocess
import sys
import threading
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))
from header import CORNERS  # noqa: E402  (process, vdd, temp, passives) per corner

F0 = 2.45e9
T0 = 1 / F0
W0 = 2 * np.pi * F0
Z0 = 50.0
Q_L = 15.0
RG = 4e3             # ohm, the adaptive bias's gate resistor, standing in as the bench's bias feed
IDLE_A = 4e-3        # idle drain current the gate voltage is set for
SAMPLES = 128        # transient samples per RF period (the DFT uses whole periods)
PERIODS = 10         # periods in the DFT window
T_STOP = 100e-9      # CW run length: about 5 time constants of Rg with the gate-node capacitance
SS_DBM = -20.0       # small-signal drive for the transducer gain
MIM_CA = 2e-15       # F/um2, cap_mim_m3_1 at nominal; its W and L grow by 0.15 um in the model
MIM_MAX = 30.0       # um, largest side used for one MIM instance


def rise_v(pin_dbm, schedule=True):
    """Gate-voltage rise standing in for the adaptive bias (+0, +50, +80 mV as drive rises);
    schedule False holds the idle gate voltage at every drive (no help from the adaptive bias)."""
    if not schedule or pin_dbm <= -10:
        return 0.0
    return 0.05 if pin_dbm < 3 else 0.08


class Bench:
    """Run folder, kit headers, the schematic netlist of pa_stage and a pool of two ngspice workers."""

    def __init__(self, run_dir):
        self.run = Path(run_dir).resolve()
        self.lock = threading.Lock()
        for w in ("w0", "w1"):
            (self.run / w).mkdir(parents=True, exist_ok=True)
            (self.run / w / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")
        subprocess.run(["make", "-s", "build/cells/pa_stage.spice"], cwd=ROOT, check=True)
        text = (ROOT / "build/cells/pa_stage.spice").read_text()
        text = re.sub(r"^\*\*(\.subckt|\.ends)", r"\1", text, flags=re.M)
        text = re.sub(r"^\.end\s*$", "", text, flags=re.M)
        (self.run / "pa_stage.spice").write_text(text)
        for corner in CORNERS:
            out = subprocess.run([sys.executable, str(ROOT / "benches/header.py"), corner],
                                 check=True, capture_output=True, text=True).stdout
            (self.run / f"{corner}.spice").write_text(out)

    def header(self, corner):
        return f".include {self.run}/{corner}.spice\n.include {self.run}/pa_stage.spice\n"

    def ngspice(self, jobs):
        """jobs: list of (name, deck). Two workers, each in its own folder; returns the logs."""
        logs = {}

        def work(w):
            for name, deck in jobs[w::2]:
                path = self.run / f"w{w}" / f"{name}.sp"
                path.write_text(deck)
                r = subprocess.run(["ngspice", "-b", path.name], cwd=path.parent,
                                   capture_output=True, text=True, timeout=1800)
                logs[name] = r.stdout + r.stderr
                if r.returncode != 0:
                    sys.exit(f"ngspice failed on {path}:\n{logs[name][-2000:]}")

        threads = [threading.Thread(target=work, args=(w,)) for w in (0, 1)]
        for t in threads:
            t.start()
        for t in threads:
            t.join()
        return logs


def measure(log, name):
    found = re.search(rf"^{name}\s*=\s*([-+0-9.eE]+)", log, re.M)
    if not found:
        sys.exit(f"measure {name} missing from the ngspice log")
    return float(found[1])


# ---- idle gate voltage --------------------------------------------------------------------

def idle_gate(bench, corners, kvcas):
    """Gate voltage for 4 mA idle: a slow ramp finds it, a flat transient checks it."""
    ramp = []
    for c in corners:
        ramp.append((f"idle_ramp_{c}", f"""* idle gate voltage by a slow ramp, {c}
{bench.header(c)}
Vfeed d 0 {{vdd}}
Vcas vcas 0 {{{kvcas}*vdd}}
Vb vb 0 pwl(0 0.6 3u 1.05)
Rb vb g {RG}
Rin in 0 50
Xpa in g d vcas 0 pa_stage
.tran 2n 3u
.control
run
let id = -i(vfeed)
meas tran vg_idle find v(g) when id={IDLE_A}
.endc
.end
"""))
    logs = bench.ngspice(ramp)
    vg = {c: measure(logs[f"idle_ramp_{c}"], "vg_idle") for c in corners}
    check = []
    for c in corners:
        check.append((f"idle_flat_{c}", f"""* idle drain current at the found gate voltage, {c}
{bench.header(c)}
Vfeed d 0 {{vdd}}
Vcas vcas 0 {{{kvcas}*vdd}}
Vb vb 0 {vg[c]:.5f}
Rb vb g {RG}
Rin in 0 50
Xpa in g d vcas 0 pa_stage
.tran 1n 400n
.control
run
meas tran idle_ma avg i(vfeed) from=200n to=400n
.endc
.end
"""))
    logs = bench.ngspice(check)
    idle = {c: -1e3 * measure(logs[f"idle_flat_{c}"], "idle_ma") for c in corners}
    return vg, idle


# ---- two-port and network design -----------------------------------------------------------

def twoport(bench, corner, vg, kvcas, name):
    """S-parameters (50 ohm) of the bare stage from 'in' to 'd', ideal bias tees."""
    deck = f"""* two-port of the bare stage, {corner}
{bench.header(corner)}
Vfeed feed 0 {{vdd}}
Lfeed feed d 1m
Vcas vcas 0 {{{kvcas}*vdd}}
Vb vb 0 {vg:.5f}
Rb vb g {RG}
V1 p1 0 dc 0 ac 1 portnum 1 z0 50
C1 p1 in 1
Rdc in 0 1e9
V2 p2 0 dc 0 ac 1 portnum 2 z0 50
C2 p2 d 1
Xpa in g d vcas 0 pa_stage
.control
sp lin 96 0.5e9 10e9
wrdata {name}.dat real(s_1_1) imag(s_1_1) real(s_1_2) imag(s_1_2) real(s_2_1) imag(s_2_1) real(s_2_2) imag(s_2_2)
.endc
.end
"""
    bench.ngspice([(name, deck)])
    return load_s(next(bench.run.glob(f"w*/{name}.dat")))


def load_s(path):
    a = np.loadtxt(path)
    f = a[:, 0]
    s = np.zeros((len(f), 2, 2), complex)
    for k, (i, j) in enumerate([(0, 0), (0, 1), (1, 0), (1, 1)]):
        s[:, i, j] = a[:, 1 + 4 * k] + 1j * a[:, 3 + 4 * k]
    return f, s


def s_to_y(s):
    eye = np.eye(2)
    return np.array([(eye - m) @ np.linalg.inv(eye + m) / Z0 for m in s])


def z_inductor(l_h, w):
    """Ideal L with the series R that gives Q = 15 at every frequency."""
    return w * l_h * (1 / Q_L + 1j)


def solve2(fun, x):
    """Newton's method on two unknowns, a fixed count of steps."""
    x = np.array(x, float)
    for _ in range(40):
        f0 = fun(x)
        jac = np.zeros((2, 2))
        for k in range(2):
            dx = x.copy()
            dx[k] *= 1.0001
            jac[:, k] = (fun(dx) - f0) / (dx[k] - x[k])
        x = x - np.linalg.solve(jac, f0)
    return x


def design_networks(y0, r_load):
    """Output: choke Lch (shunt at d, resonates the drain susceptance) and series Cout to 50 ohm,
    so that the network presents G = 1/R_L at the drain. Input: series Cs from the source and
    shunt Lin at rfin, conjugate to the stage input with that load. Iterated a fixed count."""
    ys = 1 / Z0
    for _ in range(30):
        yout = y0[1, 1] - y0[1, 0] * y0[0, 1] / (y0[0, 0] + ys)

        def out_err(x):
            xc, l_h = x
            y = 1 / (Z0 - 1j * xc) + 1 / z_inductor(l_h, W0)
            return np.array([(y.real - 1 / r_load) * 1e3, (y.imag + yout.imag) * 1e3])
        xc_out, l_ch = solve2(out_err, [np.sqrt(max(Z0 * r_load - Z0 ** 2, 1.0)), 3e-9])
        y_load = 1 / (Z0 - 1j * xc_out) + 1 / z_inductor(l_ch, W0)
        yin = y0[0, 0] - y0[0, 1] * y0[1, 0] / (y0[1, 1] + y_load)

        def in_err(x):
            xc, l_h = x
            y = 1 / (Z0 - 1j * xc) + 1 / z_inductor(l_h, W0)
            return np.array([(y.real - yin.real) * 1e3, (y.imag + yin.imag) * 1e3])
        xc_in, l_in = solve2(in_err, [np.sqrt(max(Z0 / yin.real - Z0 ** 2, 1.0)), 6e-9])
        ys = 1 / (Z0 - 1j * xc_in) + 1 / z_inductor(l_in, W0)
    c_out, c_in = 1 / (W0 * xc_out), 1 / (W0 * xc_in)
    # output-network efficiency at 2.45 GHz: power into 50 ohm over power into the network
    eff = (1 / (Z0 - 1j * xc_out)).real / y_load.real
    return dict(r_load=r_load, l_choke=l_ch, c_out=c_out, c_in=c_in, l_in=l_in, net_eff=eff, z_in=1 / yin)


def mim_instances(c_f, name, top, bottom):
    """cap_mim_m3_1 instances (square, at most 30 um a side) making c_f at nominal 2 fF/um2."""
    count = 1
    while np.sqrt(c_f / count / MIM_CA) - 0.15 > MIM_MAX:
        count += 1
    side = np.sqrt(c_f / count / MIM_CA) - 0.15
    return "\n".join(f"X{name}{k} {top} {bottom} sky130_fd_pr__cap_mim_m3_1 W={side:.2f} L={side:.2f} MF=1 m=1"
                     for k in range(1, count + 1))


def network_text(n):
    """match_in and match_out with the product netlists' names and ports, for one design."""
    q = "2*pi*(hertz>0 ? hertz : 2.45e9)"
    return f"""* networks for R_L = {n['r_load']:.0f} ohm
.subckt match_in src rfin vss
{mim_instances(n['c_in'], 'Cs', 'rfin', 'src')}
Lin rfin nl {n['l_in']:.4e}
RLin nl vss r='{q}*{n['l_in']:.4e}/15'
.ends match_in
.subckt match_out rfout feed load vss
Lch feed nc {n['l_choke']:.4e}
RLch nc rfout r='{q}*{n['l_choke']:.4e}/15'
{mim_instances(n['c_out'], 'Co', 'load', 'rfout')}
.ends match_out
"""


# ---- large-signal CW runs --------------------------------------------------------------------

SAVES = "v(load) v(g) v(d) v(xpa.x) v(xpa.gi) i(vfeed) @m.xpa.xm2.msky130_fd_pr__nfet_g5v0d10v5[id]"


def cw_deck(bench, corner, pin_dbm, vg, kvcas, nets_file, name, divider=False, schedule=True):
    """One CW transient at available power pin_dbm from a 50 ohm source."""
    emf = np.sqrt(8 * Z0 * 1e-3 * 10 ** (pin_dbm / 10))
    step = T0 / SAMPLES
    start = T_STOP - (PERIODS + 1) * T0
    vcas = ("Vdd vdd 0 {vdd}\nXdiv vdd vdd vcas 0 cascode_divider" if divider
            else f"Vcas vcas 0 {{{kvcas}*vdd}}")
    idd = " i(vdd)" if divider else ""
    return f"""* CW at {pin_dbm} dBm available, {corner}
{bench.header(corner)}
.include {nets_file}
Vfeed feed 0 {{vdd}}
{vcas}
Vb vb 0 {vg + rise_v(pin_dbm, schedule):.5f}
Rb vb g {RG}
Vsrc e 0 sin(0 {emf:.6f} {F0} 0 0 0)
Rsrc e src 50
Xin src rfin 0 match_in
Xpa rfin g d vcas 0 pa_stage
Xout d feed load 0 match_out
Rload load 0 50
.save {SAVES}{idd}
.tran {step:.6e} {T_STOP:.6e} {start:.6e} {step:.6e}
.control
run
linearize
wrdata {name}.tr {SAVES}{idd}
.endc
.end
"""


def analyse(path, corner, pin_dbm, divider=False):
    """Figures of one CW run from the last PERIODS whole periods."""
    a = np.loadtxt(path)
    col = lambda k: a[:, 2 * k + 1]  # noqa: E731  wrdata writes (time, value) pairs
    v_load, v_g, v_d, v_x, v_gi, i_feed, i_d = (col(k) for k in range(7))
    i_feed = -i_feed
    n = PERIODS * SAMPLES
    win = slice(a.shape[0] - n, None)
    t = a[win, 0]

    def fundamental(v):
        return 2 * abs(np.sum(v[win] * np.exp(-2j * np.pi * F0 * t))) / n
    vdd = CORNERS[corner][1]
    p_out = fundamental(v_load) ** 2 / (2 * Z0)
    p_in = 1e-3 * 10 ** (pin_dbm / 10)
    p_dc = vdd * i_feed[win].mean()
    if divider:
        p_dc += vdd * -col(7)[win].mean()
    k_pk = np.argmax(i_d[win])
    return dict(pin_dbm=pin_dbm, pout_dbm=10 * np.log10(p_out / 1e-3), gain_db=10 * np.log10(p_out / p_in),
                ifeed_ma=1e3 * i_feed[win].mean(), pdc_mw=1e3 * p_dc, pae_pct=100 * (p_out - p_in) / p_dc,
                vcs_peak_v=v_x[win].max(), vcs_min_v=v_x[win].min(),
                vgs_peak_v=abs(v_gi[win]).max(), vgd_peak_v=abs(v_gi[win] - v_x[win]).max(),
                g_amp_v=fundamental(v_g), g_mean_v=v_g[win].mean(),
                id_peak_ma=1e3 * i_d[win].max(), vcs_at_idpeak_v=v_x[win][k_pk],
                vd_max_v=v_d[win].max(), vd_min_v=v_d[win].min())


def cw_sweep(bench, corner, drives, vg, kvcas, nets_file, tag, divider=False, schedule=True):
    jobs = [(f"{tag}_{corner}_{p:+.0f}", cw_deck(bench, corner, p, vg, kvcas, nets_file,
                                                  f"{tag}_{corner}_{p:+.0f}", divider, schedule)) for p in drives]
    bench.ngspice(jobs)
    return [analyse(next(bench.run.glob(f"w*/{name}.tr")), corner, p, divider)
            for (name, _), p in zip(jobs, drives)]


def point_12dbm(rows):
    """The 12 dBm point, interpolated between drive steps; compression against the -20 dBm gain."""
    ss_gain = next(r["gain_db"] for r in rows if r["pin_dbm"] == SS_DBM)
    for a, b in zip(rows, rows[1:]):
        if a["pout_dbm"] <= 12.0 <= b["pout_dbm"] and b["pin_dbm"] - a["pin_dbm"] <= 1.0:
            x = (12.0 - a["pout_dbm"]) / (b["pout_dbm"] - a["pout_dbm"])
            at = {k: a[k] + x * (b[k] - a[k]) for k in a}
            at["compression_db"] = ss_gain - (12.0 - at["pin_dbm"])
            at["ss_gain_db"] = ss_gain
            return at
    return None


def p1db_dbm(rows):
    """Output power where the transducer gain has fallen 1 dB below the -20 dBm gain."""
    ss_gain = next(r["gain_db"] for r in rows if r["pin_dbm"] == SS_DBM)
    for a, b in zip(rows, rows[1:]):
        if a["gain_db"] > ss_gain - 1.0 >= b["gain_db"]:
            x = (ss_gain - 1.0 - a["gain_db"]) / (b["gain_db"] - a["gain_db"])
            return a["pout_dbm"] + x * (b["pout_dbm"] - a["pout_dbm"])
    return None


def sp_with_networks(bench, corner, vg, kvcas, nets_file, name):
    deck = f"""* .sp with the networks, {corner}
{bench.header(corner)}
.include {nets_file}
Vfeed feed 0 {{vdd}}
Vcas vcas 0 {{{kvcas}*vdd}}
Vb vb 0 {vg:.5f}
Rb vb g {RG}
V1 src 0 dc 0 ac 1 portnum 1 z0 50
V2 load 0 dc 0 ac 1 portnum 2 z0 50
Xin src rfin 0 match_in
Xpa rfin g d vcas 0 pa_stage
Xout d feed load 0 match_out
.control
sp lin 96 0.5e9 10e9
wrdata {name}.dat real(s_1_1) imag(s_1_1) real(s_1_2) imag(s_1_2) real(s_2_1) imag(s_2_1) real(s_2_2) imag(s_2_2)
.endc
.end
"""
    return name, deck


def sp_figures(path):
    f, s = load_s(path)
    delta = s[:, 0, 0] * s[:, 1, 1] - s[:, 0, 1] * s[:, 1, 0]
    k = (1 - abs(s[:, 0, 0]) ** 2 - abs(s[:, 1, 1]) ** 2 + abs(delta) ** 2) / (2 * abs(s[:, 0, 1] * s[:, 1, 0]))
    i0 = np.argmin(abs(f - F0))
    return dict(gain_db=20 * np.log10(abs(s[i0, 1, 0])), k_min=k.min(), k_min_ghz=f[np.argmin(k)] / 1e9,
                delta_max=abs(delta).max(), s11_db=20 * np.log10(abs(s[i0, 0, 0])),
                s22_db=20 * np.log10(abs(s[i0, 1, 1])))


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--rl", default="60,75,85,90,100,110,120", help="load lines, ohm")
    ap.add_argument("--kvcas", type=float, default=0.6154, help="vcas as a fraction of VDD (cascode_divider: 8/13)")
    ap.add_argument("--run", default=str(ROOT / "build/sweeps/loadline"), help="run folder")
    args = ap.parse_args()
    loads = [float(x) for x in args.rl.split(",")]
    bench = Bench(args.run)
    corners = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
    vg, idle = idle_gate(bench, corners, args.kvcas)
    print(f"# swept load (R5), schematic pa_stage, vcas = {args.kvcas:.3f} x VDD (ideal), Q = 15, networks designed at tt")
    print("# idle gate voltage (4 mA): " + ", ".join(f"{c} {vg[c]:.4f} V ({idle[c]:.3f} mA)" for c in corners))
    f, s = twoport(bench, "tt", vg["tt"], args.kvcas, "twoport_tt")
    y0 = s_to_y(s)[np.argmin(abs(f - F0))]
    drives = [SS_DBM] + list(range(-8, 4))
    print("| R_L ohm | Lch nH | Cout pF | Cs_in pF | Lin nH | net eff % | gain ss_hot dB | K min (corner) "
          "| comp ss_cold dB | comp ss_cold, no rise dB | OP1dB ss_cold, no rise dBm | CS drain at Id peak ss_cold V "
          "| Id peak ss_cold mA | PAE ff_cold % | PAE ff_hot % | PAE tt % | Pout +3 dBm ss_cold dBm |")
    print("|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|")
    for r_load in loads:
        n = design_networks(y0, r_load)
        tag = f"rl{r_load:.0f}"
        nets_file = bench.run / f"nets_{tag}.spice"
        nets_file.write_text(network_text(n))
        sp = bench.ngspice([sp_with_networks(bench, c, vg[c], args.kvcas, nets_file, f"sp_{tag}_{c}") for c in corners])
        spf = {c: sp_figures(next(bench.run.glob(f"w*/sp_{tag}_{c}.dat"))) for c in corners}
        kworst = min(corners, key=lambda c: spf[c]["k_min"])
        res = {}
        for c in ("ss_cold", "ff_cold", "ff_hot", "tt"):
            rows = cw_sweep(bench, c, drives, vg[c], args.kvcas, nets_file, tag)
            res[c] = (point_12dbm(rows), rows)
        flat = cw_sweep(bench, "ss_cold", drives, vg["ss_cold"], args.kvcas, nets_file, tag + "flat", schedule=False)
        flat12, op1 = point_12dbm(flat), p1db_dbm(flat)
        fmt = lambda p, k, spec="{:.1f}": "n/a" if p is None else spec.format(p[k])  # noqa: E731
        sc = res["ss_cold"][0]
        print(f"| {r_load:.0f} | {n['l_choke']*1e9:.2f} | {n['c_out']*1e12:.2f} | {n['c_in']*1e12:.2f} | {n['l_in']*1e9:.2f} "
              f"| {100*n['net_eff']:.1f} | {spf['ss_hot']['gain_db']:.2f} | {spf[kworst]['k_min']:.2f} ({kworst}) "
              f"| {fmt(sc, 'compression_db', '{:.2f}')} | {fmt(flat12, 'compression_db', '{:.2f}')} "
              f"| {'n/a' if op1 is None else f'{op1:.2f}'} | {fmt(sc, 'vcs_at_idpeak_v', '{:.3f}')} | {fmt(sc, 'id_peak_ma')} "
              f"| {fmt(res['ff_cold'][0], 'pae_pct')} | {fmt(res['ff_hot'][0], 'pae_pct')} | {fmt(res['tt'][0], 'pae_pct')} "
              f"| {res['ss_cold'][1][-1]['pout_dbm']:.2f} |", flush=True)


if __name__ == "__main__":
    main()
