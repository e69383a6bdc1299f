# aslew

aslew builds pitch-matched layout slices and test structures on IHP SG13G2 for a
slew-controlled segmented output driver, with the open-loop process detector of
"A Slew-Rate Controlled Output Driver with One-Cycle Tuning Time", and for a
low-swing differential link. One C++17 program draws every layout from symbolic
sources with its own GDS and LEF writers. The kit's tools and `signoff` only
check what it builds.

## Commands

On a fresh Debian machine with the kit in `$PDK_ROOT` and the EDA tools on the path:

| command | result |
|---|---|
| `make` | installs the Debian packages it needs when they are missing (as root), builds the program, every slice, the schematic netlists and the routed block |
| `make test` | runs the unit tests, then `signoff run signoff/aslew.toml` on the library |
| `make block` | places and routes the block of `structures/block.v` with OpenROAD, alone |

`make setup` installs the missing packages alone, and `make -s packages` lists them.
`make test` needs `signoff`, the project's sign-off command, which is on the machine
and not part of this repository. Only a run whose last line is `SIGNOFF PASS` is
signed off. `SIGNOFF OPEN` means that everything that failed is listed in
`signoff/pending`, which holds every part of the plan that is not built yet.

## Layout

| folder | contents |
|---|---|
| `src/` | the program: geometry and kit rules, GDS, symbolic compiler, LEF, spec.toml reader |
| `cells/` | symbolic slice sources (`.sym`) |
| `structures/` | structural Verilog of the blocks built from the slices |
| `flow/` | the OpenROAD script and the GDS merge of the routed block |
| `schematics/` | xschem schematics and symbols, and `netlist.sh`, which writes their SPICE netlists |
| `verilog/` | functional cell models |
| `signoff/` | the library's signoff configuration, the locked limits and the pending list |
| `tests/` | unit tests, test inputs in `tests/cases/` |
| `doc/` | the cells, the `.sym` format, the routed block and the design review |

`spec.toml` holds the slice template, the tap distances and the driver's Wp/Wn. Every run of `aslew`
checks its pad pitch against the width of `sg13g2_IOPadOut30mA` in the kit's IO LEF.
