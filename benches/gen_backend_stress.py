"""The backend bench's control section, with the device stress envelopes of div2 and rstsync.

Run `python3 benches/gen_backend_stress.py` to write benches/backend_control.inc. It reads the
div2 and rstsync instances of benches/backend.sp and the subcircuits of analog/div2.sp and
analog/rstsync.sp, flattens each instance down to its devices, and writes ngspice `let` lines
that build, point by point over the run, for each block:

  BLOCK_vce  the highest collector-emitter voltage of any npn13G2 of the block
  BLOCK_vcb  the lowest collector-base voltage of any npn13G2 of the block
  BLOCK_lv   the largest difference between any two terminals of any sg13_lv_nmos or
             sg13_lv_pmos of the block

(elementwise max(a, b) = (a + b + |a - b|) / 2). benches/backend_post.py reads them from the
deck's wrdata file; the hv devices are judged by their own ratings and are left out.
"""

import itertools
import os
import re
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
DECK = os.path.join(HERE, "backend.sp")
OUT = os.path.join(HERE, "backend_control.inc")
SOURCES = [os.path.join(ROOT, "analog", name) for name in ("div2.sp", "rstsync.sp")]
BLOCKS = ("div2", "rstsync")
NPN = "npn13g2"
LV = ("sg13_lv_nmos", "sg13_lv_pmos")

# the bench's own probes, written before the envelopes
PROBES = ["v(wclk)", "v(ck1g)", "v(vddl)", "i(vccc)", "v(xcva.tl)", "v(xcvb.tl)", "v(xcvc.tl)", "v(xcvl.tl)"]
PROBES += [f"v(q{s}{k})" for s in "ab" for k in range(8)]
PROBES += ["v(pre)", "v(c1m_p)", "v(c1m_n)"]


def logical_lines(text):
    """SPICE lines with continuations joined, comments and blank lines dropped, lower case."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise ValueError("a continuation line opens the file")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return [line.lower() for line in lines]


def subckts(texts):
    """{name: (ports, [instance lines])} of every .subckt in the texts."""
    found, current = {}, None
    for text in texts:
        for line in logical_lines(text):
            words = line.split()
            if words[0] == ".subckt":
                ports = [w for w in words[2:] if "=" not in w]
                current = words[1]
                found[current] = (ports, [])
            elif words[0] == ".ends":
                current = None
            elif current and words[0].startswith("x"):
                found[current][1].append(words)
    return found


def instance_parts(words):
    """(name, nets, model) of an instance line (parameters dropped)."""
    plain = [w for w in words if "=" not in w]
    if len(plain) < 3:
        raise ValueError(f"an instance line with no nets: {' '.join(words)}")
    return plain[0], plain[1:-1], plain[-1]


def flatten(lib, model, path, nets):
    """[(kind, [node names])] of the npn13G2 and lv MOS devices inside one instance: node names are
    ngspice's (path.net for internal nets, the parent's net for ports)."""
    ports, lines = lib[model]
    if len(ports) != len(nets):
        raise ValueError(f"{path}: {model} has {len(ports)} ports, the instance gives {len(nets)}")
    mapping = dict(zip(ports, nets))
    devices = []
    for words in lines:
        name, inner, sub = instance_parts(words)
        nodes = [mapping[n] if n in mapping else n if n == "0" else f"{path}.{n}" for n in inner]
        if sub == NPN:
            devices.append(("npn", nodes[:3]))
        elif sub in LV:
            devices.append(("lv", nodes[:4]))
        elif sub in lib:
            devices += flatten(lib, sub, f"{path}.{name}", nodes)
    return devices


def volt(n):
    """ngspice's expression for a node's voltage (ground is the number 0: v(0) is no vector)."""
    return "0" if n in ("0", "gnd") else f"v({n})"


def envelope(name, terms, worst):
    """let lines: `name` the pointwise max (worst='max') or min of the expressions in terms."""
    if not terms:
        raise ValueError(f"no devices for {name}")
    sign = "+" if worst == "max" else "-"
    lines = [f"let {name} = {terms[0]}"]
    for term in terms[1:]:
        lines.append(f"let {name} = ({name} + {term} {sign} abs({name} - ({term})))/2")
    return lines


def control(deck_text, lib_texts):
    lib = subckts(lib_texts)
    for block in BLOCKS:
        if block not in lib:
            raise ValueError(f"no subcircuit {block} in the sources")
    per_block = {block: [] for block in BLOCKS}
    for line in logical_lines(deck_text):
        if not line.startswith("x"):
            continue
        name, nets, model = instance_parts(line.split())
        if model in BLOCKS:
            per_block[model] += flatten(lib, model, name, nets)
    lets = []
    for block in BLOCKS:
        devices = per_block[block]
        if not devices:
            raise ValueError(f"the deck holds no {block}")
        npn = [nodes for kind, nodes in devices if kind == "npn"]
        vce = [f"{volt(c)}-{volt(e)}" for c, b, e in npn]
        vcb = [f"{volt(c)}-{volt(b)}" for c, b, e in npn]
        lv = []
        for kind, nodes in devices:
            if kind != "lv":
                continue
            for a, b in itertools.combinations(sorted(set("0" if n == "gnd" else n for n in nodes)), 2):
                lv.append(f"abs({volt(a)}-{volt(b)})")
        tag = "div2" if block == "div2" else "sync"
        lets += envelope(f"{tag}_vce", vce, "max") + envelope(f"{tag}_vcb", vcb, "min") + envelope(f"{tag}_lv", lv, "max")
    text = ["* GENERATED by benches/gen_backend_stress.py: do not edit; run that script to remake it.",
            "* The backend bench's control section: the run, the stress envelopes of div2 and rstsync, the waves.",
            ".control", "run", *lets, "set wr_singlescale", "set wr_vecnames",
            "wrdata backend.txt " + " ".join(PROBES) + " div2_vce div2_vcb div2_lv sync_vce sync_vcb sync_lv",
            ".endc", ""]
    return "\n".join(text)


def main():
    with open(DECK) as stream:
        deck = stream.read()
    texts = []
    for path in SOURCES:
        with open(path) as stream:
            texts.append(stream.read())
    with open(OUT, "w") as stream:
        stream.write(control(deck, texts))


if __name__ == "__main__":
    main()
