"""Record of the timing characterization: python3 -m measure.timing_record RUNS > records/characterize_timing.rst"""

import math
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

CONFIG = "bench/characterize_timing.toml"


@dataclass(frozen=True)
class Search:
    key: str
    pin: str
    kind: str
    access: str
    write: bool = True


SETUP_HOLD = {
    "setup_hold_a": [
        Search("a_setup", "A[3:0]", "setup", "write of row 10, A from row 5"),
        Search("a_hold", "A[3:0]", "hold", "write of row 10, A to row 5"),
    ],
    "setup_hold_d": [
        Search("d_setup", "D[15:0]", "setup", "write of aaaa over 5555, D from 5555"),
        Search("d_hold", "D[15:0]", "hold", "write of aaaa over 5555, D to 5555"),
    ],
    "setup_hold_we": [
        Search("we_write_setup", "WE", "setup", "write of row 10, WE rising, the data latches holding 5555"),
        Search("we_write_hold", "WE", "hold", "write of row 10, WE falling"),
        Search("we_read_setup", "WE", "setup", "read of row 3, WE falling", write=False),
        Search("we_read_hold", "WE", "hold", "read of row 3, WE rising", write=False),
    ],
    "setup_hold_en": [
        Search("en_write_setup", "EN", "setup", "write of row 10, EN rising"),
        Search("en_write_hold", "EN", "hold", "write of row 10, EN falling"),
        Search("en_idle_setup", "EN", "setup", "idle cycle with WE high, EN falling"),
        Search("en_idle_hold", "EN", "hold", "idle cycle with WE high, EN rising"),
    ],
    "setup_hold_code": [
        Search("code_setup", "CODE[2:0]", "setup", "read of row 3 at code 5, CODE from 2", write=False),
        Search("code_hold", "CODE[2:0]", "hold", "read of row 3 at code 5, CODE to 2", write=False),
    ],
}
PINS = ["A[3:0]", "D[15:0]", "WE", "EN", "CODE[2:0]"]
CORNERS = ["ss", "ss_hot", "ff"]

LATE_EN_BENCH = "late_en"
LATE_EN_CORNER = "ss"
LATE_EN_LEADS = [3.0, 2.0, 1.5, 1.0]
LATE_EN_CODES = [5, 7]
LATE_EN_FIGURES = ["lead_ns", "access_ns", "sae_ns", "sae_before_fall_ns", "sae_fired", "errors"]

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
TRIAL = re.compile(rf"(?:trial (\w+) (\d+)|readback (\w+)): margin_ps ({NUMBER}) skew_ps ({NUMBER}) cells_wrong ({NUMBER}) "
                   rf"q_wrong ({NUMBER}) sae_ps ({NUMBER}) passed ([01])")
FIGURE = re.compile(r"(\w+)\s*=(.*)")


class RecordError(Exception):
    pass


@dataclass(frozen=True)
class Trial:
    index: int
    margin_ps: float
    skew_ps: float
    cells_wrong: int
    q_wrong: int
    passed: bool


@dataclass(frozen=True)
class Result:
    pass_ps: float
    fail_ps: float
    step_ps: float
    bracket_ps: tuple
    trials: int


@dataclass
class Run:
    corner: str
    bench: str
    command: str
    about: str
    extracted: list
    schematic: list
    user_s: float
    system_s: float
    wall_s: float
    figures: dict
    trials: dict


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise RecordError(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise RecordError(f"{where}: {text} is not finite")
    return value


def parse_log(text, where, names):
    """The figures named in names, each printed once, and every trial line, from an ngspice log."""
    figures, trials = {}, {}
    for line in text.splitlines():
        line = line.strip()
        if line.startswith(("trial ", "readback ")):
            match = TRIAL.fullmatch(line)
            if not match:
                raise RecordError(f"{where}: cannot read the trial line '{line}'")
            key, index, readback, margin, skew, cells, q_wrong, _, passed = match.groups()
            trial = Trial(-1 if readback else int(index), float(margin), float(skew), round(float(cells)),
                          round(float(q_wrong)), passed == "1")
            trials.setdefault(readback or key, []).append(trial)
            continue
        match = FIGURE.fullmatch(line)
        if not match or match[1] not in names:
            continue
        if match[1] in figures:
            raise RecordError(f"{where}: {match[1]} is printed twice")
        figures[match[1]] = number(match[2].strip(), f"{where}, {match[1]}")
    missing = [name for name in names if name not in figures]
    if missing:
        raise RecordError(f"{where}: no figure {', '.join(missing)}")
    return figures, trials


def search_names(search):
    names = ["bracketed", "ps", "fail_ps", "step_ps"] + ["readback"] * search.write
    return [f"{search.key}_{name}" for name in names]


def late_en_name(lead, code, figure):
    return f"lead{lead:g}".replace(".", "p") + f"_code{code}_{figure}"


def search_result(search, figures, trials, where):
    """The passing and failing trials nearest the edge, checked against the figures that the deck printed."""
    where = f"{where}, {search.key}"
    found = [trial for trial in trials.get(search.key, []) if trial.index >= 0]
    readbacks = [trial for trial in trials.get(search.key, []) if trial.index < 0]
    if [trial.index for trial in found] != list(range(len(found))) or len(found) < 2:
        raise RecordError(f"{where}: the trials are not 0, 1, 2 and so on ({len(found)} read)")
    first, second = found[0], found[1]
    if figures[f"{search.key}_bracketed"] != 1 or not first.passed or second.passed:
        ends = {(True, True): "both ends pass", (False, False): "both ends fail"}.get(
            (first.passed, second.passed), "the ends pass and fail the wrong way round")
        raise RecordError(f"{where}: the search did not bracket its edge ({ends})")
    passing = min((trial for trial in found if trial.passed), key=lambda trial: trial.margin_ps)
    failing = max((trial for trial in found if not trial.passed), key=lambda trial: trial.margin_ps)
    if passing.margin_ps <= failing.margin_ps:
        raise RecordError(f"{where}: a trial at {passing.margin_ps:g} ps passed and one at {failing.margin_ps:g} ps failed")
    if search.write:
        if len(readbacks) != 1 or readbacks[0].margin_ps != passing.margin_ps:
            raise RecordError(f"{where}: no read back at the passing margin of {passing.margin_ps:g} ps")
        if figures[f"{search.key}_readback"] != 1 or not readbacks[0].passed:
            raise RecordError(f"{where}: the read back at the passing margin of {passing.margin_ps:g} ps failed "
                              f"({readbacks[0].cells_wrong} cells, {readbacks[0].q_wrong} bits of Q wrong)")
    elif readbacks:
        raise RecordError(f"{where}: a read search printed a read back")
    checks = [("ps", passing.skew_ps), ("fail_ps", failing.skew_ps), ("step_ps", passing.margin_ps - failing.margin_ps)]
    for name, value in checks:
        printed = figures[f"{search.key}_{name}"]
        if abs(printed - value) > 0.01 + 1e-6 * abs(value):
            raise RecordError(f"{where}: {search.key}_{name} = {printed:g}, but the trials give {value:g}")
    return Result(passing.skew_ps, failing.skew_ps, passing.margin_ps - failing.margin_ps,
                  (first.margin_ps, second.margin_ps), len(found))


def cells(text):
    """Names of the cells that signoff extracted and of those it took from their schematics."""
    extracted, schematic = [], []
    for name, how in re.findall(r"(?m)^\* (\w+)(, extracted by \w+)?$", text):
        (extracted if how else schematic).append(name)
    return extracted, schematic


def cpu(text, where):
    fields = text.strip().splitlines()[-1].split() if text.strip() else []
    if len(fields) != 4:
        raise RecordError(f"{where}: cannot read GNU time's line '{' '.join(fields)}'")
    user, system, wall, status = fields
    if status != "0":
        raise RecordError(f"{where}: the run ended with exit status {status}")
    return number(user, where), number(system, where), number(wall, where)


def read_run(folder, corner, bench, names):
    where = f"{corner}/{bench}"
    base = Path(folder, corner)
    deck_folder = base / bench / "spec" / bench / corner
    paths = {"log": deck_folder / "run.log", "deck": deck_folder / "run.sp", "cells": deck_folder / "cells.spice",
             "time": base / f"{bench}.time", "command": base / f"{bench}.log"}
    for path in paths.values():
        if not path.is_file():
            raise RecordError(f"{where}: {path} is missing")
    text = {name: path.read_text(errors="replace") for name, path in paths.items()}
    command = text["command"].splitlines()[0].strip() if text["command"].strip() else ""
    if not command.startswith(f"signoff sim {CONFIG} {bench} --corner {corner}"):
        raise RecordError(f"{where}: the command log starts with '{command}'")
    about = text["deck"].splitlines()[0].removeprefix("* run at ").strip()
    extracted, schematic = cells(text["cells"])
    figures, trials = parse_log(text["log"], where, names)
    return Run(corner, bench, command, about, extracted, schematic, *cpu(text["time"], where), figures, trials)


def commit():
    done = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True)
    return done.stdout.strip() or "unknown"


def table(header, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header, *rows]:
        lines += [f"   * - {row[0]}", *(f"     - {cell}" for cell in row[1:])]
    return lines


def ps(value):
    return f"{value:.0f}"


def build(folder, setup_hold=SETUP_HOLD, corners=CORNERS, leads=LATE_EN_LEADS, codes=LATE_EN_CODES, revision=None):
    runs, results = [], {}
    for corner in corners:
        for bench, searches in setup_hold.items():
            run = read_run(folder, corner, bench, [name for search in searches for name in search_names(search)])
            runs.append(run)
            for search in searches:
                results[search.key, corner] = search_result(search, run.figures, run.trials, f"{corner}/{bench}")
    late_names = [late_en_name(lead, code, figure) for lead in leads for code in codes for figure in LATE_EN_FIGURES]
    late = read_run(folder, LATE_EN_CORNER, LATE_EN_BENCH, late_names)
    runs.append(late)

    abouts = {run.corner: run.about for run in runs}
    column = {"column" in run.extracted for run in runs}
    if column != {True}:
        source = "the schematic column in at least one run (see the table of runs)"
    else:
        source = ("the sixteen extracted column slices (Magic, capacitance only; the extraction holds the cells, "
                  "precharge, write driver and sense amplifier) and the schematic decoder, delay line, input latches "
                  "and timing control")
    searches = [search for group in setup_hold.values() for search in group]
    brackets = {results[search.key, corner].bracket_ps for search in searches for corner in corners}
    steps = {round(results[search.key, corner].step_ps, 3) for search in searches for corner in corners}
    counts = {results[search.key, corner].trials for search in searches for corner in corners}

    lines = ["Timing characterization", "=======================", ""]
    lines += [f"Written by ``make characterize-timing`` at commit {revision or commit()} from the runs of "
              f"``{CONFIG}`` listed at the end. Every figure comes from a transistor simulation of the whole macro "
              f"with {source}. The inputs are driven through the kit's ``sg13g2_buf_2`` and CLK through "
              "``sg13g2_buf_4``, and every Q is loaded with 10 fF, as in the read bench. Every cell, every output "
              "latch and, where WE starts low, every data latch starts from a stated state: every row holds 5555 "
              "but row 3, which holds aaaa, and Q holds 5555.", ""]
    lines += ["Corners: " + "; ".join(f"{corner} ({abouts[corner]})" for corner in corners) + ".", ""]

    lines += ["Setup and hold", "--------------", ""]
    if len(brackets) == 1 and len(steps) == 1 and len(counts) == 1:
        (passing, failing), = brackets
        step, = steps
        count, = counts
        search_words = (f"Each search first runs the two ends of its bracket, the input's edge {abs(passing):g} ps "
                        f"before and {abs(failing):g} ps after the clock's edge at their sources; the end that gives "
                        f"the input more time must pass and the other must fail. It then halves the bracket down to a "
                        f"step of {step:g} ps ({count} trials in all).")
    else:
        search_words = "The bracket, final step and number of trials of every search are given below."
    lines += ["Every figure is found by bisection of one input's edge against the first rising edge of CLK, "
              "within one ngspice run for each bench, with the sources set by ``alter`` for each trial. "
              f"{search_words} A bus moves as a whole with every bit toggling, half of them rising and half "
              "falling. Each trial starts from the stated state at the operating point and runs one access. A "
              "read is judged by Q and by every cell just before CLK falls, and a read at the wrong code also "
              "fails when its SAE comes more than 50 ps from that of the bracket's passing end, half the "
              "smallest code step at ff. A write is judged by every cell just before CLK falls, and the "
              "passing trial nearest the edge is run once more with a read back of the addressed row in the "
              "next cycle, which must return the word that the row should hold.", ""]
    lines += ["Setup is the time from the 50% point of the input's latest bit at the macro pin to that of CLK, "
              "and hold the time from CLK to the 50% point of its earliest bit. A negative figure allows the "
              "input to change after the edge (setup) or before it (hold). The figures are the passing trials "
              "nearest the edge, the worst over each pin's searches, in ps:", ""]
    header = ["Pin", *(f"Setup, {corner}" for corner in corners), *(f"Hold, {corner}" for corner in corners)]
    rows = []
    for pin in PINS:
        own = [search for search in searches if search.pin == pin]
        if not own:
            continue
        row = [pin]
        for kind in ("setup", "hold"):
            for corner in corners:
                values = [results[search.key, corner].pass_ps for search in own if search.kind == kind]
                if not values:
                    raise RecordError(f"{pin} has no {kind} search")
                row.append(ps(max(values)))
        rows.append(row)
    lines += table(header, rows) + [""]

    lines += ["Every search, with the passing and the failing trial nearest the edge (ps, passing / failing):", ""]
    header = ["Search", "Pin", "Access", *corners]
    rows = [[search.key, search.pin, search.access,
             *(f"{ps(results[search.key, corner].pass_ps)} / {ps(results[search.key, corner].fail_ps)}" for corner in corners)]
            for search in searches]
    lines += table(header, rows) + [""]
    if len(brackets) != 1 or len(steps) != 1 or len(counts) != 1:
        header = ["Search", *corners]
        rows = [[search.key, *(f"{results[search.key, corner].bracket_ps[0]:g} to {results[search.key, corner].bracket_ps[1]:g} ps, "
                               f"step {results[search.key, corner].step_ps:g} ps, {results[search.key, corner].trials} trials"
                               for corner in corners)] for search in searches]
        lines += table(header, rows) + [""]

    lines += ["First read after a late EN", "--------------------------", ""]
    lines += [f"The first read after EN rises, at {abouts[LATE_EN_CORNER]}, reads row 3 (aaaa) with Q holding 5555, "
              "so every bit of Q toggles. EN rises at its source the given time ahead of the clock's source edge "
              "from a start with EN low and the delay-line bias off; the lead at the pins is measured between the "
              "50% points. Access is CLK to the last bit of Q at 50%, and the penalty is taken against the same "
              f"code with EN {leads[0]:g} ns ahead. These figures replace those of the design review "
              "(``doc/design_review.rst``), case 25, which were taken on an earlier revision of the macro.", ""]
    header = ["EN ahead (ns)", "At the pins (ns)", "Code", "Access (ns)", "Penalty (ns)", "CLK to SAE (ns)",
              "SAE before CLK falls (ns)", "Bits wrong"]
    rows = []
    for lead in leads:
        for code in codes:
            value = {figure: late.figures[late_en_name(lead, code, figure)] for figure in LATE_EN_FIGURES}
            base = late.figures[late_en_name(leads[0], code, "access_ns")]
            fired = value["sae_fired"] == 1
            read = fired and value["errors"] == 0
            rows.append([f"{lead:g}", f"{value['lead_ns']:.3f}", str(code),
                         f"{value['access_ns']:.3f}" if read else "no valid read",
                         f"{value['access_ns'] - base:.3f}" if read else "",
                         f"{value['sae_ns']:.3f}" if fired else "SAE did not fire",
                         f"{value['sae_before_fall_ns']:.3f}" if fired else "", f"{value['errors']:.0f}"])
    lines += table(header, rows) + [""]
    penalties = [(late.figures[late_en_name(lead, code, "access_ns")] - late.figures[late_en_name(leads[0], code, "access_ns")],
                  lead, code) for lead in leads[1:] for code in codes
                 if late.figures[late_en_name(lead, code, "errors")] == 0 and late.figures[late_en_name(lead, code, "sae_fired")] == 1]
    if penalties:
        penalty, lead, code = max(penalties)
        lines += [f"The largest penalty is {penalty:.3f} ns, at code {code} with EN {lead:g} ns ahead.", ""]

    lines += ["Runs", "----", "", "Each run is one ``signoff sim`` under GNU time, two at a time:", "", "::", ""]
    lines += [f"   {run.command}" for run in runs] + [""]
    header = ["Run", "Extracted cells", "CPU, user and system (s)", "Wall (s)"]
    rows = [[f"{run.corner} {run.bench}", ", ".join(run.extracted) or "none", f"{run.user_s + run.system_s:.0f}",
             f"{run.wall_s:.0f}"] for run in runs]
    lines += table(header, rows)
    total = sum(run.user_s + run.system_s for run in runs)
    lines += ["", f"The runs took {total / 60:.1f} CPU minutes in all. Every other cell of the macro was simulated "
              "from its schematic: " + ", ".join(sorted({name for run in runs for name in run.schematic})) + "."]
    return "\n".join(lines) + "\n"


def main(argv):
    if len(argv) != 1:
        print("usage: python3 -m measure.timing_record RUNS", file=sys.stderr)
        return 2
    try:
        text = build(argv[0])
    except RecordError as error:
        print(f"timing record: {error}", file=sys.stderr)
        return 1
    sys.stdout.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
