# Stilra

Stilra is a register-cell library for IHP SG13G2. Control logic at 0.4 V to 1.0 V writes trim and
configuration registers that live at 1.2 V, and the Stilra cells shift the written signal up inside the write
path. Every cell has one supply (VDD and VSS), and a low-swing signal enters on an ordinary pin. The cells sit
on a 12-track row of 5.04 um (site `stl_site`, 0.48 um by 5.04 um), and every cell and view name carries the
prefix `stl_`.

| Cell | Pins | Function | State |
|---|---|---|---|
| stl_tap | none | ties NWell to VDD and the substrate to VSS, also the row end cap | every view |
| stl_lsup_x1 | A (low-swing), Y | Y = !A, single-supply level-up shifter (13 sites) | every view |
| stl_lslat_x1 | D, EN (both low-swing), Q | D latch, transparent while EN is 1, Q = D | every view |
| stl_rfbit_x1 | D, GN, RE, BL | register bit: latch open while GN is 0, BL = Q while RE is 1, else high impedance (12 sites) | every view |
| stl_buf_x8 | A, X | X = A, word-line and read buffer with the output current of sg13g2_buf_8 (9 sites) | every view |

stl_lsup_x1 is the reduced form of the shifter of "High Performance Single Supply CMOS Inverter Level up Shifter
for Multi-Supply Voltages Domains", rebuilt for sg13_lv devices. On the extracted cell it reaches full swing from
a 0.5 V input at all six corners, draws at most 913 nA with A held at 0.5 V and at most 1.7 nA with A at 0, in
the rows of `signoff run signoff/stl_cells.toml`. `cells/stl_lsup_x1/README.rst` gives its figures and the runs
behind them, and `study/reference/` keeps the paper's full form at schematic level.

stl_lslat_x1 is built from two copies of the shifter's first stage, one for EN and one for D, and a full-swing
latch that the EN stage clocks (28 sites). On the extracted cell it captures and holds both values from 0.5 V
and 1.0 V at all six corners, on 30 mismatch samples at both cold slow corners too, draws at most 2.3 nA while
closed and 1.8 uA while open with both inputs at 0.5 V. Its hold for a rising D grows with VIN, to 6.0 ns at
slow_1p08V_m40C from a 1.0 V domain, and the datasheet gives it at each corner. `cells/stl_lslat_x1/README.rst`
gives its figures and the runs behind them.

stl_rfbit_x1 stores one bit of the register file at full swing and drives its column's bitline BL through a
three-state inverter from the storage node's complement, so no bitline current reaches the stored value. It is
drawn in 12 sites (29.03 um2), against 48.99 um2 for sg13g2_dlhq_1 and sg13g2_ebufn_2 together. signoff does not
compare an output's capacitance, so `make bl-check` holds the Liberty's BL capacitance, committed and measured
again, within a factor of 1.35 of a bench with the driver off at every Liberty corner.
`cells/stl_rfbit_x1/README.rst` gives its load, sizes and figures.

stl_buf_x8 is a two-stage buffer whose output stage has the widths of sg13g2_buf_8's in six fingers as tall as
the band, so it fits in 9 sites (21.77 um2) against the kit cell's 23.59 um2. `cells/stl_buf_x8/README.rst`
compares the two from one run. The cells still to come (the four-times shifter, the inverter, the tie and fill
cells) and every other open item are listed in `signoff/pending`.

## What you need

To build the views with `make`, you need the following:

- GNU Make 4.3 or later, because the Liberty and Verilog rules are grouped targets (`&:`).
- The IHP SG13G2 PDK as `$PDK_ROOT/ihp-sg13g2` (`PDK_ROOT` defaults to `/opt/pdk`). The layout, LEF and site LEF
  writers read its KLayout rule table, layer table and technology LEF, the characteriser reads its ngspice
  models, and `signoff extract` reads its Magic set-up.
- Python 3.11 or later with KLayout's Python module `klayout`, given as `$PYTHON_EXE` (default
  `/opt/eda/bin/python3`).
- `signoff` on `PATH`. `make` calls `signoff extract`, which runs Magic and netgen, so both must be on `PATH` too.
- ngspice on `PATH`, built with OSDI support, because the kit's MOS models are OSDI plugins. `make lib` runs it.

`make test` needs all of that, and also the following:

- pytest and matplotlib in `$PYTHON_EXE`.
- `python3` on `PATH` with the `klayout` module, for the study's command benches that signoff starts.
- The tools that `signoff run signoff/stl_cells.toml` calls, all on `PATH`: KLayout (`klayout`), Magic, netgen,
  ngspice, Icarus Verilog (`iverilog` and `vvp`), Yosys, OpenSTA (`sta`) and `patch`.
- OpenROAD-flow-scripts as `$FLOW_HOME` (default `/opt/orfs/flow`), with its `ihp-sg13g2` platform, for the
  route test block. Its Makefile calls `openroad`, `yosys`, `klayout`, `/usr/bin/time` and `stdbuf`, and the
  platform's tests call `tclsh`. Yosys must have `read_slang` built in. `make test` writes nothing under
  `$FLOW_HOME`; the flow's work folder is `build/routetest/`.

`.ci/run` checks that each of these tools runs before it starts `make test`.

`signoff` is the sign-off tool that is installed on the project's machines as `/usr/local/bin/signoff`. It is not
part of this repository, and neither `make` nor `make test` fetches or installs it. Its last line is the verdict,
and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in
`signoff/pending`.

## Building

```
make          # every view: GDS, LEF, site LEF, Liberty, Verilog, datasheets and the routed route test block
make routetest   # the platform in build/platform/ and stl_routetest placed and routed in build/routetest/
make test     # the project's tests, a rebuild from source, the row checks, signoff and the study in CI
make study    # the shifter study with loads in steps of 50 fF, its plots and its list of misses
make study-mismatch   # 30 mismatch samples a load of the shifter's energy-delay product
```

Each step prints one line, such as `gds stl_tap` or `lib 4 corners`, and then the output of its tool. A second
`make` finds every view up to date and does nothing. The characteriser runs one ngspice process on each core
that `make` may use, as `nproc` counts them. To change that, set `JOBS`, for example `make lib JOBS=4`.

`make test` runs pytest, rebuilds every cell from its PCell, checks the drawn cells against the row template,
characterises every cell again into `build/rebuilt/`, compares the static-current benches with DC operating
points, the latch's capture delay with two plain writes and its hold at VIN 1.0 V with a second search
(`make static-check`), holds the register bit's BL capacitance to its bench (`make bl-check`), writes the platform and places and routes the route test block (`make routetest`),
runs `signoff run signoff/stl_cells.toml` whole, runs the paper's form of the
shifter on the study's benches, checks the study's figures against hand calculations and second runs, prints
the study's tables and list of misses, and prints the open items. It fails when the verdict is `SIGNOFF FAIL`
or `SIGNOFF ERROR`, or when a study check fails. The study and its results are described in
`study/README.rst`. signoff compares the
rebuilt views with the committed ones.

| View | Where | Made by |
|---|---|---|
| CDL | `cells/CELL/CELL.cdl` | hand-written |
| PCell | `pcells/stilra/`, KLayout library "Stilra" | hand-written Python |
| GDS | `build/gds/CELL.gds` (not committed) | `make gds` |
| LEF | `cells/CELL/CELL.lef`, `lef/stl_site.lef` | `make lef`, `make site` |
| Liberty | `lib/stl_CORNER.lib` | `make lib`, from ngspice runs on the extracted netlists |
| Verilog | `cells/CELL/CELL.v` | `make verilog`, from `cells/stl_functions.toml` and the typical Liberty |
| Datasheet | `doc/datasheets/CELL.rst`, every cell but the tap | `make datasheets` |
| Platform | `build/platform/` (not committed), from the templates in `platform/` | `make platform` |
| Routed block | `build/routetest/stl_routetest.odb` and `.gds` (not committed) | `make routetest` |

The characteriser in `char/` simulates the netlist that `signoff extract signoff/stl_cells.toml CELL` writes
to `build/extracted/CELL.spice`. The corners are those of the locked limits, and the characteriser writes
Liberty for each corner that `signoff/stl_cells.toml` gives a `lib`. The other two are run by signoff's logic
check and the cell's rows only.

| Corner | Process | VDD | Temperature | VIN | Liberty |
|---|---|---|---|---|---|
| typ_1p20V_25C | tt | 1.20 V | 25 C | 0.5 V | yes |
| slow_1p08V_125C | ss | 1.08 V | 125 C | 0.5 V | yes |
| slow_1p08V_m40C | ss | 1.08 V | -40 C | 0.5 V | yes |
| fast_1p32V_m40C | ff | 1.32 V | -40 C | 1.0 V | yes |
| slow_1p32V_m40C | ss | 1.32 V | -40 C | 0.5 V | no |
| sf_1p32V_m40C | sf | 1.32 V | -40 C | 0.5 V | no |

Delay is measured from 50 % of the input's own swing (VIN for a low-swing pin) to 50 % of VDD, and transition
from 20 % to 80 %. A low-swing pin carries `input_signal_level : VIN`. Write timing uses slow_1p08V_m40C, because at ss and -40 C
an sg13_lv_nmos with its gate at 0.5 V carries about 8.5 times less current than at 125 C. The Verilog models carry supply ports under `ifdef USE_POWER_PINS`.
The GDS of a cell is its PCell placed with fixed parameters and flattened into one cell of the cell's name, with
the pin labels in that cell. To use the PCells in KLayout, put `pcells` on the Python path and import `stilra`,
then call `stilra.library()`, which registers the library "Stilra".

## The row

| Item | Value | Source |
|---|---|---|
| height | 5.04 um, 12 Metal1 tracks of 0.42 um at y = 0.42 k | technology LEF |
| site width | 0.48 um, Metal2 tracks at x = 0.24 + 0.48 k | technology LEF |
| rails | VSS at y = 0, VDD at y = 5.04, Metal1, 0.26 um wide | `tech/stl_row.py` |
| NWell | from y = 2.52 um to 5.43 um, 0.24 um past both side edges (NW.e) | `tech/stl_row.py` |
| pSD | y = -0.18 to 0.18 um and 2.52 to 4.86 um, 0.075 um past both side edges; stl_tap raises its own strip to 0.23 um to meet pSD.k between empty sites | `tech/stl_row.py` |
| tap distance | 17.28 um; a cell is at most 35 sites, so it fits between the taps of the first and last rows | `tech/stl_taps.py`, `pcells/stilra/bands.py` |

Rows alternate between N and FS and share their rails. Only `stl_tap` draws Activ under the rails. Every other
cell is tapless, and a signal pin holds a Via1 landing at a Metal2 track and a Metal1 track (tracks 1 to 11).
The rule values come from the kit's own files through `tech/stl_rules.py`, and no rule value is typed by hand.

The cells are drawn with the band kit in `pcells/stilra/bands.py`. It places devices in the full NMOS band
(y = 0.48 to 2.21 um) and PMOS band (2.83 to 4.56 um) on a grid of contacted columns 0.51 um apart, and draws
a pair that shares a gate as one GatPoly column with its contact in the gap between the bands. Metal1 carries
the straps and the wires on the horizontal tracks, and Metal2, where a cell needs it, runs on the vertical
tracks. Before a PCell writes a shape, the kit checks its spacing, widths, areas, cut enclosures and the
connection of every net, that each Via1 sits on a crossing of tracks 1 to 11 and each Metal2 on a vertical
track, that a pin net has no Metal2 outside its pin and that the cell is at most 35 sites. A failed check
stops `make gds`.

## The platform and the route test block

`make routetest` writes an OpenROAD-flow-scripts platform for `stl_site` into `build/platform/` from the
templates in `platform/`, then places and routes the route test block `stl_routetest` with the flow in
`$FLOW_HOME`. `platform/make_platform.py` copies the kit's `sg13g2_tech.lef`, writes `lef/stl_site.lef` and the
cells' committed LEF into one library LEF after it, and copies the committed Liberty of the four corners, the
cells' GDS from `build/gds/`, and the flow's IHP parasitic rules and KLayout technology.

| Platform part | Setting | File |
|---|---|---|
| technology LEF | the kit's `sg13g2_tech.lef`, then the site, then the cells | `platform/make_platform.py` |
| tracks | Metal1, Metal3 and Metal5 at 0.42 um on y = 0.42 k, Metal2 and Metal4 at 0.48 um on x = 0.24 + 0.48 k, from the core origin, in database units | `platform/make_tracks.tcl`, `platform/track_offset.tcl` |
| taps | `stl_tap` as tap and end cap at the distance of `tech/stl_taps.py` (17.28 um) | `platform/tapcell.tcl.in` |
| power grid | Metal1 followpins at the rail width of `tech/stl_row.py` (0.26 um), TopMetal1 straps 2.2 um and TopMetal2 straps 2.0 um wide at a 20 um pitch, with stacked via arrays onto the rails | `platform/pdn.tcl.in` |
| gap fill | `stl_tap` in every gap, until `stl_fill_1` and `stl_fill_4` exist | `platform/config.mk.in` |
| routing layers | Metal2 to Metal5 | `platform/config.mk.in` |
| kept out of repair | `stl_lsup_x1` and `stl_buf_x8` | `DONT_USE` in the Makefile |

`block/routetest/stl_routetest.sv` is a structural netlist with four each of `stl_lsup_x1`, `stl_lslat_x1`,
`stl_rfbit_x1` and `stl_buf_x8`,
each pin on a port of its own, so each low-swing input is a port of its own too. `block/routetest/synth.ys`
reads it with Yosys's `read_slang` and writes it flat, and the flat netlist enters the flow through
`SYNTH_NETLIST_FILES`. The flow keeps every instance and net (`dont_touch`, set after the supply pins are joined),
buffers no port, and skips clock tree synthesis and every repair step through its hooks in `block/routetest/`,
because the block has only a virtual clock and a full-swing buffer would pass no 0.5 V input. Every new row cell
joins `stl_routetest` in the change that adds it, and `signoff/stl_cells.toml` names the block's final ODB and
merged GDS under `[routed]`. `block/routetest/README.rst` gives the block's size and the results of its run.

