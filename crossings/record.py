#!/usr/bin/env python3
import csv
import datetime
import os
import sys
import tomllib

CONFIGS = {"pump_headroom": "crossings/pump_core.toml"}
DEFAULT_CONFIG = "crossings/alfhiv.toml"


def config_for(bench):
    return CONFIGS.get(bench, DEFAULT_CONFIG)


def load_config(path):
    with open(path, "rb") as handle:
        return tomllib.load(handle)


def read_text(path):
    try:
        with open(path) as handle:
            return handle.read()
    except FileNotFoundError:
        return None


def read_values(folder):
    text = read_text(os.path.join(folder, "spec", "values.csv"))
    if text is None:
        return {}
    return {line["row"]: line for line in csv.DictReader(text.splitlines())}


def read_table(folder):
    """signoff's own limit and status of each row, by the row's description."""
    text = read_text(os.path.join(folder, "spec", "table.md"))
    rows = {}
    for line in (text or "").splitlines()[2:]:
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) == 8:
            rows[cells[0]] = {"limit": cells[1], "status": cells[7]}
    return rows


def read_times(path):
    text = read_text(path)
    if not text:
        return None
    try:
        elapsed, user, system = (float(word) for word in text.split()[-3:])
    except ValueError:
        return None
    return elapsed, user + system


def netlists(folder):
    """Each block of the run with the view it was simulated from."""
    views = []
    directory = os.path.join(folder, "netlists")
    for name in sorted(os.listdir(directory)) if os.path.isdir(directory) else []:
        cell = name.split(".")[0]
        if name.endswith(".schematic.spice"):
            views.append(f"{cell} (schematic)")
        else:
            first = (read_text(os.path.join(directory, name)) or "").split("\n", 1)[0].lower()
            views.append(f"{cell} ({'extracted layout' if 'extracted' in first else 'as listed'})")
    return views


def tool_words(log):
    """What signoff printed about a failure, else the last lines of its log."""
    lines = [line.strip() for line in (log or "").splitlines() if line.strip()]
    telling = [line for line in lines if any(word in line.lower() for word in ("missed", "error", "fail", "time-out", "timestep"))]
    return telling[-4:] or lines[-4:]


def describe(corner):
    passives = f"res {corner.get('res', 'typical')}, cap {corner.get('cap', 'typical')}"
    return corner["process"], f"{corner['vdd']:.1f} V", f"{corner['temp']} C", passives


def bound(spec):
    if "min" in spec and "max" in spec:
        return f"{spec['min']} to {spec['max']}"
    if "min" in spec:
        return f"at least {spec['min']}"
    if "max" in spec:
        return f"at most {spec['max']}"
    return "no limit"


def number(text):
    try:
        return f"{float(text):.4g}"
    except ValueError:
        return text


def collect(root, runs):
    results = []
    for run in runs:
        bench, corner = run.split("/")
        folder = os.path.join(root, bench, corner)
        config = load_config(config_for(bench))
        status_text = read_text(folder + ".status")
        log = read_text(folder + ".log")
        values = read_values(folder)
        table = read_table(folder)
        rows = []
        for spec in config.get("spec", []):
            if spec["figure"].split(".")[0] != bench:
                continue
            value = values.get(spec["name"])
            judged = table.get(spec.get("about", ""), {})
            rows.append({
                "name": spec["name"],
                "value": number(value["value"]) + (f" {value['unit']}" if value["unit"] else "") if value else "no figure",
                "limit": judged.get("limit", bound(spec)),
                "status": judged.get("status", "not judged") if value else "no figure",
                "stretch": spec.get("stretch", False),
            })
        results.append({
            "bench": bench,
            "corner": corner,
            "config": config_for(bench),
            "exit": int(status_text) if status_text and status_text.strip().isdigit() else None,
            "times": read_times(folder + ".time"),
            "rows": rows,
            "views": netlists(folder),
            "words": tool_words(log),
        })
    return results


def missed(result):
    """The rows of a run that did not meet their limit, or got no figure."""
    return [row for row in result["rows"]
            if not row["stretch"] and not row["status"].startswith("met")]


def misses_of(results):
    misses = []
    for result in results:
        where = f"`{result['bench']}` at `{result['corner']}`"
        for row in missed(result):
            if row["status"] == "no figure":
                misses.append(f"- {where}: row {row['name']} got no figure.")
            else:
                misses.append(f"- {where}: row {row['name']} missed, {row['value']} against {row['limit']}.")
        words = " / ".join(result["words"]) or "nothing"
        if result["exit"] is None:
            misses.append(f"- {where} did not finish, and its log ends: {words}")
        elif any(row["status"] == "no figure" for row in result["rows"]) or (result["exit"] and not missed(result)):
            misses.append(f"- {where} exited with status {result['exit']}, and signoff printed: {words}")
    return misses


def write_record(path, results, corners, started, finished):
    cpu = sum(result["times"][1] for result in results if result["times"]) / 60
    missed_rows = sum(len(missed(result)) for result in results)
    misses = misses_of(results)
    day = datetime.datetime.fromtimestamp(finished or started or 0, datetime.timezone.utc)
    timing = f"{cpu:.1f} min of CPU"
    if started and finished:
        timing = f"{(finished - started) / 60:.1f} min of wall time and " + timing
    lines = [
        "<!-- Generated by crossings/record.py from the runs of `make crossings`; edit the generator, not this file. -->",
        "# Crossings of the specification's ranges",
        "",
        "The locked corners pair slow transistors with the cold end and fast transistors with the hot end.",
        "Before the corners count as closed, each block's shortest bench is run once, outside CI, at the",
        "crossings that the specification's ranges allow, and held to the specification's limits. Low",
        "resistance and capacitance at fast and hot and high at slow and cold also stand in for the",
        "temperature coefficient of the res_xhigh_po body, which ngspice drops.",
        "",
        "We ran the configurations crossings/alfhiv.toml and crossings/pump_core.toml, which CI does not read,",
        f"with `make crossings` on {day:%Y-%m-%d} (UTC). Every simulation ran on one thread, two at a time,",
        f"and the runs took {timing}.",
        ("Every row was met at every crossing." if not misses else
         f"Misses lists {missed_rows} judged {'row that was' if missed_rows == 1 else 'rows that were'}"
         " missed or got no figure, and every run that failed."),
        "",
        "The figures of `amplifier`, `bias_startup` and `startup` come from the schematic of error_amp,",
        "fb_divider and out_switch (the amplifier bench holds error_amp alone) and from the extracted layout",
        "of pump_core, built by `make layout`. signoff's status reads \"on the schematic\" for any run that",
        "holds a schematic block. `pump_headroom` simulates the extracted pump core alone, open loop with the",
        "pass device fully on, and runs only at the crossings at 3.0 V, because at 3.6 V the open-loop pump",
        "would run past the junction limit. Rows with no limit are only reported (signoff prints them as stretch).",
        "",
        "## Crossings",
        "",
        "| Crossing | Process | Supply | Temperature | Passives |",
        "|---|---|---|---|---|",
    ]
    for name in dict.fromkeys(result["corner"] for result in results):
        lines.append("| " + " | ".join((f"`{name}`",) + describe(corners[name])) + " |")

    for bench in dict.fromkeys(result["bench"] for result in results):
        lines += ["", f"## {bench}", ""]
        views = next((result["views"] for result in results if result["bench"] == bench and result["views"]), [])
        if views:
            lines += ["Simulated from: " + ", ".join(views) + ".", ""]
        for result in (result for result in results if result["bench"] == bench):
            process, supply, temperature, passives = describe(corners[result["corner"]])
            lines += [f"### {result['corner']} ({process}, {supply}, {temperature}, {passives})", ""]
            lines += ["| Row | Figure | Limit | Status |", "|---|---|---|---|"]
            for row in result["rows"]:
                lines.append(f"| {row['name']} | {row['value']} | {row['limit']} | {row['status']} |")
            lines.append("")
        lines.pop()

    lines += ["", "## Misses", ""]
    lines += misses or ["None."]

    lines += ["", "## Runs", "",
              "Each run was `signoff sim CONFIG BENCH --corner CROSSING --samples 0 -j 1`.", "",
              "| Bench | Crossing | Configuration | Exit | Wall (min) | CPU (min) |",
              "|---|---|---|---|---|---|"]
    for result in results:
        elapsed, used = (f"{time / 60:.1f}" for time in result["times"]) if result["times"] else ("", "")
        exit_text = "did not finish" if result["exit"] is None else str(result["exit"])
        lines.append(f"| {result['bench']} | {result['corner']} | {result['config']} | {exit_text} | {elapsed} | {used} |")

    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    return bool(misses)


def main(arguments):
    if len(arguments) < 3:
        print("usage: record.py RUN_FOLDER RECORD BENCH/CROSSING ...", file=sys.stderr)
        return 2
    root, path, runs = arguments[0], arguments[1], arguments[2:]
    corners = {}
    for config in dict.fromkeys([DEFAULT_CONFIG] + list(CONFIGS.values())):
        for corner in load_config(config)["corner"]:
            corners.setdefault(corner["name"], corner)
    started_text = read_text(os.path.join(root, "started"))
    started = float(started_text) if started_text else None
    results = collect(root, runs)
    ends = [os.path.getmtime(os.path.join(root, run + ".status")) for run in runs
            if os.path.exists(os.path.join(root, run + ".status"))]
    if write_record(path, results, corners, started, max(ends) if ends else None):
        print(f"{path}: some crossings missed a row or failed to run", file=sys.stderr)
        return 1
    print(f"{path}: every row met at every crossing")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
