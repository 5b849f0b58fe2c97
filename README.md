# Ivdo

Ivdo is a library of wide fan-in OR cells in domino logic for SKY130,
drawn on the 2.72 um rows of sky130_fd_sc_hd and placed among its cells.
The plan has three topologies at 8 and 16 inputs: the footed domino with
a PMOS keeper (fd), the diode-footed domino with an NMOS keeper and a
VREF-supplied inverter (dfd), and the current-comparison domino with a
diode footer and a mirror (ccd). The library measures, after extraction,
how the three compare in delay, clock cost, power, leakage and noise
immunity. Two cells are drawn today, the footed OR8 ivdo__fd_or8_1 and
the diode-footed OR8 ivdo__dfd_or8_1, each with its study bench beside
the kit's OR8 tree. The dfd cell's circuit study (Ivdo circuit study,
section 2) settled its library form, and the paper's published form
stands beside it as a schematic in cells/, measured by the same bench.
The dfd cell has a VREF input, held at 1.1 V, which is a signal pin in
every view (met2 in the LEF, an input pin in the Liberty and the Verilog
model). Drawn and extracted, it misses its delay rows at both CI corners
and its X level, UNA and stuck-margin rows at ss (datasheet, section 6). Each fault of the plan on the dfd cell has a
layout form, which lvs fails, and a design form, which a spec row fails
(datasheet, section 6.7). signoff/pending lists every cell, bench and
figure not yet built or not met.

Layout is painted by Magic Tcl generators in layout/ from the size file
cells/sizes.tcl, which also writes the schematics. Every rule value the
generators use is named once, beside its SKY130 rule name, in
layout/lib/rules.tcl, and layout/lib/load.tcl builds any cell from its
name. The cells are extracted and judged by `signoff`.

## 1. Set-up

The two commands below build everything and run the tests.

| Command        | Effect                                                                |
|----------------|-----------------------------------------------------------------------|
| `make`         | writes the schematics, paints every cell, extracts it and characterises it (build/cells, build/mag, build/gds, build/lef, build/extracted, build/lib) |
| `make extract` | `signoff extract` of every cell, and of the kit cells the study benches use (clkbuf_4, or4_1, or2_1), into build/extracted |
| `make lib`     | Liberty at tt_025C_1v80, ss_100C_1v60 and ff_n40C_1v95 from the extracted netlists (char/run.tcl) |
| `make verilog` | Verilog models build/cells/CELL.v from the tt Liberty (char/verilog.tcl) |
| `make test`    | prints signoff/pending, builds, runs the unit tests, then runs `signoff run signoff/ivdo.toml` whole |

`make views` copies the rebuilt LEF, schematics, Liberty and Verilog models
over the committed ones (lef/, cells/, lib/) after a size, layout or
characteriser change. The unit tests run after characterisation, because
three of them compare the built Liberty with fresh ngspice runs.

The study bench bench/study.tcl runs under `signoff run` as the [[bench]]
of each cell and of the kit's OR8 tree. After `make extract` it also runs
from the command line, for example `tclsh bench/study.tcl ivdo__fd_or8_1
-corner tt_025C_1v80`, and prints its figures (datasheet, section 2).
With `-from schematic` it measures a cell's schematic in cells/ instead,
`-vref` sets the VREF rule of a dfd form and `-edge` the data inputs'
edge in ps. The published dfd form ivdo__dfd_or8_ref runs under
`signoff run` too, on its schematic, with figures printed beside the
library form's and no binding row. `make signoff` ends by printing the
figure of merit of dfd_or8 against fd_or8 at each CI corner
(bench/fom.tcl, datasheet, section 6.9).

`make study` runs the dfd circuit study, bench/dfd_study.tcl: every form
of bench/dfd_variants.tcl on its schematic at tt_025C_1v80, ss_100C_1v60,
ff_100C_1v95, fs_025C_1v80 and sf_025C_1v80, beside ivdo__fd_or8_1, with
`STUDY_JOBS` (default 4) sessions at once. It writes build/study/table.txt, with each figure past
the study's limits marked. `make test` does not run it.

## 2. Tools

The project needs the tools below, with the SKY130 kit (sky130A) under
PDK_ROOT. The Makefile sets the default PDK_ROOT, taken where the
environment leaves it unset or empty, and exports it to every tool it
starts. Magic's start-up file is
$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc. A Tcl tool run outside
make, such as `tclsh bench/study.tcl`, stops when PDK_ROOT is unset.
`make kit` stops with the path it tried when $PDK_ROOT/sky130A/libs.tech
is missing, and the CI entry .ci/run calls it before `make test`.

The layout build stops with a non-zero exit, before it paints, when Magic
has not loaded the technology sky130A from
$PDK_ROOT/sky130A/libs.tech/magic/sky130A.tech; the message names the path
it tried. It stops the same way when PDK names any kit but sky130A, and on
any paint or label on a layer the technology does not have. `make` stops
with the size reader's message when cells/sizes.tcl cannot be read or
lists no cell; only `make clean`, `make pending` and `make kit` still run.

| Tool                    | Use                                                        |
|-------------------------|------------------------------------------------------------|
| signoff                 | the sign-off: only a last line of SIGNOFF PASS is signed off |
| Magic                   | layout generators, GDS and LEF                             |
| Netgen                  | LVS inside signoff                                         |
| KLayout                 | DRC inside signoff                                         |
| ngspice                 | model-bin test, characterisation and study benches         |
| OpenSTA (sta) and Yosys | read the Liberty files in the unit tests                   |
| Icarus Verilog          | compiles and simulates the generated Verilog models        |
| OpenROAD-flow-scripts   | the tag-compare block                                      |
| tclsh with tcltest      | generators, schematic writer and unit tests                |

## 3. Sign-off state

`signoff run signoff/ivdo.toml` ends in SIGNOFF OPEN while signoff/pending
holds a row. Every row names an item of the plan that is not built or not
met, with its reason. No release is cut while the list holds a row.
