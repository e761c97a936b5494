import os
import sys
from pathlib import Path

from dogleg.measure import settling
from dogleg.ngspice import NgspiceError, read_values

# the settling row's band
ACCURACY_LSB = 0.5


def main() -> int:
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        edges_file = folder / "edges.txt"
        if not edges_file.is_file():
            raise settling.SettlingError(f"{edges_file}: no edge times; the bench did not write them")
        edges = read_values(edges_file.read_text(errors="replace"), ("rise_edge", "fall_edge"), str(edges_file))
        time, waves = settling.read_waveforms(folder / "step.txt")
        figures = settling.step_figures(time, waves, (edges["rise_edge"], edges["fall_edge"]), ACCURACY_LSB)
        figures.update(settling.kick_lsb(time, waves, (edges["rise_edge"], edges["fall_edge"])))
    except (settling.SettlingError, NgspiceError) as error:
        print(f"step: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
