import os
import sys
from pathlib import Path

import numpy as np

from dogleg.measure import settling, spectrum
from dogleg.stimulus import RECORD

# the settled value is read this long before the next data edge
SAMPLE_BEFORE_EDGE_S = 0.1e-9


def main() -> int:
    path = Path(os.environ.get("SIGNOFF_DIR", ".")) / "sfdr.txt"
    start, period, samples, cycles = (RECORD[key] for key in ("start_s", "period_s", "samples", "cycles"))
    figures = {}
    try:
        time, waves = settling.read_waveforms(path)
        for name, trace in waves.items():
            whole = spectrum.sfdr_waveform(time, trace, start, period, samples, cycles)
            ends = start + (np.arange(samples) + 1) * period - SAMPLE_BEFORE_EDGE_S
            sampled = spectrum.sfdr_sampled(np.interp(ends, time, trace), cycles)
            figures[f"sfdr_{name}_db"] = whole["sfdr_db"]
            figures[f"spur_{name}_mhz"] = whole["spur_hz"] / 1e6
            figures[f"sfdr_sampled_{name}_db"] = sampled["sfdr_db"]
    except (settling.SettlingError, spectrum.SpectrumError) as error:
        print(f"sfdr: {error}", file=sys.stderr)
        return 1
    figures["sfdr_db"] = min(figures["sfdr_ioutp_db"], figures["sfdr_ioutn_db"])
    figures["sfdr_sampled_db"] = min(figures["sfdr_sampled_ioutp_db"], figures["sfdr_sampled_ioutn_db"])
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
