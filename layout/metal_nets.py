"""Trace a drawn block's taps through metal alone and fail on any tap that reaches no rail.

Magic's extraction and LVS merge every p-tap into one substrate node and every n-well
tap into its well, so a guard ring or dummy that floats in metal passes both. This trace
leaves the substrate and wells out: diffusion (less the gates) and taps join li1 through
licon, li1 joins metal1 through mcon, and so on up to metal4 and the MIM's top plate.
"""

import sys

import klayout.db as db

RAILS = {"vdd", "vss"}
CONDUCTORS = {
    "sd": None, "poly": (66, 20), "tap": (65, 44), "li1": (67, 20), "met1": (68, 20),
    "met2": (69, 20), "met3": (70, 20), "met4": (71, 20), "capm": (89, 44),
}
CUTS = {"licon": (66, 44), "mcon": (67, 44), "via": (68, 44), "via2": (69, 44), "via3": (70, 44)}
LABELS = {"li1": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}
STACK = [("li1", "mcon", "met1"), ("met1", "via", "met2"), ("met2", "via2", "met3"),
         ("met3", "via3", "met4")]


def trace(path):
    layout = db.Layout()
    layout.read(path)
    top = layout.top_cell()
    extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))

    def layer(name, spec):
        return extractor.make_layer(layout.layer(*spec), name)

    poly = layer("poly", CONDUCTORS["poly"])
    diff = layer("diff", (65, 20))
    source_drain = diff - poly
    extractor.register(source_drain, "sd")
    gate = diff & poly
    extractor.register(gate, "gate")
    # every transistor as a three-terminal device, to find the dummies
    extractor.extract_devices(db.DeviceExtractorMOS3Transistor("MOS"),
                              {"SD": source_drain, "G": gate, "P": poly})
    shapes = {"sd": source_drain, "poly": poly}
    for name in ("tap", "li1", "met1", "met2", "met3", "met4", "capm"):
        shapes[name] = layer(name, CONDUCTORS[name])
    cuts = {name: layer(name, spec) for name, spec in CUTS.items()}
    # a via3 on the MIM's top plate joins that plate to metal4, never to the metal3 below it
    mim_contact = cuts["via3"] & shapes["capm"]
    cuts["via3"] = cuts["via3"] - shapes["capm"]
    extractor.register(mim_contact, "mim_contact")
    extractor.register(cuts["via3"], "via3_plain")

    for region in list(shapes.values()) + list(cuts.values()) + [mim_contact]:
        extractor.connect(region)
    for lower in ("sd", "poly", "tap"):
        extractor.connect(shapes[lower], cuts["licon"])
    extractor.connect(cuts["licon"], shapes["li1"])
    for lower, cut, upper in STACK:
        extractor.connect(shapes[lower], cuts[cut])
        extractor.connect(cuts[cut], shapes[upper])
    extractor.connect(shapes["capm"], mim_contact)
    extractor.connect(mim_contact, shapes["met4"])
    for name, spec in LABELS.items():
        labels = extractor.make_text_layer(layout.layer(*spec), name + "_label")
        extractor.connect(shapes[name], labels)
    extractor.extract_netlist()

    netlist = extractor.netlist()
    netlist.flatten()
    circuit = netlist.circuit_by_name(top.name)
    floating = []
    for net in circuit.each_net():
        if rails(net):
            continue
        tap = extractor.shapes_of_net(net, shapes["tap"], True)
        if not tap.is_empty():
            floating.append(("tap shapes", net.expanded_name(), tap.bbox().to_dtype(layout.dbu), tap.count()))
    # a dummy has gate, source and drain on one net, which must be a rail
    dummies = {}
    for device in circuit.each_device():
        terminals = device.device_class().terminal_definitions()
        nets = [device.net_for_terminal(terminal.id()) for terminal in terminals]
        if len({net.cluster_id for net in nets}) == 1 and not rails(nets[0]):
            dummies.setdefault(nets[0].expanded_name(), []).append(device.trans.disp)
    for name, places in dummies.items():
        box = db.DBox()
        for place in places:
            box += db.DPoint(place.x, place.y)
        floating.append(("dummy fingers", name, box, len(places)))
    return floating


def rails(net):
    names = set(filter(None, net.name.split(","))) if net.name else set()
    return bool(names & RAILS)


def main():
    failed = False
    for path in sys.argv[1:]:
        floating = trace(path)
        for kind, name, box, count in floating:
            failed = True
            print(f"{path}: {count} {kind} reach no rail in metal, net {name}, "
                  f"x {box.left:.2f} to {box.right:.2f} um, "
                  f"y {box.bottom:.2f} to {box.top:.2f} um")
        if not floating:
            print(f"{path}: every tap and dummy reaches vdd or vss in metal")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
