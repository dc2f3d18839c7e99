"""Margins table of a sign-off run"""

import argparse
import json
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

# "5.08944 mK rms (at most 5) at slow_cold; 3 values from 1.1516 to 5.0894, 1 outside"
FIGURE_LINE = re.compile(rf"^(?P<value>{NUMBER})(?: (?P<unit>[^()]*?))? \((?P<sense>at most|at least) "
                         rf"(?P<limit>{NUMBER})\) at (?P<where>[^;]+?)"
                         rf"(?:; \d+ values? from {NUMBER} to {NUMBER}(?:, \d+ outside)?)?$")
STRETCH_NOTE = re.compile(r"^stretch row (?P<name>\S+), (?:met|missed) on the [^:]+: (?P<text>.*)$")

# the model bench prints both readings of these rows
READINGS = {"resolution": "resolution_mk", "readout_error": "readout_error_mk"}

# where a row's figure comes from, by the first word of its about text
SOURCES = {"model": "model", "schematic": "schematic", "extracted": "extracted layout",
           "transistors": "transistors", "logic": "logic"}


class MarginError(Exception):
    pass


def read_json(path):
    try:
        return json.loads(Path(path).read_text())
    except OSError as error:
        raise MarginError(f"{path}: {error.strerror}") from None
    except json.JSONDecodeError as error:
        raise MarginError(f"{path}: not JSON ({error})") from None


def read_toml(path):
    try:
        return tomllib.loads(Path(path).read_text())
    except OSError as error:
        raise MarginError(f"{path}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise MarginError(f"{path}: not TOML ({error})") from None


def locked_limits(root, name):
    """The locked limits file that configuration name includes, read."""
    config = Path(root) / "signoff" / f"{name}.toml"
    limits = read_toml(config).get("include")
    if not limits:
        raise MarginError(f"{config}: includes no limits file")
    return limits, read_toml(Path(root) / limits)


def locked_rows(root, name):
    """The rows of the locked limits file of configuration name, by name."""
    limits, table = locked_limits(root, name)
    rows = {}
    for row in table.get("spec", []):
        if "name" not in row or ("max" in row) == ("min" in row):
            raise MarginError(f"{limits}: a row without a name or with no single limit: {row}")
        rows[row["name"]] = row
    if not rows:
        raise MarginError(f"{limits}: no row")
    return rows


def source(row):
    """Where the row's figure comes from, and its bench."""
    bench = row["figure"].split(".")[0]
    for text in (row.get("about", ""), row.get("reason", "")):
        word = text.split(":")[0].strip()
        if ":" in text and word in SOURCES:
            return f"{SOURCES[word]}, {bench} bench"
    return f"{bench} bench"


def figure_line(name, text):
    """Worst value, unit, limit and place of a sign-off figure line."""
    found = FIGURE_LINE.match(text.strip())
    if not found:
        raise MarginError(f"row {name}: cannot read the figure line {text!r}")
    return {"value": float(found["value"]), "unit": found["unit"] or "", "sense": found["sense"],
            "limit": float(found["limit"]), "where": found["where"]}


def spec_section(report, path):
    """Figure lines of the report's spec check, by row, stretch rows apart."""
    try:
        spec = report["checks"]["spec"]
        items = spec["items"]
        notes = spec.get("notes", [])
    except (KeyError, TypeError):
        raise MarginError(f"{path}: no checks.spec.items") from None
    rows = {item["name"]: item["text"] for item in items if "text" in item}
    stretch = {}
    for note in notes:
        found = STRETCH_NOTE.match(note)
        if found:
            stretch[found["name"]] = found["text"]
    return rows, stretch


def margin(value, limit, sense):
    """Distance to the limit as a fraction of it, negative when the figure misses."""
    distance = limit - value if sense == "at most" else value - limit
    if limit == 0:
        return distance, None
    return distance, distance / abs(limit)


def judged(name, row, text, report, path, run):
    """One table line of a row from its figure line, checked against the report's figure and the limits file."""
    line = figure_line(name, text)
    sense = "at most" if "max" in row else "at least"
    limit = float(row.get("max", row.get("min")))
    if line["sense"] != sense or line["limit"] != limit:
        raise MarginError(f"row {name}: the report reads {line['sense']} {line['limit']:g}, "
                          f"the limits file {sense} {limit:g}")
    figure = report.get("figures", {}).get(f"spec.{name}")
    if figure is None:
        raise MarginError(f"{path}: no figure spec.{name}")
    if abs(float(figure) - line["value"]) > 1e-9 * max(1.0, abs(line["value"])):
        raise MarginError(f"row {name}: the figure line reads {line['value']:g}, the figures {figure:g}")
    distance, fraction = margin(line["value"], limit, sense)
    return dict(line, name=name, source=source(row), run=run, distance=distance, fraction=fraction)


def model_readings(spec_folder, corners, run):
    """Worst simulated and card reading of each model row over the corners, from the model bench's logs."""
    readings = {}
    for corner in corners:
        log = Path(spec_folder) / "model" / corner / "command.log"
        if not log.is_file():
            raise MarginError(f"{log}: no such file")
        text = log.read_text()
        for row, figure in READINGS.items():
            for reading in ("simulated", "card"):
                values = re.findall(rf"^{figure}_{reading} = ({NUMBER})\s*$", text, re.M)
                if len(values) != 1:
                    raise MarginError(f"{log}: {figure}_{reading} is printed {len(values)} times, not once")
                value = float(values[0])
                best = readings.get((row, reading))
                if best is None or value > best[0]:
                    readings[row, reading] = (value, corner)
    return readings


def collect(reports, run, root=ROOT):
    """Binding lines, stretch lines and model readings of the given report files."""
    binding, stretch, readings = [], [], {}
    for path in reports:
        report = read_json(path)
        name = report.get("name")
        if not name:
            raise MarginError(f"{path}: no configuration name")
        rows = locked_rows(root, name)
        lines, notes = spec_section(report, path)
        for row_name, row in rows.items():
            if row.get("stretch"):
                if row_name not in notes:
                    raise MarginError(f"{path}: no figure of stretch row {row_name}")
                stretch.append(judged(row_name, row, notes[row_name], report, path, run))
                continue
            if row_name not in lines:
                raise MarginError(f"{path}: no figure of row {row_name}")
            line = judged(row_name, row, lines[row_name], report, path, run)
            line["name"] = row_name if name == "sorbit" else f"{name}: {row_name}"
            binding.append(line)
        if any(row.get("figure", "").startswith("model.") for row in rows.values()):
            corners = [corner["name"] for corner in locked_limits(root, name)[1].get("corner", [])]
            if not corners:
                raise MarginError(f"{name}: no corners")
            readings = model_readings(Path(path).parent / "spec", corners, run)
    if not binding:
        raise MarginError("no binding row")
    return binding, stretch, readings


def shown(value):
    return f"{value:.4g}"


def margin_text(line):
    if line["fraction"] is None:
        return f"{shown(line['distance'])} {line['unit']}".strip() + " (limit 0)"
    return f"{100 * line['fraction']:.0f} %"


def table(lines):
    rows = ["| Row | Limit | Worst figure | Margin | Corner | Source | Run |",
            "| --- | --- | --- | --- | --- | --- | --- |"]
    for line in lines:
        limit = f"{line['sense']} {shown(line['limit'])} {line['unit']}".strip()
        worst = f"{shown(line['value'])} {line['unit']}".strip()
        rows.append(f"| {line['name']} | {limit} | {worst} | {margin_text(line)} | {line['where']} | "
                    f"{line['source']} | {line['run']} |")
    return rows


def readings_table(binding, readings):
    rows = ["| Row | Limit | Simulated | Margin | Corner | Card | Margin | Corner |",
            "| --- | --- | --- | --- | --- | --- | --- | --- |"]
    for line in binding:
        if line["name"] not in READINGS:
            continue
        cells = [line["name"], f"{line['sense']} {shown(line['limit'])} {line['unit']}".strip()]
        for reading in ("simulated", "card"):
            value, corner = readings[line["name"], reading]
            distance, fraction = margin(value, line["limit"], line["sense"])
            cells += [f"{shown(value)} {line['unit']}".strip(), f"{100 * fraction:.0f} %", corner]
        rows.append("| " + " | ".join(cells) + " |")
    return rows


def document(binding, stretch, readings, command):
    text = ["# Margins", "",
            f"This file is generated by `{command}`. Run the command again on a new sign-off run "
            "rather than editing the file.", "",
            "Every binding row of the specification is listed with its worst figure over the corners. "
            "The margin is the distance to the limit as a fraction of the limit, and it is negative "
            "where the figure misses its limit.", ""]
    text += table(binding)
    if readings:
        text += ["", "## Model readings", "",
                 "ngspice leaves the temperature coefficient of the xhigh_po bodies out, so the model bench "
                 "reads resolution and readout error twice: with the bridge as simulated and with the kit "
                 "card's coefficient. The row takes the worse of the two.", ""]
        text += readings_table(binding, readings)
    if stretch:
        text += ["", "## Stretch rows", "", "Stretch rows gate nothing.", ""]
        text += table(stretch)
    return "\n".join(text) + "\n"


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 doc/margins.py", description="margins table of a sign-off run")
    parser.add_argument("reports", nargs="+", help="report.json of each configuration of the run")
    parser.add_argument("--run", required=True, help="the run that made the reports, for the run column")
    parser.add_argument("--out", default=str(ROOT / "doc" / "margins.md"))
    parser.add_argument("--root", default=str(ROOT), help="project folder that holds signoff/")
    args = parser.parse_args(argv)

    print(f"margins: reading {', '.join(args.reports)}")
    try:
        binding, stretch, readings = collect(args.reports, args.run, args.root)
    except MarginError as error:
        print(f"margins: {error}", file=sys.stderr)
        return 1
    command = "python3 doc/margins.py " + " ".join(args.reports) + f" --run \"{args.run}\""
    Path(args.out).write_text(document(binding, stretch, readings, command))
    missed = [line["name"] for line in binding if line["distance"] < 0]
    print(f"margins: {len(binding)} binding rows, {len(stretch)} stretch rows, "
          f"{len(missed)} binding rows missed{': ' + ', '.join(missed) if missed else ''}; wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
