#!/usr/bin/env python3
"""Grounded inductor study: phase, kick and drive sweep of two cccii cores and two bobuf buffers."""

import argparse
import json
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor

HERE = os.path.dirname(os.path.abspath(__file__))
MODELS = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/ngspice/models")
VCM = 1.4

CORNERS = {
    "tt": {"mos": "tt", "vdd": 3.3, "temp": 27, "res": "typ", "cap": "typ"},
    "ss_hot": {"mos": "ss", "vdd": 3.0, "temp": 125, "res": "wcs", "cap": "wcs"},
    "ff_cold": {"mos": "ff", "vdd": 3.6, "temp": -40, "res": "bcs", "cap": "bcs"},
}


def i0_ua(code):
    return 1.0 + code * 1.0


# Write the core with CFF and R_FF
def core_cell(cff_um, rff_l_um, rff_w_um):
    name = f"cccii_c{cff_um:g}_r{rff_l_um:g}_w{rff_w_um:g}"
    path = os.path.join(HERE, "cells", name + ".spice")
    with open(os.path.join(HERE, "cells", "cccii_sized.spice")) as f:
        text = f.read()
    # replace the sized feedforward branch (XCFF and its XRFF segments)
    lines = text.splitlines()
    branch = [k for k, line in enumerate(lines) if re.match(r"^X(CFF|RFF\d*) ", line)]
    if not branch or not any(lines[k].startswith("XCFF ") for k in branch):
        sys.exit("cells/cccii_sized.spice: CFF line not found")
    if rff_l_um > 0:
        new = [f"XCFF Z NFF cap_cmim w={cff_um:g}u l={cff_um:g}u",
               f"XRFF NFF Y VSS rppd w={rff_w_um:g}u l={rff_l_um:g}u b=0 m=1"]
    else:
        new = [f"XCFF Z Y cap_cmim w={cff_um:g}u l={cff_um:g}u"]
    lines = lines[:branch[0]] + new + [line for k, line in enumerate(lines[branch[0]:], branch[0]) if k not in branch]
    text = "\n".join(lines) + "\n"
    text = text.replace(".subckt cccii ", f".subckt {name} ").replace(".ends cccii", f".ends {name}")
    with open(path, "w") as f:
        f.write(text)
    return name, path


def header(corner, core_path, buffer_path, title):
    c = CORNERS[corner]
    return "\n".join([
        f"* {title}",
        f".lib {MODELS}/cornerMOShv.lib mos_{c['mos']}",
        f".lib {MODELS}/cornerCAP.lib cap_{c['cap']}",
        f".lib {MODELS}/cornerRES.lib res_{c['res']}",
        f".temp {c['temp']}",
        ".options seed=1 itl1=200 itl2=100",
        f".include {core_path}",
        f".include {buffer_path}",
    ])


# Inductor with the 10 kOhm class drive
def inductor(core, corner, code, rs_ohm):
    c = CORNERS[corner]
    i0 = i0_ua(code)
    return "\n".join([
        "",
        "* supply and bias",
        f"VDD vdd 0 {c['vdd']}",
        f"VCMS vcm 0 {VCM}",
        f"IB1 vdd ib1 {i0:g}u",
        f"IB2 vdd ib2 {i0:g}u",
        "IS1 vdd is1 5u",
        "IS2 vdd is2 5u",
        "IBU1 vdd ibuf1 2u",
        "IBU2 vdd ibuf2 2u",
        "",
        "* two cores, two buffers and C",
        f"XA1 vdd 0 in vcm z1 ib1 is1 {core}",
        "XC1 z1 0 cap_cmim w=73u l=73u",
        "XB1 vdd 0 z1 vcm wp1 wn1 ibuf1 bobuf",
        f"XA2 vdd 0 wn1 vcm in ib2 is2 {core}",
        "XB2 vdd 0 in vcm wp2 wn2 ibuf2 bobuf",
        "",
        "* drive from VCM",
        f"VS src 0 dc {VCM} ac 1",
        f"RS src in {rs_ohm:g}",
    ])


def phase_deck(core, core_path, buffer_path, corner, code, rs_ohm):
    body = inductor(core, corner, code, rs_ohm)
    control = f"""
.control
set num_threads=1
op
let z1_off = v(z1) - {VCM}
let in_off = v(in) - {VCM}
let wn1_off = v(wn1) - {VCM}
echo "FIG z1_off_v $&z1_off"
echo "FIG in_off_v $&in_off"
echo "FIG wn1_off_v $&wn1_off"
ac lin 91 50k 500k
let zin = v(in)/((v(src)-v(in))/{rs_ohm:g})
let ph = 180/pi*cph(zin)
let phmax = vecmax(ph)
let phmin = vecmin(ph)
let ph50 = ph[0]
let ph500 = ph[90]
let l100 = imag(zin[10])/(2*pi*100e3)
let l500 = imag(zin[90])/(2*pi*500e3)
let rin100 = real(zin[10])
echo "FIG phase_max_deg $&phmax"
echo "FIG phase_min_deg $&phmin"
echo "FIG phase_50k_deg $&ph50"
echo "FIG phase_500k_deg $&ph500"
echo "FIG l100_h $&l100"
echo "FIG l500_h $&l500"
echo "FIG rin100_ohm $&rin100"
ac dec 50 1k 100meg
let zw = v(in)/((v(src)-v(in))/{rs_ohm:g})
let zre = real(zw)
let zim = imag(zw)
wrdata wide.txt zre zim
.endc
.end
"""
    return header(corner, core_path, buffer_path, "grounded inductor phase") + "\n" + body + "\n" + control


def kick_deck(core, core_path, buffer_path, corner, code, rs_ohm):
    body = inductor(core, corner, code, rs_ohm)
    control = f"""
* kick into the input node
IK 0 in PULSE(0 1u 0 1n 1n 98n 1)

.control
set num_threads=1
tran 10n 20u 0 10n
meas tran pp_first PP v(in) from=0 to=2u
meas tran pp_last PP v(in) from=18u to=20u
let ratio = pp_last/pp_first
let z1_start = v(z1)[0] - {VCM}
let t_end = time[length(time)-1]
echo "FIG t_end_s $&t_end"
echo "FIG pp_first_v $&pp_first"
echo "FIG pp_last_v $&pp_last"
echo "FIG ring_ratio $&ratio"
echo "FIG z1_start_off_v $&z1_start"
wrdata kick.txt v(in) v(z1)
.endc
.end
"""
    return header(corner, core_path, buffer_path, "grounded inductor kick") + "\n" + body + "\n" + control


def run_one(job):
    folder = job["folder"]
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, "run.sp"), "w") as f:
        f.write(job["deck"])
    with open(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/ngspice/.spiceinit")) as src, open(os.path.join(folder, ".spiceinit"), "w") as dst:
        dst.write(src.read())
    start = time.time()
    env = dict(os.environ, PDK="ihp-sg13g2")
    proc = subprocess.run(["timeout", "600", "ngspice", "-b", "run.sp"], cwd=folder, env=env,
                          capture_output=True, text=True)
    seconds = time.time() - start
    log = proc.stdout + proc.stderr
    with open(os.path.join(folder, "run.log"), "w") as f:
        f.write(log)
    figures = {}
    for m in re.finditer(r"^FIG (\S+) (\S+)", log, re.M):
        try:
            figures[m.group(1)] = float(m.group(2))
        except ValueError:
            figures[m.group(1)] = m.group(2)
    problems = [l.strip() for l in log.splitlines()
                if re.search(r"\berror\b|singular|timestep too small|no convergence", l, re.I)]
    result = dict(job["key"], seconds=round(seconds, 1), status=proc.returncode,
                  figures=figures, problems=problems[:5], folder=os.path.relpath(folder, HERE))
    print(f"  done {job['name']:40s} {seconds:6.1f} s  rc {proc.returncode}  "
          + " ".join(f"{k}={v:.4g}" if isinstance(v, float) else f"{k}={v}" for k, v in figures.items()
                     if k in ("phase_max_deg", "phase_min_deg", "l100_h", "z1_off_v", "ring_ratio")),
          flush=True)
    return result


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("attempt")
    parser.add_argument("--cff", type=float, default=15.0, help="CFF side in um")
    parser.add_argument("--rff-l", type=float, default=97.0, help="rppd length in um, 0 for a bare CFF")
    parser.add_argument("--rff-w", type=float, default=0.5, help="rppd width in um")
    parser.add_argument("--buffer", default="bobuf_wn30", help="buffer cell file under cells/")
    parser.add_argument("--corners", default="tt,ss_hot,ff_cold")
    parser.add_argument("--phase-codes", default="0,8,15")
    parser.add_argument("--kick-codes", default="0,15")
    parser.add_argument("--sweep-rs", default="10,12.5,15,22", help="kOhm, code 15")
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args()

    core, core_path = core_cell(args.cff, args.rff_l, args.rff_w)
    buffer_path = os.path.join(HERE, "cells", args.buffer + ".spice")
    corners = [c for c in args.corners.split(",") if c]
    jobs = []

    # Queue the phase runs
    for corner in corners:
        for code in [int(c) for c in args.phase_codes.split(",") if c]:
            name = f"phase_{corner}_c{code}"
            deck = phase_deck(core, core_path, buffer_path, corner, code, 10e3)
            jobs.append({"name": name, "deck": deck, "folder": os.path.join(HERE, "runs", args.attempt, name),
                         "key": {"bench": "phase", "corner": corner, "code": code, "rs_kohm": 10.0}})

    # Queue the kicks and the drive sweep
    kicks = set()
    for code in [int(c) for c in args.kick_codes.split(",") if c]:
        kicks.add((code, 10.0))
    for rs in [float(r) for r in args.sweep_rs.split(",") if r]:
        kicks.add((15, rs))
    for corner in corners:
        for code, rs in sorted(kicks):
            name = f"kick_{corner}_c{code}_rs{rs:g}k"
            deck = kick_deck(core, core_path, buffer_path, corner, code, rs * 1e3)
            jobs.append({"name": name, "deck": deck, "folder": os.path.join(HERE, "runs", args.attempt, name),
                         "key": {"bench": "kick", "corner": corner, "code": code, "rs_kohm": rs}})

    command = " ".join([os.path.basename(sys.argv[0])] + sys.argv[1:])
    print(f"attempt {args.attempt}: core {core}, buffer {args.buffer}, {len(jobs)} runs", flush=True)
    start = time.time()
    with ThreadPoolExecutor(max_workers=min(args.jobs, 2)) as pool:
        results = list(pool.map(run_one, jobs))
    wall = time.time() - start

    record = {"attempt": args.attempt, "command": f"cd {HERE} && python3 {command}",
              "core": core, "buffer": args.buffer, "cff_um": args.cff, "rff_l_um": args.rff_l,
              "rff_w_um": args.rff_w, "wall_s": round(wall, 1), "results": results}
    with open(os.path.join(HERE, "results", args.attempt + ".json"), "w") as f:
        json.dump(record, f, indent=1)
    print(f"attempt {args.attempt}: {wall:.0f} s, wrote results/{args.attempt}.json", flush=True)


if __name__ == "__main__":
    main()
