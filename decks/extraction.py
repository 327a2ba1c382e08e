# Cell extraction and net naming

from dataclasses import dataclass, field

import klayout.db as db

from decks.common import DeckError

REQUIRED = {
    "layers.activ": "layer",
    "layers.gatpoly": "layer",
    "layers.psd": "layer",
    "layers.nwell": "layer",
    "layers.cont": "layer",
    "layers.metal1": "layer",
    "layers.via1": "layer",
    "layers.metal2": "layer",
    "layers.metal1_labels": "layers",
    "layers.metal2_labels": "layers",
    "matching.tolerance": "positive",
}


@dataclass
class Extracted:
    """A cell's layout nets, keyed by the netlist's net names."""
    cell: str
    dbu: float
    n_diffusion: dict = field(default_factory=dict)
    p_diffusion: dict = field(default_factory=dict)
    labels: dict = field(default_factory=dict)
    unpaired: list = field(default_factory=list)
    conflicts: list = field(default_factory=list)
    devices: int = 0

    @property
    def matched(self):
        return not self.unpaired

    def diffusion(self, net, kind=None):
        """Merged diffusion of a net: n+ or p+, or both for kind None."""
        region = db.Region()
        if kind in (None, "n"):
            region += self.n_diffusion.get(net, db.Region())
        if kind in (None, "p"):
            region += self.p_diffusion.get(net, db.Region())
        return region.merged()


def reference(name, elements, models, tolerance):
    """The cell's MOS devices as a klayout.db netlist, W and L in um, compared within the tolerance."""
    netlist = db.Netlist()
    classes = {}
    for kind, model in models.items():
        device_class = db.DeviceClassMOS3Transistor()
        device_class.name = model
        compare = db.EqualDeviceParameters(device_class.parameter_id("W"), 0.0, tolerance)
        compare += db.EqualDeviceParameters(device_class.parameter_id("L"), 0.0, tolerance)
        device_class.equal_parameters = compare
        netlist.add(device_class)
        classes[kind] = device_class
    circuit = db.Circuit()
    circuit.name = name
    netlist.add(circuit)
    nets = {}

    def net(label):
        if label not in nets:
            nets[label] = circuit.create_net(label)
        return nets[label]

    for kind, element in elements:
        params = {key.upper(): value for key, value in element.params.items()}
        if not params.get("W") or not params.get("L"):
            raise DeckError(f"cell {name}: device {element.name} has no W or L, so it cannot be matched to the layout")
        device = circuit.create_device(classes[kind], element.name)
        device.set_parameter("W", params["W"] * 1e6 * params.get("M", 1.0))
        device.set_parameter("L", params["L"] * 1e6)
        drain, gate, source = element.nets[:3]
        device.connect_terminal("D", net(drain))
        device.connect_terminal("G", net(gate))
        device.connect_terminal("S", net(source))
    netlist.combine_devices()
    return netlist, classes


class Extractor:
    def __init__(self, layout, rules, models):
        self.layout = layout
        self.layers = rules["layers"]
        self.tolerance = float(rules["matching"]["tolerance"])
        self.models = models

    def flat_copy(self, name):
        source = self.layout.cell(name)
        if source is None:
            raise DeckError(f"the GDS has no cell {name}")
        flat = db.Layout()
        flat.dbu = self.layout.dbu
        top = flat.create_cell(name)
        top.copy_tree(source)
        top.flatten(True)
        return flat, top

    def extract(self, name, elements):
        flat, top = self.flat_copy(name)
        l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(flat, top, []))
        l2n.threads = 1

        def layer(key):
            number, datatype = self.layers[key]
            return l2n.make_layer(flat.layer(number, datatype), key)

        # derive the device layers
        # SG13G2 cells draw no n-implant, so n+ is taken as Activ outside pSD.
        activ, gatpoly, psd, nwell = layer("activ"), layer("gatpoly"), layer("psd"), layer("nwell")
        cont, metal1, via1, metal2 = layer("cont"), layer("metal1"), layer("via1"), layer("metal2")
        n_active = activ - psd
        p_active = activ & psd & nwell
        n_gate = gatpoly & n_active
        p_gate = gatpoly & p_active
        n_diffusion = n_active - gatpoly
        p_diffusion = p_active - gatpoly
        substrate_tap = (activ & psd) - nwell - gatpoly
        well_tap = (n_diffusion & nwell)

        # join butted taps to the diffusions beside them, as the silicide does
        n_butted = (n_diffusion - nwell).edges() & substrate_tap.edges()
        p_butted = p_diffusion.edges() & well_tap.edges()
        n_joint = n_butted.extended(0, 0, 1, 1, False)
        p_joint = p_butted.extended(0, 0, 1, 1, False)
        for region, key in ((n_diffusion, "n_diffusion"), (p_diffusion, "p_diffusion"),
                            (n_gate, "n_gate"), (p_gate, "p_gate"), (substrate_tap, "substrate_tap"),
                            (well_tap, "well_tap"), (n_joint, "n_joint"), (p_joint, "p_joint")):
            l2n.register(region, key)

        # extract the devices
        l2n.extract_devices(db.DeviceExtractorMOS3Transistor(self.models["nmos"]),
                            {"SD": n_diffusion, "G": n_gate, "P": gatpoly})
        l2n.extract_devices(db.DeviceExtractorMOS3Transistor(self.models["pmos"]),
                            {"SD": p_diffusion, "G": p_gate, "P": gatpoly})

        # connect the conductors and labels
        for region in (n_diffusion, p_diffusion, substrate_tap, gatpoly, cont, metal1, via1, metal2):
            l2n.connect(region)
        for region in (n_diffusion, p_diffusion, substrate_tap, gatpoly, metal1):
            l2n.connect(region, cont)
        l2n.connect(n_diffusion, n_joint)
        l2n.connect(n_joint, substrate_tap)
        l2n.connect(p_diffusion, p_joint)
        l2n.connect(p_joint, n_diffusion)
        l2n.connect(metal1, via1)
        l2n.connect(via1, metal2)
        for key, metal in (("metal1_labels", metal1), ("metal2_labels", metal2)):
            for number, datatype in self.layers[key]:
                text = l2n.make_text_layer(flat.layer(number, datatype), f"{key}_{number}_{datatype}")
                l2n.connect(metal, text)
        l2n.extract_netlist()
        extracted = l2n.netlist()
        extracted.combine_devices()

        return self.name_nets(name, l2n, extracted, elements, n_diffusion, p_diffusion, flat.dbu)

    def name_nets(self, name, l2n, extracted, elements, n_diffusion, p_diffusion, dbu):
        """Pair every layout net with a netlist net, with labels only to break ties."""
        netlist, classes = reference(name, elements, self.models, self.tolerance)
        layout_circuit = extracted.circuit_by_name(name)
        reference_circuit = netlist.circuit_by_name(name)
        if layout_circuit is None:
            raise DeckError(f"cell {name}: the extraction gave no circuit")
        comparer = db.NetlistComparer()
        comparer.same_circuits(layout_circuit, reference_circuit)
        for kind, model in self.models.items():
            layout_class = extracted.device_class_by_name(model)
            if layout_class is not None:
                comparer.same_device_classes(layout_class, classes[kind])
        cross = db.NetlistCrossReference()
        equivalent = comparer.compare(extracted, netlist, cross)

        result = Extracted(name, dbu)
        result.devices = sum(1 for _ in layout_circuit.each_device())
        paired = set()
        for circuit_pair in cross.each_circuit_pair():
            for net_pair in cross.each_net_pair(circuit_pair):
                layout_net, reference_net = net_pair.first(), net_pair.second()
                good = net_pair.status() in (db.NetlistCrossReference.Match,
                                             db.NetlistCrossReference.MatchWithWarning)
                if reference_net is None:
                    if layout_net is not None and not layout_net.is_floating():
                        result.unpaired.append(f"layout net {layout_net.expanded_name()}")
                    continue
                label = reference_net.name
                if layout_net is None or not good:
                    result.unpaired.append(label)
                    continue
                paired.add(label)
                result.n_diffusion[label] = l2n.shapes_of_net(layout_net, n_diffusion, True)
                result.p_diffusion[label] = l2n.shapes_of_net(layout_net, p_diffusion, True)
                texts = [text for text in layout_net.name.split(",") if text] if layout_net.name else []
                result.labels[label] = texts
        if not equivalent and not result.unpaired:
            result.unpaired.append("the device lists differ")

        # note labels that name another netlist net
        names = {label.upper(): label for label in paired}
        for label, texts in result.labels.items():
            for text in texts:
                other = names.get(text.upper())
                if other is not None and other != label:
                    result.conflicts.append((text, label))
        return result
