from dataclasses import dataclass, field

from almar.devices import Capacitor, DescriptionError, Mos, Resistor, nets_of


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
        if not self.name or not self.name.isidentifier():
            raise DescriptionError(f"Cell {self.name!r}: field name must be a SPICE-safe identifier")
        if len(set(self.ports)) != len(self.ports):
            raise DescriptionError(f"Cell {self.name}: field ports names a port twice")
        for port in self.ports:
            if not isinstance(port, str) or not port.strip():
                raise DescriptionError(f"Cell {self.name}: field ports holds an empty port name")

        names = set()
        for item in list(self.devices) + list(self.instances):
            if item.name in names:
                raise DescriptionError(f"Cell {self.name}: name {item.name} is used twice")
            names.add(item.name)
            if not isinstance(item, (Mos, Resistor, Capacitor, Instance)):
                raise DescriptionError(f"Cell {self.name}: {item!r} is not a device or an instance")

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

        touched = self.nets()
        for port in self.ports:
            if port not in touched:
                raise DescriptionError(f"Cell {self.name}: field ports names {port}, which no device touches")

    def nets(self):
        found = set()
        for device in self.devices:
            found.update(nets_of(device))
        for instance in self.instances:
            found.update(instance.connections.values())
        return found

    def device(self, name):
        for device in self.devices:
            if device.name == name:
                return device
        raise KeyError(f"cell {self.name} has no device {name}")

    def subcells(self):
        seen = {}
        for instance in self.instances:
            for cell in instance.cell.subcells():
                seen.setdefault(cell.name, cell)
            seen.setdefault(instance.cell.name, instance.cell)
        return list(seen.values())
