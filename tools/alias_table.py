import argparse
import math
import re
import sys
from pathlib import Path


class TableError(Exception):
    pass


def figures(path, names):
    """Values printed as 'name = number' in a log, each exactly once."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path}: no such file")
    found = {}
    for line in path.read_text().splitlines():
        match = re.match(r"\s*(\w+)\s*=\s*(\S+)", line)
        if not match or match.group(1) not in names:
            continue
        name = match.group(1)
        try:
            value = float(match.group(2))
        except ValueError:
            raise TableError(f"{path}: {name} is {match.group(2)!r}") from None
        if not math.isfinite(value) or name in found:
            raise TableError(f"{path}: {name} is {value}, or printed twice")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise TableError(f"{path}: no value for {', '.join(missing)}")
    return found


def transistor_runs(folder):
    """{duty: figures} of every run of bench/alias.sp under a signoff --out folder."""
    runs = {}
    for log in sorted(Path(folder).glob("spec/alias/tt_duty_*/run.log")):
        try:
            duty = float(log.parent.name.removeprefix("tt_duty_"))
        except ValueError:
            raise TableError(f"{log.parent}: no duty in its name") from None
        values = figures(log, ["code", "valid", "between", "high_ps"])
        if values["valid"] != 1 or values["between"] != 0:
            raise TableError(f"{log}: CODE not valid or a bit between the rails")
        runs[duty] = values
    if not runs:
        raise TableError(f"{folder}: no run of the alias bench at tt")
    return runs


def model_name(duty):
    return f"code_t3ns_d{round(duty * 100)}"


def rows(transistors, model_log):
    """(duty, OUT high time, transistor code, model code), highest duty first."""
    model = figures(model_log, [model_name(duty) for duty in transistors])
    return [(duty, transistors[duty]["high_ps"], int(transistors[duty]["code"]), int(model[model_name(duty)]))
            for duty in sorted(transistors, reverse=True)]


def table(lines):
    text = ["| duty | OUT high time on transistors (ps) | transistor code | model code |", "|---|---|---|---|"]
    text += [f"| {duty:g} | {high:.1f} | {code} | {predicted} |" for duty, high, code, predicted in lines]
    return "\n".join(text)


def main():
    parser = argparse.ArgumentParser(description="codes of the 3 ns TCLK run beside the model's")
    parser.add_argument("transistors", help="signoff --out folder of the alias bench")
    parser.add_argument("model", help="command.log of the model bench at tt")
    args = parser.parse_args()
    try:
        print(table(rows(transistor_runs(args.transistors), args.model)))
    except TableError as error:
        print(f"alias_table: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
