"""Which benches of a signoff configuration simulate a drawn cell from its extraction."""

import os
import re
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CONFIGURATION = os.path.join(ROOT, "signoff", "maznanocount.toml")
INCLUDE = re.compile(r"^\.inc(lude)?\s+(\S+)", re.IGNORECASE)
COMMENT = re.compile(r"\s[$;]")


class SourceError(Exception):
    pass


def load(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SourceError(f"cannot read {path}: {error}") from error


def statements(path, root):
    """Lines of a deck with its continuation lines joined."""
    try:
        with open(path) as handle:
            lines = handle.read().replace("$ROOT", root).splitlines()
    except OSError as error:
        raise SourceError(f"cannot read {path}: {error}") from error
    joined = []
    for line in lines:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    return joined


def walk(deck, root):
    """Files that a deck includes, at any depth, and the subcircuits that it or they instantiate."""
    included, instances = set(), set()

    def visit(path, lines):
        for line in lines:
            text = COMMENT.split(line.strip())[0]
            match = INCLUDE.match(text)
            if match:
                target = os.path.normpath(os.path.join(os.path.dirname(path), match.group(2).strip("\"'")))
                if target not in included:
                    included.add(target)
                    visit(target, statements(target, root))
            elif text[:1].lower() == "x":
                words = [word for word in text.split() if "=" not in word]
                if len(words) > 1:
                    instances.add(words[-1].lower())

    # the first line of a deck is its title
    visit(deck, statements(deck, root)[1:])
    return included, instances


def drawn_cells(config, root):
    """Cells with a layout, each with the absolute paths of its schematic files."""
    cells = {}
    for cell in config.get("cell", []):
        if "layout" in cell:
            schematic = cell.get("schematic", [])
            schematic = [schematic] if isinstance(schematic, str) else schematic
            cells[cell["name"]] = {os.path.normpath(os.path.join(root, path)) for path in schematic}
    return cells


def sources(names, path=CONFIGURATION, root=ROOT):
    """'extracted' or 'schematic' for each named bench.

    A deck runs a drawn cell from its extraction when it instantiates that cell and includes none
    of its schematic files, which would hide the extraction. A command bench does when its cell
    list names a drawn cell.
    """
    config = load(path)
    drawn = drawn_cells(config, root)
    benches = {bench.get("name"): bench for bench in config.get("bench", [])}
    found = {}
    for name in names:
        if name not in benches:
            raise SourceError(f"{path}: no bench {name}")
        bench = benches[name]
        if "deck" in bench:
            included, instances = walk(os.path.join(root, bench["deck"]), root)
            extracted = any(cell in instances and not (files & included) for cell, files in drawn.items())
        elif "cell" in bench:
            cells = bench["cell"]
            cells = [cells] if isinstance(cells, str) else cells
            extracted = any(cell in drawn for cell in cells)
        else:
            raise SourceError(f"{path}: bench {name} has neither a deck nor cells")
        found[name] = "extracted" if extracted else "schematic"
    return found


def listing(names):
    names = list(names)
    if len(names) < 2:
        return "".join(names)
    return ", ".join(names[:-1]) + " and " + names[-1]


def summary(names, path=CONFIGURATION, root=ROOT):
    """One sentence naming the benches that run on the extracted cells and those on schematics."""
    found = sources(names, path, root)
    config = load(path)
    drawn = sorted(drawn_cells(config, root))
    library = config.get("library", {}).get("cells", [])
    schematic_cells = [cell for cell in library if cell not in drawn]
    extracted = [name for name in names if found[name] == "extracted"]
    schematic = [name for name in names if found[name] == "schematic"]
    parts = []
    if extracted:
        noun = "bench runs" if len(extracted) == 1 else "benches run"
        part = f"the {listing(extracted)} {noun} on the extracted {listing(drawn)}"
        if schematic_cells:
            part += f" with {listing(schematic_cells)} as schematic"
        parts.append(part)
    if schematic:
        noun = "bench runs" if len(schematic) == 1 else "benches run"
        parts.append(f"the {listing(schematic)} {noun} on schematics")
    sentence = ", and ".join(parts)
    return sentence[0].upper() + sentence[1:] + "."
