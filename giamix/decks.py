"""Runs a project deck under a command bench, through signoff's header and netlist."""

import os
import pathlib
import re
import subprocess

ROOT = pathlib.Path(__file__).resolve().parents[1]
FIGURE = re.compile(r"^(\w+)\s*=\s*([-+0-9.eE]+)\s*$")


def prepare(deck_path, header, netlist, out_path):
    """Copy of a deck with the kit and the cells from signoff in place of its own includes.

    The top level (circuits/giamix.spice) is not a cell, so it stays included after the cells.
    Every other relative path, and $ROOT, is made absolute so the copy runs from any folder.
    """
    lines = pathlib.Path(deck_path).read_text().splitlines()
    if not lines:
        raise ValueError(f"{deck_path}: empty deck")
    body = []
    top = False
    for line in lines[1:]:
        match = re.match(r"^\.include\s+(\S+)\s*$", line.strip(), re.IGNORECASE)
        if match:
            path = match.group(1).strip("'\"")
            if path == "circuits/giamix.spice":
                top = True
                continue
            if path.startswith("circuits/"):
                continue
            line = f".include {ROOT / path}"
        body.append(line.replace("$ROOT", str(ROOT)))
    head = [lines[0], f".include {header}", f".include {netlist}"]
    if top:
        head.append(f".include {ROOT / 'circuits' / 'giamix.spice'}")
    pathlib.Path(out_path).write_text("\n".join(head + body) + "\n")


def run(deck_path, header, netlist, work_dir, name, timeout_s):
    """Runs the deck in work_dir and returns its printed figures, a list for each name."""
    work_dir = pathlib.Path(work_dir)
    work_dir.mkdir(parents=True, exist_ok=True)
    deck = work_dir / f"{name}.sp"
    prepare(deck_path, header, netlist, deck)
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=work_dir, capture_output=True,
                            text=True, timeout=timeout_s)
    log = result.stdout + result.stderr
    (work_dir / f"{name}.log").write_text(log)
    if result.returncode != 0 or re.search(r"^\s*error", log, re.IGNORECASE | re.MULTILINE):
        raise RuntimeError(f"{name}: ngspice failed, see {work_dir / (name + '.log')}")
    return figures(result.stdout)


def figures(text):
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            found.setdefault(match.group(1), []).append(float(match.group(2)))
    return found


def signoff_files():
    """Header, netlist, run folder and supply of the command's corner or sample."""
    return (os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
            pathlib.Path(os.environ["SIGNOFF_DIR"]), float(os.environ["SIGNOFF_VDD"]))
