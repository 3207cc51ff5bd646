Wadtile library guide
=====================

This guide tells you how the library's leaf cells are drawn, what you can set,
and what the sign-off of each cell shows. The plan behind it is the Wadtile
architecture, section Library.

Building the views
------------------

Run ``make`` from the project's root. It draws every cell of
``wadtile/library.py`` with ``klayout.db`` and writes ``build/gds/CELL.gds``
and ``build/spice/CELL.spice``. The cells are each leaf variant of
``wadtile/leaves/catalog.py`` in its ring, the two lone rings, and the
matched arrays of ``ARRAYS``. Both views come from one set of parameters,
so a size changed in one place changes both.

All drawing rules live in ``wadtile/tech.py`` under their names in the kit's
rule manual (``licon.11``, ``m1.2`` and so on). The generators draw in
database units of 1 nm on the 5 nm grid, and refuse a size that is off the
grid. ``tech.kit_path`` refuses any kit other than sky130A and a machine
without ``PDK_ROOT``.

MOS finger leaf
---------------

``MosFinger`` draws ``sky130_fd_pr__nfet_01v8`` or ``sky130_fd_pr__pfet_01v8``
as fingers that share their source and drain diffusion.

.. list-table::
   :header-rows: 1

   * - parameter
     - meaning
     - limit
   * - ``kind``
     - ``nfet`` or ``pfet``
     -
   * - ``width``
     - finger width in um
     - at least 0.42 um (difftap.2)
   * - ``length``
     - gate length in um
     - at least 0.15 um (poly.1a)
   * - ``fingers``
     - number of gates
     - at least 1
   * - ``contact_columns``
     - licon columns in each source and drain region
     - 1 or 2

Each source and drain region holds one or two columns of licons, a li1 strip
and a column of mcons up to a met1 strip. The drain strips join a met1 bus
above the diffusion and the source strips a met1 bus below it. The gates
join a poly bar under the source bus, which is contacted through li1 to a
met1 gate bus. A pfet draws its own n-well 0.18 um around the diffusion.

.. list-table::
   :header-rows: 1

   * - pin
     - layer
     - net
   * - D
     - met1, bus above the diffusion
     - drain
   * - G
     - met1, bus below the source bus
     - gate
   * - S
     - met1, bus below the diffusion
     - source
   * - B
     - met1, on the guard ring
     - body, in a ringed cell

Guard ring leaf
---------------

``GuardRing`` draws a closed loop of tap, licon, li1 and met1 around an inner
box. A ``ptap`` ring is p+ tap in the substrate. An ``ntap`` ring is n+ tap
and also draws the n-well over the ring and everything inside it. The loop is
0.29 um wide, and the inner box must be at least 0.63 um on each side so that
the implant's hole keeps its own width and spacing rule. Licons and mcons run
along all four sides and keep clear of the corners, where the tap could not
enclose them by 0.12 um in one direction (licon.7). Pin B is labelled on the
bottom side of the met1 loop.

A ringed MOS cell, ``RingedMos``, puts the finger leaf inside the ring of
its body, a ``ptap`` ring for an nfet and an ``ntap`` ring for a pfet, 0.27 um
clear of everything the leaf draws on diff, poly, li1 and met1.

Resistor segment leaf
---------------------

``ResistorSegment`` draws one ``sky130_fd_pr__res_high_po`` as a poly strip
along y. The body lies under the poly resistor marker from 0 to the drawn
length, and a head of 2.08 um at each end holds the contacts.

.. list-table::
   :header-rows: 1

   * - parameter
     - meaning
     - limit
   * - ``width``
     - body width in um
     - 0.35, 0.69, 1.41, 2.85 or 5.73 um, the widths the kit models
   * - ``length``
     - body length in um, under the marker
     - at least 0.51 um

Each head holds the licon slots, 0.19 um by 2.0 um (licon.1b, licon.1c),
that rules rpm.1g to rpm.1k allow for the width: one at 0.35 and 0.69 um,
two at 1.41 um, four at 2.85 um and eight at 5.73 um, 0.51 um apart
(licon.2c) and centred. A li1 strip covers the head and stops at the body's
edge, an mcon array joins it to a met1 plate, and the plate is the pin. The
psdm, npc and rpm layers enclose the whole strip by 0.11, 0.095 and 0.2 um
(rpm.4, rpm.5, rpm.3), and rpm is widened to 1.27 um (rpm.1a) where the
strip is narrower.

.. list-table::
   :header-rows: 1

   * - pin
     - layer
     - net
   * - R0
     - met1, plate on the lower head
     - one end
   * - R1
     - met1, plate on the upper head
     - the other end
   * - B
     - met1, on the guard ring
     - the model's body terminal, in a ringed cell

Magic reads the body as the marker less 0.08 um at each end and holds what
is left to a width of 0.35 um (P+ poly.1a), so the least length is 0.51 um.
The kit's own device generator allows 0.5 um, which fails Magic's DRC in a
trial run of ``signoff run --only drc`` during this change.

A ringed resistor cell, ``RingedResistor``, puts the segment inside a
``ptap`` ring 0.615 um clear of its poly. That gap keeps the poly resistor
spacing to tap (poly.9) and the implant spacing (nsd.2) between the
segment's p+ implant and the ring's.

The heads set most of a short segment's area. The reference string's unit,
2.85 um by 0.65 um, has a body of 1.85 um2 and a poly strip of 2.85 um by
4.81 um. That unit comes from finding R27 of "Design review of the
architecture", which made the earlier unit of about 3 to 5 um2 shorter and
wider so that a tap settles within one period.

MIM unit leaf
-------------

``MimUnit`` draws one ``sky130_fd_pr__cap_mim_m3_1``: a capm rectangle on a
met3 bottom plate, and four via3 at the capm's centre up to a met4 pad.

.. list-table::
   :header-rows: 1

   * - parameter
     - meaning
     - limit
   * - ``width``
     - capm side along x, in um
     - at least 1.0 um (capm.1)
   * - ``length``
     - capm side along y, in um
     - at least 1.0 um (capm.1), and at most 20 times the other side (capm.6)

The bottom plate encloses the capm by 0.14 um (capm.3) and reaches 0.43 um
past its right side, so that a via2 or via3 can land 0.14 um from the capm
(capm.5, capm.8). That strip is pin BOTTOM.

.. list-table::
   :header-rows: 1

   * - pin
     - layer
     - net
   * - TOP
     - met4, pad at the capm's centre
     - top plate, the first terminal of the kit's device
   * - BOTTOM
     - met3, strip right of the capm
     - bottom plate

The top plate is a pad of 0.73 um and not a met4 cover over the capm. The
kit's Magic rules order the capm planes above met5, so Magic extracts a
cover's whole area as met4 to met3 coupling, which the capm between them
shields in silicon. A trial extraction of the 5.4 um unit with a cover and
a full via3 array, by ``signoff run --only pex`` during this change, read
2.7 fF, 4.4 %, above the kit's model, and the pad reads 0.4 %. The
pad also sits on the unit's centre, so a unit keeps it in place when a
common-centroid array turns or mirrors it.

Netlister
---------

``wadtile.netlist`` writes one subcircuit per cell from the parameters the
generator drew. The fingers of a leaf are truly parallel, so a leaf is one
line with the finger's ``w`` and with ``m`` and ``mult`` both set to the
finger count, as the kit's xschem symbols write it::

    XM1 D G S B sky130_fd_pr__nfet_01v8 w=1 l=0.15 mult=4 m=4

The model then bins and samples mismatch per finger, as it does for the
fingers that Magic extracts one by one, and netgen's parallel merge matches
the two. A resistor segment names the kit's subcircuit for its width, which
is the one Magic extracts, and gives its length. A MIM unit gives the capm's
width and length, top plate first::

    XR1 R0 R1 B sky130_fd_pr__res_high_po_2p85 l=0.65
    XC1 TOP BOTTOM sky130_fd_pr__cap_mim_m3_1 w=5.4 l=5.4

A lone ring's subcircuit has the one port B and no device.

Matched arrays
--------------

A matched array is written once as a placement description. The tiler
reads it and writes the GDS, and the netlister reads it and writes the
SPICE, so LVS shows that the tiler drew what the description says. A
reference netlist written by hand shows that the description is the
intended circuit.

Placement description
~~~~~~~~~~~~~~~~~~~~~

``wadtile.placement.Placement`` holds the grid and the nets.

.. list-table::
   :header-rows: 1

   * - field
     - meaning
   * - ``name``
     - the cell's name
   * - ``rows``
     - the grid, top row first, one capital letter per unit: a device group,
       or ``D`` for a dummy
   * - ``leaf``
     - the unit, by its name in ``wadtile/leaves/catalog.py``
   * - ``nets``
     - each group's net on the leaf's terminals ``D``, ``G`` and ``S``
   * - ``supply``
     - the net of every unit's body and of every dummy terminal
   * - ``ring``
     - ``ptap`` around nfet units, ``ntap`` around pfet units, or none

This description gives the interdigitated pair of the library::

    Placement(name="nfet_pair_interdigitated", rows=("DABABD",),
              leaf="nfet_w2_l1_f2_c2",
              nets={"A": {"D": "GATE", "G": "GATE", "S": "VSS"},
                    "B": {"D": "OUT", "G": "GATE", "S": "VSS"}},
              supply="VSS", ring="ptap")

A description is refused with a ``PlacementError`` that names the array
and the fault.

.. list-table::
   :header-rows: 1

   * - refused
     - example
   * - an empty grid
     - ``rows=()``, or rows with no letter
   * - ragged rows
     - ``("DABBAD", "DBAAB")``
   * - an unknown letter
     - a lower-case letter or a sign in the grid, or nets for a letter the
       grid does not hold
   * - a group with no net
     - a group missing from ``nets``, or without a net on D, G or S
   * - a net on a dummy
     - nets given for ``D``
   * - a leaf that does not exist
     - a name missing from the catalogue, or a leaf that is not a MOS finger
   * - a ring that cannot tie the body
     - ``ntap`` around nfet units
   * - a grid of dummies only, or a net name with a space
     -

Tiler
~~~~~

``wadtile.tiler.draw`` places every unit in the same orientation on the
leaf's pitch, ``MosFinger.pitch()``. That pitch is the leaf's outline on
diff, poly, li1, met1 and npc plus 0.27 um, the widest spacing rule of those
layers. A horizontal channel of met1 tracks, 0.26 um wide on a 0.40 um
pitch, runs under each row and above the top row. A unit's drain bus rises
on a met2 stub to its net's track in the channel above. Its source and gate
buses fall on met2 stubs from the two ends of their buses to the channel
below. Each channel holds one track for each net that its two rows need, the
supply's first.

Each net has a met2 spine left of the units, joined to its tracks by vias,
and the spine carries the net's pin on met2. In a ringed array the supply
needs no spine. Its tracks run out to the ring's met1, and the ring is the
supply's pin on met1. The tiler joins each row's implant across the gaps
between the units and covers a pfet array with one n-well. The ring keeps
0.27 um from everything drawn on diff, poly, li1, met1 and met2.

Netlister
~~~~~~~~~

``wadtile.netlist.array_subckt`` writes one line per device group and one
for all dummies. The units of a group share all four nets, so they are truly
parallel, and the line's ``m`` and ``mult`` are the group's unit count times
the leaf's fingers. The dummies' line has all four terminals on the supply.
The ports are the groups' nets in the order of their letters and of D, G and
S, then the supply::

    .subckt nfet_pair_interdigitated GATE OUT VSS
    XA GATE GATE VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 mult=4 m=4
    XB OUT GATE VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 mult=4 m=4
    XDUMMY VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 mult=4 m=4
    .ends nfet_pair_interdigitated

Each array has a reference netlist written by hand from its intent in
``tests/cases/``. ``wadtile.checks.netlists.differences`` compares the two
device by device, with the instance names ignored and every node and
parameter compared. A group split over two lines therefore differs from one
line with the group's whole ``m``. ``tests/test_array_netlist.py`` runs the
comparison on each array as written, with its rows in the other order, and
with each row reversed.

Ring check
~~~~~~~~~~

DRC and extraction cannot see a missing guard ring. ``make ring-check`` runs
``wadtile.checks.rings`` on ``build/gds``. An array is matched when its
pattern holds two or more device groups, whatever its ``ring`` field says.
For each matched array the check reads the built GDS and looks for a merged
tap polygon with a hole that holds every gate, where a gate is diff under
poly. It prints one line per array and a count.

.. list-table::
   :header-rows: 1

   * - line
     - meaning
   * - ``closed ring NAME``
     - a closed tap loop holds every gate
   * - ``open ring NAME: REASON``
     - no tap, no closed loop, a gate outside every loop, or no gate at all
   * - ``cannot check NAME: REASON``
     - the GDS is missing, unreadable or has more than one top cell
   * - ``single group NAME: not matched, no ring needed``
     - the pattern holds one group

The command exits 1 on any ``open ring`` or ``cannot check`` line. The fault
``ring_deleted`` of ``signoff/library.toml`` patches the tiler to skip the ring
of ``nfet_pair_interdigitated`` while its description still asks for one, and
the faults check of signoff requires ``make ring-check`` to fail on it with
``open ring``.

Library cells
-------------

These are the cells of ``signoff/library.toml``. Areas and wiring
capacitance are the figures of ``signoff run signoff/library.toml`` on this
change, with signoff 1.6c.

.. list-table::
   :header-rows: 1

   * - cell
     - device
     - w x fingers, l (um)
     - contact columns
     - area (um2)
     - wiring (fF)
   * - ``nfet_w1_l0p15_f4_c2_ringed``
     - nfet_01v8
     - 1 x 4, 0.15
     - 2
     - 18.7
     - 3.2
   * - ``nfet_w2_l1_f2_c2_ringed``
     - nfet_01v8
     - 2 x 2, 1
     - 2
     - 25.0
     - 3.3
   * - ``pfet_w1_l0p15_f4_c2_ringed``
     - pfet_01v8
     - 1 x 4, 0.15
     - 2
     - 19.7
     - 6.9
   * - ``pfet_w2_l1_f2_c2_ringed``
     - pfet_01v8
     - 2 x 2, 1
     - 2
     - 26.1
     - 7.9
   * - ``ptap_ring_3x2``
     - p+ ring, inner 3 x 2
     -
     -
     - 10.8
     - 0
   * - ``ntap_ring_3x2``
     - n+ ring in n-well, inner 3 x 2
     -
     -
     - 11.6
     - 2.3

The short MOS cells are the size a switch or a comparator input would use,
and the long ones the size a mirror would use.

.. list-table::
   :header-rows: 1

   * - cell
     - device
     - w x l (um)
     - use
     - area (um2)
     - wiring (fF)
   * - ``res_high_po_w0p35_l2_ringed``
     - res_high_po_0p35
     - 0.35 x 2
     - narrowest width
     - 19.8
     - 1.4
   * - ``res_high_po_w0p69_l2_ringed``
     - res_high_po_0p69
     - 0.69 x 2
     - second width
     - 22.6
     - 1.5
   * - ``res_high_po_w1p41_l1p5_ringed``
     - res_high_po_1p41
     - 1.41 x 1.5
     - the string's unit before finding R27
     - 26.8
     - 1.8
   * - ``res_high_po_w2p85_l0p65_ringed``
     - res_high_po_2p85
     - 2.85 x 0.65
     - the reference string's unit, about 215 ohm
     - 33.7
     - 2.5
   * - ``res_high_po_w2p85_l5_ringed``
     - res_high_po_2p85
     - 2.85 x 5
     - the longer units above the top DAC tap
     - 55.1
     - 2.5
   * - ``res_high_po_w5p73_l1_ringed``
     - res_high_po_5p73
     - 5.73 x 1
     - widest width
     - 56.2
     - 3.7
   * - ``mim_w5p4_l5p4``
     - cap_mim_m3_1
     - 5.4 x 5.4
     - the MIM bank's unit, 61.6 fF at tt
     - 33.9
     - 1.7
   * - ``mim_w10_l6``
     - cap_mim_m3_1
     - 10 x 6
     - a larger unit, with unequal sides
     - 66.4
     - 2.5

The two demonstration arrays use the long MOS units.

.. list-table::
   :header-rows: 1

   * - cell
     - pattern
     - circuit
     - area (um2)
     - wiring (fF)
   * - ``nfet_pair_interdigitated``
     - ``DABABD``, nfet 2 x 2, 1 in a ptap ring
     - 1:1 mirror, A diode-connected on GATE, B on OUT
     - 183.9
     - 23.1
   * - ``pfet_pair_common_centroid``
     - ``ABBA`` over ``BAAB`` in a ring of dummies, pfet 2 x 2, 1 in an
       ntap ring
     - differential pair on GA and GB, drains DA and DB, common TAIL
     - 609.9
     - 141.1

Summed by net from the extracted netlist of the same run, the pfet pair's
drains carry 18.0 fF (DA) and 17.4 fF (DB), its gates 24.0 fF (GA) and
23.8 fF (GB), and TAIL 24.7 fF. The two sides differ because their tracks
sit at different places in the channels. The nfet pair's GATE carries
19.5 fF and OUT 7.1 fF. Each capacitor counts at both of its nets, so the
sums over all nets, VSS, VDD and the substrate included, are twice the
wiring figures of the table, as they should be.

Leaf benches
------------

Each leaf kind has a bench in ``signoff/library.toml`` that puts every cell
of that kind, as extracted with resistance and capacitance, beside the same
kit device written with the netlister's own line. Each row holds the ratio
of the two at all six corners.

MOS bench
~~~~~~~~~

``benches/leaf_mos.sp`` puts each ringed MOS cell, as extracted with
resistance and capacitance, beside the same kit device written with the
netlister's own line, and prints the ratio of their drain currents at three
bias points.

.. list-table::
   :header-rows: 1

   * - point
     - gate
     - drain, from the source
     - rows
   * - ``sat``
     - set by a diode-connected kit device carrying 10 uA per um of width
     - 0.9 V
     - held within 3 %
   * - ``lin``
     - the same gate
     - 50 mV
     - held within 3 %
   * - ``full``
     - 1.8 V
     - 1.8 V
     - printed only, as stretch rows

The gate of ``sat`` and ``lin`` is set by current, so the bias stays at one
current density at every corner. That density is ten times the plan's ramp
mirror, which carries 6.25 uA in a unit.

The worst ratio over the six corners, from the same run:

.. list-table::
   :header-rows: 1

   * - cell
     - sat
     - lin
     - full
   * - ``nfet_w1_l0p15_f4_c2``
     - 0.981 (ff_cold)
     - 0.986 (ss_hot)
     - 0.930 (ff_cold)
   * - ``nfet_w2_l1_f2_c2``
     - 0.992 (ff_cold)
     - 0.986 (ff_cold)
     - 0.978 (ff_cold)
   * - ``pfet_w1_l0p15_f4_c2``
     - 0.975 (ff_cold)
     - 0.980 (ss_hot)
     - 0.931 (tt_cold)
   * - ``pfet_w2_l1_f2_c2``
     - 0.992 (ff_cold)
     - 0.982 (ff_cold)
     - 0.988 (ff_cold)

Resistor bench
~~~~~~~~~~~~~~

``benches/leaf_res.sp`` drives 0.1 V from R0 to R1 of each ringed segment
with its body at ground, and the same across the plain kit resistor. It
prints both resistances and their ratio, and a row holds the ratio within
2 %. The kit's ``res_high_po`` model has no voltage coefficient, so one bias
serves. The worst ratio over the six corners, from the same run:

.. list-table::
   :header-rows: 1

   * - segment
     - worst ratio
     - corner
     - extracted and plain at tt_cold (ohm)
   * - ``res_high_po_w0p35_l2``
     - 1.0141
     - ff_cold
     - 2925.6, 2889.4
   * - ``res_high_po_w0p69_l2``
     - 1.0025
     - ff_cold
     - 1440.6, 1437.5
   * - ``res_high_po_w1p41_l1p5``
     - 1.0029
     - ff_cold
     - 613.4, 611.9
   * - ``res_high_po_w2p85_l0p65``
     - 1.0041
     - ff_cold
     - 215.1, 214.3
   * - ``res_high_po_w2p85_l5``
     - 1.0013
     - ff_cold
     - 696.5, 695.7
   * - ``res_high_po_w5p73_l1``
     - 1.0035
     - ff_cold
     - 127.8, 127.4

MIM bench
~~~~~~~~~

``benches/leaf_mim.sp`` drives each MIM cell with 1 V at 1 MHz, twice. In
the plate run the top plate is driven and the bottom plate's current to
ground is the plate capacitance. In the bottom run the bottom plate is
driven with the top plate at ground, and the drive current less the plate
current is the bottom plate's capacitance to the substrate. A row holds the
plate capacitance over the plain kit capacitor's within 1 %, and the
bottom plate's capacitance is printed beside it.

.. list-table::
   :header-rows: 1

   * - unit
     - worst ratio
     - corner
     - plate, extracted and plain at ff_hot (fF)
     - bottom plate to substrate (fF)
   * - ``mim_w5p4_l5p4``
     - 1.0042
     - ff_hot
     - 53.19, 52.97
     - 1.37
   * - ``mim_w10_l6``
     - 1.0021
     - ff_hot
     - 108.60, 108.37
     - 2.20

The kit's MIM model moves by 34 % between its low and high capacitance
corners, 53.0 fF at ff and 71.1 fF at ss for the 5.4 um unit, while the
extracted wiring stays the same. The ratio is therefore worst at ff, where
the wiring is the largest part. The bottom plate's capacitance is the same
at every corner for the same reason.

Hand calculations
~~~~~~~~~~~~~~~~~

``tests/test_hand_calculation.py`` runs ``signoff sim signoff/library.toml
leaf_res --corner tt_hot`` and ``signoff sim signoff/library.toml leaf_mim
--corner tt_hot`` and compares the figures with the kit's model equations
worked by hand, within 1 %. For ``res_high_po`` at tt the model is a head
term of 345.8312 ohm um over (weff + 0.1558 um) and a body of 325 ohm per
square over weff by (l + 0.247 um), with weff = w - 0.001 um above 0.69 um.
The body's temperature coefficients are 0.514e-3 and 0.122e-5 per degree
about 30 C, and the head has none. For ``cap_mim_m3_1`` at tt the model is
2 fF/um2 times (w + 0.15)(l + 0.15).

.. list-table::
   :header-rows: 1

   * - cell at tt_hot
     - hand
     - extracted cell
   * - ``res_high_po_w2p85_l0p65``
     - 223.54 ohm
     - 224.31 ohm
   * - ``mim_w5p4_l5p4``
     - 61.605 fF
     - 61.825 fF

The same test compares the plain kit figure of every resistor and MIM cell
with its hand value.

What extraction adds
--------------------

Extraction adds resistance in series with each source and drain, so the
extracted cell carries less current than the plain device, as every ratio
above shows. The kit's Magic rules give each licon to
n+ diffusion 185 ohm and each licon to p+ diffusion 585 ohm, and add the
diffusion between the contacts and the gate. The kit's model already holds a
source and drain resistance of its own through ``nrd`` and ``nrs``, so the
extracted netlist counts that part twice. A short-channel cell at full drive
loses about 7 % of its current this way, which is why the ``full`` rows gate
nothing.

An earlier run of this bench, with one licon column in the long pfet cell,
gave 0.967 at ``lin`` (ff_cold). Two columns halve the licon resistance, and
every listed cell now uses them. If you draw a switch that must carry its full-drive current, take
the extracted resistance into its sizing.

The capacitance that extraction adds is 3 to 8 fF of wiring per MOS cell.

A resistor segment gets the resistance of its met1 plate, mcons and li1 on
each head, 0.19 ohm at 5.73 um wide and 0.39 ohm at 2.85 um, which is 0.4 %
of the string's unit. The 0.35 um segment gets about 18 ohm on each head,
because its li1 strip is only 0.35 um wide, and reads 1.4 % high. The kit's
model already holds the heads' own resistance, contacts included, and
extraction adds none of it again as long as li1 stays off the body. With
li1 reaching 0.08 um over the body, as the kit's own device generator draws
it, Magic adds the head's poly contact resistance, 152 ohm per cut over the
cuts it counts, to the lower head only. In a trial run of ``signoff run
signoff/library.toml`` during this change, drawn that way, the string's unit
read 3.1 % high at ff_cold, and the 1.41 um and 5.73 um segments 2.2 % and
2.6 %. Every segment also gets 1.4 to 3.7 fF of wiring, mostly from its
heads to the ring.

A MIM unit gets 0.22 fF between the plates from the met4 pad over the
capm, 0.36 % of the 5.4 um unit at tt, and its bottom plate gets 1.37 fF to
the substrate.

Special cases
-------------

Sign-off refuses LVS of a cell whose schematic holds no device, and a lone
ring holds none. The two lone rings therefore stand on ``signoff/pending``
with a ``tool:`` reason, and ``tests/test_ring_closure.py`` stands in. It
checks that tap, li1 and met1 each form one loop with one hole around the
inner box and that pin B lies on the met1 loop, and it fails a ring with a
5 nm gap cut into it. DRC and extraction of both rings pass.
