#!/usr/bin/env python3
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SOURCES = [ROOT / "rtl/bist.sv", ROOT / "model/sram16x16_model.sv", ROOT / "bench/bist_tb.sv"]
CASES = ROOT / "tests/cases/bist"

# every case has its own parameter file, tests/cases/bist/NAME.params
NAMES = [
    "row15_fails_at_4",
    "row0_fails_at_3",
    "all_pass_to_floor",
    "start_below_floor",
    "floor_above_start",
    "second_code_load",
    "stuck_address_bit",
    "weak_one_side",
    "mission_port",
]


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/bist_bench"))
    folder.mkdir(parents=True, exist_ok=True)
    compiled = folder / "bist_tb.vvp"
    built = subprocess.run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-s", "bist_tb", "-o", str(compiled),
                            *map(str, SOURCES)], capture_output=True, text=True)
    (folder / "compile.log").write_text(built.stdout + built.stderr)
    if built.returncode != 0:
        print(f"bist bench: iverilog stopped with exit code {built.returncode}; see {folder / 'compile.log'}",
              file=sys.stderr)
        return 1

    failures = 0
    for name in NAMES:
        params = CASES / f"{name}.params"
        log = folder / f"{name}.log"
        if not params.is_file():
            verdict = f"no parameter file {params.relative_to(ROOT)}"
        else:
            done = subprocess.run(["vvp", "-n", str(compiled), f"+case={name}", f"+params={params}"],
                                  capture_output=True, text=True)
            log.write_text(done.stdout + done.stderr)
            found = re.search(rf"^case {re.escape(name)}: (pass|fail.*)$", done.stdout, re.M)
            if done.returncode != 0:
                verdict = f"vvp stopped with exit code {done.returncode}"
            elif not found:
                verdict = "no verdict in the log"
            else:
                verdict = found[1]
        if verdict != "pass":
            failures += 1
            print(f"case {name}: fail ({verdict.removeprefix('fail, ')}; see {log})")
        else:
            print(f"case {name}: pass")
    print(f"failures = {failures}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
