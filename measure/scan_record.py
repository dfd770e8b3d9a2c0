"""Record of a margin scan: python3 -m measure.scan_record CORNER LOG > records/margin_scan_CORNER.rst"""

import re
import subprocess
import sys

FIGURES = [
    ("codes_passed", "codes passed, from code 7 down"),
    ("pass_valid", "a pass recorded"),
    ("pass_code", "fastest passing code"),
    ("fail_valid", "a failure recorded"),
    ("fail_addr", "first failing row"),
    ("fail_code", "code of the first failure"),
    ("errors", "bits wrong at the start code"),
]


def figures(text, corner):
    """The bench's figures from the line that signoff sim prints for the corner."""
    match = re.search(rf"^margin_scan {re.escape(corner)}: (.*)$", text, re.MULTILINE)
    if not match:
        return None
    values = {}
    for item in match.group(1).split(", "):
        name, _, value = item.partition("=")
        values[name.strip()] = value.strip()
    return values


def main():
    corner, log = sys.argv[1], sys.argv[2]
    text = open(log).read()
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True).stdout.strip()
    title = f"Margin scan at {corner}"
    print(title)
    print("=" * len(title))
    print()
    print(f"Written by ``make margin-scan CORNER={corner}`` at commit {commit or 'unknown'}: the whole macro on")
    print("transistors (extracted column, schematic periphery) with the march controller in Icarus, code 7")
    print("loaded, walking down to code 0. The controller stops at the first code that fails.")
    print()
    values = figures(text, corner)
    if values is None or any(name not in values for name, _ in FIGURES):
        print("The run gave no figures. The last lines of its log:")
        print()
        print("::")
        print()
        for line in text.strip().splitlines()[-15:]:
            print(f"   {line}")
        return 1
    print(".. list-table::")
    print("   :header-rows: 1")
    print()
    print("   * - Figure")
    print("     - Value")
    for name, words in FIGURES:
        print(f"   * - {words}")
        print(f"     - {values[name]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
