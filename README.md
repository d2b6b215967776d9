# arcus-cells

arcus-cells is a Python library of layout primitives for the SkyWater sky130 process. Each primitive is described once, as a frozen dataclass or a TOML table, and that one description writes its SPICE subcircuit, its GDS layout and its LEF abstract. Only sky130_fd_pr__nfet_01v8 and sky130_fd_pr__pfet_01v8 are drawn. The blocks of a biopotential recording chip are built from these primitives, starting with the StrongARM comparator of its 10-bit SAR ADC.

## Set-up

```
make        # builds every view from source into build/
make test   # runs the tests, the own layout check, the pair wiring balance and sign-off, then prints signoff/pending
```

`make` creates `.venv` with the dependencies named in `pyproject.toml` (klayout, numpy and pytest) and puts this tree on its path. The machine must also have ngspice, Magic, Netgen, KLayout, the sky130A kit under `$PDK_ROOT`, and the `signoff` command. `signoff` is a tool this project needs and does not contain. Only a run whose last line is `SIGNOFF PASS` is signed off. `.ci/run` is what CI runs on a clean clone.

## Use

```
.venv/bin/python -m arcus_cells build designs/library/samples.toml   # or arcus-cells build FILE.toml once installed with pip
.venv/bin/python -m arcus_cells check pair_n
```

`views/` holds the committed SPICE and LEF views of every signed-off cell, written by `make publish` from a fresh build. Sign-off fails when a committed view differs from the one just built, so run `make publish` after any change to the drawing and commit the result.

`build` writes `build/gds/CELL.gds`, `build/spice/CELL.spice`, `build/lef/CELL.lef` and `build/desc/CELL.json` for every cell of the file. Every view goes to a temporary name first and the four are renamed together, so a file that does not parse, names an unknown key or breaks a rule stops with the file, the key and the reason, and leaves earlier outputs untouched.

A description holds these fields. Lengths are in um on the 5 nm grid.

| field | rule |
|---|---|
| name | a plain identifier, the cell's name |
| kind | `nfet` or `pfet` (nfet_01v8, pfet_01v8) |
| w | finger width, at least 0.42 (difftap.2) |
| l | gate length, at least 0.15 (poly.1a) |
| fingers | per device or per unit, at least 1; even in a one-row pair |
| units | units per device of a pair, even |
| dummies | dummy fingers at each row end of a pair, at least 1 |
| kit | `sky130` |

## Primitives

| primitive | drawn as | ports |
|---|---|---|
| `mosfet` | fingers over one diffusion, sources and drains to met1 tracks above, gates to a met1 track below, inside a guard ring | d g s b |
| `pair` | devices A and B in one ABBA row, each unit an even finger count around private drains, dummies at the row ends on the shared source, inside a guard ring; drain tracks of one length between two source tracks, and a gate pad under every unit's drain | da db ga gb s b |

The guard ring is a p+ tap in the substrate around NMOS and an n+ tap in an n-well around PMOS, contacted on its whole length and strapped on met1. The SPICE view has one instance per finger with w the finger width and AD, AS, PD and PS from the drawing, and never uses `m=`. The LEF holds the cell size, each pin's met1 shapes and an obstruction over all other li1 and met1.

## Samples

| cell | description |
|---|---|
| pair_n | two nfet_01v8 devices of four 1 um fingers at L = 1 um, two units of two fingers each, in a p+ ring |
| nmos_sample | one nfet_01v8 of two 1 um fingers at L = 0.5 um, in a p+ ring |
| pmos_sample | one pfet_01v8 of two 1 um fingers at L = 0.5 um, in an n+ ring |

`designs/library/sizes.toml` adds seven cells at the edges of the descriptions (the least w and l, one finger, odd widths and lengths on the grid, five wide fingers, a PMOS pair of four units, three dummies a side), and sign-off judges them with the samples.

## Own layout check

`python -m arcus_cells check CELL` reads `build/gds/CELL.gds` and `build/desc/CELL.json` and judges what sign-off does not. It prints each fault as its rule, a location in um and the reason, and exits 1 on any fault or on a missing or unreadable input.

| rule | fails when |
|---|---|
| ring.missing | no tap of the ring's kind (p+ outside an n-well, n+ inside one) |
| ring.open | the tap does not close around a hole |
| ring.enclosure | a diffusion lies outside the ring's hole |
| dummy.missing | a row end of a pair lacks its dummies on the bulk net |
| centroid.x, centroid.y | the gate centroids of A and B are more than 5 nm apart |
| drain.area, drain.perimeter, drain.gate_edges, drain.dummy_adjacency | the drains of A and B differ |
| input | the GDS or the description is missing or unreadable |

The drain wiring of a pair is judged after extraction. `make balance` has `signoff extract` write Magic's netlist of every pair sample to `build/extracted/`, and `python -m arcus_cells balance CELL` fails (rule drain.wiring) when one drain carries more than 2% more wiring capacitance than the other, their shared coupling left out.

## Sign-off and the pending list

`signoff/library.toml` lists the samples with their built GDS, generated SPICE and LEF. It includes `signoff/library.limits.toml`, which is a copy of the locked limits, and `signoff run` compares the two. A run ends in one of these lines:

- `SIGNOFF PASS`: every check passed. Only this is signed off.
- `SIGNOFF OPEN`: every failing item has a row in `signoff/pending`.
- `SIGNOFF FAIL` or `SIGNOFF ERROR`: CI fails.

`signoff/pending` is the one list of what is unmet or unbuilt. Each row is a key and its reason. `library:CHECK:ITEM` and `comparator:CHECK:ITEM` name sign-off items that fail now, `build:...` a part not built yet and `miss:...` a failing test case kept in the tests. A reason that starts with `tool:` marks an item where the sign-off command itself cannot serve the design. A row is removed once what it names is met, and a met row that fails again fails CI. Stretch rows of the limits are printed by sign-off and gate nothing, so they are never listed.

## Why klayout.db

We draw with klayout.db rather than gdstk. The own check needs boolean operations on merged regions and net connectivity through the contacts, and the tests read the LEF back with a LEF reader. klayout.db has all three, and it is the engine of the kit's own KLayout DRC deck. gdstk writes GDS well but has no connectivity extraction or LEF reader, so the check would need a second library.

## Release

A release is cut only with `signoff run --release` and a pending list that holds no row but binding rows shown out of reach by analysis and three recorded attempts. Each such row is named in the release notes with its best figure. A listed miss keeps the release back until it is mended.
