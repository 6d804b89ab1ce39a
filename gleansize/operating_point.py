def flatten(circuit, cells):
    """The devices of a circuit description with those of its instances, named INSTANCE.DEVICE.

    cells maps a cell name to its own description; an instance's inner nets are named INSTANCE.NET.
    """
    grouped = {name for group in circuit.get("groups", []) for name in group["members"].values()}
    found = [{**device, "grouped": device["name"] in grouped} for device in circuit["devices"]]
    for instance in circuit.get("instances", []):
        inner = cells[instance["cell"]]
        ports = dict(zip(inner["ports"], instance["nets"]))
        for device in flatten(inner, cells):
            nets = {key: ports.get(net, f"{instance['name']}.{net}") for key, net in device["nets"].items()}
            found.append({**device, "name": f"{instance['name']}.{device['name']}", "nets": nets})
    return found
