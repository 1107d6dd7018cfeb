from pathlib import Path

from almar.devices import Capacitor, Mos, Resistor


def number(value):
    return f"{value:.4g}" if abs(value) < 1e4 else f"{value:g}"


def device_line(device):
    if isinstance(device, Mos):
        line = (f"X{device.name} {device.drain} {device.gate} {device.source} {device.bulk} {device.model}"
                f" L={number(device.l)} W={number(device.total_width)} nf={device.fingers}")
    elif isinstance(device, Resistor):
        line = f"X{device.name} {device.plus} {device.minus} {device.bulk} {device.model} L={number(device.l)}"
    elif isinstance(device, Capacitor):
        line = f"X{device.name} {device.top} {device.bottom} {device.model} W={number(device.w)} L={number(device.l)}"
    else:
        raise TypeError(f"no SPICE line for {device!r}")
    # the kit devices are subcircuits of the kit, where m= is honoured
    if device.multiplier > 1:
        line += f" m={device.multiplier}"
    return line


def subckt(cell):
    lines = [f".subckt {cell.name} {' '.join(cell.ports)}"]
    lines += [device_line(device) for device in cell.devices]
    for instance in cell.instances:
        nets = " ".join(instance.connections[port] for port in instance.cell.ports)
        lines.append(f"X{instance.name} {nets} {instance.cell.name}")
    lines.append(f".ends {cell.name}")
    return "\n".join(lines)


def netlist(cell):
    blocks = [subckt(sub) for sub in cell.subcells()] + [subckt(cell)]
    return f"* {cell.name}, written by almar.spice\n" + "\n\n".join(blocks) + "\n"


def write(cell, path):
    text = netlist(cell)
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path
