# kadri-prims

kadri-prims draws matched analog primitives (differential pairs, ratioed current mirrors
and bipolar arrays) on open PDKs, and will build analog blocks from them, the first being
a two-stage Miller op-amp. Each primitive is an array of identical unit devices drawn by
the kit's own Magic device generator and placed, wired, dummied and guard-ringed by our
code. From one description it writes the Magic script, the SPICE subcircuit (written from
the description, never from the layout), a placement report and the GDS. Three layout
checks judge the drawn result: the devices' common centroid, the dummies at every row end
and the closed guard ring.

The primitives are drawn and signed off on both SKY130 and IHP SG13G2. The op-amp is sized,
netlisted, drawn from the primitives and simulated on both kits, and each kit's op-amp is
judged on its extracted netlist.

## Commands

Run both from the repository root. Each sets up its own Python environment in
`build/venv` on first use.

| Command | What it does |
|---|---|
| `make` | draws the reference pairs, mirrors and bipolar array of each kit into `build/prims/sky130/` and `build/prims/sg13g2/`, writes the op-amp netlist and layout of each kit into `build/opamp2s/`, renders every testbench into `build/benches/`, and prints where everything went |
| `make test` | runs the test suite (pytest) |

`make check-layout` runs the layout checks on every reference cell of both kits and on the
matched groups of each kit's op-amp (pair, load and bias mirror), and on every ihp-sg13g2
cell and the whole ihp-sg13g2 op-amp also our own measurement of the kit rules LU.b and the
wide-line spacings (`python -m kadri.checks.ihp_rules GDS`). `make signoff` runs `signoff run` on the four
configurations (prims_sky130, prims_sg13g2, opamp2s_sky130 and opamp2s_sg13g2). `make opdata` regenerates the operating-point tables and `make size`
the two design files, both committed. CI runs `.ci/run`,
which builds everything from source, signs off every configuration one after another,
prints `signoff/pending` and runs the tests.

## Drawing a primitive

```
kadri gen pair --kit sky130 --dev nfet_01v8 --w 4 --l 1 --fingers 8 --pattern ABBA --dummies 2 --guard --out cells
kadri gen mirror --kit sky130 --dev pfet_01v8 --ratio 1:1:4 --centroid --out cells
kadri gen bjt-array --kit sky130 --dev pnp_05v5 --ratio 1:8 --out cells
kadri gen mirror --kit ihp-sg13g2 --dev sg13_lv_pmos --ratio 1:1:4 --centroid --out cells
kadri gen bjt-array --kit ihp-sg13g2 --dev pnpMPA --ratio 1:8 --out cells
```

After `make`, the command is `build/venv/bin/kadri` (or install the package into any
Python 3.11 environment with `pip install .`). Each command writes `NAME.tcl`, `NAME.spice`, `NAME.placement` and `NAME.gds` into the
`--out` folder, all four or none. The same objects are available from Python:

```python
from kadri import pair
cell = pair(kit="sky130", dev="nfet_01v8", w=4, l=1, pattern="ABBA")
cell.tcl()          # Magic script
cell.netlist()      # SPICE subcircuit
cell.gds("p.gds")   # runs Magic
```

`w` is the total width of each device and must be a whole number of unit fingers
(0.5 um on sky130, 2 um on ihp-sg13g2). For a mirror, `w` is the width of one ratio step. A bipolar array
takes a ratio and the number of dummy rings (`--dummies`, default 1), and
`bjt_array(kit=..., dev=..., ratio=...)` is its Python form. The design is described in
doc/prims.md.

## Sizing and simulating the op-amp

```
kadri size opamp2s --kit sky130 --vdd 1.8 --cl 2p
kadri sim opamp2s --kit sky130 --corners tt,ss,ff,sf,fs --mc 40 --seed 11
kadri study crossings opamp2s --kit sky130 --extracted
```

`kadri size` applies the design equations with the operating-point tables of
`kadri/kits/data/`, checks the sized schematic at its operating point at every locked
corner and every crossing of the specification's ranges (cold and hot at low supply,
passives against transistors, the reference 20% either way), picks the bench common mode
from the predicted CMRR and gain at all of them, prints the predicted figures and writes
`designs/opamp2s_KIT.toml`.
A target it cannot reach is printed as UNMET with its best figure. `--wiring FILE` adds
wiring capacitance to the loop model, from an extracted netlist or from a `.toml` file with
a `[wiring]` table in fF. Before a design is drawn,
`python -m kadri.blocks.opamp2s.wiring --estimate DESIGN --kit KIT --toml FILE` writes such
a table from its floorplan (ihp-sg13g2 only, whose kit module holds the coefficients). Once
a layout is drawn, `--wiring build/extracted/opamp2s.spice --start designs/opamp2s_KIT.toml`
refines the drawn design with the wiring of its extracted netlist (from `signoff extract
signoff/opamp2s_KIT.toml`; both kits extract to the same path, and a netlist of the other
kit is refused). `kadri sim` runs the ten
benches at the named corners (ss and ff stand for ss_hot and ff_cold) and the dc bench over
mismatch samples, each run one ngspice process in its own folder under `build/sim/`, and
writes the figures as CSV and Markdown. It judges nothing against the specification, and
`--corners` also takes crossing names such as sf_cold_low. `kadri study crossings` runs the
benches of every binding row at the locked corners and the 34 crossings, on the schematic
or with `--extracted` on the extracted netlist, and marks every figure outside its row. It
is not run in CI. The design is described in doc/opamp2s.md and the crossings in
doc/crossings.md.

## Signing off the op-amp

```
kadri signoff opamp2s --kit sky130
```

This builds the op-amp of that kit (netlist, layout and benches) and hands over to
`signoff run signoff/opamp2s_KIT.toml`, whose output and exit status it passes through
untouched. `--jobs N` gives signoff N cores.

## Views of the op-amp

```
kadri views opamp2s [--kit KIT] [--only symbol,lef,veriloga,datasheet]
```

This writes, for each kit the op-amp is drawn on (both by default), the xschem symbol, the
LEF abstract, the Verilog-A model and its parameters into `views/opamp2s/KIT/`, builds the
model with OpenVAF into `build/views/opamp2s/KIT/`, and writes the datasheet
`doc/datasheet_opamp2s_KIT.md` with its plots. The datasheet needs the last
`signoff run signoff/opamp2s_KIT.toml` in `build/signoff/`, whose specification table it
quotes, and it characterises the extracted netlist again: every bench at the five corners
and the offset over 40 mismatch samples, a few minutes per kit. The model's parameters come
from that run. Every view is made before any is written, so a failure leaves the committed
views as they were. `make` builds the symbol, LEF and model from the committed parameters
into `build/views/`, where the `[[rebuilt]]` entries of each configuration compare them
with the committed ones. The views are described in the datasheets.

## Counting the resistors of an extracted netlist

```
signoff extract signoff/opamp2s_sky130.toml
build/venv/bin/python -m kadri.spice.resistors build/extracted/opamp2s.spice --split
```

This prints the resistor count per net and those above 1 Mohm. With `--split` it also
lists every net whose pieces fall apart once the resistors above 1 Mohm are dropped, and
exits with 1 if there is one. An unreadable netlist or resistor line exits with 2.

## Checking a layout

```
kadri check cells/kp_pair_n.gds --dummies 2
```

This reads the GDS and its port labels, and needs no description. It prints one line for
each of the centroid, dummies and ring checks and exits with 1 when one fails. `--cell`
picks a cell other than the only top cell, `--dummies` sets the dummy units required at
each row end (default 1), `--only` runs some of the checks, and `--kit` names the kit
(default sky130).

## Tools

| Tool | Used for |
|---|---|
| Python 3.11 with venv and pip | the package, Jinja2, quantiphy, KLayout's Python module and pytest (installed by `make`) |
| Magic with the kits' rc files | drawing through `magic::gencell` |
| ngspice, Netgen, KLayout | used by the sign-off command |
| OpenVAF, xschem | the op-amp's Verilog-A model and symbol |
| matplotlib | the datasheet's plots (installed by `make`) |
| `signoff` | the project's sign-off |
| `PDK_ROOT` | must hold `sky130A` and `ihp-sg13g2` |

## Sign-off

The project's sign-off is the machine's `signoff` command. Its last line is the verdict,
and only `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that everything that
failed is listed in `signoff/pending`, which holds every open item of the project.
