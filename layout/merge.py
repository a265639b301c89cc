"""Usage: python3 layout/merge.py EXTRACTED.spice OUT.spice

Writes the identical parallel MOS fingers of a flat extracted netlist once, with m= their count: the kit's
models then evaluate one instance where the extraction wrote one a finger (which ran the benches four
times slower), and each finger stays the device that the extraction wrote, with its own junctions.
Everything else (capacitors, resistors, the subcircuit lines) is copied as it stands. One draw of
W and L offset serves a group under mismatch; the threshold's spread still shrinks with m, as the kit's
mismatch model takes it.
"""

import re
import sys
from pathlib import Path

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?$", re.I)
MOS = ("sg13_lv_nmos", "sg13_lv_pmos")
SUMMED = ("w", "ad", "as", "pd", "ps")


class MergeError(Exception):
    pass


def value(text, where):
    found = NUMBER.match(text.strip())
    if not found:
        raise MergeError(f"{where}: {text!r} is not a number")
    return float(found.group(1)) * SCALE.get((found.group(2) or "").lower(), 1.0)


def parse_mos(line, number):
    words = line.split()
    if len(words) < 6:
        raise MergeError(f"line {number}: a MOS line needs a name, four nets and a model: {line[:80]}")
    name, drain, gate, source, bulk, model = words[:6]
    params = {}
    for word in words[6:]:
        if "=" not in word:
            raise MergeError(f"line {number}: {word!r} is not KEY=VALUE")
        key, text = word.split("=", 1)
        params[key.lower()] = text
    for key in ("w", "l"):
        if key not in params:
            raise MergeError(f"line {number}: {name} has no {key}=")
    return {"name": name, "d": drain, "g": gate, "s": source, "b": bulk, "model": model, "params": params,
            "number": number}


def merge(lines):
    """The netlist's lines with identical parallel MOS fingers written once, with m= their count.

    Fingers are alike when model, gate, bulk, W, L and every other parameter agree once each is turned
    so that its diffusion nets stand in one order (a MOS is symmetric: turning it swaps as with ad and
    ps with pd). The first finger of a group stands where it stood."""
    groups, out = {}, []
    for number, line in enumerate(lines, start=1):
        words = line.split()
        if len(words) >= 6 and words[0][:1].lower() == "x" and words[5] in MOS:
            device = parse_mos(line, number)
            params = dict(device["params"])
            drain, source = device["d"], device["s"]
            if source < drain:
                drain, source = source, drain
                for one, two in (("ad", "as"), ("pd", "ps")):
                    params[one], params[two] = device["params"].get(two), device["params"].get(one)
                params = {key: text for key, text in params.items() if text is not None}
            count = value(params.pop("m", "1"), f"line {number}")
            sizes = tuple(sorted((key, value(text, f"line {number}") if key in SUMMED + ("l", "ng") else text)
                                 for key, text in params.items()))
            key = (device["model"], device["g"], device["b"], drain, source, sizes)
            if key not in groups:
                groups[key] = {"first": device, "d": drain, "s": source, "params": params, "count": 0.0}
                out.append(key)
            groups[key]["count"] += count
        else:
            out.append(line)
    text = []
    for item in out:
        if isinstance(item, str):
            text.append(item)
            continue
        group = groups[item]
        first = group["first"]
        words = [first["name"], group["d"], first["g"], group["s"], first["b"], first["model"]]
        words += [f"{key}={text}" for key, text in group["params"].items()]
        words.append(f"m={group['count']:g}")
        text.append(" ".join(words))
    return text


def main(argv):
    if len(argv) != 3:
        print(__doc__.split("\n")[0], file=sys.stderr)
        return 2
    source, target = Path(argv[1]), Path(argv[2])
    try:
        if not source.is_file():
            raise MergeError(f"{source}: no such netlist")
        lines = source.read_text().splitlines()
        if not any(line.lower().startswith(".subckt") for line in lines):
            raise MergeError(f"{source}: no .subckt line: not an extracted netlist")
        merged = merge(lines)
    except MergeError as error:
        print(f"merge: {error}", file=sys.stderr)
        return 1
    before = sum(1 for line in lines if len(line.split()) >= 6 and line.split()[5] in MOS)
    after = sum(1 for line in merged if len(line.split()) >= 6 and line.split()[5] in MOS)
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(f"* written by layout/merge.py from {source.name}: {before} MOS fingers as {after} instances\n"
                      + "\n".join(merged) + "\n")
    print(f"merge: {before} MOS fingers as {after} instances in {target}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
