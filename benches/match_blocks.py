#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# match_blocks.py    match bench with mismatch in one block alone
# ----------------------------------------------------------------------------
import argparse
import json
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import benchlib.spice
from benchlib import Corner
from benchlib.corner import MODELS, ROOT, lib_line
from benches import match

# Blocks whose devices keep their mismatch in one run. The kit cells serve
# the coarse line and the code-line drivers alike, and the loads are every
# cell and bench device after the copy outputs and on the receiver outputs.
BLOCKS = {
    "all":     {"ck_rx", "coarse_line", "fine_line", "bus_load", "bbpd", "out_buf", "kit", "bench"},
    "ck_rx":   {"ck_rx"},
    "coarse":  {"coarse_line", "kit"},
    "fine":    {"fine_line"},
    "loads":   {"bus_load", "bbpd", "out_buf", "bench"},
}

DEVICE = re.compile(r"^\s*X\S*\s.*\s(sg13_lv_nmos|sg13_lv_pmos|rppd)\s", re.IGNORECASE)


def without_mismatch(text):
    """Every kit MOS and rppd instance line with mm_ok=0, placed ahead of a trailing comment."""
    lines = []
    for line in text.splitlines():
        if DEVICE.match(line + " "):
            device, dollar, comment = line.partition(" $ ")
            line = f"{device.rstrip()} mm_ok=0" + (f" $ {comment}" if dollar else "")
        lines.append(line)
    return "\n".join(lines) + "\n"


def header(path, seed):
    path.write_text(
        f"* tt with mismatch, seed {seed}\n"
        f"{lib_line(MODELS / 'cornerMOSlv.lib', 'mos_tt_mismatch')}\n"
        f"{lib_line(MODELS / 'cornerMOShv.lib', 'mos_tt_mismatch')}\n"
        f"{lib_line(MODELS / 'cornerRES.lib', 'res_typ_mismatch')}\n"
        f"{lib_line(MODELS / 'cornerCAP.lib', 'cap_typ_mismatch')}\n"
        f"{lib_line(MODELS / 'cornerHBT.lib', 'hbt_typ_mismatch')}\n"
        f"{lib_line(MODELS / 'cornerDIO.lib', 'dio_tt')}\n"
        f'.include "{MODELS / "sg13g2_bondpad.lib"}"\n'
        f".option seed={seed}\n"
        f".temp 25\n"
        f".param vdd=1.2\n"
        f".param wire=1.0\n"
    )


def cells(workdir, kept):
    """Cell and kit files with mismatch left on for the kept blocks alone."""
    text = "".join((ROOT / "spice" / f"{cell}.spice").read_text() for cell in match.MATCH_CELLS
                   if cell in kept)
    text += "".join(without_mismatch((ROOT / "spice" / f"{cell}.spice").read_text())
                    for cell in match.MATCH_CELLS if cell not in kept)
    netlist = workdir / "cells.spice"
    netlist.write_text(text)
    stdcells = workdir / "stdcells.spice"
    kit = benchlib.spice.KIT / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
    stdcells.write_text(kit.read_text() if "kit" in kept else without_mismatch(kit.read_text()))
    return netlist, stdcells


def run(block, seed, root, code):
    workdir = (root / block / f"seed_{seed}").resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    header(workdir / "header.spice", seed)
    netlist, stdcells = cells(workdir, BLOCKS[block])
    corner = Corner(name="tt", process="tt", vdd=1.2, temp=25.0, wire=1.0, seed=str(seed),
                    header=workdir / "header.spice", netlist=netlist, workdir=workdir)
    corner.stdcells = stdcells
    corner.bench_devices = "bench" in BLOCKS[block]

    # One code for every run, since the search would add a deck with draws of its own
    chosen = match.triplet_run(corner, workdir, *code, offsets=(0,))[0]
    error = match.slave_minus_master(chosen["master_rise"], chosen["slave_rise"], chosen["slave_fall"])
    return {"block": block, "seed": seed, "code": [chosen["coarse"], chosen["fine"], chosen["trim"]],
            "master_ps": chosen["master_rise"]} | error


def deck_text(deck):
    """Deck text with the run's own kit cells, and bench devices without mismatch where asked."""
    text = original_text(deck)
    corner = deck.corner
    stdcells = getattr(corner, "stdcells", None)
    if stdcells is not None:
        text = text.replace(benchlib.spice.include(benchlib.spice.STDCELLS), benchlib.spice.include(stdcells), 1)
    if not getattr(corner, "bench_devices", True):
        text = without_mismatch(text)
    return text


original_text = benchlib.spice.Deck.text
benchlib.spice.Deck.text = deck_text


def main(argv=None):
    parser = argparse.ArgumentParser(description="match bench, mismatch in one block alone, by hand")
    parser.add_argument("blocks", nargs="+", choices=sorted(BLOCKS))
    parser.add_argument("--seeds", type=int, default=10, help="seeds 1 to N, as the signoff samples")
    parser.add_argument("--workdir", default="build/work/match_blocks")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--code", default="4/16/01", help="coarse/fine/trim of every run")
    args = parser.parse_args(argv)

    root = Path(args.workdir)
    coarse, fine, trim = args.code.split("/")
    code = (int(coarse), int(fine), trim)
    tasks = [(block, seed) for block in args.blocks for seed in range(1, args.seeds + 1)]
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        results = list(pool.map(lambda task: run(*task, root, code), tasks))
    (root / "results.json").write_text(json.dumps(results, indent=1))

    for block in args.blocks:
        worst = np.array([entry["worst"] for entry in results if entry["block"] == block])
        rise = np.array([entry["rise"] for entry in results if entry["block"] == block])
        fall = np.array([entry["fall"] for entry in results if entry["block"] == block])
        print(f"{block:8s} worst mean {worst.mean():7.2f} sigma {worst.std(ddof=1):6.2f}   "
              f"rise sigma {rise.std(ddof=1):6.2f}   fall sigma {fall.std(ddof=1):6.2f}   "
              f"values {' '.join(f'{value:.2f}' for value in worst)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
