Composite layouts
=================

A composite is drawn from the same YAML entry that gives its netlist
(twinpump/composite.py). Every placed primitive keeps its rows, dummies and
buses exactly as it is drawn on its own, but loses its guard ring. Every loose
transistor and rppd becomes a tile (twinpump/tile.py, twinpump/passive.py): all
its fingers in one row, no dummies, and one Metal2 bar across the tile for each
of its nets. The MIM capacitors lie over the cell.

Well groups
-----------

Parts are sorted by the ring they need: PMOS on VDD in one ntap ring, NMOS and
rppd on VSS in one ptap ring, and the PMOS whose body is VHN (the NMOS gate
buffers of cp_branch) in an ntap ring of their own. Each group has one ring,
and the groups stand side by side, with a substrate group between two wells
wherever there is one, because wells on different nets must be 1.8 um apart
(NW.b1). Every ring is as tall as the tallest group, so that a Metal4 track at
any height can drop onto the side of its ring.

Columns and straps
------------------

Inside a group each primitive is a column of its own. The tiles are packed
into columns, widest first, up to the height of the tallest part, or of the
tallest capacitor when there is one. A column is as wide as its widest tile or
as its straps need, whichever is more, and every tile in it is rebuilt at that
width so that its bars span the column. Each net of a column has one Metal3
strap at its own x, 260 nm wide at a 480 nm pitch, with a Via2 on every bar of
that net. A primitive keeps the straps it has on its own (400 nm at 1 um).

Columns never overlap in x, so two straps of different nets never meet, and
nothing but tracks is drawn on Metal4.

Tracks
------

Every net that has straps in more than one column, or that is a port or a
capacitor pin, has one Metal4 track across the columns that it joins. Tracks
are 300 nm wide on a 520 nm pitch over the whole cell, and two nets share a
row when their spans are at least a pitch apart. A strap takes a Via3 only
where it crosses its own net's track. Each ring reaches its net's track with
a via stack on its left side. Ports are labelled on their tracks.

Floorplans
----------

A composite may give its floorplan in its YAML: a list of rows from the top
down, each a list of its parts (instances and loose devices, by name) from the
left. Every instance and every loose device but the capacitors must be named
exactly once, or the build stops with one line naming the part. A cell without
a floorplan is drawn as above.

In a row, parts on the same well that follow each other share a ring, so the
order of the list decides the rings as well as the placement. A placed
composite such as cp_drive first joins the ring that is open, and then opens
one for each of its other wells, in the order its devices list them. Inside a
ring, primitives take a column each and tiles stack in their listed order into
columns as tall as the tallest part of the cell. Rows stand as close as the
wells that face each other allow.

A net's Metal4 tracks stay inside the rows that it lands in, on the free track
row nearest its landings, and a track with no neighbour over its span is taken
before one with. A net that lands in more than one row has one track in each
and a Metal5 spine, 300 nm wide, that joins them with a Via4 on each track.
Capacitors over a floorplanned cell are not drawn yet, since they would share
Metal5 with the spines, and such a cell stops the build.

cp_branch has a floorplan of two rows: the sources, the UP pair, its gate
buffers and its drive in the top row, and the sinks, the DN pair, its buffers
and its drive below. No net of the UP path lands in the DN row or the other way
round, so no track of one path runs beside one of the other
(tests/test_composite.py).

Capacitors
----------

cap_cmim is drawn between Metal5 and TopMetal1. The bottom plate carries a
tab, and the top plate is brought down through TopVia1 onto a Metal5 island
beside it. The capacitors stand in a row from the lower left corner of the
cell. The track of each capacitor net runs under its tab or island and takes
Via4s there. rppd is written by Magic without EXTBlock, so the boxes that the
kit's deck needs are listed in build/magic/CELL.extblock and added to the GDS
after Magic (twinpump/extblock.py).

Stages
------

Loose transistors of one well that meet on a diffusion net can share that
diffusion. The YAML's ``stages`` lists them by name, and each stage is
drawn as one tile (twinpump/tile.py): the devices stand left to right in one
row, each joins the next on the diffusion net that they share, and each gate
net is contacted in a strip at one end of the fingers, so a stage holds at
most two gate nets. Every diffusion net takes one Metal2 bar over the
fingers, 240 nm from the next bar and from the buses of the gate strips
(M2.e), so the fingers must be at least 1.31 um wide for two bars, 1.95 um for
three and 2.59 um for four with two gate strips. The devices of a stage must
have the same model, bulk, length and finger width, and the build stops with
one line when they do not, when a device is in two stages, or when two
neighbours share no diffusion. A device with an odd number of fingers ends on
its other net, so the order of the list and the finger counts decide which
nets meet. The four PMOS of the UP pair's gate buffer, for example, run VDD,
GU, VLP, GUB, VDD, one finger each. The netlist does not change: a stage is a
way of drawing its devices.

A stage tile takes the place of its devices in a floorplan, under the stage's
name. In cp_drive each device of an output inverter shares its diffusion with
the latch device of its own polarity on the same output, since both sit between
that output and the same rail.

Columns
-------

A floorplan row may give a list of names in place of a name. Those parts
stand in one column of their own, from the bottom up in the order given, and
the next part starts a new column. A part given by name alone stacks onto the
column before it where it fits, as before. A column given this way must hold
parts of one well, and a placed cell cannot stand in one. Each net of a column
takes a strap across it, so a column whose tiles share their nets stays
narrow: cp_drive stacks its two NMOS output stages with the first NMOS, whose
drain is the gate of one of them, and stands the pass NMOS beside them. A placed
composite keeps the columns of its own floorplan, which must be one row.

Checks
------

signoff's drc and lvs judge the drawn cells, and `make klvs` runs the kit's
KLayout deck on them with an LVS netlist that holds every cell below the
composite. tests/test_composite.py holds the labels, the track rows, the
column spacing, the rows and spines of a floorplan and the columns that a
floorplan gives, and tests/test_tile.py the stages of the shipped cells. `make
check` reads each composite's own GDS: its rings, and every finger at exactly
the place that the plan gives it (doc/layout_checks.rst).
