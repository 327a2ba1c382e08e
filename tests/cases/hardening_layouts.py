# Synthetic transistor rows for the hardening deck tests

import re
from pathlib import Path

import klayout.db as db

ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL1_PIN_TEXT = (8, 25)
PSD = (14, 0)
NWELL = (31, 0)

# Sizes in dbu (0.001 um)
GRID = 5
REGION = 500
END_CAP = 180
CONTACT = 160
BUS = 200
BUS_PITCH = 500
BUS_OVERHANG = 200
CHANNEL_MARGIN = 600
DEFAULT_GAP = 4.0

SCALE = {"": 1e6, "m": 1e3, "u": 1.0, "n": 1e-3, "p": 1e-6}
NUMBER = re.compile(r"([0-9.]+(?:e[+-]?[0-9]+)?)([a-z]*)")


def snap(microns):
    return round(microns * 1000 / GRID) * GRID


def microns(text):
    match = NUMBER.fullmatch(text.lower())
    if not match or match.group(2) not in SCALE:
        raise ValueError(f"length {text!r} cannot be read")
    return float(match.group(1)) * SCALE[match.group(2)]


def read_cdl(netlist, cell):
    """Ports and MOS devices of one .SUBCKT, widths and lengths in um."""
    text = netlist
    if isinstance(netlist, Path) or "\n" not in netlist:
        text = Path(netlist).read_text()
    ports, devices, inside = None, [], False
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        key = words[0].upper()
        if key == ".SUBCKT":
            inside = words[1].lower() == cell.lower()
            if inside:
                ports = words[2:]
        elif key == ".ENDS":
            inside = False
        elif inside and key.startswith("M") and len(words) >= 6:
            params = dict(word.lower().split("=", 1) for word in words[6:] if "=" in word)
            devices.append({
                "name": words[0], "drain": words[1], "gate": words[2], "source": words[3],
                "type": "pmos" if "pmos" in words[5].lower() else "nmos",
                "width": microns(params["w"]) * float(params.get("m", "1")),
                "length": microns(params["l"]),
            })
    if ports is None:
        raise ValueError(f"the netlist has no .SUBCKT {cell}")
    return ports, devices


def draw(netlist, cell, path, gaps=None, flips=(), labels="all", omit=(), order=None):
    """Draw one row of isolated devices of `cell` and write it to `path` as GDS.

    Boxes in the result are db.Box in dbu. Each device has its type, Activ
    box, gate net and its two source/drain regions as (box, net), left first.
    A gap of 0 between two devices of one type merges their facing regions
    into one net, so butt only an NMOS against a PMOS.
    """
    gaps = gaps or {}
    ports, devices = read_cdl(netlist, cell)
    by_name = {device["name"]: device for device in devices}
    names = list(order or []) + [name for name in by_name if name not in (order or [])]
    placed = [by_name[name] for name in names if name not in omit]

    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)

    def shapes(layer):
        return top.shapes(layout.layer(*layer))

    channel = max((snap(device["width"]) for device in placed), default=0) + CHANNEL_MARGIN
    lines = []
    result = {}
    x = 0

    for index, device in enumerate(placed):
        name = device["name"]
        if index:
            x += snap(gaps.get(name, DEFAULT_GAP))
        width, length = snap(device["width"]), snap(device["length"])
        activ = db.Box(x, 0, x + 2 * REGION + length, width)
        left = db.Box(x, 0, x + REGION, width)
        right = db.Box(x + REGION + length, 0, activ.right, width)
        ends = (device["source"], device["drain"]) if name in flips else (device["drain"], device["source"])

        # Draw active and implant
        shapes(ACTIV).insert(activ)
        if device["type"] == "pmos":
            shapes(PSD).insert(activ)
            shapes(NWELL).insert(activ)

        # Contact each region and strap it up
        for region, net in zip((left, right), ends):
            center = region.center().x
            bottom = max(0, (width - CONTACT) // (2 * GRID) * GRID)
            shapes(CONT).insert(db.Box(center - CONTACT // 2, bottom,
                                       center + CONTACT // 2, min(width, bottom + CONTACT)))
            shapes(METAL1).insert(db.Box(center - CONTACT // 2, bottom, center + CONTACT // 2, channel + CONTACT // 2))
            shapes(CONT).insert(db.Box(center - CONTACT // 2, channel - CONTACT // 2,
                                       center + CONTACT // 2, channel + CONTACT // 2))
            lines.append((net, center - CONTACT // 2, center + CONTACT // 2, channel - CONTACT // 2))
        lines.append((device["gate"], left.right, right.left, -END_CAP))

        result[name] = {"type": device["type"], "activ": activ, "gate": device["gate"],
                        "regions": [(left, ends[0]), (right, ends[1])]}
        x = activ.right

    # Stack one bus per net above the row
    nets = list(ports) + [net for net, *_ in lines if net not in ports]
    nets = list(dict.fromkeys(nets))
    level = {net: channel + BUS_PITCH * (index + 1) for index, net in enumerate(nets)}
    buses = {}
    for net in nets:
        centers = [(low + high) // 2 for line_net, low, high, _ in lines if line_net == net] or [BUS_OVERHANG]
        buses[net] = db.Box(min(centers) - BUS_OVERHANG, level[net] - BUS // 2,
                            max(centers) + BUS_OVERHANG, level[net] + BUS // 2)
        shapes(METAL1).insert(buses[net])

    # Run poly verticals up to their buses
    for net, low, high, bottom in lines:
        center = (low + high) // 2
        shapes(GATPOLY).insert(db.Box(low, bottom, high, level[net] + CONTACT // 2))
        shapes(CONT).insert(db.Box(center - CONTACT // 2, level[net] - CONTACT // 2,
                                   center + CONTACT // 2, level[net] + CONTACT // 2))

    # Label buses
    if labels == "all":
        labels = {net: net for net in nets}
    elif labels == "ports":
        labels = {net: net for net in ports}
    elif labels == "none":
        labels = {}
    for net, text in labels.items():
        if net not in buses:
            raise ValueError(f"no bus for net {net}")
        layer = METAL1_PIN_TEXT if net in ports else METAL1
        shapes(layer).insert(db.Text(text, db.Trans(buses[net].center().to_v())))

    # Write GDS
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path))
    return {"path": path, "devices": result}
