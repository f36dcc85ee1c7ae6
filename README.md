# dielectric-sizer

dielectric-sizer sizes analog blocks on the SkyWater SKY130 process (sky130A) from their equations, writes their SPICE netlists, draws and routes their layouts with klayout.db and hands them over as IP. The first block is a leaky integrate-and-fire neuron (`lif_neuron`) on a 0.4 V rail that integrates picoampere currents. The second is a brown-out monitor (`brownout`) of the 1.8 V supply, with its own bandgap reference.

## Set-up

On a fresh machine of the project's kind, two commands are needed:

| Command | What it does |
|---|---|
| `make` | installs the Python packages, builds every netlist and layout from its spec, and runs `signoff run` on every block |
| `make test` | runs everything that CI runs: the install, the unit tests beside the builds (on `JOBS` cores, by default all), the sign-off runs of both blocks at once, then prints `signoff/pending` |
| `make crossings` | builds the neuron and runs its crossings study (outside CI): every row at each skewed and passive crossing and at every process corner at 0 C and 70 C on 0.38 V and 0.42 V rails, with the mismatch rows at 30 samples there, which `signoff run` takes only at the five locked corners |
| `make crossings-brownout` | builds the monitor and runs its trip bench on the extracted layout at its crossings (sf and fs, ss with the passives low, ff with them high, each at 0 C and 70 C) with 30 mismatch samples each, and its slew, fast, powerup, powerup_slow and recover benches there, the slew bench with 30 mismatch samples too, outside CI |

`make` installs from PyPI: numpy, scipy, spicelib, jinja2, klayout and pytest. The machine's own tools are used where they lie: ngspice 45, Magic, Netgen, KLayout and the sky130A kit in `$PDK_ROOT`.

## Sign-off

The project needs the `signoff` command of the machine. It judges each block from `signoff/NAME.toml`, which includes the locked specification `signoff/NAME.limits.toml` and may add corners to it. The neuron's configuration adds the skewed, passive and earlier supply crossings and fs_cold_038 as corners, and `signoff/lif_neuron_crossings.toml` includes it, adds the remaining supply crossings and the study benches range (inputs of 10 to 300 pA) and hold (2 s without input from V_sw/2) for the study's runs outside CI. The monitor's configuration adds rows of the project's own, tighter than the specification, on the benches slew (a fall of 10 V/ms, over mismatch too), fast (a fall of 30 V/ms as stretch rows, and the ready delay), powerup (ramps of 10 us and 36 ms), powerup_slow (a ramp of 1 s, a bench of its own so that a run that ngspice breaks leaves the other ramps' figures) and recover (the core stopped for 5 us while pgood is high). The project's own keys in `signoff/pending` (`study:crossings:CORNER`) list what the crossings studies leave unmet or not yet run. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands in `signoff/pending`, which lists each unmet figure and each part not built yet, with its reason.

## Commands

| Command | Output |
|---|---|
| `dielectric-sizer characterize` | `data/devices/*.csv`: ngspice sweeps of nfet_01v8, pfet_01v8 and pfet_01v8_lvt and their drain junctions at each process and temperature of every block's `signoff/NAME_crossings.toml` (tt, ss, ff, sf and fs at 0 C and 70 C for the neuron), committed and rerun only when the kit or the corners change |
| `dielectric-sizer size spec/lif_neuron.toml` | `build/lif_neuron/sized.toml`, `build/lif_neuron/sizing.json` and `build/netlist/lif_neuron.spice` |
| `dielectric-sizer size spec/brownout.toml` | the same for the monitor, with one line a corner of the predicted trip, release, hysteresis, reference, supply current, spread of the trip point and dropout supply |
| `dielectric-sizer layout build/lif_neuron/sized.toml` | `build/gds/lif_neuron.gds` |
| `dielectric-sizer predict build/lif_neuron/sized.toml --netlist build/extracted/lif_neuron.spice --corners signoff/lif_neuron_crossings.toml` | `build/lif_neuron/sizing.json`, predicted again from the extracted netlist at every corner of the crossings study |
| `dielectric-sizer netlist SPEC` | `build/netlist/NAME.spice` from any spec, sized or not |
| `python3 -m dielectric_sizer.post BLOCK BENCH` | the figures of one bench from its runs in `$SIGNOFF_DIR` at `$SIGNOFF_VDD`, as the `[[bench]]` entries of `signoff/NAME.toml` call it. The neuron's rate bench adds `pred_err_pct`, its error against the prediction in `build/lif_neuron/sizing.json` at `$SIGNOFF_CORNER`, and its idle bench the figures of the rest sweep that ends its run (`leak_pa`, the largest net current into mem from V_sw/2 to the onset of the sodium feedback). The monitor's benches print the trip and held_low of each fall, the ready delay (`ready_us`), the power-up point, held_low and extra edges of each ramp (held_low of a 10 us ramp from a run of that ramp alone in steps of at most 12.5 ns in the trip deck and 25 ns in the powerup deck, which add it, with pgood read where vdd passes 0.8 V and 1.3 V between two points), and of the stop whether pgood falls, the time for ref to return within 1% and pgood at the end; a run that leaves the rails by more than 0.5 V, drives current back into vdd, or draws more than 5 uA or finds ref off the reference while the supply holds at its top fails with a message |
| `python3 -m dielectric_sizer.capm GDS --report FILE` | the project's check of the kit's rule capm.10, coded as the kit's older KLayout deck codes it: each marker with its layer and place, then the count; exit status 1 on any marker and 2 on a file that can't be read |
| `python3 -m dielectric_sizer.centroid GDS --pair A=B,C ... --report FILE` | the project's common-centroid check: for each pair of device groups, the area-weighted centroids of their instances (found by the schematic name in GDS property 1) and their offset, then the count of pairs more than 5 nm apart; exit status 1 on any such pair and 2 on a file, device or name that can't be read |

`size` and `predict` take their corners from `--corners`, a limits file or a signoff configuration together with the file it includes, and without it from the block's `signoff/NAME.limits.toml`. For the neuron, `size` sizes for the five locked corners of `signoff/lif_neuron.limits.toml` and checks the first inverter's drive, M_K's reset strength, the second spike and the refractory period also at the corners of `signoff/lif_neuron_crossings.toml` that the spec names (`drive_corners`, `reset_corners`, `refractory_corners`); `make` has `predict` check every row at every corner of the crossings study. The device tables serve a corner by its process and temperature, so a corner that differs only in supply or passives shares them. `make` runs size, layout, the capm.10 check, `signoff extract` and predict in that order for the neuron, and size, layout, the capm.10 check, the common-centroid check and `signoff extract` for the monitor. `make crossings` runs the neuron's crossings study (below). A spec that is not valid TOML, lacks a key or holds a value out of range is refused with a message that names the key (exit status 2). A target that no size within the kit's ranges can meet ends with the list of reasons (exit status 3). Rows that the sized design is expected to miss are printed as a list and written to `sizing.json`, and the command still succeeds.

## Sizing

The device model is fitted to the tables: I = I_0 (W/L) [F(x_f) - F(x_f - V_DS/U_T)] with F(x) = ln^2(1 + exp(x/2)) and x_f = (V_GS - V_T + sigma V_DS)/(n U_T), which is the subthreshold law I_0 (W/L) exp((V_GS - V_T)/(n U_T)) (1 - exp(-V_DS/U_T)) in weak inversion. Junction leakage is tabulated per um2 of drain area and per um of sidewall beyond the gate edge, because the kit's models leave the gate edge out of PD. A series stack of n equal units is taken as one unit with n times the length.

The capacitances of mem, na and k are measured with an ngspice AC analysis of the block's netlist at each corner, the other two nodes held. The sizer integrates mem, na and k with these capacitances and the fitted currents, so t_int includes the leakage on mem, the onset of M_Na near V_sw and the lag of na behind mem, and the interval to the second spike includes the charge of k through M_p2 from the spike buffer and its release through the replica M_ST. The solver sets, in this order:

| Size | From |
|---|---|
| widths of M_n1 and M_p1, scaled together, and length of M_p1 | the smallest scale whose current at V_sw reaches `drive_pa` at every corner of `drive_corners` (or, where none does, the strongest that reaches `drive_min_pa`), with the length of M_p1 that puts V_sw at tt at `v_sw_v` |
| units of M_K and of its copy M_C, width of M_J | the fewest M_K units, and the M_J width that centres the net leakage on mem in `leak_min_pa` to `leak_max_pa` over the ramp at every corner, without a unit that would leave M_K, with k at the rail, below `reset_strength` times 10 pA at a reset corner |
| side of C_mem, sides of C_k | t_int at 1 pA at tt equal to `t_int_1p_ms`; C_k is the plate under C_mem, 0.1 um past it on every side |
| units of M_p2 | the second spike at 1 pA within 0.3 s at every corner and drive corner |
| units of M_ST | the fewest units that give `refractory_ms` at 10 pA at every corner and refractory corner |

The solver sizes on the schematic's capacitances, and the wiring that extraction adds to mem is not fed back. In the whole `signoff run signoff/lif_neuron.toml` of this version, t_int at 1 pA at tt came out at 52.4 ms against the 45 ms target. The design, its equations, the measured figures at every corner and the recorded attempts are in the chapter "Leaky integrate-and-fire neuron" of the manual.

## Blocks

Each block is a package of `dielectric_sizer/blocks/` that bears the block's name and is listed in `NAMES` in `dielectric_sizer/blocks/__init__.py`. The spec reader, the netlist writer, the placer, the post scripts and the commands `size` and `predict` find the package by the name in the spec's `[block]` table, and a spec of a block that is not listed is refused. A block's package holds these parts:

| Part | Contents |
|---|---|
| `__init__.py` | `SCHEMA`: the ports, the devices with the types each may take, the targets, the replicas that must use the unit device of their original, and the devices whose stack must equal another's |
| `NAME.spice.j2` | the jinja2 netlist template |
| `sizing.py` | `size` and `predict`, which the commands of those names call with the parsed spec |
| `floorplan.py` | `Floorplan`: the devices that the block's own sections place, those sections, and the orders in which they are stacked with the rows of nfets (`n`) and of vdd pfets (`p`) that the placer fills |
| `post.py` | `BENCHES`: the figures of each bench, by its name |

The neuron's package also holds its equations (`equations.py`) and the measurement of the capacitances of mem, na and k (`nodecap.py`). The monitor's holds the settled operating point after a power-up ramp (`settle.py`), the spread of its reference and comparator from the kit's matching constants (`matching.py`) and the dropout supply and current of each branch (`dropout.py`). All four run ngspice through `dielectric_sizer/spice.py`, which holds the decks' option line, the single-thread control block and the time-out, and reads the `name = value` lines that ngspice prints; a missing ngspice, a time-out, a non-zero exit, and a printed value that is not a finite number, is missing or appears twice with unequal values each fail with a message. Its sizing and layout are described in the chapter "Brown-out monitor" of the manual.

## Repository

| Path | Contents |
|---|---|
| `dielectric_sizer/` | the package: spec reader, netlist writer, device characterisation and model, sizing helpers, layout generators (MOS, MIM, res_xhigh_po segment, vertical pnp, guard ring, resistor rows), placer and router, the ngspice runner of the sizing steps, post-script plumbing, capm.10 and common-centroid checks, and command line |
| `dielectric_sizer/blocks/` | one package for each block (section Blocks) |
| `dielectric_sizer/blocks/lif_neuron/` | the neuron: its spec schema, equations, node capacitances, sizing steps, floorplan, bench figures and netlist template |
| `dielectric_sizer/blocks/brownout/` | the monitor: its spec schema, sizing steps, operating points, matching and dropout reports, bench figures and netlist template |
| `data/devices/` | device tables written by `dielectric-sizer characterize` |
| `spec/` | the sizes and targets of each block |
| `benches/` | ngspice testbenches run by signoff |
| `signoff/` | signoff configurations, copies of the locked limits, the pending list |
| `doc/` | manual and design review |
| `tests/` | pytest suites; `tests/cases/` holds inputs written here, `tests/faults/` planted faults |
