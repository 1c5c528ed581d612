# zupitch

zupitch builds pitch-matched latch-array register files for the IHP SG13G2 process and the leaf
cells that they are tiled from. Every static gate is sized for a set worst-case path resistance R*
instead of minimum delay, so that the supply current peaks of the array stay low next to a receiver's
LO chain. This release holds the sizing core, the generator of single-stage gates and stage lists,
the library cells zu_rmux_x1, zu_lat_x1, zu_inv_x1 and zu_end with their timing views, and the routed
glue block that places them. The word clock gate zu_wcg_x1 is characterised on its schematic and is not
drawn yet.

## 1. Set-up

Two commands set up a fresh machine. The first runs the main job on its default, which sizes the
worked examples and builds the library cells into build/cells. The second passes the tests, builds the
cells and runs the sign-off.

```
make demo
make test
```

Both first make a virtual environment in .venv and install the package into it with pip, when that has
not been done yet (`make setup`). CI runs `bash .ci/run`, which checks the tools below and then calls
`make test`.

## 2. Requirements

The tools below must be on the machine. They are not installed by pip.

| Tool | Use |
|------|-----|
| Python 3.11 with venv | the package, its tests and the console script `zupitch` |
| KLayout 0.30 (`klayout`) | draws the slices with klayout/zu_slice.rb |
| ngspice 45 | the calibration, worst-path and characterisation benches |
| Icarus Verilog 13 (`iverilog`, `vvp`) | the comparison of the Verilog models with the kit's, and the block's simulation |
| Magic and Netgen | extraction and LVS inside the sign-off |
| OpenROAD (`openroad`) and Yosys with OpenROAD-flow-scripts | the pin-access run and the routed block on the platform ihp-sg13g2 under $FLOW_HOME (default /opt/orfs/flow) |
| `signoff` | the project's sign-off command |
| IHP SG13G2 kit | under $PDK_ROOT/ihp-sg13g2 (default /opt/pdk) |

The sign-off command `signoff` is a tool that this project needs and does not provide. Its last line is
the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands on
the list signoff/pending with its reason, and no release is made while that list holds a row.

## 3. Commands

Every command prints what it wrote and exits with 0 on success. Bad input gives exit 2 and one line that
names the input and the reason. A failing tool gives exit 1 and the path of its log. The commands of
this release are listed below.

| Command | Result |
|---------|--------|
| `zupitch size EXPR --rn0 R --rp0 R --rstar R [--each] [--corner C]` | m, Z and W of every device, the gate order and the output drains |
| `zupitch size EXPR --corner C --rstar R [--each]` | the same, sized with R0(m) of the calibration of corner C |
| `zupitch size EXPR --r R` | the same in ratio mode |
| `zupitch calib --corner C [--out DIR]` | the checkout's tech/calib/C.toml, which `zupitch cell` reads, or DIR/C.toml, with Rn0, Rp0, r, R0(m) for m = 1 to 4 and the bench conditions |
| `zupitch cell NAME [--rstar R] [--corner C] -o DIR` | DIR/NAME with stick, GDS, LEF, schematic and Verilog model |
| `zupitch char DIR [--corners tt,ss] [--cells A,B]` | DIR/lib/zupitch_C.lib for each corner, from DIR/extracted/NAME.spice, and the Verilog models with path delays and, for a latch or a clock gate, timing checks |

EXPR uses `!` for NOT, `*` for AND and `+` for OR, with at most 16 inputs, because the unateness check
reads the whole truth table, and at most 64 levels of `!` and parentheses. Values take SPICE suffixes
(10k, 6k, 50f), where m and M are milli and meg is mega, and a resistance may end in ohm. C is tt or
ss. NAME is a library cell with a recipe under cells/ or one of the gates inv, nand2, nor2, aoi21,
aoi22, oai21 and oai22, which need `--rstar`.

A stack of m devices is slower or faster than m single devices, so the calibration measures R0(m), the
resistance of a stack of m equal devices divided by m. `zupitch cell` sizes each network with R0 of the
depth of its worst path, always from the checkout's tech/calib. `zupitch size` with explicit `--rn0` and
`--rp0` uses those values at every depth, and with `--corner` it also prints the worst path that R0(m)
of that corner predicts.

The gate order is searched for the fewest diffusion breaks, then the fewest output drains. A gate whose
search costs at most 1e6 strip evaluations tries every device order against every series order of both
networks. A larger one tries the orders of the children inside each composition, exhaustively up to 1e5
orders and beyond that as a seeded sample of 1e5 that starts with the order as written.

`zupitch char` simulates the netlists that `signoff extract` writes, never the schematics, with one
single-threaded ngspice run per table point on a pool of as many workers as the machine has cores. It
prints one line per cell and corner with its time. The tables are 7 input slews by 7 loads on the kit's
axes, with delays from 50% to 50% and slews from 20% to 80% of VDD. A latch also gets its setup, hold
and enable pulse width, each bisected in 12 steps on a grid of 3 data slews by 3 enable slews, and a
Liberty latch group. A clock gate gets its CLK to GCLK arc, the setup and hold of GATE against the
rising edge of CLK and the low pulse width of CLK in the same way, and a Liberty clock-gating cell
(clock_gating_integrated_cell "latch_posedge"). `make lib` runs the extraction and `zupitch char build`.

The worked example below sizes an AOI21 in resistance mode.

```
$ zupitch size '!(A*B+C)' --rn0 10k --rp0 20k --rstar 10k
```

It prints Zn = 2 for every nMOS, Zp = 4 for every pMOS and `output drains: 3 (nmos 2, pmos 1)`, with C
next to the output in the pull-up.

## 4. Library cells

The library of this release holds the cells below. All are row cells on CoreSite, 3.78 um tall.

| Cell | Function | Sizing |
|------|----------|--------|
| zu_rmux_x1 | Y = !(A1·A2 + B1·B2), the first level of the read tree | R* = 10 kOhm at tt (drive x1) |
| zu_lat_x1 | bit latch, transparent while WL is high (WLB = !WL), QN = !D | inverter at R* = 10 kOhm, write gate and feedback at 0.30 um |
| zu_inv_x1 | inverter, Y = !A | R* = 10 kOhm at tt (drive x1) |
| zu_end | tap and end slice, ntap1 to VDD and ptap1 to VSS | none |

Their recipes are in cells/NAME/recipe.toml, and their LEF abstracts are committed in lef/. A recipe
of a multi-stage cell lists its stages (a static gate, a pass gate or a clocked inverter), and
`zupitch cell` places them on shared diffusion and routes them on poly and Metal1. The datasheets and
the comparison with the kit's cells are in doc/.

## 5. Sign-off

The configuration is signoff/zupitch.toml. It includes signoff/zupitch.limits.toml, a copy of the locked
limits. `make test` runs the unit tests, builds the cells and scans them for shapes above Metal1 (`make
cells`, with `python -m zupitch.scan`), runs the router's pin access on them (`make pinaccess`),
builds the routed block and simulates it (`make blocksim`), extracts and characterises the cells (`make
lib`) and runs `signoff run signoff/zupitch.toml` whole. It then prints the open rows of signoff/pending
and the verdict line.

`make block` takes the glue block zu_glue of block/ through OpenROAD-flow-scripts from RTL to its final
GDS, with zu_rmux_x1 as the read-bypass mux, zu_inv_x1 as the complement of the bypass select,
zu_lat_x1 as the write-data hold latches and zu_end as the tap of every row. The final database,
GDS and netlist are copied to build/block, where the sign-off's routed check reads them. `python -m
zupitch.blockreport` then reads the run and fails on a violation left by the detailed router, on a row
that does not start and end with zu_end, and on a gap between two zu_end of a row wider than the tap
spacing. `make
blocksim` runs `python -m zupitch.blocksim` on the glue's RTL and on the routed netlist, each against a
behavioural array and a reference memory, with zero-delay cell models. The glue block document in doc/
describes the block.

`make pinaccess` draws every gate of the generator at R* = 20 kOhm, unfolded, and at 4 kOhm, folded.
`python -m zupitch.pinaccess` places each of them and each library cell at the 7 phases where the 0.48
um sites meet the 0.42 um Metal2 tracks, in the orientations N, FS, FN and S, alone and between kit
cells, on the ORFS platform ihp-sg13g2 ($FLOW_HOME). It runs OpenROAD's `pin_access` with
block/pin_access/pin_access.tcl and fails on any pin without an access point and on any error or warning
in the log. Faults planted by
tests/faults/*.patch are listed in the configuration and must each turn a passing item into a failing
one. The spec rows run the project's worst-path bench (`python -m zupitch.worstpath`) on every library
gate's extracted netlist at tt and ss, and hold its worst pull-down and pull-up path within 0.90 to 1.10
of the path that R0(m) predicts for the drawn widths. The bit latch's rows run `python -m
zupitch.holdsnm` (hold noise margin, also in 30 mismatch samples at tt), `python -m zupitch.disturb`
(storage node while a row's eight write bitlines switch) and `python -m zupitch.latchtime` (write pulse
and the hold with WLB late) on its extracted netlist. `python -m zupitch.glitch` switches GATE of the
word clock gate at 16 offsets around the falling edge of CLK and measures the largest rise of GCLK
against 0.10 VDD. It runs in the unit tests on the schematic until zu_wcg_x1 is drawn.

Several targets are not part of CI. `make sweep` draws every gate of the generator at several R*, runs the
drawn checks of signoff/sweep.toml on them and scans them for shapes above Metal1. It then writes the
table of their widths and smallest pins against the kit's cells to build/sweep/widths.rst with `python -m
zupitch.widths`, and fails on a gate wider than its kit cell or with a smaller pin. `make compare` runs the worst-path bench on zu_rmux_x1
and on the kit's sg13g2_a22oi_1, both extracted by `signoff extract`, at tt and ss, and writes the
figures to build/compare. It then prints zu_rmux_x1 beside sg13g2_a22oi_1 from the committed Liberty
files and the kit's of the same conditions. `make latch-compare` and `make inv-compare` write zu_lat_x1
and zu_inv_x1 beside sg13g2_dlhq_1 and sg13g2_inv_1 from the same Liberty files into
doc/latch_liberty.rst and doc/inv_liberty.rst. `make wcg-compare` does the same for zu_wcg_x1 and
sg13g2_lgcp_1 into doc/wcg_liberty.rst once the committed Liberty files hold the clock gate.

`make block-control` runs the block's flow into build/block-control with the kit's sg13g2_a22oi_1 in
place of zu_rmux_x1. `make block-report` then writes the routing, area and cell figures of both runs
to doc/block_report.rst with `python -m zupitch.blockreport`.

## 6. Repository layout

The tree is laid out as below.

| Path | Contents |
|------|----------|
| src/zupitch/ | the package: logic, network, euler, sizing, template, stick, route, stages, maze, views, cells, calib, spice, worstpath, char, seqchar, gatechar, liberty, compare, scan, widths, pinaccess, blocksim, blockreport, holdsnm, disturb, glitch, latchtime, latchstatic, bisect, cli |
| klayout/ | zu_slice.rb, the slice drawer |
| block/ | the glue block: ORFS configuration, SDC, tap and supply-grid scripts, rtl/ the glue, control/ the control run's mux, sim/ the bench and array model, report.tcl, and pin_access/ the pin-access script |
| benches/ | SPICE benches of the calibration, the worst-path bench, the characteriser, zu_end's supply bench and the bit latch's benches |
| cells/ | recipes of the library cells, with their schematics and Verilog models |
| lef/ | committed LEF abstracts, each naming its generator |
| lib/ | committed Liberty files at tt and ss, each naming its generator |
| templates/ | jinja2 template of the Liberty file |
| tech/calib/ | committed calibration per corner |
| signoff/ | configuration, locked limits copy and the pending list |
| tests/ | pytest; cases/ own inputs, fixtures/ files from elsewhere, faults/ the fault patches |
| doc/ | datasheet, block description, design review table and CI budget |

GDS, SPEF, DEF, waveforms, logs and extraction output are not committed.
