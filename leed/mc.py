import argparse
import csv
import math
import re
import statistics
import sys
import tomllib
from pathlib import Path

# row of the configuration, figure that its bench prints
ROWS = {"inl": "inl_lsb", "dnl": "dnl_lsb", "output_common_mode": "out_cm_err_mv"}
EXTRA = "out_cm_v"
NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")


class StatisticsError(ValueError):
    pass


# LIMITS

def tables(config):
    """The configuration and every file that it includes, each parsed."""
    pending, seen = [Path(config)], set()
    while pending:
        path = pending.pop()
        if path in seen:
            continue
        seen.add(path)
        if not path.is_file():
            raise StatisticsError(f"{path}: no such configuration")
        try:
            table = tomllib.loads(path.read_text())
        except tomllib.TOMLDecodeError as error:
            raise StatisticsError(f"{path}: {error}") from None
        if "include" in table:
            pending += [Path(name) for name in ([table["include"]] if isinstance(table["include"], str) else table["include"])]
        yield table


def limits(config):
    """Largest value allowed for each row of ROWS, from the configuration and the files it includes."""
    found = {}
    for table in tables(config):
        for row in table.get("spec", []):
            if row.get("name") in ROWS:
                if "max" not in row or "min" in row:
                    raise StatisticsError(f"row {row['name']} has no plain upper limit")
                found[row["name"]] = float(row["max"])
    if missing := sorted(ROWS.keys() - found.keys()):
        raise StatisticsError(f"{config} holds no row {', '.join(missing)}")
    return {figure: found[name] for name, figure in ROWS.items()}


def blocks(config):
    """(extracted, schematic): the configuration's cells with a layout key and those without."""
    cells, layouts = [], {}
    for table in tables(config):
        library = table.get("library", {})
        cells += [name for name in library.get("cells", []) if name not in cells]
        if library.get("layout"):
            for name in library.get("cells", []):
                layouts.setdefault(name, library["layout"])
        for cell in table.get("cell", []):
            if cell.get("layout"):
                layouts[cell["name"]] = cell["layout"]
    if not cells:
        raise StatisticsError(f"{config} lists no cells")
    return [name for name in cells if name in layouts], [name for name in cells if name not in layouts]


# READING

def number(text, where):
    text = text.strip()
    if not NUMBER.fullmatch(text) or not math.isfinite(float(text)):
        raise StatisticsError(f"{where}: '{text}' is not a number")
    return float(text)


def where_of(text):
    """(corner, seed) from a values.csv place such as 'ss_m40C_1v70 sample 7', whose number is the seed."""
    match = re.fullmatch(r"(\S+) sample (\d+)", text.strip())
    if not match:
        raise StatisticsError(f"values.csv: no corner and sample in '{text}'")
    return match[1], int(match[2])


def read_values(spec):
    """{(corner, seed): {figure: value}} for the rows of ROWS in spec/values.csv, and the netlists simulated."""
    path = Path(spec) / "values.csv"
    if not path.is_file():
        raise StatisticsError(f"{path}: no such file; did signoff sim run?")
    samples, netlists = {}, set()
    with open(path, newline="") as stream:
        reader = csv.DictReader(stream)
        if reader.fieldnames is None or not {"row", "where", "value", "netlist"} <= set(reader.fieldnames):
            raise StatisticsError(f"{path}: no row, where, value and netlist columns")
        for line in reader:
            if line["row"] not in ROWS:
                continue
            netlists.add(line["netlist"])
            key = where_of(line["where"])
            figures = samples.setdefault(key, {})
            figure = ROWS[line["row"]]
            if figure in figures:
                raise StatisticsError(f"{path}: {line['row']} appears twice for {key[0]} seed {key[1]}")
            figures[figure] = number(line["value"], f"{path}, {line['row']} at {line['where']}")
    return samples, netlists


def read_run(spec, corner, seed):
    """out_cm_v of one run of the static bench, after checking that its deck drew this seed."""
    folder = Path(spec) / "static" / f"{corner}_sample_{seed}"
    deck, log = folder / "run.sp", folder / "run.log"
    for path in (deck, log):
        if not path.is_file():
            raise StatisticsError(f"{path}: no such file")
    seeds = re.findall(r"^\.option\s+seed=(\d+)", deck.read_text(), re.M | re.I)
    if len(set(seeds)) != 1 or int(seeds[0]) != seed:
        raise StatisticsError(f"{deck}: the seed option is {sorted(set(seeds)) or 'missing'}, not {seed}")
    printed = re.findall(rf"^{EXTRA}\s*=\s*(\S+)\s*$", log.read_text(), re.M)
    if len(printed) != 1:
        raise StatisticsError(f"{log}: {EXTRA} printed {len(printed)} times, not once")
    return number(printed[0], f"{log}, {EXTRA}")


def collect(spec, corners, count):
    """Rows of (corner, seed, figures) for every corner and seeds 1 to count, and the netlist; any gap fails."""
    samples, netlists = read_values(spec)
    if len(netlists) != 1:
        raise StatisticsError(f"values.csv names the netlists {sorted(netlists) or 'none'}, not one")
    rows = []
    for corner in corners:
        for seed in range(1, count + 1):
            figures = samples.pop((corner, seed), None)
            if figures is None or len(figures) != len(ROWS):
                have = sorted(figures or {})
                raise StatisticsError(f"{corner} seed {seed}: values.csv holds {have or 'nothing'}; did its run fail?")
            rows.append((corner, seed, figures | {EXTRA: read_run(spec, corner, seed)}))
    if samples:
        corner, seed = sorted(samples)[0]
        raise StatisticsError(f"values.csv holds {len(samples)} samples beyond those asked for, first {corner} seed {seed}")
    return rows, netlists.pop()


# STATISTICS

def summarise(rows, bounds):
    """{corner: {figure: (worst, mean, sigma, [failing seeds])}}, worst being the largest value."""
    table = {}
    for corner in dict.fromkeys(corner for corner, _, _ in rows):
        chosen = [(seed, figures) for name, seed, figures in rows if name == corner]
        if len(chosen) < 2:
            raise StatisticsError(f"{corner}: {len(chosen)} sample, too few for a sigma")
        table[corner] = {}
        for figure, limit in bounds.items():
            values = [figures[figure] for _, figures in chosen]
            failing = [seed for seed, figures in chosen if figures[figure] > limit]
            table[corner][figure] = (max(values), statistics.fmean(values), statistics.stdev(values), failing)
    return table


# WRITING

def write_csv(path, rows, command):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as stream:
        stream.write(f"# generated by {command}; do not edit\n")
        table = csv.writer(stream)
        table.writerow(["corner", "seed", *ROWS.values(), EXTRA])
        for corner, seed, figures in rows:
            table.writerow([corner, seed, *(f"{figures[name]:.6g}" for name in (*ROWS.values(), EXTRA))])


def write_summary(path, table, bounds, count, netlist, command, extracted, schematic):
    units = {"inl_lsb": "LSB", "dnl_lsb": "LSB", "out_cm_err_mv": "mV"}
    drawn = ", ".join(extracted) + " as Magic extracts it (capacitance only)" if extracted else "no block extracted"
    lines = [f"Generated by {command}; do not edit.", "",
             "# Static bench under mismatch", "",
             f"Blocks: {drawn}; {', '.join(schematic) or 'none'} on the schematic. signoff's values file "
             f"labels these runs '{netlist}'. {count} fixed seeds a corner. Each figure is the largest magnitude over the codes that the bench reads "
             "for one seed, and a seed fails where it lies above the limit.", "",
             "| Corner | Figure | Limit | Worst | Mean + 3 sigma | Mean | Sigma | Failing seeds |",
             "|---|---|---|---|---|---|---|---|"]
    for corner, figures in table.items():
        for figure, (worst, mean, sigma, failing) in figures.items():
            lines.append(f"| {corner} | {figure} | {bounds[figure]:g} {units[figure]} | {worst:.4g} | "
                         f"{mean + 3 * sigma:.4g} | {mean:.4g} | {sigma:.3g} | {len(failing)} of {count} |")
    lines += ["", "## Misses", ""]
    misses = [(corner, figure, seed) for corner, figures in table.items()
              for figure, (_, _, _, failing) in figures.items() for seed in failing]
    if misses:
        lines += [f"- {corner} seed {seed}: {figure} above {bounds[figure]:g} {units[figure]}" for corner, figure, seed in misses]
    else:
        lines.append("No seed missed a limit.")
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return misses


# COMMAND

def main(argv=None):
    parser = argparse.ArgumentParser(description="Mismatch statistics of the static bench over sampled runs.")
    parser.add_argument("spec", type=Path, help="the spec folder of the signoff sim run")
    parser.add_argument("--config", type=Path, default=Path("signoff/leed.toml"))
    parser.add_argument("--corners", required=True, help="corner names, with commas between them")
    parser.add_argument("--samples", type=int, required=True)
    parser.add_argument("--csv", type=Path, required=True)
    parser.add_argument("--summary", type=Path, required=True)
    parser.add_argument("--command", default="make mc", help="the command named in the generated files")
    args = parser.parse_args(argv)
    try:
        corners = [name for name in args.corners.split(",") if name]
        if not corners or args.samples < 2:
            raise StatisticsError("give at least one corner and two samples")
        bounds = limits(args.config)
        extracted, schematic = blocks(args.config)
        rows, netlist = collect(args.spec, corners, args.samples)
        table = summarise(rows, bounds)
        command = f"`{args.command}` (python3 -m leed.mc on {args.spec})"
        write_csv(args.csv, rows, command)
        misses = write_summary(args.summary, table, bounds, args.samples, netlist, command, extracted, schematic)
    except (StatisticsError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for corner, figures in table.items():
        for figure, (worst, mean, sigma, failing) in figures.items():
            print(f"{corner} {figure}: worst {worst:.4g}, mean + 3 sigma {mean + 3 * sigma:.4g}, mean {mean:.4g}, "
                  f"sigma {sigma:.3g}, {len(failing)} failing")
    for corner, figure, seed in misses:
        print(f"miss: {corner} seed {seed} {figure}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
