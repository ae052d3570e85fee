# twinpump

twinpump is a Python library of matched layout primitives for IHP SG13G2 1.2 V CMOS
(sg13_lv_nmos, sg13_lv_pmos, cap_cmim, rppd), and the differential charge pump that we build
from it to close a time-domain op-amp. Each cell is one YAML entry under `cells/`. The library
reads it into typed records, checks it, and renders the cell's views into `build/`: a SPICE
subcircuit from a Jinja2 template, a Magic Tcl script drawn by our own row code, and the GDS that
Magic writes from that script, plus an LVS netlist for the kit's KLayout deck. Matching is the point, so every matched device is split into
units placed in common-centroid or interdigitated rows, every row ends in dummies, and every
array sits in a tied guard ring.

## Commands

    make            # checks the tools and builds every cell into build/
    make test       # pytest, the kit's KLayout LVS, the layout checks, the sign-off, the wiring, then signoff/pending
    make mc         # 300 Monte Carlo samples of branch_mc at ss_cold and ff_cold, outside CI
    make characterise  # the full forms of the branch benches beside the short ones, outside CI
    make crossings  # each block's shortest bench once at every crossing (doc/crossings.rst), outside CI
    make startup    # cp_bias's start-up bench at the sign-off corners on the schematic, outside CI

`make test` runs every stage and fails when any of them fails. It times each stage with GNU time
into build/times/ and prints where the time went (twinpump/ci_time.py, doc/ci_time.rst). `make klvs`
runs the KLayout LVS alone, `make check` the layout checks on what is built (doc/layout_checks.rst),
`make area` prints each layout's area and gate density (doc/area.rst), and `make wiring` prints the
wiring capacitance of cp_branch's drive and gate nets and the coupling between its UP and DN paths
from the netlist of the last sign-off (doc/branch.rst). A wiring target that is missed is printed
and does not fail the stage, and an unreadable netlist does. `.ci/run` installs what
both commands use and runs them.

CI runs the short form of each bench, which measures what its rows judge and no more. `make
characterise` runs the full forms of benches/full/ (every output voltage with the trim null, 1 ps
steps and more periods, and the 600 MHz pulse trains) at every corner into build/characterise, and
`python3 -m twinpump.forms` requires each short form to agree with its full form (doc/ci_time.rst).

## Tools

| Tool | Used for |
|---|---|
| Python 3.11 with PyYAML, Jinja2, pytest and klayout | the library, its tests, and the kit's KLayout LVS deck (`make klvs`) |
| GNU time (`/usr/bin/time`) | the seconds of each stage of `make test` |
| Magic with the kit's `ihp-sg13g2.magicrc` | drawing the GDS from each cell's Tcl |
| `signoff` | the project's sign-off: the kit's KLayout DRC deck, LVS by Magic and netgen, RC extraction and the benches in ngspice |
| ngspice, netgen, KLayout | run by `signoff` |
| IHP SG13G2 under `$PDK_ROOT/ihp-sg13g2` | models, Magic technology and DRC deck |

`signoff run signoff/twinpump.toml` is the sign-off. Only a run whose last line is `SIGNOFF PASS`
is signed off. `SIGNOFF OPEN` means that everything that failed is on `signoff/pending`, the one
list of what is not met or not built yet, which CI prints on every run.

## Cells

| Cell | Kind | Contents |
|---|---|---|
| mirror_p | current mirror | VBP reference 84/2 um and pump source 70/2 um plus its 14/2 um trim on VTP, sg13_lv_pmos, point symmetric over two rows, ntap ring on VDD |
| mirror_n | current mirror | replica leg and pump sink, sg13_lv_nmos 30/6 um each, ABBA over two rows, ptap ring on VSS |
| quad_p | current mirror | cp_quad's VBP reference 54.6/1.3 um and four phase sources 45.5/1.3 um, each with a 9.1/1.3 um trim on VTP, sg13_lv_pmos in single-finger units, point symmetric over two rows, ntap ring on VDD |
| quad_n | current mirror | cp_quad's replica leg and four phase sinks, sg13_lv_nmos 18.2/3.64 um each, point symmetric over two rows, ptap ring on VSS |
| steer_p | steering pair | UP and idle switches, sg13_lv_pmos 8.4/0.13 um each (four fingers of 2.1 um), ABBA in one row, ntap ring on VDD |
| steer_n | steering pair | DN and idle switches, sg13_lv_nmos 8.4/0.13 um each (four fingers of 2.1 um), ABBA in one row, ptap ring on VSS |
| cp_drive | composite | complementary generator (T through two inverters, C through a pass gate and an inverter, a weak latch at the outputs), one for UP and one for DN |
| cp_branch | composite | one 50 uA UP/DN branch: both mirrors, both pairs, both drives, gate buffers and the replica switches |
| cp_bias | composite | VBN from IREF, the amplifier that holds the replica's middle node at VCM, and the VLP and VHN rails, each a buffer with a Miller capacitor and an rppd zero resistor |

The composites are drawn by twinpump/composite.py (doc/composites.rst). doc/branch.rst gives their
circuit, the runs that sized them and their figures before and after extraction.

A new cell is a new YAML file. For example, a mirror with its rows written out:

```yaml
my_mirror:
  primitive: current_mirror
  device: sg13_lv_nmos
  w: 5.0          # um, each finger
  l: 3.0
  fingers: 2      # each unit
  gate: VBN
  source: VSS
  units:
    A: {device: diode, drain: VBN, count: 4}
    B: {device: sink, drain: OUT, count: 4}
  pattern: [ABBA, BAAB]   # or a name: abba, interdigitated (with rows: N)
  dummies: 1              # dummy fingers at each row end
  dummy_net: VSS          # the ring's net, or the net that every row ends on
  ring: ptap
  ring_net: VSS
  matched:
    mirror: [diode, sink]
  ports: [VBN, OUT, VSS]
```

A composite lists the cells it places, with the nets on their ports, and any loose kit devices:

```yaml
my_buffer:
  primitive: composite
  ports: [IN, OUT, VDD, VSS]
  instances:
    first: {cell: my_mirror, nets: {VBN: IN, OUT: MID, VSS: VSS}}
  devices:
    load: {device: sg13_lv_pmos, d: OUT, g: MID, s: VDD, b: VDD, w: 2.0, l: 0.5, ng: 1}
    hold: {device: cap_cmim, plus: OUT, minus: VSS, w: 5.0, l: 5.0}
```

A loose transistor that shares the gate and source of a matched group at a size that fits no unit
of the array, such as a bias tail or the decoupling on VBN, is declared a ratio device of that group.
`ratio` maps each group, written as cell.group, to its ratio devices, and a device of a placed
composite is named by its path (bias.tail). The group may sit in a cell that the composite places,
or beside it in the level above, as mirror_n sits beside cp_bias. `make check` fails every
transistor of the group's model on the group's gate and source that is neither in the group nor
declared, and every declared device that shares neither:

```yaml
  ratio:
    mirror_n.sink: [tail, feed, vlp_sink, vhn_sink, vhn_tail, vhn_idle, vbn_decap]
    mirror_p.source: [vlp_source]
```

Loose transistors of one well that meet on a diffusion net can be drawn as one row, a stage, and a
floorplan gives the rows of a composite from the top and their parts from the left, a list of names
standing in one column (doc/composites.rst):

```yaml
  stages:
    true_n_latch: [true_n, latch_cn]
  floorplan:
    - [[true_n_latch, comp_n_latch, first_n], pass_n]
```

Rows are drawn exactly as written, with their Metal2 buses over the fingers and each gate
contacted at one end (doc/mirrors.rst). A bad entry stops the build with one line that names the file
and the entry, and leaves none of that cell's views in `build/`. One such entry is a dummy net that
could turn the dummies on. A dummy's gate and outer diffusion sit on `dummy_net` and its inner diffusion
on the net where the row ends, so `dummy_net` must be the ring's net or that end's net. With
`dummy_net: OUT` in the example above, each dummy would be a diode-connected device on OUT.

## Layout

| Path | Contents |
|---|---|
| `twinpump/` | records, patterns, row code, guard ring, arrays, loose-device tiles, passives, composite placement, templates, layout checks, the fit of branch_pulse, the settle check of single pulses, the start-up figures of bias_startup, the crossing study, the comparison of short and full bench forms, the CI times |
| `cells/` | one YAML file per cell |
| `benches/` | ngspice decks run by `signoff` (branch_pulse is fitted by `python3 -m twinpump.pulse`, branch_charge checked by `python3 -m twinpump.settle`, bias_startup read by `python3 -m twinpump.startup`); `benches/full/` holds the full forms |
| `signoff/` | `twinpump.toml`, the locked limits, `pending`, `crossings.toml` for `make crossings` and `characterise.toml` for `make characterise` |
| `tests/` | pytest tests, with our own inputs in `tests/cases/` and the planted faults in `tests/faults/` |
| `doc/` | design notes and the design review |
