# arcus-cells

arcus-cells is a Python library of layout primitives for the SkyWater sky130 process. Each primitive is described once, as a frozen dataclass or a TOML table, and that one description writes its SPICE subcircuit, its GDS layout and its LEF abstract. Only sky130_fd_pr__nfet_01v8 and sky130_fd_pr__pfet_01v8 are drawn. The blocks of a biopotential recording chip are built from these primitives, starting with the StrongARM comparator of its 10-bit SAR ADC.

## Set-up

```
make        # builds every view from source into build/
make test   # runs the tests, the own layout check, the pair wiring balance, the comparator's balance report, its extraction at maximum wiring capacitance and sign-off, then prints signoff/pending
```

`make` creates `.venv` with the dependencies named in `pyproject.toml` (klayout, numpy and pytest), puts this tree on the venv's path and writes the `.venv/bin/arcus-cells` command, so the package imports from any folder. The machine must also have ngspice, Magic, Netgen, KLayout, xschem (for the symbol's test), the sky130A kit under `$PDK_ROOT`, and the `signoff` command. `signoff` is a tool this project needs and does not contain. Only a run whose last line is `SIGNOFF PASS` is signed off. `.ci/run` is what CI runs on a clean clone.

## Use

```
.venv/bin/arcus-cells build designs/library/samples.toml
.venv/bin/arcus-cells check pair_n
```

`views/` holds the committed SPICE and LEF views of every signed-off cell, written by `make publish` from a fresh build. Sign-off fails when a committed view differs from the one just built, so run `make publish` after any change to the drawing and commit the result.

`build` writes `build/gds/CELL.gds`, `build/spice/CELL.spice`, `build/lef/CELL.lef` and `build/desc/CELL.json` for every cell of the files. Every view goes to a temporary name first and the four are renamed together, so a file that does not parse, names an unknown key or breaks a rule stops with the file, the key and the reason, and leaves earlier outputs untouched. A cell name may appear once in all the files of one build.

A description holds these fields. Lengths are in um on the 5 nm grid.

| field | rule |
|---|---|
| name | a plain ASCII identifier, the cell's name, of at most 32 characters: the longest structure name of the GDSII stream format, which also keeps every view's file name, `.part.` prefix included, far inside a file system's 255 bytes |
| kind | `nfet` or `pfet` (nfet_01v8, pfet_01v8) |
| w | finger width, a finite number of at least 0.42 (difftap.2) and at most 1000: the kit's combined nfet_01v8 and pfet_01v8 models, which sign-off simulates, are binned up to a finger width of 1010 (wmax), and the SPICE view gives each finger as one instance |
| l | gate length, a finite number of at least 0.15 (poly.1a) and at most 20: the same models are binned up to a gate length of 20.2 (lmax) |
| fingers | per device or per unit, 1 to 64; even in a one-row pair, an array, a mirror and a cross-coupled pair; a single-finger unit needs l of 0.19 or more (poly.2 between the gate pads) |
| pattern of a pair | `abba` in one row, or `abba/baab` in two rows with a unit count that is a multiple of 4 |
| units | units per device of a pair, even |
| devices | of an array, one lower-case letter for each device and its unit count |
| reference, outputs | of a mirror, the unit counts of the reference and of each output |
| pattern | of an array or a mirror, one letter per unit, rows of one length split by `/`, every device centred on the array |
| dummies | dummy fingers at each row end of a pair, array or mirror, at least 1 |
| kit | `sky130` |

A row holds at most 64 gates, dummies included. A one-row pair allows 2 x units x fingers + 2 x dummies up to 64.

## Primitives

| primitive | drawn as | ports |
|---|---|---|
| `mosfet` | fingers over one diffusion, sources and drains to met1 tracks above, gates to a met1 track below, inside a guard ring | d g s b |
| `pair` | devices A and B in one ABBA row, each unit an even finger count around private drains, dummies at the row ends on the shared source, inside a guard ring; drain tracks of one length between two source tracks, and a gate pad under every unit's drain. The two gate tracks change places at the row's middle, ga on the upper track left of it and gb right of it, gb's tracks joined by a met1 jog and ga's by li1 under it, so that each gate has half its track next to the pads; a row too narrow for that crossing (li1 clear of the gate risers needs about 0.75 um each side of the middle, so pair_nmin) keeps ga on the upper track. `pattern = "abba/baab"` stacks ABBA over BAAB, the gate tracks in the other order in the second row, where units of an odd finger count turn round so that neighbours share a source or a drain, and each row's end drains go to one device; every net is joined across the rows by a met2 strap, and each row's bulk tracks reach the ring | da db ga gb s b |
| `array` | devices named by one letter each, `devices = { a = 2, b = 1 }` units, placed by `pattern` in common-centroid rows split by `/`, each unit an even finger count, drawn as the pair is | dX gX for each device X, s b |
| `cross` | devices 1 and 2, each gate on the other's drain, in two diffusions mirrored about the cell's vertical axis with dummies at the outer ends; d1 crosses the axis on met1 and d2 on met2, and each route has the same length on met1 and on met2 | d1 d2 s1 s2 b |
| `mirror` | a reference of `reference` units and outputs of `outputs = [...]` units on one gate, placed by `pattern` (r for the reference, a, b, ... for the outputs) in common-centroid rows; the reference is diode connected where the mirror is used, by tying dref to g | dref, dout (or dout1, dout2, ...), g, s, b |

The guard ring is a p+ tap in the substrate around NMOS and an n+ tap in an n-well around PMOS, contacted on its whole length and strapped on met1. Inside a block every primitive is drawn without its ring, and its bulk strips and dummy gates run to met1 tracks of b above and below the row, which the block joins to its region's ring. The SPICE view has one instance per finger with w the finger width and AD, AS, PD and PS from the drawing, and never uses `m=`. PD and PS run round the whole strip, gate edge included, because the kit's models set permod = 1, and a strip shared by two fingers is split between them as Magic splits it. `tests/test_extracted.py` holds every finger's W, L, AD, AS, PD and PS of every sample against Magic's extraction within 1%, leaving out diffusions on the bulk net, whose junctions have no bias. The LEF holds the cell size, each pin's met1 shapes and an obstruction over all other li1, met1 and met2.

## Samples

| cell | description |
|---|---|
| pair_n | two nfet_01v8 devices of four 1 um fingers at L = 1 um, two units of two fingers each, in a p+ ring |
| pair_n2 | the devices of pair_n as single-finger units, ABBA over BAAB, in a p+ ring |
| pair_p | two pfet_01v8 devices of four 2 um fingers at L = 1 um as single-finger units, ABBA over BAAB, in an n+ ring, for the amplifier's input pair |
| nmos_sample | one nfet_01v8 of two 1 um fingers at L = 0.5 um, in a p+ ring |
| pmos_sample | one pfet_01v8 of two 1 um fingers at L = 0.5 um, in an n+ ring |
| cross_n | nfet_01v8 cross-coupled pair of two 1 um fingers a device at L = 0.15 um, the latch size, in a p+ ring |
| cross_p | the same in pfet_01v8, in an n+ ring |
| mirror_n | 1:4 nfet_01v8 mirror of two-finger 1 um units at L = 1 um, pattern aaraa, in a p+ ring |
| mirror_p | pfet_01v8 mirror of two-finger 1 um units at L = 1 um, reference 2 units and outputs of 2 and 4, pattern babrrbab, in an n+ ring |

`designs/library/sizes.toml` adds twenty-one cells at the edges of the descriptions (the least w and l, one finger, one unit, odd widths and lengths on the grid, five wide fingers, a PMOS pair of four units, three dummies a side, a PMOS array of three devices, a wide PMOS cross-coupled pair, a two-row pair of single-finger units at the least length they allow (0.19 um), an array and a mirror in two rows, and a MOSFET, a pair in one and in two rows, an array, a mirror and a cross-coupled pair that fill a row of 64 gates), and sign-off judges them with the samples.

## Own layout check

`arcus-cells check CELL` reads `build/gds/CELL.gds` and `build/desc/CELL.json` and judges what sign-off does not. It prints each fault as its rule, a location in um and the reason, and exits 1 on any fault or on a missing or unreadable input. The description is read back through its dataclass and must equal what that dataclass writes, so a description that names no primitive or breaks a field's rule is an input fault.

| rule | fails when |
|---|---|
| ring.missing | no tap of the ring's kind (p+ outside an n-well, n+ inside one) |
| ring.open | the tap does not close around a hole |
| ring.enclosure | a diffusion lies outside the ring's hole |
| dummy.missing | a row end of a pair, array or mirror lacks its dummies on the bulk net |
| centroid.x, centroid.y | the gate centroid of any device of a pair, array or mirror lies more than 5 nm from the first device's; a gate belongs to the device whose drain lies beside it |
| drain.area, drain.perimeter, drain.gate_edges, drain.dummy_adjacency | the drains of A and B differ |
| cross.mirror | a device layer (diff, tap, poly, licon, li1, implants, n-well) of a cross-coupled pair is not its own mirror image about the cell's vertical axis |
| cross.route | d1 and d2 differ in area or perimeter on li1, met1, via or met2 |
| cross.axis | d1 and d2 do not cross the axis on one layer each, and on different layers |
| cross.sources | s1 and s2 are not two nets |
| block.mirror.axis | an instance that the block's description places on the mirror axis (key mirror) has its diffusion centre more than 5 nm (one grid step) off the axis |
| block.mirror.twin | an instance is neither on the axis, nor in a twin pair, nor in an exception, or the right instance of a twin pair has another description than the left one or lies more than 5 nm from the left one's mirror image on any layer |
| block.mirror.route | the top cell's li1, mcon, met1, via, met2, via2 or met3 differs by more than 5 nm from its mirror image, outside the exceptions' regions and their images; a shape no taller than an A or B track of a pair on the axis, and centred in it, is mirrored onto the partner track |
| block.mirror.label | a port label of a net that the mirror exchanges has no label of the partner net within 5 nm of its mirror image |
| pins | the layout's met1 labels are not exactly the description's ports |
| input | the GDS or the description is missing, unreadable or not what a valid description writes, or the block's mirror entry names an instance or an excepted shape that the GDS lacks |

`arcus-cells check comparator` judges the block. Its description (`build/desc/comparator.json`) lists the rings and every instance with its transform and its primitive's description, and must match the GDS's subcells and their placements exactly (rule input). It names each kind of ring once, and every ring of a kind must be closed and together they must hold every diffusion of that kind, the top cell's labels on met1, met2 and met3 must be exactly the ports, and every subcell is judged by its primitive's rules, with the labels of its regenerated drawing, since the subcells carry none.

The drain wiring of a pair is judged after extraction. `make balance` has `signoff extract` write Magic's netlist of every pair sample to `build/extracted/`, and `arcus-cells balance CELL` fails (rule drain.wiring) when one drain carries more than 2% more wiring capacitance than the other, that is when the difference exceeds 2% of the lighter drain, their shared coupling left out. It reads only the subcircuit named CELL, joins continuation lines and folds names to lower case. A capacitor that is not two nets and one plain number, a resistor on a drain net or its pieces, and any element outside the subcircuit stop it with rule input and exit 1.

## Library benches

`benches/library/pair.sp` prints `offset_mv`, the gate difference of pair_n with each device diode connected at 20 uA, for the stretch row pair_sigma (40 samples). `benches/library/mirror.sp` prints `ratio_error_pct` of mirror_n at 10 uA a unit with dout held at the reference's drain voltage and g tied to dref on the instance, for the binding row mirror_ratio and the stretch row mirror_sigma (40 samples). `doc/library_benches.rst` gives their hand figures. Sign-off measures the binding row at every corner, and `signoff run signoff/library.toml` ends in SIGNOFF PASS with no library row in `signoff/pending`.

## Comparator

`designs/comparator/comparator.spice` is the schematic of the StrongARM comparator of the SAR ADC, with ports `clk inp inn outp outn vdd vss`. Its instance lines are those that `studies/comparator_sizing/candidates.py` writes for the chosen candidate, and `tests/test_comparator.py` holds the two equal. It holds only nfet_01v8 and pfet_01v8, one instance per finger, with the junction figures of fingers that share 0.29 um strips. Its sizes and their margins are in `doc/comparator_sizing.rst`. The schematic carries the row-end dummies whose source sits on a signal net (t, drive, p and q), because LVS sees them as devices.

The block's balance report estimates how far the drawn wiring moves the trip point. `make balance` extracts the block with `signoff extract` and runs `arcus-cells balance-report comparator`, which reads the subcircuit comparator of `build/extracted/comparator.spice`. The right half mirrors the left with p and q, x and y, inp and inn, and outp and outn exchanged, so each capacitor from one of those nets to another net has a mirror image. For each such pair of images, written once, the difference in fF is weighted by the trip point's shift per fF of `designs/comparator/sensitivity_loaded.csv`, and the report lists the largest terms and their sum at each corner. Every pair of images must have a weight in the table or a row with the weights left empty and a written reason, in the column `reason`, that it moves no trip point. The report prints such a pair's difference with its reason, and the wiring of inp against inn and of outp against outn beside the estimate, so that an asymmetry the trip point does not see is still shown. It fails (rule balance.offset) where the sum lies past the plan's 0.45 mV target for the systematic offset at any corner, in either sense. A net that the block does not have, a pair with neither a weight nor a reason, an unreadable netlist or weights table (a byte that is not UTF-8 included), and a missing file stop it with rule input and exit 1. The weights come from `studies/comparator_sizing/sensitivity.py`, on the schematic loaded with the symmetric part of the drawn wiring (`doc/comparator_sizing_history.rst`, Offset from the layout). The pairs of inp with clk, clkb, drive and t are weighed with each input floating on its own 5 pF, as the ADC's top plates float once sampled, so the estimate holds what those capacitors do in a conversion, which an input held by a source does not see (`doc/comparator_sizing.rst`, Inputs on the sampling capacitor). The pairs of an input with vdd or vss keep a reason, since a supply does not swing.

`designs/comparator/layout.py` assembles the layout from the library's primitives, each drawn without its own ring (`build.draw(description, ring=False)`), and `make` writes `build/gds/comparator.gds`, `build/lef/comparator.lef` and `build/desc/comparator.json`. Every primitive is a GDS subcell of the top cell, which holds the routing, the three rings and the ports. The NMOS devices sit in a p+ ring on vss, below the PMOS devices in an n-well with an n+ ring on vdd, and the PMOS halves of the two drive inverters sit in an island of their own n-well and n+ ring under the NMOS region. The input pair, the compensation pair, the tail and both latches stand on one vertical axis, the PMOS latch placed as the NMOS latch's mirror image so that X and Y each cross the axis once on met1 and once on met2. Every other device has a mirrored twin, each drive inverter being drawn as two halves, and every route of the top cell on p, x, inp and outp is drawn once and mirrored for q, y, inn and outn, so the mirror entry names no exception. clk climbs the axis from its pin to the tail and a met3 channel each side carries it up to the reset switches. inp and inn are met2 pins at the bottom edge, outp and outn met2 pins at the top edge, clk a met3 pin at the bottom edge on the axis, and vss and vdd the rings' met1. Nothing is drawn above met3. `views/comparator.lef` is the committed LEF, and sign-off compares it with the one just built. Its pins carry their directions, clk, inp and inn INPUT and outp and outn OUTPUT, and vdd and vss are INOUT with USE POWER and GROUND; a primitive's pins are all INOUT SIGNAL. The block LEF obstructs li1 to met4 over the whole outline, but for each pin on met1 to met3 with a band of 0.28 um (met1, met2) or 0.4 um (met3) around it, sky130's spacing to wide metal, so that a router lands on the pin and no other net fits in; a pin deeper inside the outline than its band is refused. A router must not run over the latch, because `designs/comparator/sensitivity_loaded.csv` gives 6.8 to 14.5 mV of trip point per fF added on p at tt, so a few aF from a digital net is a visible offset.

| bench | prints | every evaluate |
|---|---|---|
| `benches/comparator/kickback.sp` | `kick_mv` (evaluate peak and residual at the next edge of inp floating on 5 pF, after one clocked period), `kick_reset_mv` | one output above 0.9 vdd and the other below 0.1 vdd |
| `benches/comparator/decision.sp` | `delay_ns` on the first edge, `energy_pj` over the period after one clocked period, worst of +1 mV and -1 mV | and the right output wins, the loser below vdd/2 throughout |
| `benches/comparator/offset.sp` | `offset_mv` (13-step search over +-400 mV), `overdrive_delay_ns`, `in_window` | a valid end state; a loser above vdd/2 at the overdrive sets `in_window` to 0, and a trip point at the end of the range prints no figure |

A bench that finds an evaluate without a valid decision prints no figure, and its row fails. The yield window (20 mV and 10 ns) is written once, in `offset.sp`, and `tests/test_benches.py` holds it to the yield row of the limits and runs every bench on a behavioural stand-in with a set offset, delay, kick and supply charge.

The faults `output_on_p` (outp's inverter on P) and `half_input_width` (device A of the input pair at half width) are patches under `tests/faults/` to both the schematic and the block assembly, and sign-off requires them to fail offset_sigma and delay, and offset_mean, on the extracted netlist. `tests/test_comparator_layout.py` shows that each faulted copy still passes LVS. The fault `deleted_block_guard_ring` deletes the NMOS region's ring from the built GDS, and the own check must report it.

The sizing study runs candidates of `studies/comparator_sizing/candidates.py` through the same benches:

```
python3 studies/comparator_sizing/run.py all --benches kickback,decision --table doc/comparator_candidates.rst
python3 studies/comparator_sizing/run.py NAME --samples 40 --benches offset
python3 studies/comparator_sizing/hand.py
python3 studies/comparator_sizing/drawn.py NAME --benches kickback,decision [--set CLKB_CHANNEL=-3.6]
python3 studies/comparator_sizing/sensitivity.py [--loaded build/extracted/comparator.spice]
python3 studies/comparator_sizing/wiring.py
python3 studies/comparator_sizing/floor.py
signoff sim studies/comparator_sizing/extracted.toml trip_clocked trip
```

`drawn.py` builds a candidate's layout in a copy of the project under `build/studies/comparator_sizing/drawn/` and runs the benches on its extraction. `sensitivity.py` writes the trip point's shift per fF between each pair of mirrored nets, on the schematic alone (`designs/comparator/sensitivity.csv`) or with the symmetric part of the drawn wiring (`designs/comparator/sensitivity_loaded.csv`, which the balance report reads), through `studies/comparator_sizing/trip.sp`, an 18-step trip-point search, and for the pairs of an input with a net of both halves through `trip_floating.sp`, the same search with each input set through 1 GOhm onto its own 5 pF. `trip_clocked.sp` is the same search on the evaluate that follows a full clocked period. `wiring.py` prints each net's extracted wiring, its swing and its energy a period, and the energy by group of devices, each group on its own supply, against the decision bench's figures at tt. `floor.py` extracts each primitive of the block alone with Magic and gives each net's wiring inside the primitives, the part that no routing of the top cell removes. `signoff/comparator_rc.toml` is the sign-off configuration with wire resistance, and `studies/comparator_sizing/extracted_rc.toml` the trip searches with it. `signoff/comparator_cmax.toml` runs the same benches on the block's wiring at the kit's maximum capacitance, which `make cmax` writes to `build/extracted/comparator_cmax.spice`. Sign-off extracts the wiring once, with Magic's nominal style, and a corner's `res` and `cap` select only the kit's resistor and capacitor models, which the block does not contain. `designs/comparator/extract_cmax.py` flattens the block as sign-off does, extracts it with Magic in the kit's styles `ngspice()` and `ngspice(hrhc)` (capacitance only), and names the nets after signoff's extraction, device by device. It stops where the nominal style does not give signoff's netlist again, capacitor by capacitor within 0.1 aF, or where a net would take two names. CI runs both configurations.

`doc/comparator.rst` is the comparator's datasheet, with the extracted figures of every row and corner and three plots that `make plots` draws with matplotlib (`doc/plots/plots.py`, which CI does not run). `designs/comparator/comparator.sym` is an xschem symbol with the subcircuit's ports in order, and `tests/test_comparator_symbol.py` netlists an instance of it with xschem. The kickback study (`doc/kickback_study.rst`) runs the scripts of `studies/kickback/`:

```
python3 studies/kickback/cgd.py     # Cgd of M1 from the operating point, an AC run and the overlap estimate
python3 studies/kickback/cs.py      # the effective kick capacitance, Cs for 0.5 LSB and kick against Cs
```

`signoff run signoff/comparator.toml -j 3` took 11.8 minutes and 1710 s of CPU, `signoff run signoff/comparator_cmax.toml -j 2` 7.8 minutes, and `.ci/run` on a clean clone of 13d331f took 25.6 minutes on two cores (`doc/comparator_sizing.rst`, Run time and the CI budget).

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
