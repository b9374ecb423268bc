"""Netlists of the drawn cells for simulation, one a cell, from their GDS.

    python layout/extract.py CELL ...        (a Python with the klayout module; writes build/pex/CELL.spice)

Magic extracts the flattened cell with the kit's tech: its devices, and the wiring capacitance of
every net to the substrate and to the other nets, each capacitor from 0.01 fF up (the few smaller
ones, under 0.03 fF in all, stalled ngspice's first time step at ss_cold). Magic writes a device
finger by finger, and a transistor of 80 fingers costs 80 model evaluations, so the fingers of one
transistor (same model, length, finger width, gate and body, and the same pair of nets on drain and
source) are merged into one device with m equal fingers, each with the mean of the junction areas
and perimeters that Magic measured. That simulates as Magic's fingers do. Writing the fingers as ng
instead would not: the kit's model then gives a 20-finger NMOS 36 % less gate-drain overlap
capacitance than twenty single fingers of the same width, with the same junctions and currents (its
outer fringe per um is divided by ng). Each device carries pre_layout=0, with which the kit's model
leaves out the part of the gate overlap and charge that an extraction adds as wiring. The kit's
Magic tech does not extract an isolbox, so each isolbox is added from the drawing: its size from
its n-well outline, and its three terminals from the nets that Magic finds on its n-ring, on the
body taps inside its p-well, and on the substrate taps outside it. The port order is the
schematic's.
"""
import os
import re
import subprocess
import sys
import tempfile

import klayout.db as db

GDS = "build/gds/{cell}.gds"
SCHEMATIC = "build/xschem/{cell}.spice"
OUT = "build/pex"
NWELL = (31, 0)

MAGIC_SCRIPT = """\
gds readonly true
gds read {gds}
load {cell}
flatten {cell}_flat
load {cell}_flat
select top cell
extract path {work}
extract do capacitance
extract do coupling
extract no resistance
extract no length
extract all
ext2spice cthresh 0.01
ext2spice format ngspice
ext2spice -p {work} -o {work}/{cell}.spice
proc node_at {{tag x y type}} {{
    box ${{x}}um ${{y}}um [expr {{$x + 0.05}}]um [expr {{$y + 0.05}}]um
    select clear
    select area $type
    puts "probe $tag [getnode]"
}}
{probes}
quit -noprompt
"""


def si(value):
    """A SPICE number with a scale suffix (f, p, n, u, m), in SI units."""
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    if value[-1] in scale:
        return float(value[:-1]) * scale[value[-1]]
    return float(value)


def ports_of(cell):
    """The schematic's port order, from xschem's commented .subckt line."""
    for line in open(SCHEMATIC.format(cell=cell)):
        if re.match(r"^\*?\*?\.subckt\s", line, re.I):
            return line.split()[2:]
    raise SystemExit("%s: no .subckt line in %s" % (cell, SCHEMATIC.format(cell=cell)))


def isolboxes(cell):
    """Each isolbox of the drawing: its n-well outline, a point on its n-ring, and a body tap inside it."""
    layout = db.Layout()
    layout.read(GDS.format(cell=cell))
    top = layout.cell(cell)
    nwell = layout.find_layer(*NWELL)
    boxes, ptaps, inside, taps = [], [], [], []
    for inst in top.each_inst():
        name = inst.cell.name
        if name.startswith("isolbox"):
            boxes.append(inst.cell.dbbox_per_layer(nwell).transformed(inst.dcplx_trans))
        elif name.startswith("ptap1"):
            ptaps.append(inst.dbbox())
    for tap in ptaps:
        owner = [b for b in boxes if b.contains(tap.center())]
        if owner:
            inside.append((boxes.index(owner[0]), tap))
        else:
            taps.append(tap)
    result = []
    for index, outline in enumerate(boxes):
        body = [tap for owner, tap in inside if owner == index]
        if not body:
            raise SystemExit("%s: isolbox at %s has no body tap inside" % (cell, outline))
        result.append((outline, body[0].center()))
    substrate = taps[0].center() if taps else None
    return result, substrate


def magic(cell, work, boxes, substrate):
    probes = []
    for index, (outline, body) in enumerate(boxes):
        ring = (outline.left + 0.4, outline.center().y)
        probes.append("node_at ring%d %.3f %.3f nwell" % (index, ring[0], ring[1]))
        probes.append("node_at body%d %.3f %.3f pwell" % (index, body.x, body.y))
    if boxes:
        if substrate is None:
            raise SystemExit("%s: no substrate tap outside the isolboxes" % cell)
        probes.append("node_at substrate %.3f %.3f pwell" % (substrate.x, substrate.y))
    script = os.path.join(work, "extract.tcl")
    with open(script, "w") as f:
        f.write(MAGIC_SCRIPT.format(gds=os.path.abspath(GDS.format(cell=cell)), cell=cell, work=work,
                                    probes="\n".join(probes)))
    rc = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "magic", "ihp-sg13g2.magicrc")
    run = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", rc, script],
                         capture_output=True, text=True, cwd=work)
    log = run.stdout + run.stderr
    netlist = os.path.join(work, cell + ".spice")
    if run.returncode != 0 or not os.path.exists(netlist):
        raise SystemExit("%s: Magic failed\n%s" % (cell, log[-2000:]))
    nodes = {}
    for line in log.splitlines():
        if line.startswith("probe "):
            fields = line.split()
            if len(fields) != 3:
                raise SystemExit("%s: probe found no single net: %s" % (cell, line))
            nodes[fields[1]] = fields[2]
    return open(netlist).read(), nodes


def clean(net):
    return re.sub(r"[^A-Za-z0-9_]", "_", net).strip("_")


def merge(lines):
    """Parallel fingers into one device each; other devices and capacitors as they are."""
    devices = {}
    others, caps = [], []
    for line in lines:
        fields = line.split()
        if not fields or fields[0][0] not in "XC":
            continue
        if fields[0][0] == "C":
            caps.append((clean(fields[1]), clean(fields[2]), fields[3]))
            continue
        named = [n for n, f in enumerate(fields) if "=" in f]
        first = named[0] if named else len(fields)
        terminals, model = [clean(f) for f in fields[1:first - 1]], fields[first - 1]
        params = dict(f.split("=", 1) for f in fields[first:])
        if not (model.startswith("sg13_") and len(terminals) == 4 and "as" in params):
            others.append((model, terminals, params))
            continue
        d, g, s, b = terminals
        key = (model, params["l"], params["w"], g, b, frozenset((d, s)))
        if key not in devices:
            devices[key] = {"d": d, "s": s, "w": si(params["w"]), "ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0, "m": 0}
        dev = devices[key]
        same = (d, s) == (dev["d"], dev["s"])
        dev["ad"] += si(params["ad"] if same else params["as"])
        dev["as"] += si(params["as"] if same else params["ad"])
        dev["pd"] += si(params["pd"] if same else params["ps"])
        dev["ps"] += si(params["ps"] if same else params["pd"])
        dev["m"] += 1
    return devices, others, caps


def write(cell, text, nodes, boxes):
    ports = ports_of(cell)
    devices, others, caps = merge(text.splitlines())
    nets = set()
    out = ["* %s: generated by layout/extract.py from build/gds/%s.gds; not edited by hand" % (cell, cell),
           "* Magic's devices with their fingers merged, Magic's wiring capacitance, isolboxes from the drawing",
           ".subckt %s %s" % (cell, " ".join(ports))]
    for n, (key, dev) in enumerate(sorted(devices.items(), key=lambda kv: (kv[0][0], kv[0][2], kv[1]["d"]))):
        model, length, width, g, b, _ = key
        nets.update((dev["d"], g, dev["s"], b))
        m = dev["m"]
        out.append("XM%d %s %s %s %s %s w=%.4gu l=%s m=%d ad=%.5gp as=%.5gp pd=%.5gu ps=%.5gu pre_layout=0"
                   % (n, dev["d"], g, dev["s"], b, model, dev["w"] * 1e6, length, m,
                      dev["ad"] / m * 1e12, dev["as"] / m * 1e12, dev["pd"] / m * 1e6, dev["ps"] / m * 1e6))
    for n, (model, terminals, params) in enumerate(others):
        nets.update(terminals)
        out.append("XO%d %s %s %s" % (n, " ".join(terminals), model,
                                      " ".join("%s=%s" % kv for kv in sorted(params.items()))))
    for n, (outline, body) in enumerate(boxes):
        terms = [clean(nodes["body%d" % n]), clean(nodes["ring%d" % n]), clean(nodes["substrate"])]
        nets.update(terms)
        out.append("XD%d %s isolbox w=%.4gu l=%.4gu" % (n, " ".join(terms), outline.width(), outline.height()))
    total = 0.0
    # Magic writes its coupling capacitors in an order that changes from run to run; sorted, the
    # netlist and the simulations that read it are the same each time
    for n, (a, b, value) in enumerate(sorted(caps, key=lambda cap: (min(cap[:2]), max(cap[:2]), si(cap[2])))):
        if si(value) <= 0:
            continue
        total += si(value)
        out.append("C%d %s %s %s" % (n, a, b, value))
    out.append(".ends %s" % cell)
    missing = [p for p in ports if p not in nets]
    if missing:
        # a port that reaches no device stays in the port list, open, as the layout has it
        print("%s: ports that reach no device: %s" % (cell, " ".join(missing)))
    os.makedirs(OUT, exist_ok=True)
    path = os.path.join(OUT, cell + ".spice")
    with open(path, "w") as f:
        f.write("\n".join(out) + "\n")
    fingers = sum(dev["m"] for dev in devices.values())
    print("%s: %d fingers into %d devices, %d isolboxes, %.1f fF of wiring -> %s"
          % (cell, fingers, len(devices), len(boxes), total * 1e15, path))


def main(cells):
    if not cells:
        raise SystemExit(__doc__)
    for cell in cells:
        boxes, substrate = isolboxes(cell)
        with tempfile.TemporaryDirectory() as work:
            text, nodes = magic(cell, work, boxes, substrate)
        write(cell, text, nodes, boxes)


if __name__ == "__main__":
    main(sys.argv[1:])
