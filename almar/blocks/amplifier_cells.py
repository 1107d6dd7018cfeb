from almar.blocks.amplifier_schematic import amplifier
from almar.circuit import Cell


def part(cell_name, names, description, design=None):
    block = amplifier(design)
    devices = [block.device(name) for name in names]
    ports = []
    for index in range(max(len(device.terminals) for device in devices)):
        for device in devices:
            if index < len(device.terminals):
                net = getattr(device, device.terminals[index])
                if net not in ports:
                    ports.append(net)
    return Cell(cell_name, tuple(ports), devices, description=description)


def input_pair(design=None):
    return next(instance.cell for instance in amplifier(design).instances if instance.cell.name == "input_pair")


def fold_sources(design=None):
    return part("fold_sources", ("M3", "M4"),
                "Fold sources M3 and M4 of the amplifier, interleaved in two rows in one n-well inside an n+ ring "
                "on vdd.", design)


def miller_cap(design=None):
    return part("miller_cap", ("CC1",), "Miller capacitor CC1 of the amplifier as an array of MIM units.", design)


def sense_cap(design=None):
    return part("sense_cap", ("CS1",), "Common-mode sense capacitor CS1 of the amplifier.", design)


def nulling_resistor(design=None):
    return part("nulling_resistor", ("RZ1",), "Nulling resistor RZ1 of the amplifier.", design)


def sense_resistor(design=None):
    return part("sense_resistor", ("RS1",), "Common-mode sense resistor RS1 of the amplifier.", design)


CELLS = {
    "input_pair": input_pair,
    "fold_sources": fold_sources,
    "miller_cap": miller_cap,
    "sense_cap": sense_cap,
    "nulling_resistor": nulling_resistor,
    "sense_resistor": sense_resistor,
}
