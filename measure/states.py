import argparse
import hashlib
import os
import re
import sys

DIGEST_LENGTH = 16
PLANTED = os.path.join("build", "planted_fault")

# Echoed by a deck once it has picked its state; state 0 is a start from EN.
START = re.compile(r"^settled state (\d+) of (\S+), origin (\S+) s\s*$", re.M)

# One comment line of a state file for each state it holds.
STATE = re.compile(r"^\* state (\d+): ([^;]+); netlists ([0-9a-f]+)", re.M)

INLINE_COMMENT = re.compile(r"(;|\s\$\s).*$")


class StateError(ValueError):
    pass


def normalised(text):
    """The netlist's cards alone: no comment or blank line, one space between words, lower case.

    signoff heads cells.spice with the bench's name and each cell's view in comment lines, so two
    benches that simulate the same cells get the same digest.
    """
    cards = []
    for line in text.splitlines():
        line = INLINE_COMMENT.sub("", line.strip())
        if line and not line.startswith("*"):
            cards.append(" ".join(line.lower().split()))
    return "\n".join(cards) + "\n"


def digest_of(text):
    return hashlib.sha256(normalised(text).encode()).hexdigest()[:DIGEST_LENGTH]


def digest(path):
    try:
        with open(path, errors="replace") as stream:
            text = stream.read()
    except OSError as error:
        raise StateError(f"no netlist to check the state against: {error}") from error
    if not normalised(text).strip():
        raise StateError(f"{path} holds no netlist")
    return digest_of(text)


def recorded(path):
    """{state number: (corner in words, digest of its netlists)} from a state file."""
    try:
        with open(path) as stream:
            text = stream.read()
    except OSError as error:
        raise StateError(f"no state file {path}") from error
    found = {int(number): (words, value) for number, words, value in STATE.findall(text)}
    if not found:
        raise StateError(f"{path} names no state with its netlists")
    return found


def starts(log):
    """(state number, state file, origin in s) of every start that the deck echoed."""
    found = []
    for number, path, origin in START.findall(log):
        try:
            found.append((int(number), path, float(origin)))
        except ValueError as error:
            raise StateError(f"garbled start line: state {number} of {path}, origin {origin}") from error
    return found


def check(log, cells, root="."):
    """The origin of each start in a run's log, once every state it used is shown to come from the
    netlists in cells. A start from EN (state 0) needs no check."""
    found = starts(log)
    if not found:
        raise StateError("the deck names no settled state, so its start cannot be checked")
    current = None
    for number, path, origin in found:
        if number == 0:
            continue
        states = recorded(os.path.join(root, path))
        if number not in states:
            raise StateError(f"{path} holds no state {number}")
        words, made = states[number]
        current = current or digest(cells)
        if made == current:
            continue
        message = (f"{path} state {number} ({words}) was made on netlists {made}, and this run simulates "
                   f"netlists {current}")
        planted = os.path.join(root, PLANTED)
        if not os.path.exists(planted):
            raise StateError(message + "; make settled remakes the states")
        with open(planted) as stream:
            fault = stream.read().strip()
        print(f"note: {message}; the planted fault {fault} changed them, so the run starts from the "
              "state of the netlists without it")
    return [origin for _, _, origin in found]


def check_run(folder, root="."):
    """check() on the deck's log and cells.spice in a signoff run folder."""
    try:
        with open(os.path.join(folder, "run.log"), errors="replace") as stream:
            log = stream.read()
    except OSError as error:
        raise StateError(f"no log of the run: {error}") from error
    return check(log, os.path.join(folder, "cells.spice"), root)


def main(arguments):
    parser = argparse.ArgumentParser(prog="python3 -m measure.states")
    parser.add_argument("--planted", metavar="FAULT",
                        help="mark this copy of the project as carrying a planted fault")
    options = parser.parse_args(arguments)
    if options.planted:
        os.makedirs(os.path.dirname(PLANTED), exist_ok=True)
        with open(PLANTED, "w") as stream:
            stream.write(options.planted + "\n")
        return 0
    try:
        origins = check_run(os.environ.get("SIGNOFF_DIR", "."))
    except StateError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"states checked: {len(origins)} start{'s' if len(origins) != 1 else ''}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
