# kawa-carry

kawa-carry is a small library of adder and carry cells for the IHP SG13G2 kit
(1.2 V thin-oxide devices, sg13_lv_nmos and sg13_lv_pmos), made for teams that
build multiply-accumulate datapaths. Every cell starts as a CDL schematic. Our
generator places the transistors with Z3, routes Metal1 and Metal2 with OR-Tools
CP-SAT and draws the layout with klayout.db on a template that abuts the kit's
sg13g2_stdcell rows. The LEF is written from the drawn layout, and the Liberty
and Verilog come from our own ngspice runs on the netlist that `signoff extract`
writes for each cell.

| Cell | Function | Devices | Sites |
|---|---|---|---|
| kawa_xor2tg_1 | Y = A ^ B, transmission-gate XOR of type A, pass output | 6 | 7 |
| kawa_fa_1 | S, CO of A + B + CI, mirror adder at drive 1, sized for the carry chain | 28 | 24 |

The library's cells are the ones that signoff/kawa_carry.toml lists, and `make`
builds exactly those. doc/template.md gives the template and each cell's
solver limits, and doc/characterisation.md the method of the Liberty.

| View | Committed at | Built at | Made by |
|---|---|---|---|
| LEF | cells/CELL/CELL.lef | build/lef/ | `make cells` |
| Liberty, typical and slow | lib/kawa_carry_typ_1p20V_25C.lib, lib/kawa_carry_slow_1p08V_125C.lib | build/lib/ | `make liberty` |
| Verilog | cells/CELL/CELL.v | build/verilog/ | `make verilog`, delays from the typical Liberty |

The plan for the rest of the library, the routed block and the synthesis study
is in signoff/pending until each part is built.

## Set-up and use

Two commands do all of the set-up on a fresh machine:

```
make        # builds and characterises every cell and copies the built views onto the committed ones
make test   # runs the tests
```

Both need `PDK_ROOT` to name the folder that holds `ihp-sg13g2`. The first run
makes a Python virtual environment in `.venv` from `requirements.txt`. `make
signoff` builds and characterises the cells under build/, places and routes the probe block of flow/probe with
OpenROAD from the committed LEFs at two utilisations, beside a kit-only version of the same netlist (`make
probe`, which needs `FLOW_HOME` to name the flow folder of OpenROAD-flow-scripts), and runs the sign-off, which
is what CI (`.ci/run`) does after the tests. `make cases` then builds the generator's own layout
cases from `tests/cases`, routes each at the narrower widths where its source says that it must fail, and has
the kit's deck judge them (drc, lvs, lef and abutment) under `signoff/kawa_cases.toml`. doc/template.md lists the cases.
`make chain` runs the chain bench of kawa_xor2tg_1 (kawa_xor2tg_1 notes, Chain bench)
on the built cells, and `make rivals` times each cell against kit cells of the same
function with kit drivers and loads and writes doc/rivals.md. The kawa_fa_1 notes
(Sizing for the carry chain) compare the adder's sizes against it.

## Sign-off

The project needs the `signoff` command, which judges the library against the
specification in `signoff/kawa_carry.limits.toml` (a locked copy of the
specification's limits) and the project's own `signoff/kawa_carry.toml`. Only a
run whose last line is `SIGNOFF PASS` is signed off. A run that ends in
`SIGNOFF OPEN` has every failing item listed in `signoff/pending` with its
reason, and CI prints that list.

## Where the dependencies come from

| Dependency | Source |
|---|---|
| klayout, z3-solver, ortools, networkx, numpy, liberty-parser, jinja2, pytest | PyPI, pinned in requirements.txt |
| make, patch, git, python3-venv | Debian packages, installed by .ci/run |
| IHP SG13G2 kit (rule tables, cells, models, the typical Liberty of its cells), which states no release number of its own | the machine's `PDK_ROOT` |
| signoff, with the KLayout, Magic, Netgen, ngspice, OpenSTA and Yosys that it runs | installed on the machine |
| ngspice 45 for the characteriser, OpenSTA (`sta`) for the chain bench | the same installation, on `PATH` |
| OpenROAD, and the ihp-sg13g2 platform and stream-out scripts of OpenROAD-flow-scripts | installed on the machine (`FLOW_HOME`) |
