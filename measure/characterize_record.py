"""Record of the static characterization: python3 -m measure.characterize_record LOGS [--output records/characterize.rst]"""

import argparse
import re
import subprocess
import sys
import textwrap
import tomllib
from pathlib import Path

CONFIG = "bench/characterize.toml"
ALL_CORNERS = ["tt", "ss", "ss_hot", "ff", "sf", "fs"]

PINS = ["clk", "en", "we", *(f"a{b}" for b in range(4)), *(f"d{b}" for b in range(16)), *(f"code{b}" for b in range(3))]

IDLE_STATES = [
    ("en_low_clock_stopped_ua", "EN low, clock stopped low"),
    ("en_low_clock_running_ua", "EN low, clock running"),
    ("en_high_clock_stopped_ua", "EN high, clock stopped low"),
    ("en_high_reading_ua", "EN high, clock running, a read of row 0 every cycle"),
]

LEAKAGE = [
    ("array_na", "array, into the array ground (nA)"),
    ("macro_na", "macro, from VDD (nA)"),
    ("bit_pa", "array, a bit (pA)"),
]

# the figures that each bench must print, and its corners
BENCHES = {
    "pin_cap": (["tt", "ss", "ff"], [f"{pin}_ff" for pin in PINS]),
    "idle_current": (ALL_CORNERS, [name for name, _ in IDLE_STATES] + ["errors", "drift_pct"]),
    "leakage": (ALL_CORNERS, [name for name, _ in LEAKAGE] + ["split_min"]),
}

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class RecordError(Exception):
    pass


def parse_items(text, where):
    """name=value pairs of a signoff sim line; a value printed more than once is a range low..high."""
    items = {}
    for item in text.split(", "):
        match = re.fullmatch(rf"([A-Za-z_][A-Za-z0-9_]*)=({NUMBER}(?:\.\.{NUMBER})?)", item.strip())
        if not match:
            raise RecordError(f"{where}: cannot parse the item {item!r}")
        items[match.group(1)] = match.group(2)
    return items


def parse_log(text, bench, corner, where):
    """Figures, command, CPU time and netlists of one run's log."""
    run = {"line": None, "command": None, "cpu_s": None, "status": None, "extracted": [], "schematic": []}
    patterns = [
        (rf"{re.escape(bench)} {re.escape(corner)}: (.*)", "line"),
        (r"command: (signoff sim .+)", "command"),
        (r"Not a sign-off\. .*", None),
        (r"Command exited with non-zero status \d+", None),
        (rf"cpu time: ({NUMBER}) s user, ({NUMBER}) s system", "cpu_s"),
        (r"exit status: (\d+)", "status"),
        (r"netlist: ([a-z0-9_]+)(, extracted by (.+))?", "netlist"),
    ]
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip():
            continue
        for pattern, key in patterns:
            match = re.fullmatch(pattern, line)
            if match:
                break
        else:
            raise RecordError(f"{where}:{number}: cannot parse the line {line!r}")
        if key == "netlist":
            run["extracted" if match.group(2) else "schematic"].append(match.group(1))
        elif key is None:
            continue
        elif run[key] is not None:
            raise RecordError(f"{where}:{number}: a second {key} line")
        elif key == "line":
            run[key] = (match.group(1), f"{where}:{number}")
        elif key == "cpu_s":
            run[key] = float(match.group(1)) + float(match.group(2))
        elif key == "status":
            run[key] = int(match.group(1))
        else:
            run[key] = match.group(1)

    for key, words in [("command", "command"), ("status", "exit status"), ("cpu_s", "CPU time"),
                       ("line", f"'{bench} {corner}:' figure line")]:
        if run[key] is None:
            raise RecordError(f"{where}: no {words}")
    if run["status"] != 0:
        raise RecordError(f"{where}: signoff sim exited with {run['status']}: {run['line'][0]}")
    if not run["extracted"] and not run["schematic"]:
        raise RecordError(f"{where}: no netlist lines")
    items = parse_items(*run.pop("line"))

    run["figures"] = {}
    for name in BENCHES[bench][1]:
        if name not in items:
            raise RecordError(f"{where}: no figure {name}")
        try:
            run["figures"][name] = float(items[name])
        except ValueError:
            raise RecordError(f"{where}: {name} is not a single number: {items[name]}") from None
    if bench == "idle_current" and run["figures"]["errors"] != 0:
        raise RecordError(f"{where}: {run['figures']['errors']:g} output bits wrong")
    return run


def load_runs(folder):
    runs = {}
    for bench, (corners, _) in BENCHES.items():
        for corner in corners:
            path = Path(folder) / f"{bench}.{corner}.log"
            if not path.is_file():
                raise RecordError(f"{path}: missing")
            runs[bench, corner] = parse_log(path.read_text(), bench, corner, str(path))
    return runs


def pin_label(pin):
    match = re.fullmatch(r"([a-z]+)(\d*)", pin)
    name, bit = match.group(1).upper(), match.group(2)
    return f"{name}[{bit}]" if bit else name


def table(header, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header, *rows]:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return lines + [""]


def figure(value):
    """Three significant digits, and no exponent above 100."""
    return f"{value:.0f}" if abs(value) >= 100 else f"{value:#.3g}".rstrip(".")


def paragraph(*sentences):
    return textwrap.wrap(" ".join(sentences), 100) + [""]


def netlist_sentence(runs, bench):
    corners = BENCHES[bench][0]
    kinds = {(tuple(runs[bench, c]["extracted"]), tuple(runs[bench, c]["schematic"])) for c in corners}
    if len(kinds) != 1:
        raise RecordError(f"{bench}: the corners simulated different netlists")
    extracted, schematic = kinds.pop()
    parts = []
    if extracted:
        parts.append(f"extracted {', '.join(extracted)}")
    if schematic:
        parts.append(f"schematic {', '.join(schematic)}")
    return " and ".join(parts)


def render(runs, config, revision):
    corners = {corner["name"]: corner for corner in config["corner"]}
    for name in ALL_CORNERS:
        if name not in corners:
            raise RecordError(f"{CONFIG}: no corner {name}")
    lines = []

    def heading(text, mark):
        lines.extend([text, mark * len(text), ""])

    heading("Static characterization", "=")
    lines += paragraph(
        f"Written by ``make characterize`` at {revision}.",
        "Every bench simulates the whole macro, with sixteen extracted column slices and the schematic",
        f"periphery, once at each of its corners through ``{CONFIG}`` (trapezoidal integration, KLU).",
        "The corners are:")
    lines += table(["Corner", "Process", "VDD (V)", "Temperature (C)"],
                   [[name, corners[name]["process"], f"{corners[name]['vdd']:.2f}", corners[name]["temp"]]
                    for name in ALL_CORNERS])

    heading("Input capacitance", "-")
    pin_corners = BENCHES["pin_cap"][0]
    lines += paragraph(
        "Each input is driven from an ideal step (1 ps edge) through 1 kohm, one pin at a time, while the",
        "others rest low. The capacitance is the charge drawn in one rising edge and returned in one",
        "falling edge, each integrated over 0.95 ns, divided by twice VDD. CLK is stepped with EN low, so",
        "its edge starts no access. D is stepped with WE high and CLK low, so that its data latch is open",
        "as in the set-up of a write. With WE low the pin sees only the closed pass gate of its latch,",
        "which is not measured here. Every bit of a bus is listed.",
        f"Bench pin_cap, on the {netlist_sentence(runs, 'pin_cap')}.")
    lines += table(["Pin", *(f"{name} (fF)" for name in pin_corners)],
                   [[pin_label(pin), *(figure(runs["pin_cap", c]["figures"][f"{pin}_ff"]) for c in pin_corners)]
                    for pin in PINS])

    heading("Idle supply current", "-")
    lines += paragraph(
        "The macro has no idle cycle with EN high and the clock running, because the timing control gates",
        "an access with CLK and EN alone. Every rising edge with EN high starts a read (WE low) or a write",
        "(WE high). That state is therefore measured in two ways, as a read of the same row in every cycle,",
        "so that Q does not toggle after the first read, and as EN high with the clock stopped. With EN",
        "high the delay-line bias draws its static current whether the clock runs or not.")
    lines += paragraph(
        "Each current is the average from VDD of the macro alone over whole clock periods (10 ns, 50%",
        "duty), with the input drivers on a supply of their own. Every cell holds a checkerboard (q high",
        "where row plus column is even) and every output latch holds 0, set by .ic, and the transient",
        "starts from the operating point with those nodes held. WE, A and D are low, and CODE is 5. The",
        "states follow one another in one transient in the order of the table, and each is averaged after",
        "one cycle in that state (two for the reads). The bench prints no current unless no wordline rose",
        "outside the reads, Q held 0 until the first read and the word of row 0 after it, every cell still",
        "holds a full level, and the two halves of every average agree within 2%.",
        f"Bench idle_current, at reltol 1e-4, on the {netlist_sentence(runs, 'idle_current')}.")
    lines += table(["State", *(f"{name} (uA)" for name in ALL_CORNERS)],
                   [[words, *(figure(runs["idle_current", c]["figures"][name]) for c in ALL_CORNERS)]
                    for name, words in IDLE_STATES])

    ratios = [runs["leakage", c]["figures"]["macro_na"] / (runs["idle_current", c]["figures"]["en_low_clock_stopped_ua"] * 1e3)
              for c in ALL_CORNERS]
    heading("Standby leakage", "-")
    lines += paragraph(
        "The sign-off configuration's leakage bench (``bench/leakage.sp``) is run unchanged. EN is low, the",
        "clock is stopped low, every input is held low through a kit buffer, and the cells and output",
        "latches are set by .ic as above. The currents are averaged from 20 ns to 30 ns after a start",
        f"from the operating point. Bench leakage, on the {netlist_sentence(runs, 'leakage')}.")
    lines += table(["Figure", *ALL_CORNERS],
                   [[words, *(figure(runs["leakage", c]["figures"][name]) for c in ALL_CORNERS)]
                    for name, words in LEAKAGE])
    lines += paragraph(
        f"The macro figure is {min(ratios):.3f} to {max(ratios):.3f} times the idle current with EN low and",
        "the clock stopped, which the idle bench takes over whole clock periods of its own transient.")

    heading("Runs", "-")
    lines += paragraph("CPU time of each run, user and system, from GNU time around ``signoff sim`` (s):")
    lines += table(["Bench", *ALL_CORNERS],
                   [[bench, *(f"{runs[bench, c]['cpu_s']:.0f}" if (bench, c) in runs else "not run"
                              for c in ALL_CORNERS)]
                    for bench in BENCHES])
    lines += ["The commands, from the project's root::", ""]
    lines += [f"   {runs[key]['command']}" for key in runs]
    return "\n".join(lines) + "\n"


def revision(output):
    """The commit, and whether the tree differs from it, the record itself aside."""
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True).stdout.strip()
    if not commit:
        return "an unknown commit"
    status = subprocess.run(["git", "status", "--porcelain"], capture_output=True, text=True).stdout.splitlines()
    changed = [line for line in status if not output or Path(line[3:]).resolve() != Path(output).resolve()]
    return f"commit {commit}" + (" with uncommitted changes" if changed else "")


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("logs", help="folder with one BENCH.CORNER.log for each run")
    parser.add_argument("--config", default=CONFIG)
    parser.add_argument("--output", help="the record; written only when every figure is there")
    arguments = parser.parse_args(argv)
    try:
        with open(arguments.config, "rb") as config:
            text = render(load_runs(arguments.logs), tomllib.load(config), revision(arguments.output))
    except RecordError as error:
        print(f"characterize_record: {error}", file=sys.stderr)
        return 1
    if arguments.output:
        Path(arguments.output).write_text(text)
    else:
        sys.stdout.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
