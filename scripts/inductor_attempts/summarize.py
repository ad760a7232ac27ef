#!/usr/bin/env python3
"""Inductor study summary."""

import glob
import json
import math
import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
CORNERS = ["tt", "ss_hot", "ff_cold"]


def cap_ff(side_um, corner):
    scale = {"tt": 1.0, "ss_hot": 1.1, "ff_cold": 0.9}[corner]
    return scale * 1.5 * side_um ** 2 + 0.04 * 4 * side_um


# Find the ringing frequency of a kick from its zero crossings
def ring_frequency(folder):
    path = os.path.join(HERE, folder, "kick.txt")
    if not os.path.isfile(path):
        return None
    times, values = [], []
    with open(path) as f:
        for line in f:
            parts = line.split()
            if len(parts) >= 2:
                try:
                    times.append(float(parts[0]))
                    values.append(float(parts[1]))
                except ValueError:
                    pass
    tail = [(t, v) for t, v in zip(times, values) if t >= 18e-6]
    if len(tail) < 4:
        return None
    mean = sum(v for _, v in tail) / len(tail)
    crossings = [tail[i][0] for i in range(1, len(tail))
                 if (tail[i - 1][1] - mean) < 0 <= (tail[i][1] - mean)]
    if len(crossings) < 2:
        return None
    return (len(crossings) - 1) / (crossings[-1] - crossings[0])


# Read the wide sweep: the parallel resonance where Im(Z) turns negative, and Re(Z) there
def resonance(folder):
    path = os.path.join(HERE, folder, "wide.txt")
    if not os.path.isfile(path):
        return None
    rows = []
    with open(path) as f:
        for line in f:
            parts = line.split()
            if len(parts) >= 4:
                rows.append((float(parts[0]), float(parts[1]), float(parts[3])))
    if not rows:
        return None
    peak = max(rows, key=lambda r: math.hypot(r[1], r[2]))
    for (f0, re0, im0), (f1, re1, im1) in zip(rows, rows[1:]):
        if im0 > 0 >= im1:
            share = im0 / (im0 - im1)
            return {"f_hz": f0 + share * (f1 - f0), "re_ohm": re0 + share * (re1 - re0),
                    "peak_hz": peak[0], "peak_ohm": math.hypot(peak[1], peak[2])}
    return {"f_hz": None, "re_ohm": None, "peak_hz": peak[0], "peak_ohm": math.hypot(peak[1], peak[2])}


def load(names):
    records = {}
    for path in sorted(glob.glob(os.path.join(HERE, "results", "*.json"))):
        with open(path) as f:
            record = json.load(f)
        if not names or record["attempt"] in names:
            records[record["attempt"]] = record
    return records


def main():
    names = sys.argv[1:]
    for name, record in load(names).items():
        print(f"## {name}: CFF {record['cff_um']:g} um, rppd w {record['rff_w_um']:g} l {record['rff_l_um']:g} um, "
              f"{record['buffer']}, wall {record['wall_s']:g} s")
        print(f"   {record['command']}")
        phase = [r for r in record["results"] if r["bench"] == "phase"]
        kick = [r for r in record["results"] if r["bench"] == "kick"]
        if phase:
            print("   corner   code  ph_min  ph_max  ph_worst  ph500   L100k(uH)  L500/L100  z1_off(mV)  tau(ns)  L/tau(kOhm)  t(s)  resonance where Im(Z) falls through 0")
        for r in sorted(phase, key=lambda r: (CORNERS.index(r["corner"]), r["code"])):
            f = r["figures"]
            if "phase_max_deg" not in f:
                print(f"   {r['corner']:8s} {r['code']:4d}  NO FIGURES {r['problems']}")
                continue
            worst = max(f["phase_max_deg"], f["phase_min_deg"], key=lambda p: abs(p - 90))
            omega = 2 * math.pi * 500e3
            tau = math.tan(math.radians(f["phase_500k_deg"] - 90)) / omega
            ltau = f["l100_h"] / tau / 1e3 if tau > 0 else float("inf")
            res = resonance(r["folder"]) if "fres_hz" not in f else None
            if res and res["f_hz"]:
                fres_text = f"{res['f_hz'] / 1e6:6.2f} MHz, Re {res['re_ohm'] / 1e3:8.2f} kOhm"
            else:
                fres_text = "        -"
            flag = "" if 88 <= worst <= 92 else ("  (window 87..93 met)" if 87 <= worst <= 93 else "  MISS")
            print(f"   {r['corner']:8s} {r['code']:4d}  {f['phase_min_deg']:6.2f}  {f['phase_max_deg']:6.2f}  {worst:8.2f}  "
                  f"{f['phase_500k_deg']:6.2f}  {f['l100_h'] * 1e6:9.2f}  {f['l500_h'] / f['l100_h']:9.4f}  "
                  f"{f['z1_off_v'] * 1e3:10.2f}  {tau * 1e9:7.2f}  {ltau:11.1f}  {r['seconds']:4.1f}  {fres_text}{flag}"
                  + (f"  problems: {r['problems']}" if r["problems"] and "fres_hz" not in str(r["problems"]) and "fres" not in str(r["problems"]) else ""))
        if kick:
            print("   corner   code  Rs(kOhm)  pp_first(mV)  pp_last(mV)  ratio      ring(MHz)  t(s)")
        largest = {}
        for r in sorted(kick, key=lambda r: (CORNERS.index(r["corner"]), r["code"], r["rs_kohm"])):
            f = r["figures"]
            if "ring_ratio" not in f:
                print(f"   {r['corner']:8s} {r['code']:4d}  {r['rs_kohm']:7g}  NO FIGURES {r['problems']}")
                continue
            ratio = f["ring_ratio"]
            if r["status"] != 0 or any("imestep too small" in p for p in r["problems"]) \
                    or f.get("t_end_s", 20e-6) < 19.99e-6:
                print(f"   {r['corner']:8s} {r['code']:4d}  {r['rs_kohm']:7g}  {f.get('pp_first_v', 0) * 1e3:12.3f}  "
                      f"ABORTED (rc {r['status']}): {'; '.join(p for p in r['problems'] if 'imestep' in p)}  {r['seconds']:4.1f}  FAIL")
                if r["code"] == 15:
                    largest.setdefault(r["corner"], []).append((r["rs_kohm"], False))
                continue
            ring = ring_frequency(r["folder"]) if ratio > 0.1 else None
            ring_text = f"{ring / 1e6:9.2f}" if ring else "        -"
            print(f"   {r['corner']:8s} {r['code']:4d}  {r['rs_kohm']:7g}  {f['pp_first_v'] * 1e3:12.3f}  "
                  f"{f['pp_last_v'] * 1e3:11.4g}  {ratio:9.3g}  {ring_text}  {r['seconds']:4.1f}"
                  + ("  FAIL" if ratio > 0.1 else ""))
            if r["code"] == 15:
                largest.setdefault(r["corner"], []).append((r["rs_kohm"], ratio <= 0.1))
        for corner in CORNERS:
            if corner in largest:
                points = sorted(largest[corner])
                stable = None
                for rs, ok in points:
                    if not ok:
                        break
                    stable = rs
                print(f"   largest stable drive at code 15, {corner}: {stable} kOhm "
                      f"(swept {', '.join(f'{rs:g}' for rs, _ in points)})")
        print()


if __name__ == "__main__":
    main()
