import argparse
import re
import shlex
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from .errors import MeasurementError

TABLE_COLUMNS = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]

# printed names with a unit; the rest are the decks' intermediate measures
UNIT_SUFFIXES = ("_ns", "_us", "_ua", "_ma", "_mw", "_v", "_lsb", "_per_kv", "_ratio")


@dataclass
class Row:
    name: str
    bench: str
    figure: str
    corners: list


@dataclass
class Result:
    bench: str
    row: str
    condition: str
    figure: str
    limit: str
    status: str

    @property
    def met(self):
        return self.status.startswith("met")


@dataclass
class Figure:
    bench: str
    condition: str
    name: str
    value: str


@dataclass
class Crossing:
    name: str
    command: str
    benches: list
    results: list = field(default_factory=list)
    figures: list = field(default_factory=list)
    problems: list = field(default_factory=list)
    extracted: list = field(default_factory=list)
    cut: bool = False


def read_configuration(path, root):
    configuration = {"corner": [], "spec": [], "own_corners": []}
    pending = [Path(path)]
    seen = set()
    while pending:
        current = pending.pop()
        if current.resolve() in seen:
            continue
        seen.add(current.resolve())
        try:
            data = tomllib.loads(current.read_text())
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise MeasurementError(f"cannot read configuration {current}: {error}") from None
        for key in ("corner", "spec"):
            configuration[key].extend(data.get(key, []))
        if current == Path(path):
            configuration["own_corners"] = [corner["name"] for corner in data.get("corner", [])]
        if "include" in data:
            includes = data["include"] if isinstance(data["include"], list) else [data["include"]]
            pending.extend(Path(root) / include for include in includes)
    return configuration


def row_labels(specs):
    # table.md names a row by its about text, or by its name where it has none
    labels = {}
    for spec in specs:
        label = spec.get("about", spec["name"])
        if label in labels:
            raise MeasurementError(f"rows {labels[label].name} and {spec['name']} share the label '{label}'")
        bench, _, figure = spec["figure"].partition(".")
        labels[label] = Row(spec["name"], bench, figure, spec.get("corners", []))
    return labels


def split_cells(line):
    text = line.strip()
    if not (text.startswith("|") and text.endswith("|")):
        raise MeasurementError(f"not a table line: '{line}'")
    # a pipe inside a cell is escaped as \|
    cells = re.split(r"(?<!\\)\|", text[1:-1])
    return [cell.strip().replace("\\|", "|") for cell in cells]


def read_table(path):
    try:
        lines = [line for line in Path(path).read_text().splitlines() if line.strip()]
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error.strerror}") from None
    if len(lines) < 2:
        raise MeasurementError(f"{path}: no table")
    if split_cells(lines[0]) != TABLE_COLUMNS:
        raise MeasurementError(f"{path}: unexpected columns {split_cells(lines[0])}")
    if set("".join(split_cells(lines[1]))) - set("-:"):
        raise MeasurementError(f"{path}: second line is not a table rule")

    rows = []
    for line in lines[2:]:
        cells = split_cells(line)
        if len(cells) != len(TABLE_COLUMNS):
            raise MeasurementError(f"{path}: {len(cells)} cells in '{line}'")
        row = dict(zip(TABLE_COLUMNS, cells))
        if not row["Status"]:
            raise MeasurementError(f"{path}: row '{row['Row']}' has no status")
        rows.append(row)
    if not rows:
        raise MeasurementError(f"{path}: the table has no rows")
    return rows


def read_command(path):
    try:
        command = Path(path).read_text().strip()
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error.strerror}") from None
    words = shlex.split(command)
    if words[:2] != ["signoff", "sim"] or len(words) < 4:
        raise MeasurementError(f"{path}: not a signoff sim command: '{command}'")
    benches = []
    for word in words[3:]:
        if word.startswith("-"):
            break
        benches.append(word)
    return command, benches


def read_exit_status(path):
    try:
        text = Path(path).read_text().strip()
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error.strerror}") from None
    if not text.lstrip("-").isdigit():
        raise MeasurementError(f"{path}: exit status '{text}' is not a number")
    return int(text)


def read_log(path):
    try:
        return Path(path).read_text(errors="replace").splitlines()
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error.strerror}") from None


def is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def parse_figures(text):
    # a name printed more than once shows as least..greatest, and a long line ends in "and N more"
    text, more = re.subn(r" and \d+ more$", "", text)
    pairs = []
    for item in text.split(", "):
        name, equals, value = item.partition("=")
        least, dots, greatest = value.partition("..")
        numbers = [least, greatest] if dots else [value]
        if not equals or not name.isidentifier() or not all(is_number(number) for number in numbers):
            return None, False
        pairs.append((name, value))
    return pairs, bool(more)


def read_run_lines(lines, crossing, benches):
    # signoff prints one line a run: bench, corner and condition, then its figures or its error
    figures, failures, cut = [], [], False
    for line in lines:
        head, colon, body = line.partition(": ")
        words = head.split()
        if not colon or len(words) < 2 or words[0] not in benches or words[1] != crossing:
            continue
        bench, condition = words[0], " ".join(words[2:])
        pairs, more = parse_figures(body)
        if pairs is None:
            failures.append((bench, line))
            continue
        figures.extend(Figure(bench, condition, name, value) for name, value in pairs)
        cut = cut or more
    return figures, failures, cut


def read_crossing(folder, labels):
    folder = Path(folder)
    command, benches = read_command(folder / "command")
    crossing = Crossing(folder.name, command, benches, extracted=extracted_cells(folder))

    # a crossing without its table is recorded as unmeasured, bench by bench
    try:
        status = read_exit_status(folder / "status")
        table = read_table(folder / "sim" / "spec" / "table.md")
        log = read_log(folder / "log")
    except MeasurementError as error:
        crossing.problems.append(str(error))
        for bench in benches:
            crossing.results.append(Result(bench, "", "", "none", "", "no result"))
        return crossing

    figures, failures, crossing.cut = read_run_lines(log, crossing.name, benches)
    row_figures = {(row.bench, row.figure) for row in labels.values()}
    crossing.figures = [figure for figure in figures if (figure.bench, figure.name) not in row_figures
                        and figure.name.endswith(UNIT_SUFFIXES)]

    for entry in table:
        if entry["Row"] not in labels:
            raise MeasurementError(f"{folder}: row '{entry['Row']}' is not in the configuration")
        row = labels[entry["Row"]]
        where = entry["Where"]
        if where.split(" ")[0] == crossing.name:
            where = where[len(crossing.name):].strip() or "corner's own"
        figure = f"{entry['Worst']} {entry['Unit']}".strip() if entry["Worst"] else "none"
        crossing.results.append(Result(row.bench, row.name, where, figure, entry["Limit"], entry["Status"]))
        if not entry["Status"].startswith("met"):
            crossing.problems.extend(line for line in log if line.startswith(f"row {row.name},"))

    # a failed run must show even where every row of its bench was met
    for bench, line in failures:
        crossing.problems.append(line)
        if all(result.met for result in crossing.results if result.bench == bench):
            crossing.results.append(Result(bench, "", "", "none", "", "run failed"))
    judged = {result.bench for result in crossing.results}
    for bench in benches:
        if bench not in judged:
            crossing.results.append(Result(bench, "", "", "none", "", "no row judged"))
    if status != 0 and all(result.met for result in crossing.results):
        crossing.problems.append(f"signoff sim exited with status {status}")
        crossing.results.append(Result(", ".join(benches), "", "", "none", "", f"exit status {status}"))
    return crossing


def corner_text(corner, use):
    passives = corner.get("res", "typical")
    dvdd = corner.get("params", {}).get("dvdd")
    dvdd_text = f"{dvdd} V" if dvdd is not None else ""
    return [corner["name"], use, corner["process"], f"{corner['vdd']} V", dvdd_text, f"{corner['temp']} C",
            passives]


def table(header, rows):
    widths = [max(len(str(item)) for item in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(item.ljust(width) for item, width in zip(header, widths)).rstrip(), rule]
    for row in rows:
        lines.append("  ".join(str(item or "none").ljust(width) for item, width in zip(row, widths)).rstrip())
    lines.append(rule)
    return lines


def read_revision(path):
    try:
        lines = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error.strerror}") from None
    if not lines or len(lines[0]) != 1:
        raise MeasurementError(f"{path}: no commit on its first line")
    changed = {}
    for words in lines[1:]:
        if len(words) != 3:
            raise MeasurementError(f"{path}: '{' '.join(words)}' is not a status, a file and a hash")
        changed[words[1]] = words[2]
    return lines[0][0], changed


def series(items):
    items = list(items)
    return items[0] if len(items) == 1 else ", ".join(items[:-1]) + " and " + items[-1]


def file_list(changed):
    return series(f"``{name}`` ({digest[:7]})" for name, digest in changed.items())


def revision_text(start, end):
    commit, changed = start
    text = f"The runs were made on commit {commit}"
    lines = [text + (f" with uncommitted changes to {file_list(changed)}." if changed else ".")]
    if end != start:
        end_commit, end_changed = end
        moved = sorted(name for name in set(changed) | set(end_changed) if changed.get(name) != end_changed.get(name))
        lines += ["", f"The work tree changed while the runs were made. At the end the commit was {end_commit},",
                  "and these files differed from the start: " + series(f"``{name}``" for name in moved)
                  + ". A run may have used either version of them."]
    return lines


def extracted_cells(folder):
    # signoff writes a block's schematic as CELL.schematic.spice and its extraction as CELL.spice
    netlists = Path(folder) / "sim" / "netlists"
    return sorted(path.name[:-len(".spice")] for path in netlists.glob("*.spice")
                  if not path.name.endswith(".schematic.spice"))


def netlist_text(crossings):
    extracted = {}
    for crossing in crossings:
        for cell in crossing.extracted:
            extracted.setdefault(cell, []).append(crossing.name)
    if not extracted:
        return ["Every figure below comes from the schematics."]
    lines = ["Every block is simulated from its schematic, except that"]
    for cell, names in extracted.items():
        lines.append(f"``{cell}`` is simulated from its extracted layout at {series(names)}.")
    lines.append("The result column keeps signoff's own wording.")
    return [" ".join(lines)]


def render(crossings, corners, generator, revision, typical_rows, own_corners):
    lines = [
        f".. generated by {generator} from the runs of ``make crossings``; edit the runs, not this file",
        "",
        "Crossings of the specification's ranges",
        "=======================================",
        "",
        "Each block's shortest testbench is run at the crossings of the specification's ranges that",
        "the sign-off corners leave out. The runs are made outside CI by ``make crossings``, which",
        "also runs the pin matrix at the sign-off corners for its 4 kV rows, left out of CI for time.",
        "",
        *netlist_text(crossings),
        "",
        *revision_text(*revision),
        "",
        "Corners",
        "-------",
        "",
    ]
    lines += table(["Corner", "Use", "Process", "AVDD", "DVDD", "Temperature", "Passives"],
                   [corner_text(corner, "crossing" if corner["name"] in own_corners else "sign-off")
                    for corner in corners])
    lines += [
        "",
        "A row's own condition (its ``at``) still applies under ``--corner``, so every run sets the",
        "crossing's temperature and AVDD with ``--at`` where a row would override them. The condition",
        "column gives the point at which signoff took the figure. Where a row covers several points,",
        "the figure is signoff's worst over them.",
        "",
        "Results",
        "-------",
        "",
    ]
    rows = []
    for crossing in crossings:
        for result in crossing.results:
            rows.append([result.bench, crossing.name, result.row, result.condition, result.figure,
                         result.limit, result.status])
    lines += table(["Bench", "Crossing", "Row", "Condition", "Figure", "Limit", "Result"], rows)

    run = sorted({row for crossing in crossings for row in (result.row for result in crossing.results)}
                 & set(typical_rows))
    if run:
        names = ", ".join(f"``{name}``" for name in run)
        lines += ["", f"The specification holds {names} at tt only. Because ``--corner`` replaces every",
                  "row's own corners, the crossings run it as well, and its limit is shown for comparison."]

    figures = [[figure.bench, crossing.name, figure.condition or "corner's own", figure.name, figure.value]
               for crossing in crossings for figure in crossing.figures]
    if figures:
        lines += ["", "Other figures", "-------------", "",
                  "The testbenches print these figures beside their rows, and no row judges them. A range",
                  "gives the least and greatest of a figure printed more than once in a run."]
        cut = [crossing.name for crossing in crossings if crossing.cut]
        if cut:
            lines += [f"At {', '.join(cut)} signoff's summary line lists only the first figures of a run,",
                      "and the others are in that run's log under the crossing's folder."]
        lines.append("")
        lines += table(["Bench", "Crossing", "Condition", "Figure", "Value"], figures)

    problems = [(crossing, problem) for crossing in crossings for problem in crossing.problems]
    lines += ["", "Not met", "-------", ""]
    if problems:
        lines.append("Every row above that is not met, as signoff reported it:")
        lines.append("")
        for crossing, problem in problems:
            lines.append(f"* {crossing.name}: ``{problem}``")
    else:
        lines.append("Every row was met at every crossing.")

    lines += ["", "Commands", "--------", "", "Each crossing was run from the project's root with:", "",
              ".. code-block:: sh", ""]
    lines += [f"   {crossing.command}" for crossing in crossings]
    lines.append("")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="crossings")
    parser.add_argument("--config", default="benches/crossings.toml")
    parser.add_argument("--root", default=".")
    parser.add_argument("--revision", required=True)
    parser.add_argument("--revision-end", required=True)
    parser.add_argument("--out", required=True)
    parser.add_argument("folders", nargs="+")
    args = parser.parse_args(argv)

    try:
        configuration = read_configuration(args.config, args.root)
        labels = row_labels(configuration["spec"])
        revision = read_revision(args.revision), read_revision(args.revision_end)
        crossings = [read_crossing(folder, labels) for folder in args.folders]
    except MeasurementError as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 1

    by_name = {corner["name"]: corner for corner in configuration["corner"]}
    missing = [crossing.name for crossing in crossings if crossing.name not in by_name]
    if missing:
        print(f"crossings: no corner named {', '.join(missing)} in {args.config}", file=sys.stderr)
        return 1

    # sign-off corners may hold runs too, for rows that CI leaves out
    signoff_corners = [corner for corner in configuration["corner"]
                       if corner["name"] not in configuration["own_corners"]]
    corners = signoff_corners + [by_name[crossing.name] for crossing in crossings
                                 if crossing.name in configuration["own_corners"]]
    typical_rows = [row.name for row in labels.values() if row.corners == ["tt"]]
    Path(args.out).write_text(render(crossings, corners, "measure/crossings.py", revision, typical_rows,
                                     configuration["own_corners"]))

    results = [result for crossing in crossings for result in crossing.results]
    unmet = [result for result in results if not result.met]
    print(f"crossings: {len(results) - len(unmet)} of {len(results)} results met, written to {args.out}")
    return 1 if unmet else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
