# Electrical characteristics of the datasheet from sign-off runs

import argparse
import csv
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

# Configurations, their build folders and what each simulates
RUNS = (
    ("signoff/micpreamp.toml", "micpreamp", "transistors, fe_core extracted"),
    ("signoff/fe_core.toml", "fe_core", "fe_core extracted"),
)
MODEL_FIGURES = ("model.",)
RECORD_FIGURES = ("tone_20khz.",)
DIGITAL_FIGURES = ("logic.", "reset.", "flow.")


class TableError(Exception):
    """A configuration or a run that the table needs is missing or unreadable."""


def say(message):
    print(f"datasheet_table: {message}", file=sys.stderr, flush=True)


def read_rows(config):
    """Spec rows of a configuration and of the files it includes, in their order."""
    path = ROOT / config
    if not path.is_file():
        raise TableError(f"{path} is missing")
    data = tomllib.loads(path.read_text())
    rows = []
    if "include" in data:
        rows += read_rows(data["include"])
    return rows + data.get("spec", [])


def read_values(folder):
    path = folder / "spec" / "values.csv"
    if not path.is_file():
        raise TableError(f"{path} is missing; run the sign-off first")
    values = {}
    with path.open(newline="") as handle:
        for record in csv.DictReader(handle):
            values.setdefault(record["row"], []).append(record)
    return values


def number(text):
    value = float(text)
    return f"{value:.4g}"


def limit(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']}")
    if "max" in row:
        parts.append(f"at most {row['max']}")
    return ", ".join(parts) or "reported"


def source(row, default):
    figure = row["figure"]
    if figure.startswith(MODEL_FIGURES):
        return "model against transistors"
    if figure.startswith(RECORD_FIGURES):
        return "model fitted on transistors"
    if figure.startswith(DIGITAL_FIGURES):
        return "logic and flow"
    return default


def table(build):
    lines = ["| Parameter | Limit | Minimum | Typical | Maximum | Unit | Source |",
             "|---|---|---|---|---|---|---|"]
    for config, name, default in RUNS:
        values = read_values(build / name)
        for row in read_rows(config):
            records = values.get(row["name"], [])
            if not records:
                lines.append(f"| {row['about']} | {limit(row)} | | | | {row.get('unit', '')} | "
                             f"not measured |")
                continue
            numbers = [float(record["value"]) for record in records]
            typical = [float(record["value"]) for record in records
                       if record["where"].split()[0] == "typical"]
            if not typical:
                typical_text = ""
            elif number(min(typical)) == number(max(typical)):
                typical_text = number(typical[0])
            else:
                typical_text = f"{number(min(typical))} to {number(max(typical))}"
            stretch = " (stretch)" if row.get("stretch") and "stretch" not in row["about"] else ""
            lines.append(f"| {row['about']}{stretch} | {limit(row)} | {number(min(numbers))} | "
                         f"{typical_text} | {number(max(numbers))} | {row.get('unit', '')} | "
                         f"{source(row, default)} |")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description="Electrical characteristics from sign-off runs")
    parser.add_argument("--build", type=Path, default=ROOT / "build" / "signoff",
                        help="folder that holds the build folders of whole signoff runs")
    args = parser.parse_args()
    say(f"reading {args.build}")
    print(table(args.build))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (TableError, KeyError, ValueError, tomllib.TOMLDecodeError) as error:
        say(f"error: {error}")
        sys.exit(1)
