# ============================================================================
# slices.py   per-part slices of the compensated sizing
# ============================================================================

import json
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from sizing import SizingError, need, parts, read_json  # noqa: E402

# Top-level sections that read_sizing and clinch/instance.py look devices up in
SECTIONS = ("devices", "resistors", "capacitors")


def fail(message):
    sys.stderr.write(f"slices: {message}\n")
    sys.exit(1)


# ----------------------------------------------------------------------------
# Slicing
# ----------------------------------------------------------------------------

def checked(sizing, path):
    need(sizing, ("devices", "cells"), f"sizing file {path}")
    for section in (*SECTIONS, "cells"):
        need(sizing.get(section, {}), (), f"section {section} of sizing file {path}")
    for name, entry in sizing["cells"].items():
        need(entry, (), f"cell {name} of sizing file {path}")

    # The same refusal as read_sizing, made here so that a draft leaves no slice behind.
    clamped = [name for name, entry in sizing["devices"].items() if isinstance(entry, dict) and "clamped" in entry]
    if clamped:
        raise SizingError(f"sizing file {path} is a draft of clinch size --clamp ({', '.join(clamped)} "
                          "clamped), which is not drawn")
    return sizing


def slice_of(sizing, part, path):
    """The part's own cell entry and the entries of the devices it names, split devices whole."""
    entry = sizing["cells"].get(part)
    if entry is None:
        raise SizingError(f"sizing file {path} has no cell {part}")
    need(entry, ("ports", "devices", "groups"), f"cell {part}")
    if not isinstance(entry["devices"], list) or not all(isinstance(name, str) for name in entry["devices"]):
        raise SizingError(f"cell {part}: devices {entry['devices']!r} is not a list of names")

    found = {section: {} for section in SECTIONS}
    for name in entry["devices"]:
        holders = [section for section in SECTIONS if name in sizing.get(section, {})]
        if not holders:
            raise SizingError(f"cell {part}: device {name} is not in the sizing file")
        for section in holders:
            found[section][name] = sizing[section][name]
    return dict(found, cells={part: entry})


def slices(path):
    """The text of every part's slice, by part name."""
    sizing = checked(read_json(path), path)
    names = parts(path)
    if not names:
        raise SizingError(f"sizing file {path} names no part to draw")
    if not all(isinstance(name, str) for name in names):
        raise SizingError(f"sizing file {path} names the parts {names!r}, not by name")
    return {part: json.dumps(slice_of(sizing, part, path), indent=2) + "\n" for part in names}


# ----------------------------------------------------------------------------
# Writing
# ----------------------------------------------------------------------------

def write_if_changed(path, text):
    """Keeps the file, and so its mtime, when its text is the same already."""
    data = text.encode()
    if path.is_file() and path.read_bytes() == data:
        return False
    temporary = path.with_name(f".{path.name}.{os.getpid()}.tmp")
    try:
        temporary.write_bytes(data)
        os.replace(temporary, path)
    finally:
        temporary.unlink(missing_ok=True)
    return True


def main(argv):
    if len(argv) != 3:
        sys.stderr.write(f"usage: {argv[0]} SIZING.json OUT_FOLDER\n")
        return 2
    sizing_path, folder = Path(argv[1]), Path(argv[2])
    try:
        texts = slices(sizing_path)
    except SizingError as error:
        fail(error)
    except UnicodeDecodeError as error:
        fail(f"sizing file {sizing_path} is no text: {error}")

    try:
        folder.mkdir(parents=True, exist_ok=True)
        written = [part for part, text in texts.items() if write_if_changed(folder / f"{part}.json", text)]
        stale = [path for path in sorted(folder.glob("*.json")) if path.stem not in texts]
        for path in stale:
            path.unlink(missing_ok=True)
    except OSError as error:
        fail(f"cannot write the slices in {folder}: {error}")

    print(f"slices: {len(written)} of {len(texts)} rewritten in {folder}"
          + (f" ({', '.join(written)})" if written else "")
          + (f", {len(stale)} removed ({', '.join(path.stem for path in stale)})" if stale else ""))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
