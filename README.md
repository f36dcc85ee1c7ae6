# dielectric-sizer

dielectric-sizer sizes analog blocks on the SkyWater SKY130 process (sky130A) from their equations, writes their SPICE netlists, draws and routes their layouts with klayout.db and hands them over as IP. The first block is a leaky integrate-and-fire neuron (`lif_neuron`) on a 0.4 V rail that integrates picoampere currents. A brown-out monitor for the 1.8 V supply follows.

## Set-up

On a fresh machine of the project's kind, two commands are needed:

| Command | What it does |
|---|---|
| `make` | installs the Python packages, builds every netlist and layout from its spec, and runs `signoff run` on every block |
| `make test` | runs everything that CI runs: the install, the unit tests, the builds and the sign-off runs, then prints `signoff/pending` |

`make` installs from PyPI: numpy, scipy, spicelib, jinja2, klayout and pytest. The machine's own tools are used where they lie: ngspice 45, Magic, Netgen, KLayout and the sky130A kit in `$PDK_ROOT`.

## Sign-off

The project needs the `signoff` command of the machine. It judges each block from `signoff/NAME.toml`, which includes the locked specification `signoff/NAME.limits.toml`. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands in `signoff/pending`, which lists each unmet figure and each part not built yet, with its reason.

## Commands

| Command | Output |
|---|---|
| `dielectric-sizer netlist spec/lif_neuron.toml` | `build/netlist/lif_neuron.spice` |
| `dielectric-sizer layout spec/lif_neuron.toml` | `build/gds/lif_neuron.gds` |

A spec that is not valid TOML, lacks a key or holds a value out of range is refused with a message that names the key, and the command exits with status 2.

## Repository

| Path | Contents |
|---|---|
| `dielectric_sizer/` | the package: spec reader, netlist writer, layout generators, router, post scripts |
| `dielectric_sizer/templates/` | jinja2 netlist templates |
| `spec/` | the sizes and targets of each block |
| `benches/` | ngspice testbenches run by signoff |
| `signoff/` | signoff configurations, copies of the locked limits, the pending list |
| `doc/` | manual and design review |
| `tests/` | pytest suites; `tests/cases/` holds inputs written here, `tests/faults/` planted faults |
