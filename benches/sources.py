import os
import sys
from pathlib import Path

from dogleg.measure import sources


def main() -> int:
    # the file that the deck printed its cell currents to, sources.txt unless named
    name = sys.argv[1] if len(sys.argv) > 1 else "sources.txt"
    try:
        currents = sources.read_sources(Path(os.environ.get("SIGNOFF_DIR", ".")) / name)
        figures = sources.per_unit(currents) | sources.figures(currents) | sources.against_reference(currents)
    except sources.SourcesError as error:
        print(f"sources: {error}", file=sys.stderr)
        return 1
    for figure, value in figures.items():
        print(f"{figure} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
