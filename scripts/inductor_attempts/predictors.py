#!/usr/bin/env python3
"""Largest stable drive at code 15: phase-implied L/tau and the resonance margin against the kicks."""

import math
from summarize import CORNERS, load, resonance

PAIRS = {"A1": ["A1", "A1x", "A1p"], "A2": ["A2"], "A3": ["A3"], "A4": ["A4"], "A5": ["A5"], "A6": ["A6"],
         "A7": ["A7"], "A8": ["A8"], "A9": ["A9"], "A10": ["A10", "chosen_bracket"], "A11": ["A11", "A11_bracket"]}


def main():
    records = load([])
    print("attempt corner   L100k(uH)  tau(ns)  L/tau(kOhm)  -Re(Z) at resonance(kOhm)  f_res(MHz)  kick: stable / first failing Rs (kOhm)")
    for name, parts in PAIRS.items():
        results = [r for part in parts if part in records for r in records[part]["results"]]
        for corner in CORNERS:
            phase = [r for r in results if r["bench"] == "phase" and r["corner"] == corner and r["code"] == 15]
            res = None
            for r in phase:
                found = resonance(r["folder"]) if "fres_hz" not in r["figures"] else None
                if found and found["re_ohm"] is not None:
                    res = found
            f = phase[0]["figures"]
            tau = math.tan(math.radians(f["phase_500k_deg"] - 90)) / (2 * math.pi * 500e3)
            kicks = sorted((r["rs_kohm"], r["status"] == 0 and r["figures"].get("ring_ratio", 1) <= 0.1)
                           for r in results if r["bench"] == "kick" and r["corner"] == corner and r["code"] == 15)
            stable = max([rs for rs, ok in kicks if ok], default=None)
            failing = min([rs for rs, ok in kicks if not ok], default=None)
            print(f"{name:7s} {corner:8s} {f['l100_h'] * 1e6:9.2f}  {tau * 1e9:7.2f}  {f['l100_h'] / tau / 1e3:11.1f}  "
                  f"{(-res['re_ohm'] / 1e3 if res else float('nan')):25.1f}  {(res['f_hz'] / 1e6 if res else float('nan')):10.2f}  "
                  f"{stable} / {failing}")


if __name__ == "__main__":
    main()
