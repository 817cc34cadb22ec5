import re
import sys
from pathlib import Path

import klayout.db as db


def subcircuits(paths):
    found = {}
    for path in paths:
        name = None
        for line in re.sub(r"\n\+", " ", Path(path).read_text()).splitlines():
            words = line.split()
            if not words or words[0].startswith("*"):
                continue
            if words[0].lower() == ".subckt":
                name = words[1]
                found[name] = []
            elif words[0].lower().startswith(".ends"):
                name = None
            elif name and words[0][0] in "xX":
                found[name].append(words)
    return found


def devices(name, table):
    count = 0
    for words in table.get(name, []):
        multiplier = 1
        for word in words:
            match = re.fullmatch(r"m=(\d+)", word)
            if match:
                multiplier = int(match[1])
        target = [word for word in words[1:] if "=" not in word][-1]
        if target.startswith("sky130_fd_pr__"):
            count += multiplier
        elif target in table:
            count += multiplier * devices(target, table)
        else:
            raise SystemExit(f"summary: {name} uses {target}, which no netlist defines")
    return count


def main(build, schematics):
    spice = sorted(Path(build, "spice").glob("*.spice"))
    table = subcircuits([*spice, *schematics])
    print(f"{'cell':40} {'width um':>9} {'height um':>9} {'area um2':>9} {'devices':>8}")
    for gds in sorted(Path(build, "gds").glob("*.gds")):
        layout = db.Layout()
        layout.read(str(gds))
        top = layout.top_cell()
        box = top.dbbox()
        count = devices(top.name, table) if top.name in table else 0
        print(f"{top.name:40} {box.width():9.2f} {box.height():9.2f} {box.width() * box.height():9.1f} {count:8d}")


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2:])
