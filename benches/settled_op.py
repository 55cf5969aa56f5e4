"""Runs a small-signal deck from the regulator's own settled state.

Newton finds no operating point of the enabled regulator from zero, and gmin or source
stepping, or ngspice's transient fallback, can leave the ready latch in either state. So
we run the deck twice in the run folder. The first pass enables the regulator in a
transient and writes every node voltage at its end; the second pass is the deck itself,
with those voltages as .nodeset, so each of its operating points converges directly.

Usage, as a signoff command bench with cell = "ddcc_core", where the post function of
benches/post.py named by --post measures what the deck wrote:
    python benches/settled_op.py benches/loop.sp --post loop
"""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORE_CELL = "ddcc_core.spice"
# EN in the deck is a PWL that rises at 0.2 us, and the deck's own control block holds
# it high for its analyses.
SETTLE = ".control\nset num_threads=1\nop\ntran 10n 12u 0 50n\nwrnodev settled.ic\n.endc\n"
FALLBACKS = ("Transient op started", "gmin stepping", "source stepping")


class BenchError(Exception):
    pass


def expand(path, core_netlist, seen=()):
    """The text of a SPICE file with its .include lines replaced by the files they name.

    The core's own file is replaced by the netlist that signoff built for it (drawn and
    extracted, or its schematic), so the other cells stay as in the plain decks.
    """
    lines = []
    for line in path.read_text().splitlines():
        match = re.match(r"\s*\.include\s+(\S+)", line, re.IGNORECASE)
        if not match:
            lines.append(line)
            continue
        target = (path.parent / match.group(1).strip("\"'")).resolve()
        if target.name == CORE_CELL:
            lines.append(f".include {core_netlist}")
        elif target in seen:
            raise BenchError(f"{path} includes {target} twice")
        else:
            lines.append(expand(target, core_netlist, seen + (target,)))
    return "\n".join(lines)


def split_control(text):
    """(circuit, control block) of a deck; the control block runs to its .endc."""
    match = re.search(r"^\.control\b.*?^\.endc\b", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not match:
        raise BenchError("the deck has no .control block")
    circuit = text[:match.start()] + text[match.end():]
    circuit = re.sub(r"^\.end\s*$", "", circuit, flags=re.MULTILINE | re.IGNORECASE)
    return circuit, match.group(0)


def run(deck, folder, name):
    path = folder / name
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True,
                            text=True)
    log = result.stdout + result.stderr
    (folder / f"{path.stem}.log").write_text(log)
    if result.returncode != 0 or re.search(r"^\s*error", log, re.MULTILINE | re.IGNORECASE):
        raise BenchError(f"ngspice failed on {name}; see {path.stem}.log")
    return log


def nodesets(ic_text):
    lines = [re.sub(r"^\.ic\b", ".nodeset", line) for line in ic_text.splitlines()
             if line.startswith(".ic")]
    if not lines:
        raise BenchError("the settling pass wrote no node voltages")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("deck")
    parser.add_argument("--post", help="function of benches/post.py to run afterwards")
    args = parser.parse_args()
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        folder = Path(os.environ["SIGNOFF_DIR"])
    except KeyError as missing:
        print(f"settled_op: {missing} is not set (run it as a signoff command bench)",
              file=sys.stderr)
        return 2

    try:
        text = expand((ROOT / args.deck).resolve(), netlist)
        title, _, body = text.partition("\n")
        circuit, control = split_control(body)
        head = f"{title}\n.include {header}\n{circuit}\n"

        run(f"{head}{SETTLE}.end\n", folder, "settle.sp")
        nodes = nodesets((folder / "settled.ic").read_text())

        log = run(f"{head}{nodes}\n{control}\n.end\n", folder, "run.sp")
        for message in FALLBACKS:
            if message in log:
                raise BenchError(f"an operating point needed '{message}' despite the "
                                 f"settled nodesets; see run.log")
    except (BenchError, OSError, ValueError) as error:
        print(f"settled_op: {error}", file=sys.stderr)
        return 1
    sys.stdout.write(log)
    sys.stdout.flush()
    if args.post:
        return subprocess.run([sys.executable, str(ROOT / "benches" / "post.py"), args.post,
                               "--dir", str(folder)]).returncode
    return 0


if __name__ == "__main__":
    sys.exit(main())
