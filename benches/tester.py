"""The production tester, simulated: Aucab on a test fixture in one ngspice session.

The fixture is the tester's socket: RF input terminated in 50 ohm through match_in, RF off; the
drain feed a supply of its own at the supply voltage, through match_out's choke, so the meter reads
the drain current alone; IREF from a 10 uA current source; each code pin driven to 0 or vdd, and
en to vdd, through 1 kohm and a 1 pF line; the supplies ramp up in 1 us. The session holds one
circuit, so one mismatch draw, for the trim and for the point that follows it (R8).

    tester = SimulatedTester(header, netlist, folder)
    tester.set_conditions(27, 3.3)
    result = trim.trim(tester.measure)      # reads codes 0000..1111 from one stepped transient
    tester.set_conditions(-40, 3.0)
    figures = tester.point(result.code)

Read-backs (R8): every phase reads the temperature and the supply back from the simulator (a
behavioural source of `temper`, and the mean of the vdd node), and a read-back that differs from
what was asked stops the run.
"""

import math
import os
from pathlib import Path

import sys

from ngshared import Session, SpiceError

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from aucab.trim import Reading  # noqa: E402

SENTINEL_MA = -1.0      # written into each reading before it is measured (R9)
T_RAMP = 1e-6           # supply ramp
T_SETTLE = 10e-6        # from the start of the ramp until the first code is read
T_CODE = 2e-6           # each code held this long; its reading is the mean over the second half
T_POINT = 12e-6         # a point's transient: ramp, settle, then the mean over the last 2 us
T_POINT_READ = 2e-6

# Nets that the idle bench reads (inner nets of the macro as instantiated here as xdut).
PROBES = {
    "gate": "xdut.xcore.g",
    "vrep": "xdut.xcore.vrep",
    "vcas": "xdut.vcas",
    "gain_cs_drain": "xdut.xcore.xpa.x",
    "replica_cs_drain": "xdut.xcore.xrm.rcs_d",
}

FIXTURE = """
* ---- the tester's fixture ----
.param code=8 sweep=0 tstart={t_settle} tstep={t_code} tramp={t_ramp}
* supplies: vdd and the drain feed, each its own source, ramped together
Vdd vdd 0 PWL(0 0 {{tramp}} {{vdd}})
Vfeed feed 0 PWL(0 0 {{tramp}} {{vdd}})
* IREF: 10 uA into the iref pin, ramped with the supply
Iref vdd iref PWL(0 0 {{tramp}} 10u)
* the code the tester sets: fixed, or stepped 0000..1111 from tstart, one code each tstep
Bcode codev 0 V='sweep > 0.5 ? max(0, min(15, floor((time - tstart) / tstep))) : code'
Bt0 t0s 0 V='v(vdd) * (floor(v(codev)) - 2 * floor(v(codev) / 2))'
Bt1 t1s 0 V='v(vdd) * (floor(v(codev) / 2) - 2 * floor(v(codev) / 4))'
Bt2 t2s 0 V='v(vdd) * (floor(v(codev) / 4) - 2 * floor(v(codev) / 8))'
Bt3 t3s 0 V='v(vdd) * (floor(v(codev) / 8) - 2 * floor(v(codev) / 16))'
Rt0 t0s t0 1k
Rt1 t1s t1 1k
Rt2 t2s t2 1k
Rt3 t3s t3 1k
Ct0 t0 0 1p
Ct1 t1 0 1p
Ct2 t2 0 1p
Ct3 t3 0 1p
* en high: it follows the supply, through 1 kohm and a 1 pF line
Ben ens 0 V='v(vdd)'
Ren ens en 1k
Cen en 0 1p
* RF off: the 50 ohm source at 0 V, through match_in
Vrf rfsrc 0 0
Rsrc rfsrc src 50
xmin src rfin 0 match_in
* the part
xdut rfin rfout vdd 0 iref t0 t1 t2 t3 en aucab_routed
* the load: match_out (choke from the feed, L-match) into 50 ohm
xmout rfout feed load 0 match_out
Rload load 0 50
* read-back of the simulator's temperature (R8)
Btemp tread 0 V='temper'
"""


class TesterError(RuntimeError):
    pass


def deck(header, netlist, routed="routed.spice"):
    """The whole fixture deck: models, the leaf cells, the SPICE levels and networks, the socket.
    routed is the part's level: routed.spice, or macro_routed.spice around the macro's extraction."""
    lines = ["* Aucab on the simulated tester",
             f'.include "{header}"',
             f'.include "{netlist}"']
    for name in (routed, "match_in.spice", "match_out.spice"):
        lines.append(f'.include "{ROOT / "benches" / name}"')
    lines.append(FIXTURE.format(t_settle=T_SETTLE, t_code=T_CODE, t_ramp=T_RAMP))
    return "\n".join(lines)


def check_readback(phase, asked_temp_c, read_temp_c, asked_vdd_v, read_vdd_v):
    """A lost override (R8) shows here: the simulator ran at another temperature or supply than asked."""
    if not (math.isfinite(read_temp_c) and abs(read_temp_c - asked_temp_c) < 0.01):
        raise TesterError(f"{phase}: asked {asked_temp_c} C, the simulator read back {read_temp_c} C")
    if not (math.isfinite(read_vdd_v) and abs(read_vdd_v - asked_vdd_v) < 1e-3):
        raise TesterError(f"{phase}: asked {asked_vdd_v} V, the simulator read back {read_vdd_v} V")


class SimulatedTester:
    def __init__(self, header, netlist, folder, routed="routed.spice"):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        self.text = deck(header, netlist, routed)
        (self.folder / "tester.sp").write_text(self.text + "\n.end\n")
        self.spice = Session()
        self.spice.load(self.text)
        self.temp_c, self.vdd_v = None, None
        self.readings, self.readback = {}, {}

    def close(self):
        (self.folder / "tester.log").write_text("\n".join(self.spice.log) + "\n")

    def set_conditions(self, temp_c, vdd_v):
        # Order matters: reset re-reads the circuit and would drop a temperature set before it.
        self.spice.command(f"alterparam vdd={vdd_v}")
        self.spice.command("reset")
        self.spice.command(f"option temp={temp_c}")
        self.temp_c, self.vdd_v = temp_c, vdd_v
        self.readings = {}

    def _window_mean(self, time, values, start, stop):
        inside = (time >= start) & (time <= stop)
        if inside.sum() < 3:
            return math.nan
        t, v = time[inside], values[inside]
        return float(((v[1:] + v[:-1]) * (t[1:] - t[:-1])).sum() / 2 / (t[-1] - t[0]))

    def _echo(self, time, stop):
        """The code that the part's pins carried at the end of a window (just before the next code), at vdd/2."""
        bits, at = 0, min(time.searchsorted(stop - 0.02 * T_CODE), len(time) - 1)
        for bit in range(4):
            level = self.spice.vector(f"v(t{bit})")[at]
            bits |= (level > self.vdd_v / 2) << bit
        return bits

    def _readback(self, phase, time, start, stop):
        temp = self._window_mean(time, self.spice.vector("v(tread)"), start, stop)
        vdd = self._window_mean(time, self.spice.vector("v(vdd)"), start, stop)
        check_readback(phase, self.temp_c, temp, self.vdd_v, vdd)
        self.readback[phase] = (temp, vdd)

    def sweep(self, phase="trim"):
        """One stepped transient: codes 0000..1111 in turn; each reading from its window (R9 sentinel),
        and vdd's own current in the same windows (vdd_ma)."""
        self.spice.command("alterparam sweep=1")
        self.spice.command("reset")
        self.spice.command(f"option temp={self.temp_c}")
        stop = T_SETTLE + 16 * T_CODE
        self.spice.run(f"tran 5n {stop:.6g} 0 20n")
        time = self.spice.vector("time")
        feed = -self.spice.vector("i(vfeed)")
        vdd = -self.spice.vector("i(vdd)")
        self._readback(phase, time, T_SETTLE, stop)
        self.vdd_ma = {}
        for code in range(16):
            self.readings[code] = Reading(code, SENTINEL_MA)
            start, end = T_SETTLE + (code + 0.5) * T_CODE, T_SETTLE + (code + 1) * T_CODE
            mean = self._window_mean(time, feed, start, end)
            if math.isfinite(mean):
                self.readings[code] = Reading(self._echo(time, end), 1e3 * mean)
            self.vdd_ma[code] = 1e3 * self._window_mean(time, vdd, start, end)
        self.spice.command("alterparam sweep=0")

    def measure(self, code):
        """The instrument for trim.trim: the reading of one code (the sweep runs on the first call)."""
        if not self.readings:
            self.sweep()
        return self.readings.get(code)

    def point(self, code, phase="point"):
        """RF off at the present conditions and a fixed code: means over the last 2 us of a power-up."""
        self.spice.command(f"alterparam code={code}")
        self.spice.command("alterparam sweep=0")
        self.spice.command("reset")
        self.spice.command(f"option temp={self.temp_c}")
        self.spice.run(f"tran 5n {T_POINT:.6g} 0 20n")
        time = self.spice.vector("time")
        start, stop = T_POINT - T_POINT_READ, T_POINT
        self._readback(phase, time, start, stop)
        echo = self._echo(time, stop)
        if echo != code:
            raise TesterError(f"{phase}: asked code {code:04b}, the pins carried {echo:04b}")
        mean = lambda name: self._window_mean(time, self.spice.vector(name), start, stop)
        feed_a, vdd_a = -mean("i(vfeed)"), -mean("i(vdd)")
        # every supply: vdd (which also feeds IREF), the drain feed, and the four code-pin drivers
        pins_w = sum(self._window_mean(time, self.spice.vector(f"v(t{bit}s)") * (self.spice.vector(f"v(t{bit}s)")
                                       - self.spice.vector(f"v(t{bit})")) / 1e3, start, stop) for bit in range(4))
        figures = {"drain_ma": 1e3 * feed_a,
                   "quiescent_mw": 1e3 * (self.vdd_v * feed_a + self.vdd_v * vdd_a + pins_w),
                   "vdd_ma": 1e3 * vdd_a}
        for name, net in PROBES.items():
            figures[f"{name}_v"] = mean(f"v({net})")
        figures["vds_gap_mv"] = 1e3 * abs(figures["replica_cs_drain_v"] - figures["gain_cs_drain_v"])
        figures["gate_offset_mv"] = 1e3 * (figures["gate_v"] - figures["vrep_v"])
        # The settled check: the drain current over the first and second halves of the read window.
        early = -self._window_mean(time, self.spice.vector("i(vfeed)"), start, start + T_POINT_READ / 2)
        late = -self._window_mean(time, self.spice.vector("i(vfeed)"), start + T_POINT_READ / 2, stop)
        if not (abs(early - late) <= 0.002 * abs(late)):
            raise TesterError(f"{phase}: the drain current is still moving ({1e3 * early:.4f} then {1e3 * late:.4f} mA)")
        return figures


def environment_paths():
    """$SIGNOFF_HEADER, $SIGNOFF_NETLIST and $SIGNOFF_DIR, which signoff sets for a command bench."""
    try:
        return tuple(Path(os.environ[name]) for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"))
    except KeyError as missing:
        raise TesterError(f"{missing} is not set: run this bench through signoff (signoff sim ...)") from None
