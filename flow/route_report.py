import sys


def count_violations(lines):
    count = 0
    for number, line in enumerate(lines, 1):
        if not line.strip():
            continue
        if line.startswith("violation type:"):
            count += 1
        elif line[0].isspace() and count:
            continue
        else:
            raise ValueError(f"line {number} of the route report is not understood: {line.rstrip()}")
    return count


def main(argv):
    if len(argv) != 2:
        print("usage: route_report.py 5_route_drc.rpt", file=sys.stderr)
        return 2
    try:
        with open(argv[1]) as report:
            count = count_violations(report)
    except (OSError, ValueError) as error:
        print(error, file=sys.stderr)
        return 1
    print(f"route_violations = {count}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
