import os
import sys
from pathlib import Path

from dogleg.measure import linearity

# nominal full scale of dac8, 255 units of 1 uA
FULL_SCALE_UA = 255.0

FIGURES = {
    "static": linearity.static_figures,
    "weights": linearity.weights_figures,
}


def main(argv) -> int:
    if len(argv) != 2 or argv[1] not in FIGURES:
        print(f"usage: {argv[0]} {'|'.join(FIGURES)}", file=sys.stderr)
        return 2
    table = Path(os.environ.get("SIGNOFF_DIR", ".")) / "currents.txt"
    try:
        figures = FIGURES[argv[1]](linearity.read_currents(table), FULL_SCALE_UA)
    except linearity.LinearityError as error:
        print(f"linearity: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
