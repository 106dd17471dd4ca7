# dogwood-bridge

dogwood-bridge is a library of low-noise layout primitives for SKY130 thick-oxide (g5v0d10v5) analog design, written as a Tcl package that runs in Magic. Six hand-drawn leaf cells (an nfet finger, a pfet finger, a res_high_po segment, a cap_mim_m3_1 unit and two guard ring segments) are tiled by the package into matched pairs, mirrors, ratio arrays, MiM arrays, single-device rows, resistor strings and closed guard rings.

The library's first user is a capacitive bridge sensor front end on the same kit. A Meacham-style bridge is excited at 100 kHz and read by a 10 V/V low-noise preamplifier and a 4 V/V second stage at 3.3 V. The front end is built only from the library's primitives, and each block is held to its specification over corners after extraction. Under mismatch the offset row is met, and the preamplifier gain fails, with samples at tt and ss_cold outside 9 to 11 V/V.

## Tools

| Tool | Version used | Purpose |
|---|---|---|
| Magic | 8.3 | leaf cells, tiling procs, extraction |
| ngspice | 45 | benches |
| netgen | 1.5 | LVS, through signoff |
| KLayout | 0.30, with the sky130A DRC deck | DRC, through signoff |
| OpenVAF | as installed | Verilog-A view |
| xschem | as installed | symbol view |
| tclsh | 8.6, with tcllib and tcltest | tests, netlist writer, own checks |
| signoff | the machine's tested sign-off command | DRC, LVS, extraction, benches and faults |

The kit is sky130A under `$PDK_ROOT` (default `/opt/pdk`). `signoff` is the project's sign-off, and only its last line `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means every failure is on the open list in `signoff/pending`.

## Set-up and use

On a fresh machine two commands do everything:

    make signoff    # builds every layout, netlist and view from source, runs signoff on each signoff/*.toml, then the LEF pin check
    make test       # the project's own tests, ending on 'N passed, N failed'

`.ci/run` installs what is missing, runs both and prints the open list.

`make crossings` (outside CI, on 3 cores) runs every binding row's bench on the extractions at the five corners with VDD at 3.0 V and 3.6 V, and at 3.3 V with ff transistors against high resistors and MiM and ss against low, and tabulates each row's margin with `check/crossings.tcl` (doc/crossings.md). It ends with `make supply-budget`, which runs the ac bench on the extractions at five supplies from 3.0 to 3.6 V and holds each corner's bias current, preamplifier gain and chain gain within 1.5, 2 and 3 % of their 3.3 V values with `check/supply.tcl` (doc/supply.md). `make mc500` (outside CI) runs the offset, psrr and imbalance_mismatch benches for 500 samples at tt and every other binding row for 200 samples at the corner where the latest signoff run gives it the least margin, and writes doc/mc500.md with each row's yield and its 95 % lower bound (Clopper-Pearson, `check/yield.tcl`). `make supply-share` (outside CI) holds each mirror of the design before its cascodes at its diode's level in turn, by ideal elements in study decks (`study/supply/share.tcl`).

## Layout

| Folder | Contents |
|---|---|
| leaf/ | the six hand-drawn .mag cells |
| lib/ | Tcl package `dogwood`: tiling procs and netlist writer |
| design/ | test instances of the primitives, netlist script |
| layout/ | Magic scripts that build the test instances under build/mag |
| check/ | own checks |
| signoff/ | sign-off configurations, locked limits, open list |
| tests/ | tcltest files, cases/ (own inputs), fixtures/ (inputs from elsewhere), faults/ (patches) |
| study/ | code of single studies, apart from their notes: supply/ (doc/supply.md), startup/ (doc/startup.md), review2/ (the second review's decks, doc/design_review.rst) |
| doc/ | design review and engineering notes |

## Leaf cells

| Cell | Device | Size | Pitch (um) |
|---|---|---|---|
| pfet5_finger | sky130_fd_pr__pfet_g5v0d10v5 in its n-well | W 10 um, L 1 um | 2.5 x 11.5 |
| nfet5_finger | sky130_fd_pr__nfet_g5v0d10v5 | W 5 um, L 2 um | 3.5 x 6.5 |
| rhpo_segment | sky130_fd_pr__res_high_po_1p41 | W 1.41 um, L 33.3 um, 7.95 kOhm at tt | 2.5 x 38.5 |
| mim_unit | sky130_fd_pr__cap_mim_m3_1 | 11.03 x 11.03 um, 250 fF at tt | 12 x 12 |
| ptap_ring_segment | p+ tap, one contact | 0.5 x 0.5 um | 0.5 |
| nwell_ring_segment | n+ tap in n-well, one contact | 0.5 x 0.5 um | 0.5 |

Transistor fingers have source and drain columns on metal1 and a metal1 gate pad at each end. Leaves abut on their pitch, and every spacing to a neighbour or to an abutting ring is held inside the leaf's own margin.

The resistance and capacitance in the table are from `ngspice -b doc/leaf_values.sp`, which runs the kit's models of one segment and one unit at tt.

## Primitives

Each proc of the package takes a dict of parameters, checks it, places leaves and draws straps, vias, labels and its closed guard ring, and saves a .mag. The netlist writer (`dogwood::netlist_of`) writes the matching schematic from the same parameters without reading the layout.

| Proc | Builds | Parameters (default) | Ports |
|---|---|---|---|
| guard_ring | closed p+ tap or n-well ring round a box; an n-well ring also fills the n-well inside | name, kind (ptap), box, net (VSS or VDD) | the net |
| diffpair_abba | ABBA pair, a dummy at each row end, odd rows swapped | name, kind (p), fingers a side a row (4), rows (1), sources (common) | INP INN OUTN OUTP TAIL (or TAILA TAILB) and VDD or VSS |
| mirror_interdigitated | mirror with every output's centroid on the reference's, a dummy at each row end | name, kind (p), ratios ({1 4}), fingers a unit (1), rows (1) | IREF OUT1 ... and VDD or VSS |
| res_ratio | common-centroid rhpo_segment array, each arm `parallel` series chains joined at both ends, a dummy at each row end | name, ratio p q ({1 1}), units (1), parallel (1) | EXC REF SENSE VSS |
| mim_array | rows by columns of mim_unit, a ring of dummy units, a metal2 shield under it all on VSS | name, rows (5), columns (8) | TOP VSS |
| device_row | fingers of one transistor split evenly over rows, a dummy at each row end | name, kind (p), fingers in all (1), rows (1) | gate drain source body: G D S and VDD or VSS |
| res_string | rhpo_segment string in series or in parallel, a dummy at each row end; a series string snakes from row to row | name, segments in all (1), mode (series), rows (1) | start end body: A B VSS |

In res_ratio each chain of the A arm (Rb) holds q*units segments in series and each chain of the B arm (nr*Rb) p*units, and an arm is `parallel` such chains joined at both ends. An arm's resistance is therefore q*units/parallel (A) or p*units/parallel (B) segments, and the row holds parallel*(p+q)*units segments and two dummies. The chains of an arm share one metal2 start piece and one end piece on the tracks under or over the row. The two arms share the tracks: A runs from the left end of the row and B from the right, and a piece in the half of the row nearer its arm's start lies on the track next to the row, one in the far half on the track beyond. A join of one arm and the join at the same place in the other arm therefore lie at one distance from the ring, and each arm has as many joins on the outer track as the other. Where a piece would come within the metal2 spacing of another, it takes the lowest track that is clear, so a row of parallel chains can be taller than one of single chains. Each join is labelled with its schematic net: A_1, B_1 and so on with one chain an arm, and with a chain number first where `parallel` is above 1 (A1_1 is the first join of the A arm's first chain, B3_3 the third join of the B arm's third chain). An arm may end on the body net (a load to ground), and its end stubs then run on to the ring. Counts that leave both arms with an odd number of segments are refused, because the two cannot share the centre of the row.

Every proc but guard_ring also takes `ports`, a dict from role to net name, and each takes `outdir`. A schematic's ports are the role nets in the order given in the table, each net once. A device_row may put its gate and drain on one net (a diode) and its source on the body net, and then those roles share a strap; a pfet row whose body is its source sits in its own n-well on that net. The rows of a pair, mirror, device_row or parallel res_string are joined by metal3 risers with two via2 cuts or more at each landing. A series res_string leaves a row by a top head when the row holds an odd count, and is then joined to the next row by metal2, and otherwise by a metal3 riser. The test instances signed off in `signoff/primitives.toml` are listed in `design/primitives.tcl`: res_ratio there is the front end's 20-segment, 1:1 array (159 kOhm an arm at tt), res_ratio_par is a 1:1 load pair of two chains of two segments an arm ending on VSS (one segment, 7.95 kOhm, an arm at tt), mim_array is 40 units, 10 pF at tt, and mim_single is one unit in its ring of dummies.

## Using the library

The package runs in Magic started with the kit's magicrc, which loads the sky130A technology:

    magic -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc

and `-dnull -noconsole SCRIPT </dev/null` runs a script in batch. With DOGWOOD set to the project's root in the shell, these lines at the Magic prompt or at the top of a script load the package:

```tcl
lappend auto_path $env(DOGWOOD)/lib
package require dogwood
addpath $env(DOGWOOD)/leaf
units internal
snap internal
```

`addpath` lets Magic find the six leaf cells, and a saved cell names the leaf folder in its use lines. `snap internal` is set as in the project's own layout scripts, so that the box snaps to the 5 nm internal grid rather than to lambda. `units internal` comes first: `snap internal` alone also changes the units, and Magic then prints a deprecation warning on stderr on every run, beside any refusal's message.

Each proc takes one argument, a dict of parameters such as `dogwood::device_row {name my_row kind n fingers 4 rows 2}`. It checks every parameter before it draws anything, saves the cell as NAME.mag in `outdir` (the current folder by default) and returns the file's path. A name whose .mag is already in the current folder or in `outdir`, or that Magic has already drawn in the session, is refused, so Magic is best started in the folder that is to hold the cells, with `outdir` left at its default. A user's own cells belong in a folder of their own, outside build/: `make layouts` deletes and redraws the project's cells in build/mag by name, and `make clean` removes build/ whole.

`dogwood::netlist_of PROC PARAMETERS` returns the schematic of the cell that `dogwood::PROC PARAMETERS` draws, a .subckt named after the cell with its ports in the order of the roles below, each net once. It reads no layout, so it runs in tclsh as well. A third argument may name the kit, and sky130A, the default, is the only one the leaves are drawn for.

A role left out of `ports` keeps its default net. guard_ring takes no `ports`, but `box {x0 y0 x1 y1}`, the area in um that the ring must clear, and `net` for the ring's net. The ring's inner edge is the box grown to whole 0.5 um segments and centred on it. A ring alone holds no device, so signoff's lvs refuses it (see signoff/pending).

Cell and net names begin with a letter, followed by letters, digits or underscores, and every count is a whole number of at least 1. An unknown parameter or role, a bad name or a value out of range stops the build with a message that names the proc and the parameter, for example `device_row: fingers 3 do not split evenly over rows 2`.

| Proc | Parameters (default) | Ranges | Roles in port order (default net) |
|---|---|---|---|
| diffpair_abba | name, kind (p), fingers (4), rows (1), sources (common), ports, outdir | kind p or n, sources common or split. fingers is the count a side in a row, and an odd count needs an even count of rows, because odd rows swap A and B. Every role is on a net of its own, and the source roles of the other kind of sources may not be given | gate_a (INP), gate_b (INN), drain_a (OUTN), drain_b (OUTP), then source (TAIL) with common sources or source_a (TAILA) and source_b (TAILB) with split sources, body (VDD for p, VSS for n) |
| mirror_interdigitated | name, kind (p), ratios ({1 4}), fingers (1), rows (1), ports, outdir | ratios lists the units of the reference and then of each output, two entries or more. Each entry times fingers must split evenly over rows. Where more than one entry has an odd count a row, rows must be even | reference (IREF), out1, out2 ... (OUT1, OUT2 ...), one for each output, body (VDD for p, VSS for n) |
| res_ratio | name, ratio ({1 1}), units (1), parallel (1), ports, outdir | ratio is two counts p q. q\*units\*parallel (arm A) and p\*units\*parallel (arm B) may not both be odd. Neither start may be on body. Each end must be apart from both starts and from the other end, except that both ends may be on body | start_a (EXC), start_b (EXC), end_a (REF), end_b (SENSE), body (VSS) |
| mim_array | name, rows (5), columns (8), ports, outdir | top may not be on body | top (TOP), body (VSS) |
| guard_ring | name, kind (ptap), box (none), net (VSS for ptap, VDD for nwell), outdir | kind ptap or nwell. box is four numbers with x1 > x0 and y1 > y0 | none, net names the ring's net |
| device_row | name, kind (p), fingers (1), rows (1), ports, outdir | fingers must split evenly over rows. Drain and source, gate and source, gate and body, and drain and body must be apart. Gate and drain may share a net (a diode), and so may source and body | gate (G), drain (D), source (S), body (VDD for p, VSS for n) |
| res_string | name, segments (1), mode (series), rows (1), ports, outdir | mode series or parallel. segments must split evenly over rows. start, end and body must be three nets | start (A), end (B), body (VSS) |

With both ends on the body net and both starts on one net, as the default starts on EXC are, the two arms join into one resistor from that net to the body: q\*units and p\*units segments a chain, all chains in parallel. The schematic then has two ports, the start net and the body, with every chain between them, and the layout checker finds no matched group in the cell, so it judges only the ring and the end dummies of the row (check/mag.sh passes such a cell with 0 matched groups). A load pair keeps its arms apart with a start of its own for each, as fe_pre_loads does with PRE_N and PRE_P.

A pair's straps are mirror images about the row's middle line, as its gate pads are, so each input sees the same nets at the same distances. A mim_array of one unit runs its metal5 strap on to the least area of met5.4.

### Example

The example draws a small n-channel ABBA pair in a folder of one's own, writes its schematic, runs the layout checker on it and signs it off. It is run with bash in an empty folder, with PDK_ROOT set and DOGWOOD naming the project's root (`export DOGWOOD=/path/to/dogwood-bridge`). `tests/readme_example.test` runs this block as it stands here.

```sh
cat >my_pair.tcl <<'EOF'
lappend auto_path $env(DOGWOOD)/lib
package require dogwood
addpath $env(DOGWOOD)/leaf
units internal
snap internal
set parameters {name my_pair kind n fingers 2 ports {gate_a VIP gate_b VIN}}
if {[catch {
    dogwood::diffpair_abba $parameters
    set handle [open my_pair.spice w]
    puts -nonewline $handle [dogwood::netlist_of diffpair_abba $parameters]
    close $handle
} message]} {
    puts stderr $message
    exit 1
}
quit -noprompt
EOF
magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc my_pair.tcl </dev/null >magic.log

$DOGWOOD/check/mag.sh my_pair.mag

cat >my_pair_op.sp <<'EOF'
my_pair drain currents with both gates at 2 V
xpair vip vin outn outp tail vss my_pair
vsupply vdd 0 {vdd}
vss vss 0 0
vgate_a vip 0 2
vgate_b vin 0 2
vdrain_a vdd outn 0
vdrain_b vdd outp 0
vtail tail 0 0
.control
op
let balance = 100 * abs(i(vdrain_a) - i(vdrain_b)) / (i(vdrain_a) + i(vdrain_b))
print balance
.endc
.end
EOF
cat >my_pair.toml <<'EOF'
kind = "analog"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 3.3
temp = 125

[[corner]]
name = "ff_cold"
process = "ff"
vdd = 3.3
temp = -40

[library]
cells = ["my_pair"]
layout = "my_pair.mag"
schematic = "my_pair.spice"

[[bench]]
name = "op"
deck = "my_pair_op.sp"

[[spec]]
name = "balance"
about = "difference of the two drain currents over their sum"
figure = "op.balance"
cell = "my_pair"
max = 0.1
unit = "%"
EOF
signoff run my_pair.toml
```

`check/mag.sh` prints a verdict for each rule of the layout checker and ends on PASS (see Own checks). signoff takes the folder it is run from as the project's root, so the paths in my_pair.toml are relative to that folder and the logs go to build/signoff/my_pair there. For kind analog it needs a typical corner, two extremes of process and at least one `[[spec]]` row that a bench measures, and without such a row its spec check fails. The op bench prints the difference of the two drain currents in percent of their sum, and the run ends on `SIGNOFF PASS my_pair`.

## Hand-over views

views/ holds what a user needs to place fe_amp or bridge_fe in a floorplan or an xschem schematic and simulate it with nothing but views/ and the kit. The netlists, symbols and testbench are generated by `design/views.tcl` from the design file, the LEF abstracts by `layout/lef.tcl` from the built layouts (Placing the block with its LEF, below), and the ones in views/ are committed copies. `make views` writes fresh ones into build/views, `make signoff` runs it first, and the rebuilt items of signoff/bridge_fe.toml fail when a committed file differs from the fresh one. After a design change, `tclsh design/views.tcl views` renews the committed copies.

| File | Contents |
|---|---|
| fe_amp.spice, bridge_fe.spice | the schematic writer's netlist of the block, flattened to one .subckt of kit device lines (g5v0d10v5 transistors, res_high_po_1p41 segments, cap_mim_m3_1 units) |
| fe_amp.sym, bridge_fe.sym | xschem symbols, each naming the netlist of its own name |
| bridge_fe_tb.sch | testbench of bridge_fe at the null plus 1 %, run at 100 kHz |

The flattened netlist needs only the kit's models. Inner nets and devices take the path of the instances above them, joined by underscores, so fe_amp's PRE_P is `PRE_P` in fe_amp.spice and `amp_PRE_P` in bridge_fe.spice. To simulate a block without xschem, include its netlist after the kit's corner library:

    .lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
    .include views/bridge_fe.spice
    X1 EXC SENSE OUTP OUTN VDD 0 bridge_fe

### The symbol in xschem

The symbols' pins are on xschem's 20-unit grid. Inputs are on the left, outputs on the right, VDD on top and VSS at the bottom, and the pins are stored in the order of the .subckt:

| Symbol | Left | Right | Top | Bottom |
|---|---|---|---|---|
| fe_amp.sym | INP (in), INN (in) | OUTP (out), OUTN (out) | VDD | VSS |
| bridge_fe.sym | EXC (in), SENSE (inout) | OUTP (out), OUTN (out) | VDD | VSS |

xschem finds the symbols, and the symbols find their netlists, through its library path. Add views/ to it in your own xschemrc (`append XSCHEM_LIBRARY_PATH :/path/to/views`), or start xschem in views/, because a folder not on the path is searched only when it is the current one. A symbol is of type subcircuit with a `spice_sym_def` of `.include` on its netlist, so xschem does not look for a schematic under it. A schematic that holds bridge_fe.sym netlists to an X line with the nets in the .subckt's port order, ending on `bridge_fe`, and to one `.include` line with the absolute path of views/bridge_fe.spice.

xschem keeps its own files in `$HOME/.xschem` and must be able to write there. In batch, xschem 3.4.7 stops with a segmentation fault when HOME is unset, and exits 1 with no netlist when HOME does not exist. Make the folder first on a new machine or in CI, where HOME may be a fresh empty folder:

    mkdir -p $HOME/.xschem
    cd views
    xschem -n -s -q -x --rcfile $PDK_ROOT/sky130A/libs.tech/xschem/xschemrc -o ../tb bridge_fe_tb.sch
    cd ../tb && ngspice -b bridge_fe_tb.spice

Where several xschem runs start together, give each `--tcl 'set undo_type memory'`, so that they share no undo file.

### Testbench

bridge_fe_tb.sch holds bridge_fe, VDD at 3.3 V, EXC as an ac source of 100 mV peak (`dc 0 ac 0.1`, as in the imbalance bench), 10 pF on each output, the kit's models through the kit's own corner symbol (sky130_fd_pr/corner.sym, `.lib ... sky130.lib.spice tt`) and an .ac run at 100 kHz that prints the output phasor (output_re, output_im), EXC's phasor, output_mv and output_deg.

The sensor is the imbalance bench's capacitor. On the schematic the bench's probe reads Cref's 40 kit cap_mim_m3_1 units (9.99939 pF at tt), and the bench's sensor is that times 1 + d. The kit's model gives each unit `sw_cap_mim_ca * (w + sw_cap_mim_dw) * (l + sw_cap_mim_dw)`, with no perimeter term, so the testbench's sensor is an ideal capacitor of `'40 * 1.01 * sw_cap_mim_ca * (11.03 + sw_cap_mim_dw * 1e6) * (11.03 + sw_cap_mim_dw * 1e6)'`, the model's own expression for the 40 units times 1.01. It is 10.0994 pF at tt, and it follows the kit's capacitor corner as the probed value does.

`tests/symbols.test` copies views/ alone into a scratch folder with a HOME of its own holding .xschem, netlists the testbench there with xschem in batch and runs it with ngspice against the kit. Its output must agree with the imbalance bench's output at +1 % on the schematic at tt within 1 % in amplitude and 0.01 rad (0.573 degrees) in phase, both taken over EXC. The bench runs in the same test (`signoff sim signoff/bridge_fe.toml imbalance --schematic --corner tt`), so a change of the design moves both. From `tclsh tests/symbols.test` on commit 3895eb9:

| Run | Output (mV) | Phase over EXC (deg) |
|---|---|---|
| imbalance bench, schematic, tt | 17.9431 | 170.874 |
| bridge_fe_tb from views/ alone, tt | 17.9430 | 170.874 |

`tclsh check/symbols.tcl VIEWS RUN_LOG [SCRATCH]` runs the same comparison against the run.log of any imbalance run at tt (for example build/signoff/bridge_fe.sim.imbalance/spec/imbalance/tt/run.log), in build/symbols unless a scratch folder is given. It prints an amplitude and a phase line and ends on PASS or FAIL. A views folder, a netlist or a log that is missing, a symbol that xschem does not find, a netlist that xschem does not write and a value that is not a number each fail. The same test netlists a one-instance schematic of each symbol (tests/cases/symbols/*_one.sch) and requires the X line's nets in the .subckt's port order and the include of views/NAME.spice. A symbol with a pin moved off its place, or one that names no netlist, fails there. tests/cases/symbols/imbalance_tt.txt, a bench log of commit 2ae10da, serves the comparison's own cases.

### Pins

A router places bridge_fe with views/bridge_fe.lef, and fe_amp on its own with views/fe_amp.lef. Every signal pin is a port label on the cell's boundary, and each rail is labelled along its whole length on both sides of the block.

| Pin | Direction | Use | Side and layer | Connects to |
|---|---|---|---|---|
| EXC | input | signal | top edge, metal3, 0.5 by 1 um at the end of the wire that rises beside the axis | the excitation source, a sine centred on VSS (0 V DC), which drives the tops of Rb and nr*Rb. The PMOS input pair needs its inputs near VSS, and with EXC at VDD/2 the preamp_gain row fails at ss_cold |
| SENSE | inout | signal | top edge, metal4, 1 by 1 um at the end of SENSE's spine, over INP | the sensor's live plate (its other plate is on VSS) |
| OUTP, OUTN | output | signal | bottom edge, metal4, 1 by 1 um at the ends of fe_amp's output spines | the next stage's differential input |
| VDD | inout | power | left and right sides, the outer metal4 rails, 2 um wide, from the bottom edge up fe_amp's height | the 3.3 V supply |
| VSS | inout | ground | left and right sides, the metal4 rails inside VDD's, 2 um wide, over the whole height | ground, the only substrate net |

fe_amp has its inputs at the top edge, where bridge_fe's REF and SENSE come down to them, and its outputs at the bottom edge.

| Pin | Direction | Use | Side and layer | Connects to |
|---|---|---|---|---|
| INP, INN | input | signal | top edge, metal4, 1 by 1 um at the ends of the input spines | SENSE and REF of the bridge |
| OUTP, OUTN | output | signal | bottom edge, metal4, 1 by 1 um at the ends of the output spines | the next stage's differential input |
| VDD | inout | power | left and right sides, the outer metal4 rails, over the whole height | the 3.3 V supply |
| VSS | inout | ground | left and right sides, the metal4 rails inside VDD's, over the whole height | ground |

### Placing the block with its LEF

`make views` also writes build/lef/fe_amp.lef and build/lef/bridge_fe.lef, with `layout/lef.tcl`, which runs `lef write -hide -pinonly` in Magic on the built cells. Each is a CLASS BLOCK macro with no SITE, 151.26 by 632.03 um for bridge_fe and 151.26 by 454.38 um for fe_amp. Its pins are exactly the labelled shapes in the tables above. Every other piece of metal from li1 to metal4, and Cref's metal5, lies under an obstruction that leaves a gap round each pin, so a router reaches the block only at its pins, from outside the SIZE box. The copies in views/ are committed and begin with a comment line that names the script. The rebuilt items of signoff/bridge_fe.toml hold them equal to the fresh ones, and after a layout change `make refresh-views` copies the fresh ones over.

- SENSE is joined only at its pin, by a route that starts at the top edge. Inside the block the REF and SENSE wiring is balanced within 2 fF up to that edge (`make check-balance`). Wiring added to SENSE outside the block adds to the sensor's side of the bridge and moves the null by its share of Cref (design review, finding 2), so the sensor's pad is placed above the top edge, close to the pin.
- EXC enters at the top edge on metal3, and OUTP and OUTN leave at the bottom edge on metal4.
- VDD and VSS are strapped along the whole length of both rails of each net, by via4 from metal5 clear of Cref's metal5 obstruction, or at least at both rails' ends on the bottom edge.

The rails need that care because the reference and the tails are mirrors in weak inversion, whose currents follow small drops along the rails. signoff's extraction takes each pin as one node, so the figures of the specification hold for rails held at their potential along their whole length. Pinned so, against the extraction's single feed at the lower end of the left rails before, the preamplifier's tail current at tt came out 4.2 % lower (tail_mv 888.85 against 927.46 mV, `signoff sim signoff/bridge_fe.toml ac --samples 0` on 2ae10da and on that tree with the pins), and K went from 16/4 to 17/4 to bring the preamplifier gain back to 10.12 at tt (doc/supply.md, Feed of the rails).

`make check-lef`, which `make signoff` runs after the sign-off configurations, holds every signal pin of both built LEFs on its cell's boundary against the ports of the cell's schematic (see Own checks).

## Own checks

| Command | Checks | Stands in for |
|---|---|---|
| `make check-layout` | `check/layout.tcl` on a flattened copy of every primitive, fe_amp and bridge_fe: every tap ring closed in its own right by geometry, whatever it holds, with no tap piece standing apart; every MOS device inside a closed ring of its kind (p+ tap round nfets, n+ tap round pfets), and every resistor segment and MiM unit inside a closed p+ tap ring; every MiM unit over a metal1 or metal2 shield on the net of its own bottom plate, whatever that net is named, that covers its plate and 0.14 um round it; every row that holds a live transistor or resistor segment, of a lone device or string as of a matched group, ending in a dummy at each side (a dummy being a device with every terminal on one net); every live MiM unit (one whose top plate is off its bottom plate's net) with a unit, live or dummy, one array pitch away on each of its four sides within its ring, the pitch being the least spacing of two units on one line there; every row of matched transistors or resistor arms also mirror-symmetric about its centroid, rows being grouped by ring region; and the matched groups within each ring on one centroid within 5 nm. A cell that holds matched devices but gives the rows or centroids rule nothing to judge fails it. So does a cell in which the port labels of its subcells split resistor arms into more matched rows or groups than the cell's own ports do, as when the common start of a ratio array's two arms has lost its pin | nothing in signoff: extraction cannot see rings, shields or placement. Its ring rule also stands in for signoff's lvs on ring_ptap and ring_nwell, which refuses a cell with no device |
| `check/mag.sh CELL.mag ...` | the same rules on a user's own cells, read in place from their folders | as above |
| `make check-balance` | `check/balance.tcl` on signoff's extractions of bridge_fe and fe_cref: the wiring capacitance of REF, less Cref's own, against that of SENSE, within 2 fF; and every node inside the REF arm against the node at its place in the SENSE arm, each pair and the two arms' sums within 2 fF | nothing in signoff: the imbalance rows see the sum of every parasitic, not where it sits |
| `make startup-report` (outside CI) | `check/loop_gain.tcl` on sweeps of the constant-gm reference's loop broken at MN1 (`bench/loop.tcl`), with the start-up removed and intact, at the five corners on the schematic and the RC extraction: the loop gain T at each current, the least current, T there and at 10 nA, where T crosses one, and whether the off state is stable (T under one at the least current). It draws doc/startup_loop.png (doc/startup.md). A sweep file that is missing, has a line that does not parse, a missing column, a current that is not positive, or fewer than two points fails | nothing in signoff: the startup row sees a transient, not the loop's gain |
| `tclsh check/balance.tcl -arms TABLE` | the arm rule alone on a table of node and capacitance, as `-table BRIDGE.spice` writes it | as above |
| `make check-lef` | `check/lef_pins.tcl` on build/lef/fe_amp.lef and build/lef/bridge_fe.lef: the macro's pins against the ports of the cell's subcircuit in build/spice (none missing and none extra, in any case), every pin with a DIRECTION and a USE, and every pin not of USE POWER or GROUND with a RECT on the edge of the SIZE box placed by ORIGIN, compared in whole nm, so a pin one 5 nm grid step inside fails. A file that is missing, empty or cut off (no END LIBRARY), a statement it does not read, a RECT that does not parse or has no area, a pin shape outside the SIZE box, a signal pin drawn only as a POLYGON, PATH or VIA, and a macro with no signal pin each fail | nothing in signoff: its lef check holds each pin on its own net's metal, but not on the boundary |
| `tclsh check/lef_pins.tcl [-cell NAME] -spice NETLIST\|-pins "PORT ..." LEF` | the same rules on any LEF, the macro named as the file unless -cell is given, against the subcircuit of that name in NETLIST or against the ports given | as above |
| `make supply-budget` (outside CI) | `check/supply.tcl` on the printout of the ac bench at five supplies from 3.0 to 3.6 V: at each corner the largest deviation of tail_mv (the bias current), preamp_gain and chain_gain from their 3.3 V values, within 1.5, 2 and 3 %. A corner without its 3.3 V run or without every supply, a run missing a figure, a figure that is not a positive number, a run given twice and a line it cannot read each fail | nothing in signoff: the rows hold at 3.3 V only |
| `make mc500` (outside CI) | `check/yield.tcl` on the study's values: each row's sample count, mean, sigma, worst sample, yield against the specification's limits and its one-sided 95 % lower bound (Clopper-Pearson). A row short of its samples, a garbled line or a value that is not a number fails | signoff's 40 samples at tt, which give no bound |
| `tclsh check/symbols.tcl VIEWS RUN_LOG` | the testbench of views/ netlisted by xschem and run by ngspice in a scratch folder, against the imbalance bench's run.log at tt, within 1 % in amplitude and 0.01 rad in phase | nothing in signoff: [[rebuilt]] holds the files, not what they simulate |

Each prints a line a rule and cell, and ends on PASS or FAIL. A missing or garbled input is a FAIL.

`check/mag.sh` reads each cell in its own folder, writes a flattened copy into a scratch folder, extracts and probes the copies there, lists beside each copy the port labels of the cell's subcells (flattening drops their port marks) and runs `check/layout.tcl` on them. Nothing is written beside the cells and nothing of the user's is removed. The scratch folder is `$CHECK_DIR` if that is set, and is kept, or else a temporary folder that is removed at the end. A file that is missing or not a .mag, a cell that Magic cannot read whole (a format error, or a subcell that is not found) and a Magic step that stops are each a FAIL, and a failed step's messages are shown. A subcell whose file the port listing cannot find or read is a FAIL as well. `make check-layout` runs it on the built cells with `CHECK_DIR=build/check`.

The balance measure reads the netlists that `signoff extract` writes. A net's wiring capacitance is the sum of every Cw element with one end on a subnode of the net (the node name up to its first `__`, in either case, or the bare net) and the other end off it, so a REF-SENSE capacitor counts on both sides and one within a net on neither. Cref's top plate is the first port of its subcircuit. The measure prints ref_ff, cref_own_ff, sense_ff and difference_ff in fF and its verdict on them. It then walks each arm from REF and from SENSE to EXC through the kit resistors (a segment with both ends on one net is a dummy and is passed over), names the nets inside as in the schematic (A_1 next to EXC on the REF arm, B_1 on the SENSE arm), and prints each node's wiring capacitance beside that of its mirror node, the two arms' sums and the arm verdict. The last line is PASS or FAIL, and a FAIL exits 1. A netlist that is missing, holds no Cw, has a Cw or a kit resistor that does not parse, or has no node of either net (or no capacitor off it) is a FAIL with no figures. An arm that stops or branches before EXC, arms of one segment, and a node with no mirror node each fail the arm rule. `-ref NET -sense NET -nocref NETLIST` compares two nets of one netlist, as for INN and INP of fe_amp:

| Netlist | INN (fF) | INP (fF) | INN less INP (fF) |
|---|---|---|---|
| fe_amp, RC extraction at 1e8d69d | 121.745 | 121.995 | -0.250 |
| fe_amp, RC extraction at 6bb343e | 126.911 | 125.533 | 1.377 |
| fe_amp, RC extraction at 4463ca9 | 129.673 | 129.766 | -0.093 |

Cref's own top-plate wiring in the extraction of the 40-unit mim_array is 108.810 fF.

## Benches

| Bench | Cell | Figures | Reference |
|---|---|---|---|
| mimchar | mim_array | c_pf, c_kit_pf, c_error at 100 kHz | 40 kit cap_mim_m3_1 units |
| mimq | mim_array | r_series, q at 100 kHz | none |
| reschar | res_ratio | r_rb_kohm, r_kit_kohm, r_error, ratio_error at 100 kHz | 20 kit res_high_po_1p41 segments an arm |
| reschar_21 | res_ratio_21 | the same, with nr = 2 | 4 and 8 kit res_high_po_1p41 segments |

The decks are written under build/bench by `bench/write.tcl` from the same test instances, and `bench/post.tcl` reduces each run's admittances. `make passives-report` sweeps both primitives from 10 kHz to 1 GHz (doc/passives.md).

## Front end

`design/bridge_fe.tcl` holds every size of the front end. `design/front_end.tcl` writes the schematics of fe_amp and bridge_fe from it (build/spice), and of bridge_fe's Cref, fe_cref, on its own for the imbalance bench's probe. Every part of fe_amp is a primitive with its own ring, and the schematic is one instance of each primitive's own subcircuit, so LVS compares like with like: the pairs and mirrors, the loads as 1:1 ratio arrays, and MP1, MP2, MS1, MS2, RB, RS and RDEG as device rows and resistor strings. The cascodes of MN1, MN3, MP2 and the preamplifier's tail (MC1, MC3, MC2, MCT) and their two bias stacks (MBP, MB2 and MB1 for VCN, MB3 and MB4 under MBN for VCP) are device rows too, and MB1 and MBN form one nfet mirror (doc/supply.md). `tclsh design/sizing.tcl` prints the amplifier's sizing table at the five corners of the specification (doc/sizing.md), and `tclsh design/bridge_report.tcl` the bridge's hand analysis (doc/bridge.md).

| Port | Direction | Description |
|---|---|---|
| EXC | input | excitation centred on VSS (0 V DC), drives the tops of Rb and nr*Rb |
| SENSE | inout | sensor's live plate; the sensor's other plate is on VSS |
| OUTP, OUTN | output | differential output, 40 times V(SENSE) - V(REF) |
| VDD | supply | 3.3 V |
| VSS | supply | ground and the only substrate net |

### Amplifier layout

`layout/fe_amp.tcl` builds fe_amp in build/mag from the same primitive list, after the primitives' test instances. The primitives are stacked in tiers on one vertical axis: the tail mirror and the tail's cascode, the preamplifier pair and its loads, the second pair, its loads and RDEG, then the reference with its cascodes and their bias, and the start-up at the far end from the input pair. A tier of one is centred on the axis, and in a tier of two each primitive reaches only the spines on its own side. Every port is tapped on metal3 and taken to a metal4 spine beside the stack: INP, PRE_N, T2A and OUTP on the left, their mirror nets on the right, and every other net on both sides, with VDD and VSS as the outermost rails. INP and INN are pinned where their spines end on the top edge, OUTP and OUTN where theirs end on the bottom edge, and each rail along its whole length on both sides. A resistor array's ports are short pieces, so its taps leave the primitive straight up or down to lanes of their own. The routing procs are in `lib/route.tcl`:

| Proc | Does |
|---|---|
| cell_ports | reads a built cell's port labels and the metal run under each |
| place_cell | places a built cell and returns its ports where they now lie |
| route_taps, exit_lanes, tap_crossings | plan each port's tap and lane, and refuse taps of different nets that come closer than the metal3 spacing |
| wire, via, via_stack, rail | draw a wire through points, a via with its landings, a stack of vias, a labelled rail |

`make layouts` runs it, `make check-layout` judges fe_amp and bridge_fe with the primitives, and `make pictures` (outside CI) writes build/gds/fe_amp.gds and build/gds/bridge_fe.gds and draws doc/fe_amp.png and doc/bridge_fe.png with KLayout (`doc/layout_png.py`).

### Front-end layout

`layout/bridge_fe.tcl` builds bridge_fe after fe_amp: the ratio array of the arms on top, Cref (40 MiM units in 8 rows of 5, inside a ring of dummy units) under it, and fe_amp at the bottom, all on fe_amp's axis. The arms' chains start at the two ends of the row, and their start pieces are joined in metal3 over the array, where EXC rises on the axis to its pin at the top edge. REF and SENSE leave the arms straight down into a lane and run out to the lines of INN and INP, which they follow down in metal4 from the top edge to fe_amp's inputs; the SENSE pin is on the top edge, and REF runs to the edge as well so the two match. Cref's top plates join REF in metal5, and SENSE has the same stub outside Cref. The arms' ring and Cref's bottom plates tap out to fe_amp's VSS rails, which run on up the sides to the top edge. OUTP, OUTN, VDD and VSS are pinned on fe_amp's metal in the top cell.

### Front-end benches

`bench/write.tcl` writes these decks under build/bench from the design file; `signoff run signoff/bridge_fe.toml` runs them at the five corners of the specification, on the RC extractions of fe_amp and bridge_fe.

| Bench | Cell | Figures | Conditions |
|---|---|---|---|
| ac | fe_amp | preamp_gain (PRE_P - PRE_N over the input at 100 kHz), chain_gain (OUTP - OUTN over the input at 100 kHz), f3db (MHz, where the gain falls to 0.707 of its 1 kHz value), tail_mv (V(PRE_P) + V(PRE_N) at the operating point, the preamplifier's tail current times one load) | inputs driven differentially, 10 pF on each output |
| noise | fe_amp | vn_100k (nV/rtHz, input-referred) | inputs driven from 0 Ohm |
| cin | fe_amp | cm_inp, cm_inn, dm_inp, dm_inn (fF) | each input's current over its own voltage at 100 kHz, both inputs driven together and then in opposite phase, 10 pF on each output; no row uses it, so it runs only with `signoff sim signoff/bridge_fe.toml cin` |
| op | bridge_fe | idd (uA) | EXC at 0 V |
| offset | fe_amp | vos (mV, input-referred) | both inputs at 0 V, 40 samples |
| imbalance | bridge_fe | error (%, both d), flip (deg), cref_pf (probed Cref), null_pf (sensor at the null), null_residual (% of the output at +1 %, left at the null at right angles to the slope) | ac run at 100 kHz with EXC at 100 mV, sensor an ideal capacitor at the probed Cref(1 - 1 %) and Cref(1 + 1 %), both in one run; `bench/imbalance_post.tcl` |
| imbalance_pad | fe_amp | flip, null_shift_per_pf (% of d) | 1 pF on SENSE, Cref raised by 1 pF, bridge of kit devices, sensors of 40 kit units with d on the unit length |
| imbalance_offset | fe_amp | error (%), flip | +5 mV and -5 mV at the preamplifier input, bridge of kit devices, sensors as in imbalance_pad |
| psrr | bridge_fe | psrr_100k (dB, referred by the chain gain of 40) | 1 V on VDD, 40 samples |
| startup | bridge_fe | tail_ratio (each ramp and the start from the off state), ramp_NAME, from_off | VDD ramps of 1 us, 10 us, 100 us, 1 ms and 10 ms from 0 V, and one instance at full supply held in the off state by .ic (PG at VDD, NG at 0 V) and let go at 0 s; each tail read 2 ms after its supply is up, against its own instance's operating point (op_NAME), since under mismatch every instance draws its own sample; `bench/startup_post.tcl` (doc/startup.md) |
| resolution | bridge_fe | resolution (aF/rtHz), limit (aF/rtHz), resolution_excess, amplifier_share_pct | output noise density at 100 kHz at the null and output per aF from a 1 fF step, EXC 0.1 V peak as rms, sensor of 40 kit units (noiseless in the kit's model); `bench/resolution_post.tcl` |

The resolution is the output noise density over the output per aF, both rms. Its limit is the bridge's own thermal noise, 2*sqrt(2)*sqrt(4kT*Cref/w)/Vexc with Vexc the 0.1 V peak amplitude (2*sqrt(4kT*Cref/w) over the rms amplitude), taken with the corner's temperature and the deck's own Cref. The row resolution_excess holds the ratio at 1.10 or less. The amplifier share, 1 - (limit/resolution)^2, also carries what the bridge loses away from x = 1 and to the amplifier's input capacitance. On the schematic, from signoff run signoff/bridge_fe.toml on commit a13ceae, before anything but fe_amp was laid out (the figures on the extraction are in doc/bridge_fe.md):

| Corner | Noise at the output (nV/rtHz) | Output per aF (uV rms) | Resolution (aF/rtHz) | Limit (aF/rtHz) | resolution_excess | Share (%) |
|---|---|---|---|---|---|---|
| tt | 1992.5 | 0.13178 | 15.12 | 14.53 | 1.041 | 7.69 |
| ss_hot | 2172.8 | 0.11314 | 19.20 | 17.82 | 1.078 | 13.92 |
| ff_cold | 1774.0 | 0.14012 | 12.66 | 11.98 | 1.057 | 10.51 |
| ff_hot | 2462.6 | 0.15021 | 16.39 | 15.65 | 1.047 | 8.86 |
| ss_cold | 1562.5 | 0.10792 | 14.48 | 13.63 | 1.062 | 11.32 |

The three imbalance benches are small-signal ac runs at the excitation frequency, each from its own operating point, so imbalance_offset keeps the 5 mV offsets' effect through the second stage's gain. Each prints the real and imaginary parts of its output phasors and of EXC, and `bench/imbalance_post.tcl` refers the outputs to EXC and compares them with the hand value. On the schematic at the five corners, the ac figures agree with the earlier transient runs (one period integrated after one and a half) within 0.2 % in output magnitude, 0.05 degrees in phase step and 0.16 points of error. The exception is imbalance_pad's small output near its shifted null at ss_hot, whose error moved by 0.28 points. The transient had not settled in its window. Run on for seven periods at ss_hot, it came within 0.02 % of the ac phasor, against 0.13 % in the window that signoff integrated.

The imbalance bench sizes its sensor from the Cref that bridge_fe is built with (design review, finding 14). An instance of fe_cref of its own is driven at 100 kHz in a first ac run, with mismatch switched off (mismatch_factor 0, then back to 1 with a reset, from which ngspice draws the same sample again), and C = Im(I)/(2*pi*f) is printed as cref_pf. In a sampled run the sensor is therefore the nominal Cref, and only the bridge's own Cref carries Cref's mismatch. The sensors are then set by alter to C(1 + d) and C(1 - d) before the second run, so they follow the capacitor corner and, once fe_cref is extracted, its wiring. fe_cref is a library cell of signoff/bridge_fe.toml for this reason, because signoff supplies a deck's subcircuits only from the listed cells. On the schematic the probe reads the 40 kit units; with fe_cref laid out it reads the extracted array, 10.108 pF at tt with its own wiring (doc/bridge_fe.md). The post script places the null from the two outputs, taken as linear in d, and prints the sensor capacitance there as null_pf for the datasheet. The linear reading puts the null about 0.005 % of Cref high (0.5 fF at tt), an eighth of the 0.04 % budget for the bridge's null shift.

| Corner | cref_pf | null_pf | error at +1 % and -1 % | flip |
|---|---|---|---|---|
| tt | 9.99939 | 9.99989 | 0.76 %, 0.76 % | 179.47 |
| ss_hot | 11.3396 | 11.3403 | 3.62 %, 3.62 % | 179.50 |
| ff_cold | 8.74886 | 8.74917 | 3.00 %, 3.00 % | 179.49 |
| ff_hot | 8.74886 | 8.74920 | 2.32 %, 2.32 % | 179.48 |
| ss_cold | 11.3396 | 11.3403 | 3.75 %, 3.75 % | 179.49 |

These are from signoff run --only spec on a copy of the tree at commit 7e0d38a with no layouts in the configuration, so on the schematic, where the probe reads the kit units (the figures on the extraction are in doc/bridge_fe.md). With an exact d, the errors differ from those of the earlier sensor of kit units with d on the unit length, whose capacitance changed by d*l/(l + dw) only (1.3 % less than d at tt, 2.2 % less at ss). imbalance_pad and imbalance_offset keep that sensor and take no probe. Their bridges are kit devices round fe_amp, and their Cref is kit units in the bench with none of fe_cref's wiring, so a sensor of the same units already matches it, and the extracted fe_cref would unbalance them.
