"""Runs a project deck under a command bench, through signoff's header and netlist."""

import os
import pathlib
import re
import subprocess

ROOT = pathlib.Path(__file__).resolve().parents[1]
FIGURE = re.compile(r"^(\w+)\s*=\s*([-+0-9.eE]+)\s*$")


def prepare(deck_path, header, netlist, out_path, params=None):
    """Copy of a deck with the kit and the cells from signoff in place of its own includes.

    The top level (circuits/giamix.spice) is not a cell, so it stays included after the cells.
    Every other relative path, and $ROOT, is made absolute so the copy runs from any folder.
    params sets the deck's own one-name .param lines, each of which must be there.
    """
    params = dict(params or {})
    lines = pathlib.Path(deck_path).read_text().splitlines()
    if not lines:
        raise ValueError(f"{deck_path}: empty deck")
    body = []
    top = False
    for line in lines[1:]:
        setting = re.match(r"^\.param\s+(\w+)\s*=\s*\S+\s*$", line.strip(), re.IGNORECASE)
        if setting and setting.group(1) in params:
            line = f".param {setting.group(1)}={params.pop(setting.group(1))}"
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
    if params:
        raise ValueError(f"{deck_path}: no .param line for {', '.join(params)}")
    head = [lines[0], f".include {header}", f".include {netlist}"]
    if top:
        head.append(f".include {ROOT / 'circuits' / 'giamix.spice'}")
    pathlib.Path(out_path).write_text("\n".join(head + body) + "\n")


def run(deck_path, header, netlist, work_dir, name, timeout_s, params=None):
    """Runs the deck in work_dir and returns its printed figures, a list for each name."""
    return run_many([(name, params)], deck_path, header, netlist, work_dir, timeout_s)[name]


def run_many(cases, deck_path, header, netlist, work_dir, timeout_s, own_folders=False):
    """Runs one copy of the deck for each (name, params) case, one after another, one thread each.

    signoff counts a command as one job, so the cases never run side by side. With own_folders
    each case runs in work_dir/name, so files that the deck writes are kept apart. Returns the
    printed figures of each case by name. A failed or timed-out run raises at once.
    """
    work_dir = pathlib.Path(work_dir)
    results = {}
    for name, params in cases:
        folder = work_dir / name if own_folders else work_dir
        folder.mkdir(parents=True, exist_ok=True)
        deck = folder / f"{name}.sp"
        prepare(deck_path, header, netlist, deck, params)
        log_path = folder / f"{name}.log"
        with open(log_path, "w") as log:
            try:
                code = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, stdout=log,
                                      stderr=subprocess.STDOUT, timeout=timeout_s).returncode
            except subprocess.TimeoutExpired:
                code = None
        text = log_path.read_text()
        if code != 0 or re.search(r"^\s*error", text, re.IGNORECASE | re.MULTILINE):
            reason = "timed out" if code is None else "failed"
            raise RuntimeError(f"ngspice {reason} for {name}, see {log_path}")
        results[name] = figures(text)
    return results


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
