import os
import sys
from pathlib import Path

from dogleg.measure import sources


def main() -> int:
    try:
        figures = sources.figures(sources.read_sources(Path(os.environ.get("SIGNOFF_DIR", ".")) / "sources.txt"))
    except sources.SourcesError as error:
        print(f"sources: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
