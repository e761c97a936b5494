import argparse
import csv
import math
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

import bias_loop
from dogleg.ngspice import NgspiceError, read_values

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "build/amplifier_share"
# signoff sim empties its --out folder first, so the samples are kept apart from build/signoff
SIGNOFF = "signoff sim signoff/dac8.toml weights --schematic --samples 30 --out build/amplifier_share/signoff"
RUNS = OUT / "signoff/spec/weights"
ALLOTMENT_PCT = 0.2
OFFSET_SIGMAS = 3.4
IDEAL_GAIN = 1e5
# signoff prints six digits, so a rerun of the same sample may differ by a nanoamp
RERUN_TOLERANCE_UA = 2e-3
FIGURES = ("full_scale_ua", "full_scale_p_ua")
SAMPLE = re.compile(r"tt_sample_(\d+)$")


class StudyError(RuntimeError):
    pass


def ideal_amplifier(cells: str) -> str:
    # the amplifier stays in, driving AMPOUT and its compensation, so every device keeps its place in the draw order
    lines, start, end, _, _ = bias_loop.break_at_cascodes(cells)
    lines.insert(end, f"EIDEAL {bias_loop.GATE_NET} AVSS REPDRAIN REFDRAIN {IDEAL_GAIN:g}")
    return "\n".join(lines) + "\n"


def signoff_samples(runs: Path) -> dict[int, Path]:
    if not runs.is_dir():
        raise StudyError(f"{runs}: no such folder; run {SIGNOFF} first")
    samples = {int(match[1]): folder for folder in runs.iterdir() if (match := SAMPLE.match(folder.name))}
    if not samples:
        raise StudyError(f"{runs}: no tt_sample_N folders; run {SIGNOFF} first")
    for number, folder in samples.items():
        deck = folder / "run.sp"
        if not deck.is_file() or not (folder / "cells.spice").is_file():
            raise StudyError(f"{folder}: run.sp or cells.spice is missing")
        seeds = re.findall(r"(?m)^\.option seed=(\d+)", deck.read_text())
        if seeds != [str(number)]:
            raise StudyError(f"{deck}: seeds {seeds}, not the one seed {number} of sample {number}")
    return dict(sorted(samples.items()))


def figures(folder: Path) -> dict[str, float]:
    done = subprocess.run([sys.executable, str(ROOT / "benches/linearity.py"), "weights"], cwd=ROOT,
                          env=os.environ | {"SIGNOFF_DIR": str(folder)}, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                          text=True)
    if done.returncode != 0:
        raise StudyError(f"{folder}: linearity.py failed: {done.stdout.strip()}")
    try:
        return read_values(done.stdout, FIGURES, f"{folder} linearity")
    except NgspiceError as error:
        raise StudyError(str(error)) from None


def run_sample(source: Path, folder: Path, cells: str, environment: dict) -> dict[str, float]:
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / "cells.spice").write_text(cells)
    try:
        bias_loop.simulate((source / "run.sp").read_text(), folder, "run", ("currents.txt",), environment)
    except bias_loop.LoopError as error:
        raise StudyError(str(error)) from None
    return figures(folder)


def signoff_figures(folder: Path) -> dict[str, float]:
    post = folder / "post.log"
    if not post.is_file():
        raise StudyError(f"{post}: missing; the signoff run did not finish this sample")
    try:
        return read_values(post.read_text(errors="replace"), FIGURES, str(post))
    except NgspiceError as error:
        raise StudyError(str(error)) from None


def summary(rows: list[dict]) -> dict[str, float]:
    share = np.array([row["share_pct"] for row in rows])
    worst = max(rows, key=lambda row: abs(row["share_pct"]))
    return {
        "samples": len(rows),
        "mean_pct": float(share.mean()),
        "sigma_pct": float(share.std(ddof=1)),
        "spread_pct": float(OFFSET_SIGMAS * share.std(ddof=1)),
        "largest_pct": worst["share_pct"],
        "largest_sample": worst["sample"],
        "reruns": sum(not math.isnan(row["rerun_ua"]) for row in rows),
        "rerun_difference_ua": max((abs(row["rerun_ua"] - row["signoff_ua"]) for row in rows if not math.isnan(row["rerun_ua"])),
                                   default=math.nan),
    }


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description="the bias amplifier's share of the full-scale spread over mismatch",
                                     epilog=f"the samples come from {SIGNOFF}")
    parser.add_argument("--runs", type=Path, default=RUNS, help="a signoff sim folder of the weights bench's samples")
    parser.add_argument("--out", type=Path, default=OUT)
    parser.add_argument("-j", "--jobs", type=int, default=3)
    parser.add_argument("--rerun", type=int, default=2, help="samples also rerun as they are, against signoff's figures")
    arguments = parser.parse_args(argv)

    try:
        samples = signoff_samples(arguments.runs)
        init = arguments.runs.parent.parent / "spice"
        if not (init / ".spiceinit").is_file():
            raise StudyError(f"{init}: no .spiceinit from the signoff run")
        environment = os.environ | {"SPICE_USERINIT_DIR": str(init)}

        signoff = {number: signoff_figures(source) for number, source in samples.items()}

        def one(job):
            variant, number = job
            cells = (samples[number] / "cells.spice").read_text()
            if variant == "ideal":
                cells = ideal_amplifier(cells)
            return job, run_sample(samples[number], arguments.out / variant / f"sample_{number}", cells, environment)

        jobs = [("as_is", number) for number in list(samples)[:arguments.rerun]] + [("ideal", number) for number in samples]
        with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
            results = dict(pool.map(one, jobs))
    except (StudyError, bias_loop.LoopError) as error:
        print(f"amplifier_share: {error}", file=sys.stderr)
        return 1

    rows = []
    for number in samples:
        ideal = results[("ideal", number)]
        difference = signoff[number]["full_scale_p_ua"] - ideal["full_scale_p_ua"]
        rerun = results.get(("as_is", number), {}).get("full_scale_p_ua", math.nan)
        rows.append({"sample": number, "seed": number, "signoff_ua": signoff[number]["full_scale_p_ua"], "rerun_ua": rerun,
                     "ideal_ua": ideal["full_scale_p_ua"], "share_ua": difference,
                     "share_pct": 100 * difference / ideal["full_scale_p_ua"],
                     "full_scale_ua": signoff[number]["full_scale_ua"], "full_scale_ideal_ua": ideal["full_scale_ua"]})
    arguments.out.mkdir(parents=True, exist_ok=True)
    table = arguments.out / "amplifier_share.csv"
    with table.open("w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        for row in rows:
            writer.writerow({key: f"{value:.6g}" if isinstance(value, float) else value for key, value in row.items()})

    figures_out = summary(rows)
    if figures_out["rerun_difference_ua"] > RERUN_TOLERANCE_UA:
        print(f"amplifier_share: a rerun differs from signoff's sample by {figures_out['rerun_difference_ua']:.3g} uA, "
              "so the study's samples are not signoff's", file=sys.stderr)
        return 1
    print(f"{figures_out['samples']} samples, IOUTP at code 255 with the amplifier against an ideal one (gain {IDEAL_GAIN:g}):")
    print(f"  mean {figures_out['mean_pct']:+.4f} %, sigma {figures_out['sigma_pct']:.4f} %, "
          f"{OFFSET_SIGMAS:g} sigma {figures_out['spread_pct']:.4f} %, largest {figures_out['largest_pct']:+.4f} % "
          f"(sample {figures_out['largest_sample']}), against the {ALLOTMENT_PCT:g} % allotment")
    print(f"  {figures_out['reruns']} samples rerun as they are differ from signoff's by up to "
          f"{figures_out['rerun_difference_ua']:.3g} uA")
    print(f"  table: {table}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
