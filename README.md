# egal

egal is a library of dual-rail quasi-adiabatic logic cells for the IHP SG13G2 process. Every cell follows the Without Charge-Sharing Quasi-Adiabatic Logic (WCS-QuAL) scheme: a cross-coupled latch between the outputs Y and Y_N, and two identical copies of an nMOS evaluation network, one from the power-clock PC to the rising output and one from the falling output to VSS. The energy drawn from PC then does not depend on the data, which is what a crypto core hardened against power analysis needs.

The cells fit the kit's 3.78 um CoreSite rows and abut the kit's own cells. PC enters on a Metal1 bar of its own, never on the supply rails. The datasheet is [doc/egal.rst](doc/egal.rst), and the results of the plan's review are in [doc/design_review.rst](doc/design_review.rst).

## 1 Set-up

Two commands do everything on a machine that carries the kit under `$PDK_ROOT` (default `/opt/pdk`):

    make          # generate every cell, extract it and run the sign-off
    make test     # unit tests, then the same flow, with the time of each stage

Other targets:

| Target | Runs |
|---|---|
| `make capacitance` | the rail capacitance of every extracted cell, split by neighbour |
| `make sizing` | the sizing bench over network depths 1 to 4, every input pair driven by the extracted egal_buf |
| `make balance` | the switch-level balance rules of every schematic |
| `make characterise` | the Liberty files at tt and ss in `build/lib/` and the Verilog models in `build/verilog/` |
| `make views` | renews the committed LEF, Liberty and Verilog files from the rebuilt ones |
| `make block` | places and routes the Montgomery processing element and writes its GDS to `build/block/` |
| `make pairs` | extracts the routed block with Magic and reports the rail capacitance of every dual-rail pair, its coupling to the PC nets and the PC stripes and landings near each rail, in `build/block/pairs.txt` |
| `make sensitivity` | the energy of every cell against 1 fF more on Y, to ground and to each PC net |
| `make crosscheck` | a second extraction of the block by OpenRCX, compared with Magic's on three pairs |
| `make corners` | the energy bench on every cell and on its nearest kit cell at tt, ff, ss, sf and fs with 1.2 V, ss at 1.08 V and ff at 1.32 V, each at -40, 27, 125 and 150 C and 1, 10 and 100 MHz, and every cell with ten mismatch seeds at two points, every input pair driven by the extracted egal_buf; about 15 minutes on 8 cores for the five cells (its run in `make report` of 2026-12-21), figures in `build/corners/` |
| `make report` | writes `doc/results.rst` and `doc/transitions.svg` from `make corners` and signoff's `report.json` (running `make` first if that report is missing) |
| `make block-bench` | the block energy bench: the whole extracted block in ngspice over 256 vectors of the model in eight parallel chunks, a copy with a planted 5 fF load, each phase against its gates' per-gate figures, and the same function in kit cells; about 24 minutes on 8 cores with `make -j2 block-bench`, figures in `build/block/bench/` and `build/kit/bench/` |

A kit cell runs alone in the same way, for example `tclsh char/kit_cell.tcl sg13g2_and2_1 -process ff -temp 150 -vdd 1.32 -freq 1`.

The energy bench also runs on its own, for example `tclsh char/energy.tcl egal_and2 -process ss -temp 125 -vdd 1.08 -freq 100` on `build/extracted/egal_and2.spice`, with every input pair driven by `build/extracted/egal_buf.spice` on the previous phase (`-driver none` gives ideal input rails), and so does the bench of every gate of the block at its routed loads, `tclsh char/block_gates.tcl -process tt -freq 10`.

`.ci/run` is what CI runs. It installs the Debian packages that the flow uses when they are missing and then calls `make test`.

## 2 Sign-off

The command `signoff`, installed on the machine, is the project's sign-off and a tool that the project needs. `make` runs `signoff run signoff/egal.toml` on what it has just built. The last line of its output is the verdict, and only `SIGNOFF PASS` is signed off. Every check or figure that is not met yet stands in `signoff/pending` with its reason, and `make test` prints that list at the end. The limits are those of the specification in `signoff/egal.limits.toml`, which is locked and is never edited here.

## 3 Tools

The tools below are used where the machine installs them.

| Tool | Version used | Use |
|---|---|---|
| Magic | 8.3.629 | layout generation in batch, extraction for LVS |
| Netgen | 1.5.321 | LVS, through signoff |
| ngspice | 45 | simulation, one thread per run |
| KLayout | 0.30.8 | the kit's DRC deck, through signoff; its Python module (0.30.12) writes the block's GDS |
| OpenROAD | 26Q2 | placement, power and routing of the processing element; OpenRCX for the second extraction |
| Yosys | 0.69 | the block's function in kit cells, for the block energy bench |
| Icarus Verilog | 13.0 | model tests |
| Tcl and tcltest | 8.6.16 and 2.5.9 | generator, benches and tests |

Every tool that the specification names is served on this machine, so no substitute is used. Debian's older Icarus Verilog 12 also lies in `/usr/bin`, but the one on `PATH` is used. If CI finds one of these tools missing, `.ci/run` installs Debian's package of it as the nearest served version and says so in its log.

## 4 Repository

| Path | Contents |
|---|---|
| layout/ | Magic Tcl generator and one layout script per cell |
| cells/ | hand-written SPICE schematics, and Verilog models generated from the typical Liberty by `char/verilog.tcl` |
| char/ | energy bench, sizing bench, capacitance report, balance checker, Liberty characteriser, Verilog writer, logic vectors and protocol checks, the block's pair report, load sensitivities, per-gate bench and extraction cross-check, the block energy bench, its kit version and its plot, the kit cell bench, the corner runs and the results report with its plot, with the procedures they share |
| lib/ | committed Liberty files at tt and ss, generated by `char/liberty.tcl` (`make views` renews them) |
| block/ | Montgomery processing element: structural netlist, reference model, Icarus testbench, OpenROAD flow (one script a step, settings in `block/settings.tcl`), GDS writer, the Magic and OpenRCX extractions, and its function in single-rail Verilog with the Yosys script that maps it to kit cells |
| lef/ | committed LEF abstracts, generated by `layout/build.tcl` (`make views` renews them) |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| tests/ | tcltest suites; `cases/` holds the project's own test inputs, `faults/` the planted test bugs |
| doc/ | datasheet, design review, and the results report `doc/results.rst` with its figure, generated by `char/report.tcl` |
