import re
import sys


def main(paths):
    rows = []
    for path in paths:
        with open(path) as handle:
            for line in handle:
                match = re.match(r"^(\w+) (\w+): (.*)$", line.strip())
                if not match:
                    continue
                bench, corner, figures = match.groups()
                for item in figures.split(", "):
                    if "=" in item:
                        name, value = item.split("=", 1)
                        rows.append((bench, corner, name.strip(), value.strip()))
    if not rows:
        print("no figures found", file=sys.stderr)
        return 1
    print(f"{'bench':10} {'corner':10} {'figure':22} value")
    for row in rows:
        print(f"{row[0]:10} {row[1]:10} {row[2]:22} {row[3]}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
