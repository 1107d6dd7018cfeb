from almar.devices import Capacitor, Mos, Resistor
from almar.files import write_atomically
from almar.layout.primitives import finger_diffusion


def number(value):
    return f"{round(value, 6):.12g}"


def finger_lines(device):
    # ngspice bins an nf device by its total W and the kit's corner shift takes the total W too, so each
    # finger is its own kit instance, as Magic extracts it
    width = int(round(device.w * 1000))
    lines = []
    for name, figures in zip(device.finger_names, finger_diffusion(width, device.fingers)):
        sizes = " ".join(f"{key}={number(figures[key])}" for key in ("ad", "as", "pd", "ps"))
        lines.append(f"X{name} {device.drain} {device.gate} {device.source} {device.bulk} {device.model}"
                     f" L={number(device.l)} W={number(device.w)} nf=1 {sizes}")
    return lines


def device_lines(device):
    if isinstance(device, Mos):
        lines = finger_lines(device)
    elif isinstance(device, Resistor):
        nets = [device.plus] + device.joints + [device.minus]
        lines = [f"X{name} {low} {high} {device.bulk} {device.model} L={number(device.l)}"
                 for name, low, high in zip(device.segment_names, nets, nets[1:])]
    elif isinstance(device, Capacitor):
        lines = [f"X{name} {device.top} {device.bottom} {device.model} W={number(device.w)} L={number(device.l)}"
                 for name in device.unit_names]
    else:
        raise TypeError(f"no SPICE line for {device!r}")
    # the kit devices are subcircuits of the kit, where m= is honoured
    if device.multiplier > 1:
        lines = [f"{line} m={device.multiplier}" for line in lines]
    return lines


def subckt(cell):
    lines = [f".subckt {cell.name} {' '.join(cell.ports)}"]
    for device in cell.devices:
        lines += device_lines(device)
    for instance in cell.instances:
        nets = " ".join(instance.connections[port] for port in instance.cell.ports)
        lines.append(f"X{instance.name} {nets} {instance.cell.name}")
    lines.append(f".ends {cell.name}")
    return "\n".join(lines)


def netlist(cell):
    # cells are mutable, so every one is checked again as it is written
    cells = cell.subcells() + [cell]
    for each in cells:
        each.check()
    blocks = [subckt(sub) for sub in cells]
    return f"* {cell.name}, written by almar.spice\n" + "\n\n".join(blocks) + "\n"


def write(cell, path):
    text = netlist(cell)
    return write_atomically(path, lambda partial: partial.write_text(text))
