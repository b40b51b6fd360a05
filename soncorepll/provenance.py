"""Corner file provenance"""

import argparse
import hashlib
import importlib.util
import json
import os
import re
import sys
import tomllib
from pathlib import Path

# Repository and kit roots, which the tests point at copies
ROOT = Path(__file__).resolve().parent.parent
PDK_ROOT = None

GENERATORS = ["benches/blocks.py", "benches/simulate.py", "benches/pump_pulses.py", "benches/header.py",
              "soncorepll/measure.py", "benches/blocks/.spiceinit"]
TOP_NETLISTS = ["spice/divider.spice", "spice/soncorepll_core.spice"]
LIMITS = "signoff/soncorepll.limits.toml"
HEADER = "benches/header.py"
CELL_LIBRARY = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

SHOWN = 10

INCLUDE = re.compile(rb"^[ \t]*\.(?:include|inc|lib)[ \t]+(.*)$", re.I)


class ProvenanceError(ValueError):
    """An input of a corner file cannot be found or read."""


class StaleCorner(ProvenanceError):
    """A corner file that is missing or was not made from today's inputs."""


def kit_root():
    return Path(PDK_ROOT or os.environ.get("PDK_ROOT", "/opt/pdk"))


# Netlists

def cells():
    """Leaf cells of the Makefile's CELLS."""
    path = ROOT / "Makefile"
    try:
        text = path.read_text()
    except OSError as error:
        raise ProvenanceError(f"cannot read {path}: {error.strerror or error}") from error
    found = re.search(r"^CELLS\s*:?=[ \t]*(.*)$", text, re.M)
    if not found or not found.group(1).split():
        raise ProvenanceError(f"{path} sets no CELLS")
    return found.group(1).split()


def netlist_digest(path):
    """Digest of a netlist without its comment lines and trailing blanks.

    xschem writes the sheet's absolute path into a comment line, so the digest drops every line whose first
    non-blank character is a star, and a clone in another folder gives the same digest.
    """
    try:
        text = Path(path).read_bytes().decode("utf-8", "surrogateescape")
    except OSError as error:
        raise ProvenanceError(f"cannot read {path}: {error.strerror or error}") from error
    kept = [line.rstrip() for line in text.splitlines() if not line.lstrip().startswith("*")]
    return hashlib.sha256("".join(line + "\n" for line in kept).encode("utf-8", "surrogateescape")).hexdigest()


def netlist_inputs():
    digests = {}
    missing = []
    for cell in cells():
        path = ROOT / "build" / "xschem" / f"{cell}.spice"
        if not path.is_file():
            missing.append(str(path.relative_to(ROOT)))
            continue
        digests[f"netlist:build/xschem/{cell}.spice"] = netlist_digest(path)
    if missing:
        raise ProvenanceError(f"missing netlists {', '.join(missing)}, run `make netlists`")
    for name in TOP_NETLISTS:
        path = ROOT / name
        if not path.is_file():
            raise ProvenanceError(f"missing {name}")
        digests[f"netlist:{name}"] = netlist_digest(path)
    return digests


# Generator and corner table

def file_digest(path):
    try:
        return hashlib.sha256(Path(path).read_bytes()).hexdigest()
    except OSError as error:
        raise ProvenanceError(f"cannot read {path}: {error.strerror or error}") from error


def corner_entry(corner):
    """The [[corner]] entry of that name in the limits file."""
    path = ROOT / LIMITS
    try:
        with open(path, "rb") as handle:
            limits = tomllib.load(handle)
    except OSError as error:
        raise ProvenanceError(f"cannot read {path}: {error.strerror or error}") from error
    except tomllib.TOMLDecodeError as error:
        raise ProvenanceError(f"{path} is not valid TOML: {error}") from error
    entries = [entry for entry in limits.get("corner", []) if isinstance(entry, dict) and entry.get("name") == corner]
    if len(entries) != 1:
        raise ProvenanceError(f"{LIMITS} holds {len(entries)} [[corner]] entries named {corner!r}, one expected")
    return entries[0]


def corner_digest(corner):
    text = json.dumps(corner_entry(corner), sort_keys=True, separators=(",", ":"))
    return hashlib.sha256(text.encode()).hexdigest()


# Kit model files

def header_text(corner):
    """The text of benches/header.py's header(corner) in the repository at ROOT."""
    path = ROOT / HEADER
    spec = importlib.util.spec_from_file_location("corner_header", path)
    module = importlib.util.module_from_spec(spec)
    try:
        spec.loader.exec_module(module)
    except (OSError, SyntaxError) as error:
        raise ProvenanceError(f"cannot load {path}: {error}") from error
    try:
        return module.header(corner)
    except KeyError as error:
        raise ProvenanceError(f"{HEADER} has no corner {corner!r}") from error


def named_file(line):
    """The file that an .include, .inc or .lib line names, or None for a .lib section start."""
    match = INCLUDE.match(line)
    if not match:
        return None
    words = match.group(1).split()
    if not words:
        return None
    if line.lstrip()[1:4].lower() == b"lib" and len(words) < 2:
        return None
    return words[0].strip(b"\"'").decode("utf-8", "surrogateescape")


def kit_key(path, root):
    relative = os.path.relpath(path, root)
    if relative.startswith(os.pardir) or os.path.isabs(relative):
        raise ProvenanceError(f"the kit file {path} is outside $PDK_ROOT ({root})")
    return "kit:" + Path(relative).as_posix()


def scan_kit_file(path):
    """Digest of one kit file and the (line, file) pairs of the files that its lines name."""
    try:
        data = path.read_bytes()
    except OSError as error:
        raise ProvenanceError(f"cannot read the kit file {path}: {error.strerror or error}") from error
    named = [(line, name) for line in data.splitlines() for name in [named_file(line)] if name]
    return hashlib.sha256(data).hexdigest(), named


def kit_inputs(corner):
    """Digests of every kit file that the corner's header and the kit's cell library load, followed recursively."""
    root = kit_root()
    header_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    pending = []

    # Start from the header's own lines
    for line in header_text(corner).encode().splitlines():
        name = named_file(line)
        if name is None:
            continue
        if not os.path.isabs(name):
            raise ProvenanceError(f"{HEADER} names {name}, which is not an absolute path under $PDK_ROOT")
        relative = os.path.relpath(name, header_root)
        if relative.startswith(os.pardir):
            raise ProvenanceError(f"{HEADER} names {name}, which is outside $PDK_ROOT ({header_root})")
        pending.append((root / relative, HEADER))
    pending.append((root / CELL_LIBRARY, "the pump decks' cell library"))

    # Follow every named file once
    digests = {}
    while pending:
        path, named_by = pending.pop(0)
        key = kit_key(path, root)
        if key in digests:
            continue
        if not path.is_file():
            raise ProvenanceError(f"the kit file {path}, named by {named_by}, does not exist")
        digests[key], named = scan_kit_file(path)
        for line, name in named:
            target = Path(os.path.normpath(path.parent / name))
            pending.append((target, f"{key[4:]} ({line.strip().decode('utf-8', 'replace')})"))
    return digests


# Inputs and check

def inputs(corner):
    """{key: sha256 hex} of every input of the corner file of that corner name."""
    digests = netlist_inputs()
    for name in GENERATORS:
        digests[f"generator:{name}"] = file_digest(ROOT / name)
    digests[f"corner:{corner}"] = corner_digest(corner)
    digests.update(kit_inputs(corner))
    return dict(sorted(digests.items()))


def differences(recorded, current):
    """Keys that differ, that the file lacks, or that are no longer inputs, sorted."""
    found = []
    for key in sorted(set(recorded) | set(current)):
        if key not in recorded:
            found.append(f"{key} is missing from the file")
        elif key not in current:
            found.append(f"{key} is no longer an input")
        elif recorded[key] != current[key]:
            found.append(f"{key} differs")
    return found


def check(path, corner):
    """Raise StaleCorner unless the corner file at path holds the digest of today's inputs of that corner."""
    path = Path(path)
    if not path.is_file():
        raise StaleCorner(f"{path} does not exist, run `make corners`")
    try:
        document = json.loads(path.read_text())
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise StaleCorner(f"{path} cannot be read as JSON ({error}), run `make corners`") from error
    recorded = document.get("inputs") if isinstance(document, dict) else None
    if not isinstance(recorded, dict) or not recorded or not all(
            isinstance(value, str) and re.fullmatch(r"[0-9a-f]{64}", value) for value in recorded.values()):
        raise StaleCorner(f"{path} holds no digest of its inputs, run `make corners`")
    found = differences(recorded, inputs(corner))
    if found:
        shown = ", ".join(found[:SHOWN])
        if len(found) > SHOWN:
            shown += f" and {len(found) - SHOWN} more"
        raise StaleCorner(f"{path} is stale at corner {corner}: {shown}, run `make corners`")


def input_path(key):
    """The file behind a key of inputs()."""
    kind, name = key.split(":", 1)
    if kind == "kit":
        return kit_root() / name
    if kind == "corner":
        return ROOT / LIMITS
    return ROOT / name


def main(argv=None):
    parser = argparse.ArgumentParser(description="Check the corner files against the inputs that made them")
    parser.add_argument("corners", nargs="*", default=["tt", "ss", "ff"])
    parser.add_argument("--files", action="store_true", help="print the input files of the corners and stop")
    args = parser.parse_args(argv)

    # List the input files for make
    if args.files:
        try:
            paths = {input_path(key) for corner in args.corners for key in inputs(corner)}
        except ProvenanceError as error:
            print(f"provenance: FAILED: {error}", file=sys.stderr)
            return 1
        print("\n".join(sorted(map(str, paths))))
        return 0

    # Check each committed corner file
    failed = 0
    for corner in args.corners:
        path = ROOT / "soncorepll" / "corners" / f"{corner}.json"
        try:
            check(path, corner)
        except ProvenanceError as error:
            print(f"provenance: FAILED: {error}", flush=True)
            failed += 1
        else:
            print(f"provenance: {path.relative_to(ROOT)} matches its inputs", flush=True)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
