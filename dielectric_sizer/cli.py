import argparse
import sys

from . import blocks, netlist, spec

CORNERS_HELP = "limits file or signoff configuration whose [[corner]] tables, and its include's, are used"


def _netlist(args):
    design = spec.load(args.spec)
    print(netlist.write(design, args.out))


def _layout(args):
    from .layout import block

    design = spec.load(args.spec)
    print(block.write(design, args.out))


def _print_misses(found):
    if found:
        print("rows expected to miss:")
        for row in found:
            print(f"  {row}")
    else:
        print("rows expected to miss: none")


def _size(args):
    from . import sizing

    design = spec.load(args.spec)
    steps = blocks.module(design.name, "sizing")
    try:
        sized, predicted, found = steps.size(design, args.out, args.corners, args.data)
    except sizing.SizingError as error:
        print("dielectric-sizer: the target can't be met:", file=sys.stderr)
        for reason in error.reasons:
            print(f"  {reason}", file=sys.stderr)
        return 3
    print(f"{args.out}/{sized.name}/sizing.json")
    for line in getattr(steps, "summary", lambda _: ())(predicted):
        print(line)
    _print_misses(found)
    return 0


def _predict(args):
    design = spec.load(args.sized)
    steps = blocks.module(design.name, "sizing")
    predicted, found = steps.predict(design, args.netlist, args.out, args.corners, args.data)
    for line in getattr(steps, "summary", lambda _: ())(predicted):
        print(line)
    _print_misses(found)
    return 0


def _characterize(args):
    from . import characterize

    try:
        for path in characterize.characterize(args.corners, args.out, args.run_dir, args.workers):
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

    command = commands.add_parser("size", help="size the block from its targets and write the netlist")
    command.add_argument("spec")
    command.add_argument("--out", default="build")
    command.add_argument("--corners", help=CORNERS_HELP + " (default: the block's signoff/NAME.limits.toml)")
    command.add_argument("--data", default="data/devices")
    command.set_defaults(run=_size)

    command = commands.add_parser("predict", help="predict the block's figures at every corner from a netlist")
    command.add_argument("sized")
    command.add_argument("--netlist", required=True)
    command.add_argument("--out", default="build")
    command.add_argument("--corners", help=CORNERS_HELP + " (default: the block's signoff/NAME.limits.toml)")
    command.add_argument("--data", default="data/devices")
    command.set_defaults(run=_predict)

    command = commands.add_parser("characterize", help="sweep the kit's devices and write the device tables")
    command.add_argument("--corners", nargs="+", default=[blocks.crossings(name) for name in blocks.NAMES],
                         help="limits files or signoff configurations whose [[corner]] tables, and their "
                              "includes', are used (default: every block's signoff/NAME_crossings.toml)")
    command.add_argument("--out", default="data/devices")
    command.add_argument("--run-dir", default="build/characterize")
    command.add_argument("--workers", type=int, default=6)
    command.set_defaults(run=_characterize)

    args = parser.parse_args(argv)
    from . import corners, devices

    try:
        return args.run(args) or 0
    except (spec.SpecError, corners.CornerError, devices.DeviceTableError, devices.ModelError,
            blocks.BlockError) as error:
        print(f"dielectric-sizer: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
