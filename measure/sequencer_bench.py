import os
import subprocess
import sys
from pathlib import Path

CORNERS = ("tt", "slow_cold", "fast_hot")
SOURCES = ("tests/logic/sequencer_tb.sv", "rtl/trim_sar.sv", "model/alfhiv_model.sv")
INCLUDE = "model"
FIGURES = ("cases", "failures")


class BenchError(RuntimeError):
    pass


def figures(text):
    found = {}
    for line in text.splitlines():
        name, separator, value = line.partition(" = ")
        if name not in FIGURES or not separator:
            continue
        if name in found:
            raise BenchError(f"'{name}' printed twice")
        try:
            found[name] = int(value)
        except ValueError:
            raise BenchError(f"unreadable line: {line!r}") from None
        if found[name] < 0:
            raise BenchError(f"negative count: {line!r}")
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise BenchError("no line for " + " and ".join(missing))
    if found["cases"] == 0 or found["failures"] > found["cases"]:
        raise BenchError(f"{found['failures']} failures in {found['cases']} cases")
    return found


def run(command, log):
    with open(log, "w") as output:
        completed = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT, text=True)
    text = Path(log).read_text()
    if completed.returncode != 0:
        raise BenchError(f"{command[0]} exited with {completed.returncode}, see {log}:\n{text[-2000:]}")
    return text


def run_corner(index, corner, folder, sources=SOURCES):
    for source in sources:
        if not Path(source).is_file():
            raise BenchError(f"missing source {source}")
    image = folder / f"sequencer_tb_{corner}.vvp"
    run(["iverilog", "-g2012", "-P", f"sequencer_tb.CORNER={index}",
         "-P", f"sequencer_tb.LARGEST_COUNT={int(index == 0)}", "-I", INCLUDE, "-o", str(image), *sources],
        folder / f"compile_{corner}.log")
    text = run(["vvp", "-n", str(image)], folder / f"sequencer_{corner}.log")
    for line in text.splitlines():
        if line.startswith("FAIL "):
            print(line)
    return figures(text)


def main(arguments):
    if arguments:
        print("usage: python3 -m measure.sequencer_bench", file=sys.stderr)
        return 2
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/sequencer_bench"))
    folder.mkdir(parents=True, exist_ok=True)
    totals = dict.fromkeys(FIGURES, 0)
    try:
        for index, corner in enumerate(CORNERS):
            counts = run_corner(index, corner, folder)
            print(f"{corner}: {counts['failures']} failures in {counts['cases']} cases")
            for name in FIGURES:
                totals[name] += counts[name]
    except (BenchError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name in FIGURES:
        print(f"{name} = {totals[name]}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
