import argparse
import sys

from . import netlist, spec


def _netlist(args):
    design = spec.load(args.spec)
    print(netlist.write(design, args.out))


def _layout(args):
    from .layout import block

    design = spec.load(args.spec)
    print(block.write(design, args.out))


def _characterize(args):
    from . import characterize

    try:
        for path in characterize.characterize(args.limits, args.out, args.run_dir, args.workers):
            print(path)
    except characterize.CharacterizeError as error:
        raise SystemExit(f"dielectric-sizer: {error}") from None


def main(argv=None):
    parser = argparse.ArgumentParser(prog="dielectric-sizer")
    commands = parser.add_subparsers(dest="command", required=True)

    command = commands.add_parser("netlist", help="write the block's SPICE netlist")
    command.add_argument("spec")
    command.add_argument("--out", default="build/netlist")
    command.set_defaults(run=_netlist)

    command = commands.add_parser("layout", help="draw and route the block's layout")
    command.add_argument("spec")
    command.add_argument("--out", default="build/gds")
    command.set_defaults(run=_layout)

    command = commands.add_parser("characterize", help="sweep the kit's devices and write the device tables")
    command.add_argument("--limits", default="signoff/lif_neuron.limits.toml")
    command.add_argument("--out", default="data/devices")
    command.add_argument("--run-dir", default="build/characterize")
    command.add_argument("--workers", type=int, default=6)
    command.set_defaults(run=_characterize)

    args = parser.parse_args(argv)
    try:
        args.run(args)
    except spec.SpecError as error:
        print(f"dielectric-sizer: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
