import math
import re
import shutil
import subprocess
from pathlib import Path

# ngspice reads .spiceinit from the run folder before it parses the deck, so
# the kit's settings go there; hsa mode bins a device by W/nf. rndseed seeds the
# control language only: a deck with mismatch must also set .option seed
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset rndseed={seed}\n"

FAILURE_PATTERNS = [
    re.compile(pattern, re.IGNORECASE)
    for pattern in (
        r"\berror\b",
        r"\bfatal\b",
        r"could not find a valid modelname",
        r"no such vector",
        r"not available or has zero length",
        r"doAnalyses:",
        r"simulation\(s\) aborted",
        r"iteration limit reached",
        r"timestep too small",
        r"unknown subckt",
        r"cannot open",
    )
]

VALUE_LINE = re.compile(r"^\s*(\S+)\s*=\s*(\S+)\s*$")


class NgspiceError(RuntimeError):
    pass


def run(deck: str, folder: Path, name: str, executable: str = "ngspice", seed: int = 1, environment=None,
        spiceinit: bool = True, stale=()) -> str:
    # a run under signoff takes signoff's start-up file from its environment, so it writes none
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck_path = folder / f"{name}.sp"
    log_path = folder / f"{name}.log"
    deck_path.write_text(deck)
    if spiceinit:
        (folder / ".spiceinit").write_text(SPICEINIT.format(seed=seed))
    for path in (*stale, log_path.name):
        (folder / path).unlink(missing_ok=True)

    program = shutil.which(executable)
    if program is None:
        raise NgspiceError(f"ngspice not found as {executable!r}, no log written at {log_path}")

    # no wall-clock guard: a run is bounded by ngspice's own iteration and timestep counts
    completed = subprocess.run(
        [program, "-b", deck_path.name, "-o", log_path.name],
        cwd=folder,
        stdin=subprocess.DEVNULL,
        stdout=subprocess.PIPE,
        stderr=subprocess.STDOUT,
        text=True,
        env=environment,
    )

    log = log_path.read_text(errors="replace") if log_path.exists() else ""
    for line in (log + "\n" + completed.stdout).splitlines():
        if any(pattern.search(line) for pattern in FAILURE_PATTERNS):
            raise NgspiceError(f"ngspice reported {line.strip()!r}, see {log_path}")
    if completed.returncode != 0:
        raise NgspiceError(f"ngspice exited with {completed.returncode}, see {log_path}\n{completed.stdout[-2000:]}")
    if not log:
        raise NgspiceError(f"ngspice wrote no log, expected {log_path}")
    return log


def read_values(log: str, names, origin: str = "the ngspice log") -> dict[str, float]:
    found: dict[str, list[str]] = {}
    for line in log.splitlines():
        match = VALUE_LINE.match(line)
        if match:
            found.setdefault(match.group(1).lower(), []).append(match.group(2))

    values = {}
    for name in names:
        texts = found.get(name.lower())
        if not texts:
            raise NgspiceError(f"{name} is missing from {origin}")
        if len(set(texts)) > 1:
            raise NgspiceError(f"{name} has {len(texts)} different values in {origin}")
        try:
            value = float(texts[0])
        except ValueError:
            raise NgspiceError(f"{name} = {texts[0]!r} in {origin} is not a number") from None
        if not math.isfinite(value):
            raise NgspiceError(f"{name} = {texts[0]} in {origin} is not finite")
        values[name] = value
    return values
