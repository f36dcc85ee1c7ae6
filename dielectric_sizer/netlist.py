from pathlib import Path

import jinja2

from . import blocks
from . import spec as specs

# drawn length of a contacted source or drain and of a plain diffusion between two
# gates of a stack, in um; the layout generators draw exactly these
CONTACTED_DIFF_UM = 0.29
STACKED_DIFF_UM = 0.21


def _number(value):
    return f"{value:.6g}"


def _junction(w, drain, source, drains=1, sources=1):
    """AD, AS, PD and PS of drains and sources diffusions of width w and total lengths drain and source."""
    return (
        f"AD={_number(w * drain)} AS={_number(w * source)} "
        f"PD={_number(2 * (drains * w + drain))} PS={_number(2 * (sources * w + source))}"
    )


def _mos_lines(device, drain, gate, source, body):
    if device.units > 1:
        # parallel single gates, one instance each: the kit's models mis-scale narrow fingers given as nf
        return [
            f"X{device.name}_{i + 1} {drain} {gate} {source} {body} {device.model} "
            f"W={_number(device.w)} L={_number(device.l)} nf=1 "
            f"{_junction(device.w, CONTACTED_DIFF_UM, CONTACTED_DIFF_UM)}"
            for i in range(device.units)
        ]
    if device.stack == 1:
        w = device.w * device.fingers
        # diffusions alternate source, drain, source, so sources outnumber drains on odd counts
        sources = (device.fingers + 2) // 2
        drains = (device.fingers + 1) // 2
        return [
            f"X{device.name} {drain} {gate} {source} {body} {device.model} "
            f"W={_number(w)} L={_number(device.l)} nf={device.fingers} "
            f"{_junction(device.w, drains * CONTACTED_DIFF_UM, sources * CONTACTED_DIFF_UM, drains, sources)}"
        ]

    lines = []
    nodes = [drain] + [f"{device.name.lower()}_{i}" for i in range(1, device.stack)] + [source]
    for i in range(device.stack):
        drain_length = CONTACTED_DIFF_UM if i == 0 else STACKED_DIFF_UM
        source_length = CONTACTED_DIFF_UM if i == device.stack - 1 else STACKED_DIFF_UM
        lines.append(
            f"X{device.name}_{i + 1} {nodes[i]} {gate} {nodes[i + 1]} {body} {device.model} "
            f"W={_number(device.w)} L={_number(device.l)} nf=1 {_junction(device.w, drain_length, source_length)}"
        )
    return lines


def _resistor_lines(device, first, last, body):
    """A stack of equal segments in series from first to last, named as in the layout from first."""
    nodes = [first] + [f"{device.name.lower()}_{i}" for i in range(1, device.stack)] + [last]
    tag = (lambda i: f"_{i + 1}") if device.stack > 1 else (lambda i: "")
    return [
        f"X{device.name}{tag(i)} {nodes[i]} {nodes[i + 1]} {body} {device.model} w={_number(device.w)} "
        f"l={_number(device.l)}"
        for i in range(device.stack)
    ]


def _bjt_lines(device, collector, base, emitter):
    tag = (lambda i: f"_{i + 1}") if device.units > 1 else (lambda i: "")
    return [f"X{device.name}{tag(i)} {collector} {base} {emitter} {device.model}" for i in range(device.units)]


def device_of(instance, names):
    """The device among names that an instance name written here belongs to: the name itself, or the name
    with the number of its segment or unit."""
    if instance in names:
        return instance
    head, _, tail = instance.rpartition("_")
    if head in names and tail.isdigit():
        return head
    return None


def instance_lines(spec, name, *nets):
    device = spec.devices[name]
    if device.is_resistor or device.is_bjt:
        if len(nets) != 3:
            raise specs.SpecError(f"{name} needs three nets")
        return (_resistor_lines if device.is_resistor else _bjt_lines)(device, *nets)
    if device.is_mos:
        if len(nets) != 4:
            raise specs.SpecError(f"{name} needs four nets")
        return _mos_lines(device, *nets)
    if len(nets) != 2:
        raise specs.SpecError(f"{name} needs two nets")
    return [f"X{name} {nets[0]} {nets[1]} {device.model} W={_number(device.w)} L={_number(device.l)} MF=1"]


def render(spec):
    environment = jinja2.Environment(
        loader=jinja2.FileSystemLoader(blocks.folder(spec.name)),
        undefined=jinja2.StrictUndefined,
        keep_trailing_newline=True,
    )
    template = environment.get_template(f"{spec.name}.spice.j2")
    return template.render(spec=spec, inst=lambda name, *nets: "\n".join(instance_lines(spec, name, *nets)))


def write(spec, out_dir="build/netlist"):
    out = Path(out_dir) / f"{spec.name}.spice"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(render(spec))
    return out
