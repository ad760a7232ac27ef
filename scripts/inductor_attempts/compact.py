#!/usr/bin/env python3
"""One line per attempt: worst phase per code and corner, resonance margin, kick verdicts."""

import sys
from summarize import CORNERS, load, resonance


def worst(f):
    return max(f["phase_max_deg"], f["phase_min_deg"], key=lambda p: abs(p - 90))


def main():
    names = sys.argv[1:]
    print("attempt                 | worst phase c0 tt/ss/ff | c8 tt/ss/ff          | c15 tt/ss/ff         "
          "| -Re(Z) at resonance c15 tt/ss/ff (kOhm) | stable Rs c15 tt/ss/ff (kOhm) | c0/c15 kick ratio worst")
    for name, record in load(names).items():
        phase = {(r["corner"], r["code"]): r for r in record["results"] if r["bench"] == "phase"}
        kick = [r for r in record["results"] if r["bench"] == "kick"]
        cells = []
        for code in (0, 8, 15):
            values = []
            for corner in CORNERS:
                r = phase.get((corner, code))
                values.append(f"{worst(r['figures']):5.2f}" if r and "phase_max_deg" in r["figures"] else "  -  ")
            cells.append("/".join(values))
        margins = []
        for corner in CORNERS:
            r = phase.get((corner, 15))
            res = resonance(r["folder"]) if r and "fres_hz" not in r["figures"] else None
            margins.append(f"{-res['re_ohm'] / 1e3:5.1f}" if res and res["re_ohm"] is not None else "  -  ")
        stable = []
        for corner in CORNERS:
            points = sorted((r["rs_kohm"], r["status"] == 0 and r["figures"].get("ring_ratio", 1) <= 0.1
                             and r["figures"].get("t_end_s", 20e-6) >= 19.99e-6)
                            for r in kick if r["corner"] == corner and r["code"] == 15)
            best = None
            for rs, ok in points:
                if not ok:
                    break
                best = rs
            stable.append(f"{best:g}" if best is not None else ("<" + f"{points[0][0]:g}" if points else "-"))
        ratios = []
        for code in (0, 15):
            values = [r["figures"].get("ring_ratio") for r in kick if r["code"] == code and r["rs_kohm"] == 10.0]
            values = [v for v in values if v is not None]
            ratios.append(f"{max(values):.2g}" if values else "-")
        print(f"{name:23s} | {cells[0]:23s} | {cells[1]:20s} | {cells[2]:20s} | {'/'.join(margins):39s} | "
              f"{'/'.join(stable):29s} | {'/'.join(ratios)}")


if __name__ == "__main__":
    main()
