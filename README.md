# chipinductor-sizer

chipinductor-sizer is a Tcl tool that sizes balanced-output current-controlled current-feedback amplifiers (BO-CCCFOA) and the grounded active inductors built from them, on the IHP SG13G2 3.3 V devices. It writes the netlists and testbenches from one set of sizes, a Magic script draws the layout from the same sizes, and the `signoff` tool judges the result.

The tool command `bin/cisizer` reads the specification, sweeps the kit's devices into gm/ID tables, sizes each cell that the specification names, writes its netlist and benches, holds its own predictions against ngspice and writes its datasheet. Each cell is a module of the tool: the CCCII+ core `cccii`, the balanced buffer `bobuf` and the bias DAC `dac4`. The cisizer user guide in doc/ tells how to run it. The CCCII+ core design note, the balanced buffer design note and the bias DAC design note give each cell's circuit and its hand calculation at the current sizes, and the datasheets of the three cells give the tool's predictions against the simulated and extracted figures.

## Commands

Run both from the project root.

| Command | What it does |
|---|---|
| `make` | the main job: sizes every cell of CELLS, writes their netlists and benches, checks the predictions, writes build/doc/datasheet_CELL.md for each and draws build/gds/CELL.gds for each cell of LAYOUT_CELLS (for the core, build/doc/datasheet_cccii.md and build/gds/cccii.gds) |
| `make test` | runs the unit tests, ending with a line such as `12 passed, 0 failed` |
| `make signoff` | builds, runs `signoff run` on signoff/CELL.toml of every cell and on signoff/cccfoa.toml, and writes each datasheet again with the extracted figures |
| `make datasheet-commit` | writes each committed doc/datasheet_CELL.md from build/doc, after a whole passing `make signoff` |
| `make characterize` | rewrites the gm/ID tables and the process file in data/gmid |
| `make check-tables` | sweeps the tables again into build/gmid and fails where they differ from data/gmid |
| `make clean` | removes build/ |

The Makefile sets PDK=ihp-sg13g2 for its own runs, because the machine's default PDK points the IHP ngspice setup at the wrong kit. CELLS in the Makefile lists the cells and LAYOUT_CELLS those with a layout script, and `make JOBS=2` bounds the check to two ngspice runs at a time. Developers copy the locked limits with `make lock`.

## Tools you need

| Tool | Version or note |
|---|---|
| tclsh | 8.6, with tcllib |
| ngspice | 45 |
| Magic | 8.3, with the IHP SG13G2 kit under $PDK_ROOT |
| KLayout | for the kit's DRC deck |
| netgen | for LVS |
| signoff | judges DRC, LVS, extraction and the specification table |

A design is signed off only when the last line of `signoff run` reads SIGNOFF PASS. SIGNOFF OPEN means that everything that failed is listed in signoff/pending, which you should read next. Rows there keyed `plan:` name parts of the plan that are not built yet.

## Folders

| Folder | Contents | Exists now |
|---|---|---|
| bin/ | the `cisizer` command | yes |
| lib/ | the Tcl package behind it, with one module per cell in lib/cisizer/cells | yes |
| spec/ | the specification; `signoff run` leaves its spec/table.md and spec/values.csv here | yes |
| data/gmid/ | gm/ID tables and process files | yes |
| cells/ | the committed copies of the generated netlists, while the sizes of every cell are written to build/sizes.tcl | yes |
| benches/ | ngspice testbenches that signoff runs | yes |
| layout/ | Magic Tcl layout scripts | yes |
| signoff/ | signoff configurations, the locked limits and the pending list | yes |
| rules/ | the project's own KLayout rule script | no |
| tests/ | tcltest files and their runner | yes |
| scripts/ | runs outside CI, such as the crossing corners of the core, and the gate of CI that reads the verdict of each signed cell (signed_cells.tcl) | yes |
| doc/ | design notes and the design review table | yes |

Everything under build/ is generated and never committed, and neither is any GDS.
