<!-- ------------------------------------------------------------------------
     README.md
     updownflops, a DET flip-flop library for SG13G2
     ------------------------------------------------------------------------ -->

# updownflops

updownflops is a cell library of double-edge-triggered (DET) and multi-bit
flip-flops for IHP SG13G2 at 1.2 V. The cells are designed for VDD 1.08 to
1.32 V, -40 to 125 C, at the kit's tt, ss and ff corners. Its cells are drawn
in the 3.78 um row of sg13g2_stdcell and abut the kit's cells. Every cell is
generated from a CDL schematic by the package in `updownflops/`: a transistor
placer (OR-Tools CP-SAT) that proposes placement candidates at each width, a
Metal1 and poly router in which a negotiated-congestion search finds the
wiring and z3 decides it (with Metal2 on marked crossings where every search
of a width fails), a drawing step (klayout.db), an independent checker and a
LEF writer that reads the drawn layout back. The characteriser in
`updownflops/char/` simulates the netlist that `signoff extract` writes in
ngspice and writes the Liberty and Verilog views from the results.

## 1. Commands

Two commands do all the work on a fresh machine. Both create a virtual
environment in `.venv/` on first use, with the pinned packages of
`pyproject.toml` and every package they pull in at the versions of
`requirements.lock`, which pip takes as a constraints file.

| Command      | What it does |
|--------------|--------------|
| `make`       | measures the cell template from the kit, builds every cell, extracts and characterises it, and writes its Liberty and Verilog into `build/` |
| `make check` | builds, runs the tests, compares the Liberty tables with ngspice between grid points, places and routes `block/central` with OpenROAD-flow-scripts and times it with OpenSTA at ss, runs `signoff run signoff/updownflops.toml` whole, runs the generator cases of `signoff/cases.toml` and the plain-driver case of `signoff/plain_driver.toml` with `--only`, and prints `signoff/pending`; each stage prints its time |

Each cell build ends with the independent checker (`updownflops/check/`),
which reads the drawn layout back and re-verifies every constraint kind that
placement and routing were given; a finding fails the build.

`.ci/run` installs what it uses and calls `make check`.

## 2. Tools

The project needs these tools on the machine:

| Tool | Use |
|------|-----|
| `signoff` | the sign-off of the library: DRC, abutment, LVS, extraction, LEF, originality, models and rebuilt views |
| ngspice 45 | characterisation and the benches, with the kit's compiled device models |
| Icarus Verilog | a test of the Verilog models |
| Python 3.11 | the generator, with ortools, z3-solver, klayout, pytest and pytest-xdist from PyPI |
| the IHP SG13G2 kit under `PDK_ROOT` | cell LEF and GDS, layer map, DRC rule table, device models and corner libraries |
| OpenROAD-flow-scripts under `FLOW_HOME` | the ihp-sg13g2 platform's track definitions, and the flow that places and routes `block/central` |
| OpenSTA (`sta`), Yosys, OpenROAD, KLayout | timing of the routed block, and the tools of the flow |

PDK_ROOT and FLOW_HOME must be set in the environment. Neither has a default,
so `make`, `make check` and `.ci/run` stop with an error that names the
variable when it is missing.

Only a last line of `SIGNOFF PASS` from `signoff` means signed off. A last
line of `SIGNOFF OPEN` means that everything that failed is listed in
`signoff/pending`, which also lists every part of the library not built yet.

## 3. Layout

The build writes the layout to `build/gds/`, the placement and routing
records to `build/cells/CELL/`, the LEF abstract to `build/lef/`, the
extracted netlist to `build/extracted/`, one run folder a cell and corner
with its deck, log and raw results to `build/char/CELL/CORNER/` (with a
folder of its own for the setup, hold and pulse-width searches of each CLK
edge of a flip-flop), the
Liberty to `build/lib/` and the Verilog models to `build/verilog/`. The
committed LEF, Liberty and Verilog in `lef/`, `lib/` and `verilog/` and the
template record in `updownflops/kit_template.py` are compared with the
built ones by the sign-off, and a change to them is committed from `build/`
after review (`make accept`).

| Path | Contents |
|------|----------|
| `updownflops/` | kit readers, template measurement, constraint kinds and the build command |
| `updownflops/layout/` | placer, placement candidates, named stages, routing search, z3 routing model, drawing, LEF writer |
| `updownflops/check/` | the independent checker with its own readers |
| `updownflops/char/` | characterisation jobs and driver, sweeps, the capture criterion, setup, hold and pulse-width searches, Liberty and Verilog writers |
| `cells/` | CDL schematics, and the widest each cell may grow (`max_sites.toml`) |
| `benches/` | ngspice benches of the project's own spec rows |
| `block/central/` | netlist, constraints, flow configuration and timing script of the routed block |
| `lef/`, `lib/`, `verilog/` | committed views |
| `signoff/` | sign-off configurations and the pending list |
| `doc/` | design review, router, characterisation, cell datasheets |
| `tests/` | pytest tests, `tests/cases/` written here, `tests/faults/` planted faults |
