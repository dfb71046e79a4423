#!/usr/bin/env python3
"""One bench deck on a part trimmed by the product procedure: python3 benches/trimmed.py BENCH"""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path[:0] = [str(ROOT), str(HERE)]

import rawfile  # noqa: E402
import tester  # noqa: E402
from aucab import bias, rf, trim  # noqa: E402
from ngshared import ERROR, Session, SpiceError  # noqa: E402

SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
# The adaptive bias's sense device M1: its gate, drain and source nets inside adaptive_bias.
M1_NETS = ("a", "d1", "s1")
# The large deck's staircase (dBm available), as its PWL source writes it; checked against v(env).
LARGE_STEPS_DBM = (-20, -15, -10, -6, -4, -3, -2, -1, 0, 1, 2, 3, 4, 5, 6, 7, 8, 9, 10)
# Ratings across a device's terminals: thin oxide 1.8 V; the g5v0d10v5 cascode 5.5 V gate to drain, 10.5 V drain to source.
STRESS_LIMIT_V = {"cs_vgs": 1.8, "cs_vgd": 1.8, "m1_vgs": 1.8, "m1_vgd": 1.8, "cg_vgd": 5.5, "cg_vds": 10.5}
# The large deck's held steps (available dBm): the stated absolute-maximum input and the top of the
# staircase. The bench prints vcas and the drain pin's current (mean and rms, for the straps'
# electromigration budget) at both, once vcas's mean has moved less than VCAS_SETTLED_MV over the
# last tstep of the hold.
HELD_DBM = (3, 10)
VCAS_SETTLED_MV = 0.2
# The drive deck's short staircase (dBm available), around the 12 dBm point.
DRIVE_STEPS_DBM = tuple(range(-6, 4))
# The off deck: the off current must move less than this between the two halves of its window (1 %
# of its row's limit), and a stress may not grow more than OFF_STRESS_GROWTH over the burst's last
# 100 ns against the 100 ns before them.
OFF_DRIFT_A = 10e-9
OFF_STRESS_GROWTH = 0.01


class BenchError(RuntimeError):
    pass


def number(word):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?", word.lower())
    if not match:
        raise BenchError(f"'{word}' is not a number")
    return float(match[1]) * SUFFIX.get(match[2] or "", 1.0)


def deck_params(text):
    """The deck's plain numeric .param values (name: value)."""
    found = {}
    for line in re.findall(r"(?im)^\.param\s+(.*)$", text):
        for name, value in re.findall(r"(\w+)\s*=\s*([-+.\w]+)(?=\s|$)", line):
            try:
                found[name.lower()] = number(value)
            except BenchError:
                pass
    return found


def compose(bench, header, netlist, code, vdd):
    """The deck as ngspice runs it: models, cells, then the bench deck with its includes made absolute,
    at the chosen code. The deck's own default code is replaced, not overridden twice."""
    path = HERE / f"{bench}.sp"
    lines = path.read_text().split("\n")
    body = []
    for line in lines[1:]:
        include = re.match(r"""(?i)^\.include\s+['"]?([^'"\s]+)""", line)
        if include and not os.path.isabs(include[1]):
            line = f'.include "{(path.parent / include[1]).resolve()}"'
        if re.match(r"(?i)^\.param\b", line):
            line = re.sub(r"\bcode\s*=\s*\S+", f"code={code}", line)
        body.append(line)
    text = "\n".join([f"{lines[0]} (trimmed: code {code:04b})", f'.include "{header}"', f'.include "{netlist}"', *body])
    return text + f"\n.param vdd={vdd}\n.end\n"


def run_ngspice(deck_path, folder):
    env = dict(os.environ)
    if "SPICE_USERINIT_DIR" not in env:  # outside signoff: its settings, in a start-up file of our own
        (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\nset norefvalue\n")
        env["SPICE_USERINIT_DIR"] = str(folder)
    done = subprocess.run(["ngspice", "-b", deck_path.name], cwd=folder, env=env, capture_output=True, text=True)
    log = done.stdout + done.stderr
    deck_path.with_suffix(".log").write_text(log)
    errors = [line for line in log.split("\n") if ERROR.search(line)]
    failed = re.findall(r"(?im)^\s*(\S+)\s*=?\s*failed", log) + re.findall(r"(?im)meas\w*\s+\w+\s+(\S+).*failed", log)
    if done.returncode != 0 or errors or failed:
        raise BenchError(f"ngspice failed on {deck_path}: {(errors or failed or ['exit code ' + str(done.returncode)])[0]}")
    return log


def printed(log):
    """The figures that the deck printed itself (print of a scalar: 'name = number')."""
    return {name.lower(): float(value) for name, value in
            re.findall(r"(?m)^(\w+)\s*=\s*([-+]?\d+\.?\d*(?:[eE][-+]?\d+)?)\s*$", log)}


def post_function(folder, params, _log, _ctx):
    wave = rawfile.read(folder / "function.raw")
    time = wave["time"]
    pout = rf.pout_w(time, wave["v(load)"], params["ton_from"], params["tstop"])
    g_off = rf.mean_over(time, wave["v(xdut.xcore.g)"], params["toff_from"], params["ton"])
    g_on = rf.mean_over(time, wave["v(xdut.xcore.g)"], params["ton_from"], params["tstop"])
    return {"pout_dbm": rf.dbm(pout), "vg1_rise_mv": 1e3 * (g_on - g_off), "g_off_v": g_off, "g_on_v": g_on}


def _supplies(wave):
    """Every source that feeds the macro, with the current it delivers: vdd (which also feeds IREF),
    the drain feed, and the four code-pin drivers (through their 1 kohm resistors)."""
    supplies = {"vdd": (wave["v(vdd)"], -wave["i(vdd)"]), "feed": (wave["v(feed)"], -wave["i(vfeed)"])}
    for bit in range(4):
        source, pin = wave[f"v(t{bit}s)"], wave[f"v(t{bit})"]
        supplies[f"t{bit}"] = (source, (source - pin) / 1e3)
    return supplies


def staircase(wave, params, steps_dbm):
    """(available dBm, window start, window stop) of each step of a staircase deck (large.sp, drive.sp),
    after checking that the deck's envelope is the step the extractor's list says. A step at P dBm
    may be held longer by a parameter tholdP (large.sp); its window then closes the hold, and every
    later step starts that much later."""
    step_start = params["tfirst"]
    for step, pin_dbm in enumerate(steps_dbm):
        stop = step_start + params["tstep"] + params.get(f"thold{pin_dbm}", 0.0)
        start = stop - params["tstep"] + params["twin"]
        emf = rf.mean_over(wave["time"], wave["v(env)"], start, stop)
        if abs(emf - rf.emf_for_dbm(pin_dbm)) > 1e-6 * max(1.0, emf):
            raise BenchError(f"step {step}: the deck's envelope is {emf:.6g} V, not the {pin_dbm} dBm of the extractor's list")
        yield pin_dbm, start, stop
        step_start = stop


def stress_waves(wave):
    """The voltage across each rated terminal pair, by the names of STRESS_LIMIT_V: the CS device's own
    gate (behind pa_stage's series Rgs) against the macro's vss pin, M1's, and the CG's on its gate bus
    cg (behind Rv)."""
    gate, cs_drain, drain = wave["v(xdut.xcore.xpa.gi)"], wave["v(xdut.xcore.xpa.x)"], wave["v(drain_net)"]
    m1g, m1d, m1s = (wave[f"v(xdut.xcore.xab.{net})"] for net in M1_NETS)
    return {"cs_vgs": gate - wave["v(vss_pin)"], "cs_vgd": gate - cs_drain, "m1_vgs": m1g - m1s, "m1_vgd": m1g - m1d,
            "cg_vgd": wave["v(xdut.xcore.xpa.cg)"] - drain, "cg_vds": drain - cs_drain}


def large_steps(folder, params):
    """The large deck's staircase, step by step (also the model bench's transistor data). Every figure of
    a step, its peak stresses too, is read in the step's window, after vcas and the gate have settled."""
    wave = rawfile.read(folder / "large.raw")
    time = wave["time"]
    supplies = _supplies(wave)
    cs_drain = wave["v(xdut.xcore.xpa.x)"]
    vcas = wave["v(xdut.vcas)"]
    drain_current = -wave["i(vsense)"]  # from the drain feed, through match_out, into the drain pin
    stresses = stress_waves(wave)
    rows = []
    for pin_dbm, start, stop in staircase(wave, params, LARGE_STEPS_DBM):
        pout_w = rf.pout_w(time, wave["v(load)"], start, stop)
        pdc_w = rf.pdc_w(time, supplies, start, stop)
        v1 = rf.fundamental_v(time, wave["v(drain_net)"], start, stop)
        i1 = rf.fundamental_v(time, wave["i(vsense)"], start, stop)
        into_network_w = 0.5 * (v1 * i1.conjugate()).real
        window = (time >= start) & (time <= stop)
        stress = {f"{name}_peak_v": rf.peak_abs(values[window]) for name, values in stresses.items()}
        rows.append({"pin_dbm": pin_dbm, "pout_dbm": rf.dbm(pout_w), "pae_pct": rf.pae_pct(pout_w, rf.watts(pin_dbm), pdc_w),
                     "gain_db": rf.gain_db(rf.dbm(pout_w), pin_dbm), "pdc_mw": 1e3 * pdc_w,
                     "network_eff_pct": 100.0 * pout_w / into_network_w if into_network_w > 0 else math.nan,
                     "g_mean_v": rf.mean_over(time, wave["v(xdut.xcore.g)"], start, stop),
                     "vcas_mean_v": rf.mean_over(time, vcas, start, stop),
                     "drain_ma": 1e3 * rf.mean_over(time, drain_current, start, stop),
                     "drain_rms_ma": 1e3 * math.sqrt(rf.mean_over(time, drain_current ** 2, start, stop)),
                     "vcs_peak_v": float(cs_drain[window].max())} | stress)
    write_csv(folder / "large_steps.csv", rows)
    return rows, wave


def write_csv(path, rows):
    path.write_text("\n".join([",".join(rows[0])] + [",".join(f"{value:.6g}" for value in row.values()) for row in rows]) + "\n")


def vcas_drift_mv(wave, params, pin_dbm):
    """How far vcas's mean moved over the last tstep of the step at pin_dbm: its window against the same
    window one tstep earlier."""
    start, stop = next((start, stop) for at, start, stop in staircase(wave, params, LARGE_STEPS_DBM) if at == pin_dbm)
    time, vcas, back = wave["time"], wave["v(xdut.vcas)"], params["tstep"]
    return 1e3 * (rf.mean_over(time, vcas, start, stop) - rf.mean_over(time, vcas, start - back, stop - back))


def post_large(folder, params, _log, _ctx):
    rows, wave = large_steps(folder, params)
    drifts = {dbm: vcas_drift_mv(wave, params, dbm) for dbm in HELD_DBM}
    for dbm, drift in drifts.items():
        if abs(drift) > VCAS_SETTLED_MV:
            raise BenchError(f"vcas's mean still moves {drift:.2f} mV over the last {params['tstep'] * 1e9:.0f} ns "
                             f"of the {dbm:+d} dBm hold: its stresses would be read before it settles")
    pins = [row["pin_dbm"] for row in rows]
    gains = [row["gain_db"] for row in rows]
    small_signal_gain = rows[0]["gain_db"]
    names = list(STRESS_LIMIT_V)
    # The highest drive step up to which every stress stays within its rating: the absolute-maximum input (R3).
    safe = None
    for row in rows:
        if any(row[f"{name}_peak_v"] > STRESS_LIMIT_V[name] for name in names):
            break
        safe = row["pin_dbm"]
    at_dbm = {row["pin_dbm"]: row for row in rows}
    figures = {"small_signal_gain_db": small_signal_gain, "pout_max_dbm": max(row["pout_dbm"] for row in rows),
               "expansion_db": rf.expansion_db(small_signal_gain, gains),
               "vcs_peak_v": max(row["vcs_peak_v"] for row in rows),
               **{f"{name}_peak_v": max(row[f"{name}_peak_v"] for row in rows) for name in names}}
    for dbm in HELD_DBM:
        figures |= {f"vcas_{dbm}dbm_v": at_dbm[dbm]["vcas_mean_v"], f"vcas_drift_{dbm}dbm_mv": drifts[dbm],
                    f"drain_{dbm}dbm_ma": at_dbm[dbm]["drain_ma"], f"drain_rms_{dbm}dbm_ma": at_dbm[dbm]["drain_rms_ma"]}
    if safe is not None:
        figures["stress_safe_dbm"] = safe
    try:
        at = rf.point_at(pins, [row["pout_dbm"] for row in rows])
    except ValueError as error:
        print(f"note: no 12 dBm point: {error}")
        return figures
    figures |= {"pin_12dbm_dbm": at,
                "pae_pct": rf.value_at(pins, [row["pae_pct"] for row in rows], at),
                "compression_db": rf.compression_db(small_signal_gain, rf.POUT_TARGET_DBM - at),
                "network_eff_pct": rf.value_at(pins, [row["network_eff_pct"] for row in rows], at),
                "g_mean_12dbm_v": rf.value_at(pins, [row["g_mean_v"] for row in rows], at)}
    return figures


def post_off(folder, params, _log, ctx):
    """Off current (the vdd pin and the drain feed, en low, RF off), the stresses with en low under
    +3 dBm available, the wake from en's rise; the wake with IREF brought up beside en
    (wake_iref.sp); then |S21| and |S22| with en low (off_sp.sp)."""
    wave = rawfile.read(folder / "off.raw")
    time = wave["time"]
    # the current into the macro: its vdd pin's ammeter, and what the drain feed delivers
    supply_a = wave["i(vvdd_pin)"] - wave["i(vfeed)"]
    drain_a = -wave["i(vfeed)"]
    gate = wave["v(xdut.xcore.g)"]
    off_from, off_to = params["toff_from"], params["trf"]
    figures = {"off_current_na": 1e9 * bias.settled_mean(time, supply_a, off_from, off_to, OFF_DRIFT_A),
               "off_vdd_pin_na": 1e9 * bias.settled_mean(time, wave["i(vvdd_pin)"], off_from, off_to, OFF_DRIFT_A),
               "off_feed_na": 1e9 * bias.settled_mean(time, drain_a, off_from, off_to, OFF_DRIFT_A),
               "idle_on_ma": 1e3 * rf.mean_over(time, drain_a, params["ton_from"], params["en_fall"]),
               "g_off_v": rf.mean_over(time, gate, (off_from + off_to) / 2, off_to),
               "vcas_off_v": rf.mean_over(time, wave["v(xdut.vcas)"], (off_from + off_to) / 2, off_to)}
    # the burst: peaks over all of it, edges too; the last 100 ns at full level against the 100 ns before
    burst_from, full_to = params["trf"], params["trf"] + 10e-9 + params["trf_hold"]
    stresses = stress_waves(wave)
    burst = (time >= burst_from) & (time <= full_to + 10e-9)
    last = (time >= full_to - 100e-9) & (time <= full_to)
    before = (time >= full_to - 200e-9) & (time < full_to - 100e-9)
    for name, values in stresses.items():
        if rf.peak_abs(values[last]) > (1 + OFF_STRESS_GROWTH) * rf.peak_abs(values[before]):
            raise BenchError(f"with en low, {name} still grows at the end of the burst ({rf.peak_abs(values[before]):.4f} "
                             f"then {rf.peak_abs(values[last]):.4f} V): its peak would be read short")
        figures[f"off_{name}_peak_v"] = rf.peak_abs(values[burst])
    # the wake
    figures["wake_us"] = 1e6 * bias.wake_s(time, drain_a, gate, params["en_rise"])
    final_from = params["tstop"] - 0.1 * (params["tstop"] - params["en_rise"])
    figures |= {"idle_wake_ma": 1e3 * rf.mean_over(time, drain_a, final_from, params["tstop"]),
                "g_wake_v": rf.mean_over(time, gate, final_from, params["tstop"])}
    # the same wake with IREF off while en is low and ramping up beside it (printed, no row)
    deck = folder / "wake_iref.sp"
    text = compose("wake_iref", ctx["header"], ctx["cells"], ctx["code"], ctx["vdd"])
    deck.write_text(text)
    run_ngspice(deck, folder)
    ramp = rawfile.read(folder / "wake_iref.raw")
    figures["wake_iref_us"] = 1e6 * bias.wake_s(ramp["time"], -ramp["i(vfeed)"], ramp["v(xdut.xcore.g)"],
                                                deck_params(text)["en_rise"])
    # isolation with en low
    deck = folder / "off_sp.sp"
    deck.write_text(compose("off_sp", ctx["header"], ctx["cells"], ctx["code"], ctx["vdd"]))
    sparams = printed(run_ngspice(deck, folder))
    names = ("s21_off_db", "s11_off_db", "s22_off_db")
    if any(name not in sparams for name in names):
        raise BenchError(f"off_sp printed no {' or '.join(name for name in names if name not in sparams)}")
    return figures | {name: sparams[name] for name in names}


def post_startup(folder, _params, _log, _ctx):
    wave = rawfile.read(folder / "startup.raw")
    return {"settle_us": 1e6 * bias.settle_s(wave["time"], -wave["i(vfeed)"])}


def post_loop(folder, _params, _log, _ctx):
    wave = rawfile.read(folder / "loop.raw")
    gain = -wave["v(xdut.xcore.xrm.lbrk_ret)"] / wave["v(xdut.xcore.xrm.lbrk_g)"]
    return {"pm_deg": bias.phase_margin_deg(wave["frequency"].real, gain)}


# The replica mirror's source follower, whose gate the loop bench breaks: its drain, gate and source
# nets. An extraction writes it finger by finger, under other names and with drain and source in
# either order, so it is found by its nets.
FOLLOWER_NETS = ("vdd", "fg", "vri")


def loop_break(netlist, folder):
    """A copy of the cells' netlist with the loop-gain probe in the replica mirror: the follower's gate
    moved to lbrk_g, 1 H from its driving net (renamed lbrk_ret by a 0 V link), 1 V AC through 1 F."""
    text = Path(netlist).read_text()
    inside, out, fingers = False, [], 0
    for line in text.split("\n"):
        words = line.split()
        if words[:2] and words[0].lower() == ".subckt":
            inside = words[1].lower() == "replica_mirror"
        elif words and words[0].lower() == ".ends":
            if inside and fingers:
                gate = FOLLOWER_NETS[1]
                out += [f"Vlbrk {gate} lbrk_ret 0", "Llbrk lbrk_ret lbrk_g 1", "Clbrk lbrk_g lbrk_ac 1",
                        "Vlbrk_ac lbrk_ac 0 dc 0 ac 1"]
            inside = False
        elif inside and len(words) > 5 and words[0][0].lower() == "x" and "nfet_g5v0d10v5" in words[5] \
                and words[2].lower() == FOLLOWER_NETS[1] \
                and {words[1].lower(), words[3].lower()} == {FOLLOWER_NETS[0], FOLLOWER_NETS[2]}:
            words[2] = "lbrk_g"
            line = " ".join(words)
            fingers += 1
        out.append(line)
    if not fingers:
        raise BenchError(f"no follower (nets {' '.join(FOLLOWER_NETS)}) in the replica_mirror of {netlist}")
    copy = folder / "cells_loop_break.spice"
    copy.write_text("\n".join(out))
    return copy


def rollett(s11, s12, s21, s22):
    """Rollett's K and |delta| at each frequency."""
    delta = s11 * s22 - s12 * s21
    k = (1 - abs(s11) ** 2 - abs(s22) ** 2 + abs(delta) ** 2) / (2 * abs(s12 * s21))
    return k, abs(delta)


def driven_copy(netlist, folder):
    """A copy of the cells' netlist in which a DC current source from vdd into the adaptive bias's
    node vg1 stands for what its second stage M2 pushes there under drive (param idrive_ua, 0 by
    default). It is a probe of this bench's copy only, as the loop bench's break is: the product
    netlist is untouched."""
    text = Path(netlist).read_text()
    end = re.search(r"(?im)^\.ends\s+adaptive_bias\b", text)
    if not end or not re.search(r"(?im)^\.subckt\s+adaptive_bias\s", text):
        raise BenchError(f"no subcircuit adaptive_bias in {netlist}")
    probe = "* bench probe: the second stage's drive current, forced\nIdriven vdd vg1 dc {idrive_ua * 1u}\n"
    copy = folder / "cells_driven.spice"
    copy.write_text(".param idrive_ua=0\n" + text[:end.start()] + probe + text[end.start():])
    return copy


def post_sp(folder, _params, log, ctx):
    """The deck's own figures (idle bias, and code 1111), then K and |delta| at the bias that drive
    raises: the CS gate's DC, RF off, brought to its mean at the 12 dBm point (found by the short
    staircase of drive.sp at this corner) by forcing the adaptive bias's drive current into vg1."""
    figures = printed(log)
    # 1. the gate's mean at the 12 dBm point
    deck = folder / "drive.sp"
    deck.write_text(compose("drive", ctx["header"], ctx["cells"], ctx["code"], ctx["vdd"]))
    run_ngspice(deck, folder)
    params = deck_params(deck.read_text())
    wave = rawfile.read(folder / "drive.raw")
    pins, pouts, gates = [], [], []
    for pin_dbm, start, stop in staircase(wave, params, DRIVE_STEPS_DBM):
        pins.append(pin_dbm)
        pouts.append(rf.dbm(rf.pout_w(wave["time"], wave["v(load)"], start, stop)))
        gates.append(rf.mean_over(wave["time"], wave["v(xdut.xcore.g)"], start, stop))
    at = rf.point_at(pins, pouts)
    target = rf.value_at(pins, gates, at)
    # 2. the drive current that holds the gate's DC there, RF off (an operating point sets a bias;
    #    no figure of current is read from it)
    cells = driven_copy(ctx["cells"], folder)
    text = re.sub(r"(?ims)^\.control\b.*?^\.endc\b", "", compose("sp", ctx["header"], cells, ctx["code"], ctx["vdd"]))
    with Session() as spice:
        spice.load(text)

        def gate_dc(drive_ua):
            spice.command(f"alterparam idrive_ua={drive_ua:.9g}")
            spice.command("reset")
            spice.run("op")
            return float(spice.vector("v(xdut.xcore.g)")[0])

        low, high = 0.0, 400.0
        if gate_dc(low) >= target:
            raise BenchError(f"the gate's idle DC already reaches its mean at 12 dBm ({target:.4f} V)")
        if gate_dc(high) < target:
            raise BenchError(f"{high} uA of drive current does not raise the gate to {target:.4f} V")
        for _ in range(24):
            middle = (low + high) / 2
            low, high = (middle, high) if gate_dc(middle) < target else (low, middle)
        gate = gate_dc(high)
        spice.run("sp lin 191 0.5g 10g")
        k, delta = rollett(*(spice.vector(f"s_{a}_{b}") for a, b in ("11", "12", "21", "22")))
    (folder / "sp_driven.log").write_text("\n".join(spice.log) + "\n")
    return figures | {"pin_12dbm_dbm": at, "g_12dbm_v": target, "idrive_ua": high, "g_driven_v": gate,
                      "k_min_driven": float(k.min()), "delta_max_driven": float(delta.max())}


def post_macro_large(folder, params, _log, _ctx):
    """Pout and PAE at the 12 dBm point, from the load and the supplies alone: the macro's flat
    extraction has none of the leaves' inner nets that the large bench's other figures read."""
    wave = rawfile.read(folder / "large.raw")
    time, supplies = wave["time"], _supplies(wave)
    pins, pouts, paes = [], [], []
    for pin_dbm, start, stop in staircase(wave, params, LARGE_STEPS_DBM):
        pout_w = rf.pout_w(time, wave["v(load)"], start, stop)
        pins.append(pin_dbm)
        pouts.append(rf.dbm(pout_w))
        paes.append(rf.pae_pct(pout_w, rf.watts(pin_dbm), rf.pdc_w(time, supplies, start, stop)))
    figures = {"pout_max_dbm": max(pouts)}
    try:
        at = rf.point_at(pins, pouts)
    except ValueError as error:
        print(f"note: no 12 dBm point: {error}")
        return figures
    return figures | {"pin_12dbm_dbm": at, "pae_pct": rf.value_at(pins, paes, at)}


POST = {"function": post_function, "large": post_large, "sp": post_sp, "startup": post_startup, "loop": post_loop,
        "off": post_off, "large_package": post_large, "macro_large": post_macro_large}
# Benches that run another's deck with the package of the sp bench's second pass: the macro's vss
# on 0.2 nH and 0.05 ohm, vdd on 1 nH and 0.1 ohm. large_package runs outside CI
# (benches/package.toml); macro_large runs on the drawn macro's own extraction
# (signoff/aucab_macro.toml), trimmed through macro_routed.spice, with the deck's inner probes left out.
ON_PACKAGE = {"large_package": "large", "macro_large": "large"}
ON_MACRO = ("macro_large",)
PACKAGE_PARAMS = ".param pkg_lvss=0.2n pkg_rvss=0.05 pkg_lvdd=1n pkg_rvdd=0.1"


def main():
    if len(sys.argv) != 2 or sys.argv[1] not in POST:
        sys.exit(f"usage: trimmed.py {{{'|'.join(POST)}}}")
    bench = sys.argv[1]
    header, netlist, folder = tester.environment_paths()
    vdd = float(os.environ["SIGNOFF_VDD"])
    # 1. the product trim at 27 C, 3.3 V
    routed = "macro_routed.spice" if bench in ON_MACRO else "routed.spice"
    part = tester.SimulatedTester(header, netlist, folder / "trim", routed)
    try:
        part.set_conditions(27.0, 3.3)
        result = trim.trim(part.measure)
    except trim.TrimError as error:
        sys.exit(f"trim stopped: {error.reason}")
    finally:
        part.close()
    temp, supply = part.readback["trim"]
    print(f"trim_code = {result.code}\ntrim_drain_ma = {result.drain_ma:.6g}\ntrim_temp_c = {temp:.6g}\ntrim_vdd_v = {supply:.6g}")
    # 2. the plain deck at the chosen code, at this corner
    source = ON_PACKAGE.get(bench, bench)
    deck = folder / f"{source}.sp"
    cells = loop_break(netlist, folder) if bench == "loop" else netlist
    text = compose(source, header, cells, result.code, vdd)
    if bench in ON_MACRO:
        macro = text.replace('fixture.spice"', 'macro_fixture.spice"')
        text = "\n".join(line for line in macro.split("\n") if "xdut." not in line)
        if macro.count("macro_fixture.spice") != 1:
            raise BenchError(f"the {source} deck does not include fixture.spice once")
    if bench in ON_PACKAGE:
        text = text.replace("\n.end\n", f"\n{PACKAGE_PARAMS}\n.end\n")
    deck.write_text(text)
    log = run_ngspice(deck, folder)
    # 3. its figures
    context = {"header": header, "cells": cells, "code": result.code, "vdd": vdd}
    figures = POST[bench](folder, deck_params(text), log, context)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, tester.TesterError, SpiceError, ValueError) as error:
        sys.exit(f"{Path(sys.argv[0]).name}: {error}")
