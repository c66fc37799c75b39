import argparse
import re
from pathlib import Path

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
NUMBER = re.compile(r"^([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumkg])?[a-z]*$", re.IGNORECASE)
TRAN = re.compile(r"^(\s*\.?tran)\s+(.*)$", re.IGNORECASE)
OPTIONS = re.compile(r"^\s*\.options?\b", re.IGNORECASE)
DEFAULTS = {"reltol": 1e-3, "trtol": 7.0}


def value(text):
    match = NUMBER.match(text)
    if not match:
        raise ValueError(f"not a number: {text}")
    return float(match.group(1)) * SCALE.get((match.group(2) or "").lower(), 1.0)


# ngspice limits the step to tmax if given, else to the smaller of tstep and a fiftieth of the span
def halve_step(line):
    match = TRAN.match(line)
    if not match:
        return line
    fields = match.group(2).split()
    count = 0
    while count < min(len(fields), 4) and NUMBER.match(fields[count]):
        count += 1
    numbers = [value(field) for field in fields[:count]]
    step, stop = numbers[0], numbers[1]
    start = numbers[2] if count > 2 else 0.0
    limit = numbers[3] if count > 3 else min(step, (stop - start) / 50)
    rest = fields[count:]
    return " ".join([match.group(1), f"{step / 2:.9g}", fields[1], f"{start:.9g}", f"{limit / 2:.9g}", *rest])


def scale_option(lines, name, factor):
    pattern = re.compile(rf"\b{name}\s*=\s*(\S+)", re.IGNORECASE)
    found = False
    result = []
    for line in lines:
        if OPTIONS.match(line) and pattern.search(line):
            found = True
            line = pattern.sub(lambda match: f"{name}={value(match.group(1)) * factor:.9g}", line)
        result.append(line)
    if not found:
        last = max(index for index, line in enumerate(result) if OPTIONS.match(line))
        result.insert(last + 1, f".options {name}={DEFAULTS[name] * factor:.9g}")
    return result


def main():
    parser = argparse.ArgumentParser(description="writes a deck with every step halved or a tenth of the reltol")
    parser.add_argument("change", choices=["half_step", "tenth_reltol"])
    parser.add_argument("deck", type=Path)
    parser.add_argument("output", type=Path)
    arguments = parser.parse_args()

    lines = arguments.deck.read_text().splitlines()
    # under gear of order 2 the truncation-limited step goes with the square root of trtol
    if arguments.change == "half_step":
        changed = scale_option([halve_step(line) for line in lines], "trtol", 0.25)
    else:
        changed = scale_option(lines, "reltol", 0.1)
    if changed == lines:
        raise SystemExit(f"{arguments.deck}: nothing to change")
    arguments.output.parent.mkdir(parents=True, exist_ok=True)
    arguments.output.write_text("\n".join(changed) + "\n")


if __name__ == "__main__":
    main()
