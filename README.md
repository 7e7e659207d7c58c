# Integrator opamps for a third-order incremental ADC on IHP SG13G2

This repository holds the loop-filter opamps of a third-order incremental delta-sigma ADC built on the IHP SG13G2 process at 3.3 V, with thick-oxide devices only (sg13_hv_nmos, sg13_hv_pmos), rppd resistors and cap_cmim capacitors. The converter follows "A Low-Power 22-bit Incremental ADC" (Sections II to IV and Appendix A). The first-integrator opamp, opamp1, is the block being signed off now.

opsizer is the Python package that sizes the opamp and turns its sizes file into views. Its steps are separate commands, each writing one file that the next reads: gm/ID tables of both devices from ngspice sweeps (`opsizer gmid`), sizes solved from the targets of designs/opamp1.toml with predicted figures (`opsizer design`), the branch currents, mirror unit and lengths refined over batch ngspice runs of the schematic benches at the nine points (`opsizer refine`), the schematic netlist from a jinja2 template (`opsizer netlist`), and the layout with its LEF abstract from klayout.db and the kit's SG13_dev PCells (`opsizer layout`). It also checks the guard ring of the input pair (`opsizer guardring`), the common centroid of every matched pair in the GDS (`opsizer placement`) and the wiring capacitance of every differential net pair in the extracted netlist (`opsizer symmetry`).

## Quick start

```
make test        # gm/ID tables, design step, views, unit tests, then signoff run on every configuration
make             # the views and the sign-off alone
```

`.ci/run` does the same on a clean clone after it has installed what is missing. The last line of each sign-off is its verdict, and `make test` fails when any configuration fails.

opsizer runs from the repository's root as `python3 -m opsizer STEP ...` (for example `python3 -m opsizer netlist designs/opamp1.sizes.toml build/cells/opamp1.spice`), or as `opsizer STEP ...` after `pip install .`. `python3 -m opsizer --help` lists the steps.

## Commands

| Command | What it does |
|---|---|
| `make` | builds every view of opamp1, the integrator's network and control into build/, and runs `signoff run` on signoff/opamp1.toml and signoff/integrator1.toml |
| `make test` | the unit tests (pytest) and the same sign-offs |
| `make design` | the gm/ID tables (build/gmid) and the design step (build/opamp1/design.toml) |
| `make promote-design` | hand target: makes the design step's result the committed sizes, designs/opamp1.sizes.toml |
| `make refine` | refine from the design step's result into build/opamp1/refined.toml (not part of `make test`; about seven minutes on 6 cores at the default budget of 12 batches) |
| `make promote-refined` | hand target: makes refine's result the committed sizes |
| `make refine-study` | refine against the blind optimiser over three seeds at one budget, with the comparison table |
| `make matching` | the placement and symmetry checks (also part of `make test`) |
| `make model` | the Verilog-A model of opamp1 (models/opamp1.va) compiled with OpenVAF into build/models/opamp1.osdi |
| `make model-check` | the model's tt_27 section against the extracted opamp1 in the same benches (part of `make test`, after the sign-off) |
| `make characterise` | hand target: slew, settling, common-mode bandwidth and input capacitance of the extracted opamp1 at the nine points (build/characterise/values.csv) |
| `make model-params` | hand target: models/opamp1.params.toml and models/opamp1.lib from the last sign-off run and `make characterise` |
| `make fingers` | every device's finger count, width and length in the netlist against Magic's extraction of the GDS (also run by the unit tests) |
| `make network` | the switched-capacitor network of integrator1 from designs/integrator1.sizes.toml (build/cells/integrator1.spice) |
| `make control` | the integrator's control (rtl/integrator1_control.v) as a d_cosim library with `ngspice vlnggen` (build/integrator1/integrator1_control.so), refused unless its port order is the benches' |
| `make rtl` | the Icarus testbenches of the control logic and the filter (also part of `make test`) |
| `make promote` | hand target: copies the built netlist and LEF over cells/opamp1.spice and lef/opamp1.lef |
| `make input-range` | the input common-mode range of the schematic at the nine points (benches/input_range.sp) |

`signoff` is the sign-off command installed on the machine. It judges DRC, LVS, extraction, the LEF, every specification row of signoff/opamp1.limits.toml after extraction at every corner, the committed views and the planted faults. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that all that failed is listed in signoff/pending, which holds every figure not yet met and every part not yet built.

The first integrator, integrator1, has its own configuration, signoff/integrator1.toml, which needs `make views network control` first. Each of its four rows reads a bench of its own that holds only its run pair, on opamp1 extracted with C only, and `make test` runs its sign-off after opamp1's (doc/integrator1.rst, doc/ci_budget.rst).

## Tools

The flow needs signoff, ngspice (45, with the kit's OSDI models), KLayout (the `klayout` Python module), Magic (used by signoff and by the finger check), netgen (used by signoff), OpenVAF (for the opamp model), Icarus Verilog 13, Yosys and Verilator (for the control logic and its d_cosim library), patch, Python 3.11 with numpy, scipy, jinja2 and pytest, and the IHP SG13G2 PDK under `$PDK_ROOT`. The machine's default kit is sky130A, so the Makefile exports PDK=ihp-sg13g2 and every own ngspice run sets it too. `.ci/run` installs what is missing and runs `make test` on a clean clone.

## Layout of the repository

| Path | Contents |
|---|---|
| designs/opamp1.toml | the design targets (the locked limits with margins) and the choices the design step keeps fixed |
| designs/opamp1.sizes.toml | every device size, branch current, Cc and resistor of opamp1 with the predicted figures, read by both the netlist and the layout |
| designs/integrator1.sizes.toml | the capacitor units, switch sizes and plate parasitics of integrator1's switched-capacitor network |
| opsizer/ | the sizing tool (design and refine steps, netlist template, guard-ring, matching and finger checks, loop-gain arithmetic) |
| opsizer/layout/ | the layout generator: the engine (canvas, rows, passives, routing, LEF) and the opamp1 floorplan in opamp1.py |
| benches/ | ngspice testbenches that signoff runs on the extracted netlist, their shared starting guesses (opamp1.nodeset, integrator1.nodeset), the integrator's shared pair include (integrator1_pair.inc), and input_range.sp, which `make input-range` runs on the schematic |
| rtl/ | the control logic (fractal, phases, rotate3, invswap) and the triple sum and sinc4 filter, with Icarus testbenches in rtl/tb/ |
| signoff/ | the sign-off configuration, the locked specification and the open items |
| cells/, lef/ | committed views, copies of the built ones made by `make promote` |
| models/ | the Verilog-A model of opamp1, its generated parameters at the nine points and the subcircuit sections that decks include (doc/opamp1_model.rst) |
| doc/ | sizing notes, the design-review table and the CI time budget |
| tests/ | unit tests, their inputs in tests/cases/, and planted faults in tests/faults/ (the sizes faults are written by tests/faults/make_patches.py) |
