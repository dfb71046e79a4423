#!/usr/bin/env python3
"""Aucab idle bench: trim at 27 C and 3.3 V, then RF off at the point's own temperature and supply."""

# Trim and point share one ngspice session, so one circuit and one mismatch draw (R8). A bad
# reading, a failed simulation or a read-back that differs from what was asked exits non-zero.

import os
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path[:0] = [str(HERE.parent), str(HERE)]

import tester  # noqa: E402
from aucab import trim  # noqa: E402
from ngshared import SpiceError  # noqa: E402


def main():
    header, netlist, folder = tester.environment_paths()
    temp_c, vdd_v = float(os.environ["SIGNOFF_TEMP"]), float(os.environ["SIGNOFF_VDD"])
    part = tester.SimulatedTester(header, netlist, folder)
    try:
        part.set_conditions(27.0, 3.3)
        try:
            result = trim.trim(part.measure)
        except trim.RejectedPart as rejection:
            # a rejected part is a measured outcome, not a failed run: it has no trimmed figures
            print(f"idle: the trim rejected the part: {rejection.reason}")
            print("trim_rejected = 1")
            return
        part.set_conditions(temp_c, vdd_v)
        trimmed = part.point(result.code, "point")
        untrimmed = part.point(8, "untrimmed")
    finally:
        part.close()
    figures = {
        "trim_rejected": 0,
        "code": result.code,
        "trim_drain_ma": result.drain_ma,
        "drain_ma": trimmed["drain_ma"],
        "untrimmed_ma": untrimmed["drain_ma"],
        "quiescent_mw": trimmed["quiescent_mw"],
        "vds_gap_mv": trimmed["vds_gap_mv"],
        "gate_offset_mv": trimmed["gate_offset_mv"],
        "vrep_v": trimmed["vrep_v"],
        "vcas_v": trimmed["vcas_v"],
        "trim_temp_c": part.readback["trim"][0], "trim_vdd_v": part.readback["trim"][1],
        "point_temp_c": part.readback["point"][0], "point_vdd_v": part.readback["point"][1],
    }
    (folder / "trim_table.csv").write_text("code,drain_ma\n" + "".join(f"{code},{value:.6g}\n" for code, value in enumerate(result.table_ma)))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except trim.TrimError as error:
        sys.exit(f"idle: trim stopped: {error.reason}")
    except (tester.TesterError, SpiceError) as error:
        sys.exit(f"idle: {error}")
