#!/usr/bin/env python3
"""Writes the power deck of RINFT: the first loop deck with an ammeter on every block's supply."""

import argparse
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches" / "loop"))
import first_deck as loop_deck  # noqa: E402

TOP_SUPPLIES = ("vcc_rail", "vdd_rail")
RING_SUPPLIES = ("vcc", "vdd")
AMMETER = "vpower_"


class DeckError(Exception):
    pass


def joined_lines(text):
    """Netlist lines with continuations joined and $ or ; comments cut."""
    lines = []
    for raw in text.splitlines():
        line = re.split(r"[$;]", raw)[0].rstrip()
        if line.startswith("+"):
            if not lines:
                raise DeckError("a continuation line opens the netlist")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def subckt_body(text, name):
    """Ports and element lines of one .subckt."""
    ports, body, inside = None, [], False
    for line in joined_lines(text):
        words = line.split()
        if not words:
            continue
        head = words[0].lower()
        if head == ".subckt" and len(words) > 1 and words[1].lower() == name:
            if ports is not None:
                raise DeckError(f"subckt {name} is defined twice")
            ports = [word for word in words[2:] if "=" not in word]
            inside = True
        elif inside and head.startswith(".ends"):
            inside = False
        elif inside:
            body.append(line)
    if ports is None:
        raise DeckError(f"no subckt {name} in the netlist")
    if inside:
        raise DeckError(f"subckt {name} has no .ends")
    return ports, body


def instrument(text, name, supplies):
    """The subckt `name` again, every instance's supply fed through a 0 V source of its own.

    Returns the new subckt text and a list of (instance, cell, supply, source) in netlist order.
    A supply that reaches anything but an instance is an error, since its current would not be
    attributed to a block.
    """
    ports, body = subckt_body(text, name)
    for supply in supplies:
        if supply not in ports:
            raise DeckError(f"subckt {name} has no supply port {supply}")
    lines = [loop_deck.card([".subckt", name] + ports)]
    ammeters, meters = [], []
    for line in body:
        words = line.split()
        element = words[0].lower()
        touched = [supply for supply in supplies if supply in words[1:]]
        if element.startswith(("*", ".")):
            if touched and not element.startswith("*"):
                raise DeckError(f"subckt {name}: a control line names a supply: {line}")
            lines.append(line)
            continue
        if touched and not element.startswith("x"):
            raise DeckError(f"subckt {name}: {words[0]} sits on {touched[0]} outside any block")
        if not touched:
            lines.append(line)
            continue
        params = next((index for index, word in enumerate(words) if "=" in word), len(words))
        if params < 3:
            raise DeckError(f"subckt {name}: cannot read instance {words[0]}")
        cell = words[params - 1].lower()
        new_words = [words[0]]
        new_words += [f"{word}_{element}" if word in supplies else word for word in words[1:params - 1]]
        new_words += words[params - 1:]
        if cell in supplies or any(supply in words[params:] for supply in supplies):
            raise DeckError(f"subckt {name}: cannot read instance {words[0]}")
        for supply in touched:
            source = f"{AMMETER}{supply}_{element}"
            ammeters.append(f"{source} {supply} {supply}_{element} 0")
            meters.append((element, cell, supply, source))
        lines.append(loop_deck.card(new_words))
    if not meters:
        raise DeckError(f"subckt {name}: no instance sits on {', '.join(supplies)}")
    lines.append("* AMMETERS")
    lines += ammeters
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n", meters


def tap_followers(text, cells=("ring_stage", "ring_mux")):
    """npn instances of the ring cells whose collector is vcc and whose emitter is a tap port."""
    found = {}
    for cell in cells:
        ports, body = subckt_body(text, cell)
        taps = [port for port in ports if port.startswith("tap")]
        names = []
        for line in body:
            words = line.split()
            if words[0].lower().startswith("x") and len(words) >= 6 and words[5].lower() == "npn13g2" \
                    and words[1] == "vcc" and words[3] in taps:
                names.append(words[0].lower())
        if len(names) != 2:
            raise DeckError(f"{cell}: expected two tap followers, found {len(names)}")
        found[cell] = names
    return found


def ring_instances(text):
    """(instance, cell) of the ring level's stages."""
    _, body = subckt_body(text, "ring")
    found = []
    for line in body:
        words = line.split()
        if words[0].lower().startswith("x"):
            cell = [word for word in words if "=" not in word][-1].lower()
            if cell in ("ring_stage", "ring_mux"):
                found.append((words[0].lower(), cell))
    if len(found) != 4:
        raise DeckError(f"the ring level has {len(found)} stages, not 4")
    return found


# VECTORS
# Each measured current gets a plain name for wrdata: cur_<supply>_<path>, positive into the block.

def vectors(top_meters, ring_meters, taps, ring_stages):
    lines, names = [], []
    for instance, _, supply, source in top_meters:
        name = f"cur_{supply}_{instance}"
        lines.append(f"let {name} = i(v.xtop.{source})")
        names.append(name)
    for instance, _, supply, source in ring_meters:
        name = f"cur_{supply}_xring_{instance}"
        lines.append(f"let {name} = i(v.xtop.xring.{source})")
        names.append(name)
    for instance, cell in ring_stages:
        for device in taps[cell]:
            name = f"tap_xring_{instance}_{device}"
            lines.append(f"let {name} = @q.xtop.xring.{instance}.{device}.qnpn13g2[ic]")
            names.append(name)
    return lines, names


def control(top_meters, ring_meters, taps, ring_stages, signals=(), wave="power_wave.txt"):
    """signals: (name, expression, [saved vectors]) written beside the currents."""
    saves = ["i(vvcc)", "i(vvdd)", "v(vcc_rail)", "v(vdd_rail)"]
    saves += [vector for *_, vectors_saved in signals for vector in vectors_saved]
    saves += [f"i(v.xtop.{source})" for *_, source in top_meters]
    saves += [f"i(v.xtop.xring.{source})" for *_, source in ring_meters]
    saves += [f"@q.xtop.xring.{instance}.{device}.qnpn13g2[ic]"
              for instance, cell in ring_stages for device in taps[cell]]
    lets, names = vectors(top_meters, ring_meters, taps, ring_stages)
    lets += [f"let {name} = {expression}" for name, expression, _ in signals]
    names += [name for name, *_ in signals]
    lines = [".control", loop_deck.card(["save"] + saves), "run"]
    lines += ["let supply_vcc = -i(vvcc)", "let supply_vdd = -i(vvdd)",
              "let rail_vcc = v(vcc_rail)", "let rail_vdd = v(vdd_rail)"]
    lines += lets
    lines += ["set wr_singlescale", "set wr_vecnames"]
    lines.append(loop_deck.card(["wrdata", wave, "rail_vcc", "rail_vdd", "supply_vcc", "supply_vdd"] + names))
    lines += ["rusage all", ".endc"]
    return "\n".join(lines)


def write_levels(folder, ring_text, top_text):
    """Instrumented copies of the ring level and the top level, in the run folder only."""
    ring, ring_meters = instrument(ring_text, "ring", RING_SUPPLIES)
    top, top_meters = instrument(top_text, "rinft", TOP_SUPPLIES)
    (folder / "ring_power.sp").write_text("* ring level with supply ammeters, bench copy\n" + ring)
    (folder / "rinft_power.sp").write_text("* top level with supply ammeters, bench copy\n" + top)
    return top_meters, ring_meters


def power_deck(loop_text, folder, top_meters, ring_meters, taps, ring_stages, signals=()):
    """The loop deck with the instrumented top level and its own control block.

    The deck must have been written with the instrumented ring level as its ring level.
    """
    top_include = f".include {ROOT / 'circuits' / 'rinft.sp'}"
    if loop_text.count(top_include) != 1:
        raise DeckError("the loop deck does not include the top level once")
    text = loop_text.replace(top_include, f".include {folder / 'rinft_power.sp'}")
    text, count = re.subn(r"^\.control$.*^\.endc$",
                          lambda _: control(top_meters, ring_meters, taps, ring_stages, signals),
                          text, flags=re.S | re.M)
    if count != 1:
        raise DeckError("the loop deck has no single .control block")
    return text.replace("RINFT closed loop", "RINFT supply currents by block", 1)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--ring", default=str(ROOT / "circuits" / "ring.sp"))
    parser.add_argument("--top", default=str(ROOT / "circuits" / "rinft.sp"))
    parser.add_argument("--dir", required=True)
    args = parser.parse_args()
    folder = pathlib.Path(args.dir)
    folder.mkdir(parents=True, exist_ok=True)
    top_meters, ring_meters = write_levels(folder, pathlib.Path(args.ring).read_text(),
                                           pathlib.Path(args.top).read_text())
    for instance, cell, supply, source in top_meters + ring_meters:
        print(f"{instance} {cell} {supply} {source}")


if __name__ == "__main__":
    try:
        main()
    except DeckError as error:
        print(f"power deck: {error}", file=sys.stderr)
        sys.exit(1)
