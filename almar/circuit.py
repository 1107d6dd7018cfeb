from dataclasses import dataclass, field

from almar.devices import (KIT_NAMESPACE, Capacitor, DescriptionError, Mos, Resistor, describe_name,
                           spice_names, spice_safe)


@dataclass(frozen=True)
class Instance:
    name: str
    cell: "Cell"
    connections: dict


@dataclass
class Cell:
    name: str
    ports: tuple
    devices: list = field(default_factory=list)
    instances: list = field(default_factory=list)
    description: str = ""

    def __post_init__(self):
        self.ports = tuple(self.ports)
        self.check()

    def check(self):
        if not spice_safe(self.name):
            raise DescriptionError(f"Cell {self.name!r}: field name {describe_name(self.name)}")
        if self.name.lower().startswith(KIT_NAMESPACE):
            raise DescriptionError(
                f"Cell {self.name}: field name is in the kit's namespace {KIT_NAMESPACE}*, "
                f"where it would stand for or clash with a kit device")
        for port in self.ports:
            if not isinstance(port, str) or not port.strip():
                raise DescriptionError(f"Cell {self.name}: field ports holds an empty port name")
            if not spice_safe(port):
                raise DescriptionError(f"Cell {self.name}: field ports names port {describe_name(port)}")
        if len(set(self.ports)) != len(self.ports):
            raise DescriptionError(f"Cell {self.name}: field ports names a port twice")
        seen = {}
        for port in self.ports:
            if port.lower() in seen:
                raise DescriptionError(
                    f"Cell {self.name}: field ports names {seen[port.lower()]} and {port}, "
                    f"which are one node in SPICE, which ignores case")
            seen[port.lower()] = port

        written = {}
        for item in list(self.devices) + list(self.instances):
            if not isinstance(item, (Mos, Resistor, Capacitor, Instance)):
                raise DescriptionError(f"Cell {self.name}: {item!r} is not a device or an instance")
            field_name = "instances" if isinstance(item, Instance) else "devices"
            if isinstance(item, Instance) and not spice_safe(item.name):
                raise DescriptionError(
                    f"Cell {self.name}: instance {item.name!r} field name {describe_name(item.name)}")
            for name in written_names(item):
                other = written.get(name.lower())
                if other is None:
                    written[name.lower()] = (item, name)
                    continue
                other_item, other_name = other
                if other_item is item or other_item.name == item.name:
                    raise DescriptionError(f"Cell {self.name}: field {field_name}: name {item.name} is used twice")
                both = f"{_what(item, name)} and {_what(other_item, other_name)}"
                if name == other_name:
                    raise DescriptionError(f"Cell {self.name}: field {field_name}: {both} are both written as X{name}")
                raise DescriptionError(
                    f"Cell {self.name}: field {field_name}: {both} are written as X{name} and X{other_name}, "
                    f"one name in SPICE, which ignores case")

        for instance in self.instances:
            missing = [port for port in instance.cell.ports if port not in instance.connections]
            if missing:
                raise DescriptionError(
                    f"Cell {self.name}: instance {instance.name} field connections has no net for port {missing[0]} of {instance.cell.name}")
            extra = [port for port in instance.connections if port not in instance.cell.ports]
            if extra:
                raise DescriptionError(
                    f"Cell {self.name}: instance {instance.name} field connections names {extra[0]}, which is not a port of {instance.cell.name}")
            for port, net in instance.connections.items():
                if not isinstance(net, str) or not net.strip():
                    raise DescriptionError(
                        f"Cell {self.name}: instance {instance.name} field connections has no net for port {port}")
                if not spice_safe(net):
                    raise DescriptionError(
                        f"Cell {self.name}: instance {instance.name} field connections names net "
                        f"{describe_name(net)} for port {port}")

        nodes = {port.lower(): (port, "field ports") for port in self.ports}
        for owner, field_name, net in self._net_uses():
            known = nodes.setdefault(net.lower(), (net, f"{owner} field {field_name}"))
            if known[0] != net:
                raise DescriptionError(
                    f"Cell {self.name}: {owner} field {field_name} names net {net}, and {known[1]} names {known[0]}; "
                    f"they are one node in SPICE, which ignores case")

        joints = {joint.lower(): (device, joint) for device in self.devices if isinstance(device, Resistor)
                  for joint in device.joints}
        for node, (net, where) in nodes.items():
            if node in joints:
                device, joint = joints[node]
                raise DescriptionError(
                    f"Cell {self.name}: {where} names net {net}, which the netlist writes as {joint}, the joint "
                    f"between segments of Resistor {device.name}")

        touched = self.nets()
        for port in self.ports:
            if port not in touched:
                raise DescriptionError(f"Cell {self.name}: field ports names {port}, which no device touches")

        for cell in self.subcells():
            if cell.name.lower() == self.name.lower():
                raise DescriptionError(
                    f"Cell {self.name}: field instances holds a cell named {cell.name}, "
                    f"which is one .subckt name with this cell's in SPICE")

    def _net_uses(self):
        for device in self.devices:
            for terminal in device.terminals:
                yield f"{type(device).__name__} {device.name}", terminal, getattr(device, terminal)
        for instance in self.instances:
            for port, net in instance.connections.items():
                yield f"instance {instance.name}", f"connections[{port}]", net

    def nets(self):
        return {net for _, _, net in self._net_uses()}

    def device(self, name):
        for device in self.devices:
            if device.name == name:
                return device
        raise KeyError(f"cell {self.name} has no device {name}")

    def subcells(self):
        """Every cell below this one, each once, deepest first."""
        seen = {}

        def add(cell):
            known = seen.setdefault(cell.name.lower(), cell)
            if known is not cell and (known.name != cell.name or contents(known) != contents(cell)):
                raise DescriptionError(
                    f"Cell {self.name}: field instances reaches two different cells named "
                    f"{known.name if known.name == cell.name else known.name + ' and ' + cell.name}, "
                    f"which SPICE would write as one .subckt; give each its own name")

        for instance in self.instances:
            for cell in instance.cell.subcells():
                add(cell)
            add(instance.cell)
        return list(seen.values())


def contents(cell):
    return (cell.ports, tuple(cell.devices),
            tuple((instance.name, instance.cell.name, tuple(sorted(instance.connections.items())))
                  for instance in cell.instances))


def written_names(item):
    """The SPICE names, without the leading X, under which a device or an instance is written."""
    return [item.name] if isinstance(item, Instance) else spice_names(item)


def _what(item, name):
    if isinstance(item, Instance):
        return f"instance {item.name}"
    if name != item.name:
        return f"finger {name} of {type(item).__name__} {item.name}"
    return f"{type(item).__name__} {item.name}"
