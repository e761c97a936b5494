import math
import os
import sys
from pathlib import Path

import numpy as np

from dogleg import ngspice

CELL = "bias_regulated"
OPEN_CELL = "bias_regulated_loop"
ROW_CELL = "dac8_reference_row"
# dac8's reference bank, 8 units in rows of 4
REFERENCE_ROWS = 2
OUTPUT_NET = "AMPOUT"
SOURCE_NET = "REFDRAIN"
GATE_NET = "AMPOUT_LOOP"
REFERENCE_CURRENT = "8u"
# the deck's net on each port of the open cell and of a reference row
NETS = {"AVDD": "avdd", "AVSS": "0", "IREF": "iref", "REFDRAIN": "refdrain", "VBP": "vbp", "VCP": "vcp",
        OUTPUT_NET: "ampout", GATE_NET: "gates"}
SWEEP = "dec 40 100 10g"
# a loop gain whose phase at the lowest frequency lies further from 0 is not negative feedback there
LOW_FREQUENCY_PHASE_DEG = 90.0


class LoopError(ValueError):
    pass


# netlist

def logical_lines(text: str) -> list[str]:
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def fet_nodes(tokens: list[str]):
    # kit devices are M or X lines with drain, gate, source and body before the model
    if len(tokens) < 6 or tokens[0][0].lower() not in "mx" or "=" in "".join(tokens[1:6]):
        return None
    return tokens[1:5] if "fet" in tokens[5].lower() else None


def definition(lines: list[str], cell: str) -> int:
    starts = [index for index, line in enumerate(lines)
              if len(line.split()) >= 2 and line.split()[0].lower() == ".subckt" and line.split()[1].lower() == cell.lower()]
    if len(starts) != 1:
        raise LoopError(f"the netlist holds {len(starts)} definitions of {cell}, not one")
    return starts[0]


def header_ports(header: str) -> list[str]:
    ports = []
    for word in header.split()[2:]:
        if "=" in word or word.lower() == "params:":
            break
        ports.append(word)
    return ports


def cell_ports(netlist: str, cell: str) -> list[str]:
    lines = logical_lines(netlist)
    return header_ports(lines[definition(lines, cell)])


def net_of(node: str) -> str:
    # an rc extraction splits a net into pieces named NET__...
    return node.split("__", 1)[0].lower()


def break_at_cascodes(netlist: str) -> tuple[list[str], int, int, list[str], str]:
    """The netlist's lines with the gates of the devices that AMPOUT drives into REFDRAIN moved to GATE_NET,
    the lines of the cell's .subckt and .ends, the devices moved and the node that the first of them left,
    which is AMPOUT itself unless the extraction split the net."""
    lines = logical_lines(netlist)
    start = definition(lines, CELL)
    end = next((index for index in range(start + 1, len(lines)) if lines[index].lower().split()[:1] == [".ends"]), None)
    if end is None:
        raise LoopError(f"the definition of {CELL} has no .ends")
    nets = {net_of(word) for line in lines[start + 1:end] if not line.lstrip().startswith("*") for word in line.split()[1:]}
    if OUTPUT_NET.lower() not in nets:
        raise LoopError(f"{CELL} has no net {OUTPUT_NET}")
    if GATE_NET.lower() in nets:
        raise LoopError(f"{CELL} already has a net {GATE_NET}")

    cascodes = []
    tap = None
    for index in range(start + 1, end):
        tokens = lines[index].split()
        nodes = fet_nodes(tokens) if tokens and not lines[index].lstrip().startswith("*") else None
        if nodes and net_of(nodes[1]) == OUTPUT_NET.lower() and \
                SOURCE_NET.lower() in (net_of(nodes[0]), net_of(nodes[2])):
            tap = tap or tokens[2]
            tokens[2] = GATE_NET
            cascodes.append(tokens[0])
            lines[index] = " ".join(tokens)
    if not cascodes:
        raise LoopError(f"no transistor in {CELL} has its gate on {OUTPUT_NET} and its source or drain on {SOURCE_NET}")
    return lines, start, end, cascodes, tap


def open_loop_cell(netlist: str) -> tuple[str, list[str]]:
    # the cell alone, renamed, with AMPOUT at the break and the cascode gates as two more ports
    lines, start, end, cascodes, tap = break_at_cascodes(netlist)
    header = lines[start].split()
    ports = header_ports(lines[start])
    if OUTPUT_NET.lower() in {net_of(port) for port in ports}:
        raise LoopError(f"{OUTPUT_NET} is already a port of {CELL}")
    text = "\n".join([" ".join([".subckt", OPEN_CELL, *ports, tap, GATE_NET, *header[2 + len(ports):]]),
                      *lines[start + 1:end], f".ends {OPEN_CELL}", ""])
    return text, cascodes


def instance(name: str, cell: str, ports: list[str]) -> str:
    nets = {port.lower(): net for port, net in NETS.items()}
    unknown = [port for port in ports if net_of(port) not in nets]
    if unknown:
        raise LoopError(f"the bench drives no net on port {', '.join(unknown)} of {cell}")
    return " ".join([name, *(nets[net_of(port)] for port in ports), cell])


def loop_deck(header: Path, netlist: Path, cell: Path, corner: str, open_ports: list[str], row_ports: list[str]) -> str:
    # VBP and VCP drive only gates; loading them with the whole array moved the margin by 0.2 degrees at tt
    rows = [instance(f"XR{index}", ROW_CELL, row_ports) for index in range(REFERENCE_ROWS)]
    return "\n".join([
        f"* {CELL} loop gain at {corner}, broken at the reference cascode gates",
        f'.include "{header}"',
        f'.include "{netlist}"',
        f'.include "{cell}"',
        "VAVDD avdd 0 {vdd}",
        f"IREF iref 0 {REFERENCE_CURRENT}",
        instance("XBIAS", OPEN_CELL, open_ports),
        *rows,
        "VPROBE gates ampout dc 0 ac 1",
        "IPROBE 0 ampout dc 0 ac 0",
        ".control",
        "set num_threads=1",
        "op",
        f"ac {SWEEP}",
        "wrdata voltage_injection.txt v(ampout) v(gates)",
        "alter @vprobe[acmag] = 0",
        "alter @iprobe[acmag] = 1",
        f"ac {SWEEP}",
        "wrdata current_injection.txt i(vprobe)",
        ".endc",
        ".end",
        "",
    ])


# sweeps

def read_sweep(path, count: int) -> tuple[np.ndarray, list[np.ndarray]]:
    # an ngspice `wrdata` table of complex vectors: frequency, real and imaginary part for each
    path = Path(path)
    if not path.is_file():
        raise LoopError(f"{path}: no sweep; the deck did not write it")
    columns = 3 * count
    rows = []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != columns:
            raise LoopError(f"{path} line {number}: {len(fields)} columns, not {columns}")
        try:
            numbers = [float(text) for text in fields]
        except ValueError:
            raise LoopError(f"{path} line {number}: {line.strip()!r} is not {columns} numbers") from None
        if not all(math.isfinite(value) for value in numbers):
            raise LoopError(f"{path} line {number}: a value is not finite")
        if any(frequency != numbers[0] for frequency in numbers[0::3]):
            raise LoopError(f"{path} line {number}: the frequency columns disagree")
        rows.append(numbers)
    if len(rows) < 3:
        raise LoopError(f"{path}: {len(rows)} frequencies, fewer than 3")
    table = np.array(rows)
    frequency = table[:, 0]
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise LoopError(f"{path}: the frequencies are not positive and rising")
    return frequency, [table[:, 3 * index + 1] + 1j * table[:, 3 * index + 2] for index in range(count)]


def middlebrook(voltage_ratio, current_ratio) -> np.ndarray:
    # Middlebrook's double injection: T = (Tv Ti - 1) / (Tv + Ti + 2)
    voltage_ratio = np.asarray(voltage_ratio, dtype=complex)
    current_ratio = np.asarray(current_ratio, dtype=complex)
    return (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)


def loop_gain(folder: Path) -> tuple[np.ndarray, np.ndarray]:
    frequency, (output, gates) = read_sweep(folder / "voltage_injection.txt", 2)
    current_frequency, (probe,) = read_sweep(folder / "current_injection.txt", 1)
    if len(current_frequency) != len(frequency) or not np.allclose(current_frequency, frequency, rtol=1e-9):
        raise LoopError("the voltage and current injection sweeps have different frequencies")
    if np.any(gates == 0) or np.any(probe == 0):
        raise LoopError("a probe reads exactly 0, so the loop is not closed through the break")
    # IPROBE injects 1 A into AMPOUT; i(VPROBE) flows from the gates to AMPOUT, so -i(VPROBE) feeds the gates
    into_gates = -probe
    voltage_ratio = -output / gates
    current_ratio = (1 - into_gates) / into_gates
    return frequency, middlebrook(voltage_ratio, current_ratio)


def loop_figures(frequency, gain) -> dict[str, float]:
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if frequency.ndim != 1 or gain.shape != frequency.shape or len(frequency) < 3:
        raise LoopError("frequency and loop gain must be one-dimensional, of equal length and at least 3 long")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(gain))):
        raise LoopError("a frequency or loop gain is not finite")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise LoopError("the frequencies are not positive and rising")
    if np.any(gain == 0):
        raise LoopError("the loop gain is exactly 0 at some frequency")
    magnitude_db = 20 * np.log10(np.abs(gain))
    phase_deg = np.degrees(np.unwrap(np.angle(gain)))
    if abs(phase_deg[0]) >= LOW_FREQUENCY_PHASE_DEG:
        raise LoopError(f"the loop gain's phase at {frequency[0]:g} Hz is {phase_deg[0]:.1f} degrees, so the "
                        "feedback is not negative there or the sweep starts above the loop's poles")
    if magnitude_db[0] <= 0:
        raise LoopError(f"the loop gain at {frequency[0]:g} Hz is {magnitude_db[0]:.2f} dB, never above 0 dB")
    if magnitude_db[-1] > 0:
        raise LoopError(f"the loop gain at {frequency[-1]:g} Hz is still {magnitude_db[-1]:.2f} dB, above 0 dB")

    # every crossing of 0 dB, either way; the least margin among them is the loop's
    crossings = []
    for index in np.nonzero((magnitude_db[:-1] > 0) != (magnitude_db[1:] > 0))[0]:
        share = magnitude_db[index] / (magnitude_db[index] - magnitude_db[index + 1])
        log_frequency = np.log10(frequency[index]) + share * np.log10(frequency[index + 1] / frequency[index])
        phase = phase_deg[index] + share * (phase_deg[index + 1] - phase_deg[index])
        crossings.append((180.0 + phase, 10**log_frequency))
    margin, unity = min(crossings)
    return {"loop_gain_db": float(magnitude_db[0]), "unity_gain_mhz": float(unity / 1e6), "phase_margin_deg": float(margin)}


# ngspice

def simulate(deck: str, folder: Path, name: str = "loop", outputs=("voltage_injection.txt", "current_injection.txt"),
             environment=None) -> str:
    try:
        return ngspice.run(deck, folder, name, environment=environment, spiceinit=False, stale=outputs)
    except ngspice.NgspiceError as error:
        raise LoopError(str(error)) from None


def main() -> int:
    try:
        missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_NETLIST", "SIGNOFF_HEADER") if not os.environ.get(name)]
        if missing:
            raise LoopError(f"{', '.join(missing)} not set; signoff runs this bench")
        folder = Path(os.environ["SIGNOFF_DIR"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        header = Path(os.environ["SIGNOFF_HEADER"])
        if not netlist.is_file() or not header.is_file():
            raise LoopError(f"{netlist} or {header} is missing")
        text = netlist.read_text(errors="replace")
        cell, _ = open_loop_cell(text)
        (folder / "open.spice").write_text(cell)
        deck = loop_deck(header.resolve(), netlist.resolve(), (folder / "open.spice").resolve(),
                         os.environ.get("SIGNOFF_CORNER", ""), cell_ports(cell, OPEN_CELL), cell_ports(text, ROW_CELL))
        simulate(deck, folder)
        figures = loop_figures(*loop_gain(folder))
    except LoopError as error:
        print(f"bias_loop: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
