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
``wadtile/leaves/catalog.py`` in its ring, the two lone rings, the
demonstration arrays of ``ARRAYS``, the mirrors of ``MIRRORS``, the
reference string ``STRING`` and the MIM bank ``BANK``. Both views come from
one set of parameters, so a size changed in one place changes both. The same step writes each bench deck to
``build/benches/BENCH.sp`` from the cell list (see Bench decks).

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
5.73 um by 0.51 um, has a body of 2.92 um2 and a poly strip of 5.73 um by
4.67 um. Section Reference string tells why it is the widest and shortest
segment the kit allows.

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

Each array has a reference netlist written by hand from its intent, in
``tests/cases/`` for the demonstration arrays and in
``designs/interpolator/reference/`` for the mirrors. ``wadtile.checks.netlists.differences`` compares the two
device by device, with the instance names ignored and every node and
parameter compared. A group split over two lines therefore differs from one
line with the group's whole ``m``. ``tests/test_array_netlist.py`` runs the
comparison on each array as written, with its rows in the other order, and
with each row reversed.

Ring check
~~~~~~~~~~

DRC and extraction cannot see a missing guard ring. ``make ring-check`` runs
``wadtile.checks.rings`` on ``build/gds``. An array is matched when its
pattern holds two or more device groups, whatever its ``ring`` field says,
and a reference string or a MIM bank is always matched, since every unit
is matched to every other. For each matched array the check reads the built
GDS and looks for a merged tap polygon with a hole that holds every device,
where a device is a gate, diff under poly, a resistor body, poly under the
poly resistor marker, or a MIM capacitor's capm. It prints one line per
array and a count.

.. list-table::
   :header-rows: 1

   * - line
     - meaning
   * - ``closed ring NAME``
     - a closed tap loop holds every device
   * - ``open ring NAME: REASON``
     - no tap, no closed loop, a device outside every loop, or no device at
       all
   * - ``cannot check NAME: REASON``
     - the GDS is missing, unreadable or has more than one top cell
   * - ``single group NAME: not matched, no ring needed``
     - the pattern holds one group

The command exits 1 on any ``open ring`` or ``cannot check`` line. The fault
``ring_deleted`` of ``signoff/library.toml`` patches the tiler to skip the ring
of ``nfet_pair_interdigitated`` while its description still asks for one, and
the faults check of signoff requires ``make ring-check`` to fail on it with
``open ring``.

Mirror arrays
-------------

Generator
~~~~~~~~~

``wadtile.mirror.mirror`` writes the placement description of a 1:M
current mirror of identical units. The tiler and the netlister then make
its GDS and SPICE as for any matched array.

.. list-table::
   :header-rows: 1

   * - argument
     - meaning
   * - ``name``
     - the cell's name
   * - ``kind``
     - ``nfet`` or ``pfet``
   * - ``width``, ``length``, ``fingers``, ``contact_columns``
     - the unit, which must be a leaf of ``wadtile/leaves/catalog.py`` so
       that it is signed off on its own
   * - ``ratio``
     - M, an even whole number

.. list-table::
   :header-rows: 1

   * - pin
     - group
     - function
   * - ``REF``
     - A, one unit
     - the reference's drain
   * - ``GATE``
     - A and B
     - the common gate
   * - ``OUT``
     - B, M units
     - the output's drain
   * - ``VSS`` or ``VDD``
     - all units and dummies
     - sources and bodies, on the guard ring's met1

``REF`` and ``GATE`` are separate pins. Tie them at the pins for a
diode-connected reference, so that the reference's drain current does not
flow in the gate's wire, or drive ``GATE`` from an amplifier, as the V2I
does. The extracted layout couples ``REF`` to ``OUT``, which the schematic
does not, so a step on ``REF`` moves charge on ``OUT``. In the V2I, ``REF``
is VFB, which steps in every window, and with the extracted
``pfet_mirror_1to16`` the V2I's ripple row fails.

The reference unit sits at the centre of a core whose rows and columns are
both odd. The generator takes output units nearest the centre first, each
with its image through the centre, so both groups share their centroid, and
the corners that are left over hold dummies. A ring of dummy units surrounds
the core, so every active unit has a unit on each side, and the guard ring
surrounds the dummies. Of the cores that hold M + 1 units and are no taller
than wide, the generator takes the one with the fewest units in all.
The library's two patterns are these::

    1:16                1:2

    D D D D D D D D D   D D D D D
    D D B B B B B D D   D B A B D
    D B B B A B B B D   D D D D D
    D D B B B B B D D
    D D D D D D D D D

The generator refuses each of these with a ``MirrorError`` that names the
mirror.

.. list-table::
   :header-rows: 1

   * - refused
     - reason
   * - M of zero, a negative M, or an M that is not a whole number
     - no mirror
   * - an odd M
     - a one-unit reference at the centre leaves an odd count of output
       units, which has no common centroid
   * - a device kind other than nfet or pfet
     - no ring ties its body
   * - a finger under 0.42 um wide or under 0.15 um long, or no finger
     - below the kit's least device
   * - a unit that is not in the leaf catalogue
     - it would not be signed off on its own

A one-finger unit has its drain at the right end, over the end of its gate
bus. The drain stub of one row and the gate stub of the row above share a
channel, so the tiler then moves the gate stub one stub pitch left of the
drain stub.

Mirror unit
~~~~~~~~~~~

The plan's unit current is 6.25 uA, which the V2I branch carries, and the
1:16 mirrors copy it to the ramp's 100 uA. The sigma of the 1:16 ratio must
be at most 0.8 %.

The kit's models of ``nfet_01v8`` and ``pfet_01v8`` draw one mismatch
parameter, a threshold shift whose sigma is ``sw_mm_vth0 / sqrt(w l mult)``.
The kit's ``models_global.spice`` sets ``sw_mm_vth0`` to 3.356 mV um for
``nfet_01v8`` and 5.856 mV um for ``pfet_01v8``. The nfet model scales the
shift by a factor for narrow and short devices, 1.094 for a 2 um by 6 um
finger. A threshold error moves the current by gm/Id times the error, and
the reference is one unit against 16, so

    sigma of the ratio = gm/Id x sigma(Vt) of one unit x sqrt(1 + 1/16)

In strong inversion at a fixed current, gm/Id grows as the square root of
W/L and sigma(Vt) falls as one over the square root of W L, so their
product falls as 1/L. The length sets the mismatch, and the width sets the
overdrive, the headroom and the area. You choose L for the sigma and W for
the headroom. A sigma estimated from 40 samples scatters by about 11 %, so
the units aim at about 0.6 % at the cold corner, where gm/Id is highest.

The study deck ``benches/review/mirror_unit.sp`` diode-connects each unit
at 6.25 uA at tt and takes gm/Id as ln(1.01) over the change of the gate
voltage for a 1 % step of current. Run it with ``cd benches/review &&
ngspice -b mirror_unit.sp``. These are its figures.

.. list-table::
   :header-rows: 1

   * - unit
     - gate area (um2)
     - temperature
     - gate-source voltage (V)
     - gm/Id (1/V)
     - sigma(Vt) (mV)
     - predicted sigma of 1:16 (%)
   * - ``nfet_w2_l6_f1``
     - 12
     - -40 C
     - 0.938
     - 5.64
     - 1.060
     - 0.617
   * - ``nfet_w2_l6_f1``
     - 12
     - 125 C
     - 0.971
     - 3.64
     - 1.060
     - 0.398
   * - ``pfet_w3_l5_f1``
     - 15
     - -40 C
     - 1.620
     - 3.83
     - 1.512
     - 0.597
   * - ``pfet_w3_l5_f1``
     - 15
     - 125 C
     - 1.509
     - 2.91
     - 1.512
     - 0.453

The first pfet unit was 4 um by 5 um. Its 1:16 array put the centre row's
p+ diffusion more than 15 um from the ring's n-tap, which Magic's rules
refuse (LU.3), so the unit is 3 um wide, and each row is 1 um lower. The
price is headroom. The pfet reference needs 1.49 to 1.64 V between source
and gate over the six corners, and the nfet 0.92 to 1.00 V. An output unit
at gm/Id of 3 to 6 per volt needs roughly 2/(gm/Id), 0.35 to 0.7 V, across
it to stay saturated, which the sizing script must fit around VCTRL with the
cascodes.

Mirror bench
~~~~~~~~~~~~

The ``mirror`` bench of ``signoff/library.toml`` runs on the extracted
netlist of each mirror at the six corners. An ideal source drives the unit
current of 6.25 uA into ``REF``, which the bench ties to ``GATE``, and a
unity-gain source holds ``OUT`` at the gate's voltage through a sense
source. The figure is the output current over M times 6.25 uA, minus one,
in %. A row holds it within 0.2 % for each mirror. A stretch row for each
1:16 mirror prints the sigma of the same figure over 40 mismatch samples at
tt_hot and tt_cold, against 0.8 %.

The figures below are from ``signoff run signoff/library.toml`` on this
change (issue 8), with signoff 1.6c.

.. list-table::
   :header-rows: 1

   * - mirror
     - ratio error, worst corner (%)
     - sigma of 40 samples, tt_hot and tt_cold (%)
     - predicted sigma, 125 C and -40 C (%)
   * - ``pfet_mirror_1to16``
     - 0.035 (ff_cold)
     - 0.504, 0.636
     - 0.453, 0.597
   * - ``nfet_mirror_1to16``
     - 0.058 (ff_cold)
     - 0.408, 0.623
     - 0.398, 0.617
   * - ``nfet_mirror_1to2``
     - 0.014 (ff_cold)
     - not sampled
     -

The sampled sigmas lie within the scatter of a 40-sample estimate of the
predicted ones, so the hand relation above holds for these units. The error
of every mirror is positive at every corner, as the source wiring would
make it. The reference sits at the centre, where the shared met1 tracks of
the source lie farthest from the ring, so its source would sit a little
above the outputs' average, and the gate that it sets would let the outputs
carry a little more. This cause is reasoned from the layout and was not
measured apart.

Reference string
----------------

The reference string is the interpolator's second composite. It is one
string of identical ``res_high_po`` units from VSS to VDD, and its taps give
VBIAS, the mid-supply tap VMID and the 33 DAC taps, whose middle tap is
VCTRL. Each unit drops 3.125 mV at 1.8 V, one LSB of a DAC tap, so the
string holds 576 units. Node n lies n units above VSS.

Generator
~~~~~~~~~

``wadtile.ladder.reference_string`` writes the placement description of a
string, and the string tiler and the netlister make its GDS and SPICE from
it.

.. list-table::
   :header-rows: 1

   * - argument
     - meaning
   * - ``name``
     - the cell's name
   * - ``width``, ``length``
     - the unit, which must be a resistor leaf of
       ``wadtile/leaves/catalog.py`` so that it is signed off on its own
   * - ``units``
     - the number of units from VSS to VDD, 2 or more
   * - ``columns``
     - units in a row, an odd number
   * - ``taps``
     - each inner tap's name and node. ``ladder.dac_taps(centre)`` gives the
       33 DAC taps V0 to V32 one node apart about ``centre``, with VCTRL in
       the place of V16

The generator adds VSS at node 0 and VDD at the last node. It refuses each
of these with a ``StringError`` that names the string.

.. list-table::
   :header-rows: 1

   * - refused
     - example
   * - a tap outside the string
     - a node below 0 or above the unit count, or one that is not a whole
       number
   * - two taps on one node
     - VBIAS at node 255, where V32 is
   * - an end given as an inner tap
     - VDD in ``taps``
   * - a unit that the kit does not model or the catalogue does not hold
     - a width of 3.0 um, or 5.73 um by 0.6 um
   * - an even column count, no column, or fewer than two units
     -

The interpolator's string is ``STRING`` in ``wadtile/library.py``, and its
call there is the one table of the unit and the taps. The sizing script of
a later issue may move both.

.. list-table::
   :header-rows: 1

   * - tap
     - node
     - voltage at 1.8 V
   * - VSS
     - 0
     - 0
   * - V0 to V15
     - 223 to 238
     - 0.6969 V to 0.7438 V
   * - VCTRL, DAC tap 16
     - 239
     - 0.7469 V
   * - V17 to V32
     - 240 to 255
     - 0.7500 V to 0.7969 V
   * - VBIAS
     - 256
     - 0.8000 V
   * - VMID
     - 288
     - 0.9000 V
   * - VDD
     - 576
     - 1.8 V

VCTRL sits at the middle of the window that design review R41 leaves RAMP,
from about 0.65 V to 0.85 V, and VBIAS at unit 256 as the plan starts it.

Placement description
~~~~~~~~~~~~~~~~~~~~~

``wadtile.ladder.StringPlacement`` holds the grid and the taps.

.. list-table::
   :header-rows: 1

   * - field
     - meaning
   * - ``rows``
     - the grid, top row first, with ``R`` for a unit and ``D`` for a dummy
   * - ``leaf``
     - the unit, by its name in the catalogue
   * - ``taps``
     - each tap's name and node, both ends included
   * - ``supply``
     - the net at node 0, which also takes every body and every dummy
       terminal
   * - ``ring``
     - ``ptap`` or none

The string starts in the lowest row and runs left to right through its
units, then right to left through the row above, and so on. The first unit
runs up from its lower head. Each step along a row turns the direction, and
each step up to the next row keeps it, so a row must end at an upper head,
after an odd number of units, right under the next row's first unit. The
description refuses a grid whose units do not form such a chain, a leaf
that is not a resistor, an ``ntap`` ring, and a node 0 that is not the
supply. The generator puts a dummy at each end of every row and fills the
rest of the last row with dummies at the end where the string leaves it.
The interpolator's string is 20 rows of 29 units, the last holding 25, with
44 dummies in all.

Why every unit is the same
~~~~~~~~~~~~~~~~~~~~~~~~~~

The plan let the units above the top DAC tap be fewer and longer. That
string cannot hold its own rows. The kit's head term has no temperature
coefficient while the body has 0.514e-3 per degree, so a long unit and a
short one change their ratio with temperature, and a DAC tap moves against
its fraction of VDD. The study ``benches/review/string_units.py`` runs the
plan's string, 288 units of 2.85 um by 0.65 um up to VMID and 36 units of
2.85 um by 13.99 um above, on the kit's plain resistors at the six corners.
Run it with ``python3 benches/review/string_units.py``.

.. list-table::
   :header-rows: 1

   * - string
     - worst DAC tap (LSB)
     - VMID against VDD / 2 (% of VDD)
   * - uniform, 576 units of 5.73 um by 0.51 um
     - 0.000 at every corner
     - 0.0000 at every corner
   * - the plan's mixed string
     - -4.05 (ss_hot) to +3.39 (ff_cold)
     - -0.79 (ss_hot) to +0.66 (ff_cold)

At ss_hot the model gives the short unit 252.9 ohm and the long one
2,089 ohm by hand, which puts VMID 0.80 % of VDD low, as the study reads.
Design review R45 keeps this finding.

Why the unit is 5.73 um wide
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A DAC tap n units above VSS has R n (576 - n) / 576 behind it, where R is
one unit, and V32 has the most. Into the 10 fF of one DAC tree that must be
at most 0.31 ns (design review R27), so R must stay under about 218 ohm at
the corner where resistors are highest, ss_hot. The heads alone are
345.8 ohm um over the width plus 0.156 um, so a 2.85 um unit of the least
length, 0.51 um, is 234 ohm at ss_hot and gives 0.33 ns. The 5.73 um unit
of the least length is 118 ohm at ss_hot, 0.17 ns. That margin costs area
and current.

.. list-table::
   :header-rows: 1

   * - figure
     - the plan
     - as built
   * - unit
     - 2.85 um by about 0.65 um, 215 ohm
     - 5.73 um by 0.51 um, 104 ohm at tt_hot
   * - string current
     - about 15 uA, 27 uW
     - 26.4 uA (ss_hot) to 35.6 uA (ff_cold), 54 uW at tt_hot
   * - area
     - 4,000 um2 with the four DAC trees
     - 18,548 um2 for the string alone

Design review R45 carries the area to the sizing script, which may go back
to a 2.85 um unit once design review R44 has set what a tap must settle.

String tiler
~~~~~~~~~~~~

``wadtile.tiler.draw_string`` places every unit and dummy in one
orientation, 0.21 um apart on both axes (poly.2), so the pitch is 5.94 um by
4.88 um. A met1 bridge joins the two plates of each step of the chain:
across the gap for a step along a row, and between the upper plate of a row
and the lower plate of the row above for a step up. The bridge of a step up
is 2.99 um wide, because a full-width bridge would make the two plates wide
metal, which needs 0.28 um to its neighbours (m1.3ab). One npc layer covers
the whole array, since the units' own npc would leave gaps of 0.02 um
(npc.2). A ``ptap`` ring surrounds the array 0.615 um from its poly, and
both plates of each dummy at a row's end are strapped to it. The first
unit's lower plate is bridged to the dummy on its left, so the ring, the
dummies and the string's start are all VSS.

.. list-table::
   :header-rows: 1

   * - pin
     - layer
     - where
   * - VSS
     - met1
     - the first unit's lower plate
   * - VDD
     - met1
     - the last unit's upper plate
   * - each inner tap
     - met2
     - the lower end of its line, below the ring

Each inner tap has a via on one plate of its step and a met2 line straight
down, past the ring. Every line ends at the same edge, so each takes its
own track, 0.40 um from any other, as near the middle of its step as one
is free.

VSS and VDD are labelled on the end plates because the string current flows
in every ohm between a pin and the string. An ohm in the VSS pin raises a
DAC tap k units above VSS by (576 - k) / (576 R) LSB, where R is one unit,
and an ohm in the VDD pin lowers it by k / (576 R) LSB. The shift is
largest on V0, 223 units up, at ff_cold, where the sizing script
(``make sizing``) gives the unit 87.1 ohm. There each ohm in VSS moves V0 by
0.0070 LSB. The ``string`` bench leaves the worst tap 0.0023 LSB off at
ff_cold, so at the next level connect VSS and VDD to these plates with less
than 2.5 ohm each, or the tap row no longer holds at the fast corners.

Netlister and reference netlist
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``wadtile.netlist.string_subckt`` writes one line per unit as the tiler
draws it, lower head first, so a unit that runs down lists its upper node
first. Inner nodes without a tap are ``N`` and their number. The dummies
share all three nets and take one line. The ports are the taps in node
order::

    .subckt reference_string VSS V0 V1 ... V15 VCTRL V17 ... V32 VBIAS VMID VDD
    XR1 VSS N1 VSS sky130_fd_pr__res_high_po_5p73 l=0.51
    XR2 N2 N1 VSS sky130_fd_pr__res_high_po_5p73 l=0.51
    ...
    XDUMMY VSS VSS VSS sky130_fd_pr__res_high_po_5p73 l=0.51 mult=44 m=44

The reference netlist ``designs/interpolator/reference/reference_string.spice``
is written from the string's intent and builds each run of units from runs
of 2, 4, 8 and more. ``wadtile.checks.netlists.chain_differences``
flattens both, merges each chain of like resistors through inner nodes into
one device with its count of units, and compares the two device by device.
A unit missing, a tap one node off and two taps exchanged each show as a
chain that only one side has. ``tests/test_string.py`` runs these cases.

Benches
~~~~~~~

The ``string`` bench of ``signoff/library.toml`` drives VDD at the top of
the extracted string with its start at ground. The ``tap_settling`` bench
finds each DAC tap's source resistance by a transfer-function analysis and
switches a DAC tree of 10 fF from V1 to V32 at 1 ns through two switches of
100 ohm, which are the bench's stimulus.

.. list-table::
   :header-rows: 1

   * - row
     - figure
     - limit
     - worst over the six corners
   * - ``taps_reference_string``
     - each DAC tap against its fraction of VDD
     - within 0.02 LSB
     - 0.0023 LSB (ff_cold)
   * - ``mid_tap_reference_string``
     - VMID against VDD / 2
     - within 0.1 % of VDD
     - 0.0004 % (ff_cold)
   * - ``span_sigma_reference_string``
     - sigma of (V32 - V0) / VBIAS against 32/256 over 40 mismatch samples
     - at most 0.5 %
     - 0.252 % (tt_hot), 0.261 % (tt_cold)
   * - ``tap_tau_reference_string``
     - each DAC tap's source resistance times 10 fF
     - at most 0.31 ns
     - 0.169 ns (ss_hot, V32)
   * - ``step_residual_reference_string``, stretch
     - the tree 2 ns after the switch, against V32 before it
     - within 0.05 LSB
     - -0.431 LSB (ff_hot), missed at every corner
   * - ``step_crosstalk_reference_string``, stretch
     - V0, unloaded, 2 ns after the switch
     - within 0.05 LSB
     - -0.411 LSB (ff_hot), missed at every corner

The figures are from ``signoff run signoff/library.toml`` on this change
(issue 9), with signoff 1.6c. The tree is still 0.15 to 0.19 LSB short 8 ns
after the switch. A tap's source resistance alone would settle the tree to
0.05 LSB in about 1.1 ns, but each unit carries the model's 1.6 fF of body
capacitance, and extraction adds 2,069 fF of wiring, so the string holds
about 3 pF. The tree's charge spreads along the string and drains through
all of it. Every
tap moves with it, the unloaded V0 nearly as much as V32. Design review R44
keeps this finding for the DAC trees, and the two stretch rows print it at
every run.

The span's sigma follows from the kit's mismatch. The body's sigma is
2.06 % over the square root of w l and the head's 6.3 % over the square
root of w, which for the 5.73 um by 0.51 um unit gives 1.60 % of the unit.
The span is 32 units inside the 256 below VBIAS, so its sigma is that times
the square root of 1/32 - 1/256, 0.265 %. The two sampled sigmas lie within
the scatter of a 40-sample estimate of it.

Faults
~~~~~~

.. list-table::
   :header-rows: 1

   * - fault
     - planted
     - caught by
   * - ``ladder_short_lvs``
     - the string tiler draws a met1 strap across the unit between V10 and
       V11 in the GDS only
     - ``lvs`` of ``reference_string``: "the ports V10 and V11 are shorted"
   * - ``ladder_short_taps``
     - the placement description lists that unit as shorted, the tiler
       straps it and the netlister ties V10 to V11 with ``ptap1``, which
       signoff reads as a wire, so both views agree
     - ``taps_reference_string``: -0.598 LSB at ff_cold, with 198 of 198
       values outside

Both were caught in the same run. The interpolator's own
``ladder_short_dnl`` stays on ``signoff/pending`` until ``codes`` exists.
A short merges two ports, which SPICE cannot write without an element, so
the description fault needs the ``ptap1`` tie. A schematic that leaves V11
unconnected fails ``lvs`` and ``pex`` with "the ports V10 and V11 are
shorted", and a met1 resistor marker (68/13) between them crashes Magic's
resistance extraction, in trial runs during this change.

MIM bank
--------

The MIM bank is the interpolator's third composite. It holds the
integrating capacitor C and the eight slices of CBIAS as identical
``cap_mim_m3_1`` units of one array, so that the ratio CBIAS / C, which sets
the ramp's slope, is a ratio of unit counts. C is on RAMP, and the slices
are CB0 to CB7. Every bottom plate is one met3 plate at VSS.

Generator
~~~~~~~~~

``wadtile.bank.mim_bank`` writes the placement description of a bank, and
the bank tiler and the netlister make its GDS and SPICE from it.

.. list-table::
   :header-rows: 1

   * - argument
     - meaning
   * - ``name``
     - the cell's name
   * - ``width``, ``length``
     - the unit, which must be a MIM leaf of ``wadtile/leaves/catalog.py``
       so that it is signed off on its own
   * - ``ramp_units``
     - the units of C, an even number
   * - ``slices``, ``slice_units``
     - the number of slices and the units in each
   * - ``ramp``, ``slice_prefix``, ``supply``
     - the net names, ``RAMP``, ``CB`` and ``VSS`` unless you give others

The generator refuses each of these with a ``BankError`` that names the
bank.

.. list-table::
   :header-rows: 1

   * - refused
     - example
   * - a unit below capm.1 or off the grid
     - a width of 0.95 um
   * - a unit that the catalogue does not hold
     - 5.5 um by 5.5 um
   * - counts with no common centroid in two rows
     - 7 units of C, or 3 slices of one unit
   * - a count that is not a whole number of at least 1 (2 for C)
     - 0 slices, or ``True``
   * - more slices than the grid has letters for
     - 26 slices

The interpolator's bank is ``BANK`` in ``wadtile/library.py``, and its call
there is the one table of the unit and the counts: C of eight units of
5.4 um by 5.4 um and eight slices of one unit, about 62 fF each at tt. The
sizing script of a later issue may change the counts.

Placement description
~~~~~~~~~~~~~~~~~~~~~

``wadtile.bank.BankPlacement`` holds the grid and the nets.

.. list-table::
   :header-rows: 1

   * - field
     - meaning
   * - ``rows``
     - the grid, top row first: a row of dummies, two rows of units and a
       row of dummies, with a dummy at each end of every row
   * - ``leaf``
     - the unit, by its name in the catalogue
   * - ``nets``
     - the top plate's net of each letter. ``C`` is the capacitor on
       ``ramp``, and every other capital but ``D`` is one slice
   * - ``ramp``, ``supply``
     - C's net and the net of every bottom plate and every dummy
   * - ``ring``
     - ``ptap`` or none

C and the slices together must each map onto themselves under a half turn
about the array's centre, so they share one centroid. The description
refuses a grid that does not, slices of unequal unit counts, a leaf that is
not a MIM unit and an ``ntap`` ring. The generator alternates C and the
slices along the top row and turns the top row for the bottom row. A slice
of an even unit count faces itself across the centre, and otherwise slice k
faces slice k + 4 of eight. The interpolator's bank is a checkerboard::

    DDDDDDDDDD
    DCACBCECFD
    DJCICHCGCD
    DDDDDDDDDD

Slices A, B, E and F are CB0 to CB3, and J, I, H and G are CB7 to CB4, so
CB0 faces CB4 across the centre.

Bank tiler
~~~~~~~~~~

``wadtile.tiler.draw_bank`` places every unit and dummy 1.5 um apart on
both axes, a pitch of 6.9 um. The gap holds a lane of three met4 strips, a
VSS shield, the route and a VSS shield, each 0.3 um wide and 0.3 um from the
next, met4's least width and spacing. Each unit's top plate leaves its met4 pad on a stub over its own
capm and runs in the lane on its right (top row) or its left (bottom row).

* A slice runs out between the dummies to its pin at the outer edge.
* A unit of C runs to the spine, a lane in the gap between the two rows,
  which leaves the array to the right.

Every lane and the spine run between two shields, which tie to the bottom
plate through a via3 at each end, clear of the capm by 0.14 um (capm.5).
Each dummy's pad is strapped to the shield beside it, so its top plate is
VSS. No top plate faces another net's met4, and none crosses another net's
unit (design review R8). One met3 plate joins every bottom plate, a
``ptap`` ring surrounds it, and a stack of via, met2 and via2 ties the ring
to the plate on each side.

.. list-table::
   :header-rows: 1

   * - pin
     - layer
     - where
   * - RAMP
     - met4
     - the right end of the spine
   * - CB0 to CB7
     - met4
     - the outer end of each slice's lane, top or bottom
   * - VSS
     - met3
     - the left end of the bottom plate

The wiring adds to C and CBIAS alike only if both carry the same length of
lane. ``tiler.bank_lengths`` makes the slices' lanes, all of one length, as
long in sum as C's lanes and the spine together, less 0.535 um for each
join of a lane of C to the spine. A join opens the shields of both, and
Magic gives it about 0.15 fF less than the same length of closed lane. With
no allowance, C carried 29.30 fF of wiring and the slices 30.52 fF, which
put the ratio 0.23 % off (trial run during this change), past its row. The
allowance was fitted to that run and brings the two to within 0.001 fF.
Design review R46 keeps this finding.

Netlister and reference netlist
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``wadtile.netlist.bank_subckt`` writes a line for C, one for each slice and
one for the dummies, top plate first. A group's units share both plates, so
they take one line, with ``mult`` at the unit count so that the model
scales its mismatch to the group's area::

    .subckt mim_bank RAMP CB0 CB1 CB2 CB3 CB4 CB5 CB6 CB7 VSS
    XRAMP RAMP VSS sky130_fd_pr__cap_mim_m3_1 w=5.4 l=5.4 mult=8 m=8
    XCB0 CB0 VSS sky130_fd_pr__cap_mim_m3_1 w=5.4 l=5.4
    ...
    XDUMMY VSS VSS sky130_fd_pr__cap_mim_m3_1 w=5.4 l=5.4 mult=24 m=24

``tests/test_bank.py`` compares it device by device with the reference
netlist ``designs/interpolator/reference/mim_bank.spice``, written from the
bank's intent, and checks that a slice with its plates in the other order,
and a bank of other counts, differ from it.

Benches
~~~~~~~

The ``mim`` bench of ``signoff/library.toml`` holds each pin of the
extracted bank at 0 V through its own source, and runs an AC analysis at
1 MHz once for each top-plate pin with 1 V on that pin alone. The current in
the VSS source is the pin's capacitance to VSS, wiring included. All runs
share one copy of the bank, so a mismatch sample holds for every pin. The
``mim_coupling`` bench runs the coupling check, which reads the extracted
capacitors once, since they do not change with the corner.

.. list-table::
   :header-rows: 1

   * - row
     - figure
     - limit
     - worst over the six corners
   * - ``ratio_mim_bank``
     - sum of the slices over C against the drawn ratio, 8 / 8
     - within 0.2 %
     - 0.00009 % (ff_hot)
   * - ``slice_spread_mim_bank``
     - each slice against the slices' mean
     - within 0.2 %
     - 2e-10 % (ss_hot)
   * - ``coupling_mim_bank``
     - largest coupling from a slice into RAMP
     - at most 0.06 fF
     - 0 fF
   * - ``ratio_sigma_mim_bank``, stretch
     - sigma of the ratio error over 40 mismatch samples at tt_hot
     - at most 0.5 %
     - 0.042 %

.. list-table::
   :header-rows: 1

   * - corner
     - C on RAMP (fF)
     - each slice (fF)
   * - tt
     - 522.66
     - 65.33
   * - ss
     - 598.31
     - 74.79
   * - ff
     - 453.56
     - 56.70

The figures are from ``signoff run signoff/library.toml`` on this change
(issue 10), with signoff 1.6c, and hot and cold give the same. The ratio and
the spread hold at every corner because the MIM model scales every unit
alike and the wiring is matched, so only the wiring's share of each plate
could move them. Each slice carries 3.73 fF of wiring and C 29.82 fF. At the
plan's starting point CBIAS = C = 500 fF with parasitics, and the bank gives
523 fF at tt, which the sizing script takes up.

The signoff model gives each unit a mismatch sigma of 0.47 % over the
square root of (w + 0.15)(l + 0.15), 0.085 % for the 5.4 um unit. C and
CBIAS are eight units each, so the ratio's sigma is that times the square
root of 2 / 8, less the wiring's 5.7 % share, 0.040 %. The sampled 0.042 %
agrees. A slope error e moves a quadrant boundary by about 32e LSB, so the
bank adds 0.013 LSB of boundary-step sigma.

Coupling check
~~~~~~~~~~~~~~

``python -m wadtile.checks.coupling NETLIST --victim RAMP --aggressors
CB0,...,CB7 --figure NAME`` reads the flat netlist that Magic extracted. It
joins the pieces of each net through the wiring resistors, names each net
by the port it holds, sums the capacitors between each slice and RAMP, and
prints each sum and the largest under NAME, in fF. It fails, and prints
why, for a missing or empty file, a line it cannot read, a capacitor with a
bad value or the wrong node count, a netlist without capacitors, a name
that is not a port, and two ports joined by wiring. A coupling of 0 between
two nets that both have capacitors is a result, not a failure.

``tests/test_coupling.py`` holds its cases, and ``tests/test_hand_calculation.py``
compares it with a second method. On the hand-made bank
``tests/cases/coupling_bank.spice`` the check and the AC current that
ngspice drives into RAMP from CB0 and from CB1 agree within 0.01 %. On the
extracted bank the check reads 0 fF and the ``mim`` bench's AC current at
most 1.8e-10 fF for every slice.

Magic extracts coupling between met4 strips only where nothing lies between
them, and no coupling between capm plates, which sit on a plane of their
own. Design review R47 keeps what that leaves unmeasured.

Faults
~~~~~~

.. list-table::
   :header-rows: 1

   * - fault
     - planted
     - caught by
   * - ``mim_spacing``
     - the bank tiler sets the gap between units one grid step below the
       0.84 um of capm.2a
     - ``drc`` of ``mim_bank``: 66 of 'capm.2a : min. capm spacing :
       0.84um', with met4 width and spacing errors beside them


Library cells
-------------

These are the cells of ``signoff/library.toml``. Areas and wiring
capacitance are the figures of ``signoff run signoff/library.toml`` on the
change that added the MIM bank (issue 10), with signoff 1.6c. Every cell
that was there before gave the same figures as in the runs before it.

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
   * - ``nfet_w2_l6_f1_ringed``
     - nfet_01v8
     - 2 x 1, 6
     - 1
     - 37.9
     - 4.1
   * - ``pfet_w3_l5_f1_ringed``
     - pfet_01v8
     - 3 x 1, 5
     - 1
     - 39.5
     - 10.3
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

The short MOS cells are the size a switch or a comparator input would use.
The 1 um ones are the units of the demonstration arrays and of the 1:2
mirror, and the 5 and 6 um ones the units of the 1:16 mirrors.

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
     - the plan's string unit before finding R27
     - 26.8
     - 1.8
   * - ``res_high_po_w2p85_l0p65_ringed``
     - res_high_po_2p85
     - 2.85 x 0.65
     - the plan's string unit of finding R27, about 215 ohm
     - 33.7
     - 2.5
   * - ``res_high_po_w2p85_l5_ringed``
     - res_high_po_2p85
     - 2.85 x 5
     - a longer unit of the kind the plan put above the top DAC tap, which
       finding R45 drops
     - 55.1
     - 2.5
   * - ``res_high_po_w5p73_l1_ringed``
     - res_high_po_5p73
     - 5.73 x 1
     - widest width
     - 56.2
     - 3.7
   * - ``res_high_po_w5p73_l0p51_ringed``
     - res_high_po_5p73
     - 5.73 x 0.51
     - the reference string's unit, about 104 ohm
     - 52.4
     - 3.8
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

The mirrors are built by the mirror generator.

.. list-table::
   :header-rows: 1

   * - cell
     - unit
     - use
     - units, dummies included
     - area (um2)
     - wiring (fF)
   * - ``pfet_mirror_1to16``
     - ``pfet_w3_l5_f1``
     - the V2I branch copied to the ramp source
     - 45
     - 1545.9
     - 288.1
   * - ``nfet_mirror_1to16``
     - ``nfet_w2_l6_f1``
     - the ramp sink
     - 45
     - 1558.6
     - 135.4
   * - ``nfet_mirror_1to2``
     - ``nfet_w2_l1_f2_c2``
     - the generator's second pattern
     - 15
     - 341.5
     - 19.8

The two 1:16 mirrors take 3,105 um2 and 90 extracted devices, against the
plan's 500 um2 for all mirror arrays. Design review row R34 keeps this.

The reference string is built by the string generator.

.. list-table::
   :header-rows: 1

   * - cell
     - unit
     - units, dummies
     - extracted devices
     - area (um2)
     - wiring (fF)
   * - ``reference_string``
     - ``res_high_po_w5p73_l0p51``
     - 576, 44
     - 620, and 2,609 wiring resistors
     - 18,548
     - 2,069

The MIM bank is built by the bank generator.

.. list-table::
   :header-rows: 1

   * - cell
     - unit
     - units, dummies
     - extracted devices
     - area (um2)
     - wiring (fF)
   * - ``mim_bank``
     - ``mim_w5p4_l5p4``
     - 16, 24
     - 40, and 130 wiring resistors
     - 2,041
     - 59.6

The bank takes 2,041 um2 with its ring, against the plan's 2,000 um2 for C
and CBIAS with dummies and shields.

Summed by net from the extracted netlist of the run of issue 4, the pfet pair's
drains carry 18.0 fF (DA) and 17.4 fF (DB), its gates 24.0 fF (GA) and
23.8 fF (GB), and TAIL 24.7 fF. The two sides differ because their tracks
sit at different places in the channels. The nfet pair's GATE carries
19.5 fF and OUT 7.1 fF. Each capacitor counts at both of its nets, so the
sums over all nets, VSS, VDD and the substrate included, are twice the
wiring figures of the table, as they should be.

Bench decks
-----------

You write no deck lines for a new cell. ``wadtile.decks`` renders the
jinja2 template ``benches/templates/BENCH.sp.j2`` of each bench with the
library cells whose ``benches`` hold BENCH, and ``make views`` writes the result
to ``build/benches/BENCH.sp``, which ``signoff/library.toml`` names. Each
cell gets one block of the deck, and each block prints the cell's figures
under names that end in the cell's leaf or name.

.. list-table::
   :header-rows: 1

   * - bench
     - cells
     - instances of each cell
   * - ``leaf_mos``
     - ``RingedMos``
     - three, one for each bias point
   * - ``leaf_res``
     - ``RingedResistor``
     - one
   * - ``leaf_mim``
     - ``MimCell``
     - two, the plate run and the bottom run
   * - ``mirror``
     - ``MirrorArray``
     - one
   * - ``string``
     - ``TiledString``
     - one
   * - ``tap_settling``
     - ``TiledString``
     - one

The generator refuses, with a ``DeckError``, a cell that has no bench (a
lone ring or a demonstration array), a cell of another bench, an empty cell
list, a cell listed twice, a bench with no template and a template that
names something the generator does not give it. When you add a cell, add
its rows to ``signoff/library.toml``. ``tests/test_leaf_bench.py`` fails
until every figure that the leaf and mirror decks print has its row, and
every row of the string decks names a figure that they print. The string
decks also print each tap's voltage, the string current and the tree's
residual after one dwell for this guide, with no row.

Leaf benches
------------

Each leaf kind has a bench in ``signoff/library.toml`` that puts every cell
of that kind, as extracted with resistance and capacitance, beside the same
kit device written with the netlister's own line. Each row holds the ratio
of the two at all six corners.

MOS bench
~~~~~~~~~

The ``leaf_mos`` deck puts each ringed MOS cell, as extracted with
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
   * - ``nfet_w2_l6_f1``
     - 0.993 (ff_cold)
     - 0.987 (ff_cold)
     - 0.988 (ff_cold)
   * - ``pfet_w3_l5_f1``
     - 0.987 (ff_cold)
     - 0.977 (ff_cold)
     - 0.992 (ff_cold)

Resistor bench
~~~~~~~~~~~~~~

The ``leaf_res`` deck drives 0.1 V from R0 to R1 of each ringed segment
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
   * - ``res_high_po_w5p73_l0p51``
     - 1.0044
     - ff_cold
     - 100.8, 100.4

MIM bench
~~~~~~~~~

The ``leaf_mim`` deck drives each MIM cell with 1 V at 1 MHz, twice. In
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
2 fF/um2 times (w + 0.15)(l + 0.15). The figures below are from the runs of
issue 9 at tt_hot, which the test repeats.

.. list-table::
   :header-rows: 1

   * - cell at tt_hot
     - hand
     - extracted cell
   * - ``res_high_po_w5p73_l0p51``
     - 104.28 ohm
     - 104.67 ohm
   * - ``mim_w5p4_l5p4``
     - 61.605 fF
     - 61.825 fF

The same test compares the plain kit figure of every resistor and MIM cell
with its hand value.

It also runs ``signoff sim signoff/library.toml mirror --corner tt_hot
--samples 0`` and compares each mirror's output current over its reference
current with M, within 1 %. That catches a factor of 2 and a reference and
output exchanged, which would read 1/16. At tt_hot in the sign-off run of
section Mirror bench the ratio was 16.004 for ``pfet_mirror_1to16``, 16.006
for ``nfet_mirror_1to16`` and 2.0002 for ``nfet_mirror_1to2``. The sigma rows are compared with the hand relation of
section Mirror unit instead, in the table of section Mirror bench.

For the reference string it runs ``signoff sim signoff/library.toml
string --corner tt_hot`` and ``signoff sim signoff/library.toml
tap_settling --corner tt_hot`` and reads the figures from each run's log. It
compares the string current with 1.8 V over 576 units of the model's
resistance, within 1 %, each DAC tap, VBIAS and VMID with its fraction of
1.8 V, within 1 mV, and each DAC tap's time constant with R n (576 - n) /
576 times 10 fF, within 1 %. A factor of 2 fails each, and a reversed tap
order puts V0 100 mV off and its time constant 4 % off. The figures below
are from the test's run on this change (issue 9).

.. list-table::
   :header-rows: 1

   * - figure at tt_hot
     - hand
     - extracted string
   * - unit
     - 104.28 ohm
     -
   * - string current
     - 29.967 uA
     - 29.759 uA
   * - V0, node 223
     - 0.69688 V
     - 0.69688 V
   * - VMID, node 288
     - 0.90000 V
     - 0.90001 V
   * - time constant of V0 into 10 fF
     - 0.14251 ns
     - 0.14373 ns

The extracted string carries 0.7 % less current than the hand value, the
wiring of its plates and bridges, and its time constants read 0.9 % above.
The span's sigma is compared with the kit's mismatch in section Reference
string instead.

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
of either string unit. The 0.35 um segment gets about 18 ohm on each head,
because its li1 strip is only 0.35 um wide, and reads 1.4 % high. The kit's
model already holds the heads' own resistance, contacts included, and
extraction adds none of it again as long as li1 stays off the body. With
li1 reaching 0.08 um over the body, as the kit's own device generator draws
it, Magic adds the head's poly contact resistance, 152 ohm per cut over the
cuts it counts, to the lower head only. In a trial run of ``signoff run
signoff/library.toml`` during that change, drawn that way, the plan's
2.85 um string unit read 3.1 % high at ff_cold, and the 1.41 um and 5.73 um segments 2.2 % and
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

Kit model parameters
--------------------

``wadtile/models.py`` gives a hand analysis, such as the interpolator's
sizing script, the kit's model parameters at each corner, read from the
kit's files rather than typed in. For a corner it reads
``parameters_fet_PROCESS.spice``, ``parameters_res_RES.spice``,
``parameters_cap_CAP.spice`` and ``models_global.spice`` under
``$PDK_ROOT/sky130A/libs.tech/combined/continuous``, in the order in which
each section of the ``sky130.lib.spice`` there includes them. The device
subckts and model cards come from ``models_fet.spice``,
``models_resistors.spice`` and ``models_capacitors.spice`` in the same
folder. Each file is read once for each ``Kit``.

The kit writes its values as ngspice expressions, and the module evaluates
them with its own small evaluator. It knows numbers, parameter names,
``+ - * / ** ^``, parentheses and ``sqrt``, ``exp``, ``log``, ``min``,
``max`` and ``abs``. A product that holds ``process_mc_factor`` or
``mismatch_factor`` is a Monte Carlo term and counts as 0, so the figures
are those of the corner without mismatch. Anything else, a scale suffix
such as ``0.15u`` or an undefined name included, fails with a
``ModelError`` that names the file and line.

.. list-table::
   :header-rows: 1

   * - call
     - result
   * - ``read_corners(path)``
     - the ``[[corner]]`` tables of a limits file such as
       ``signoff/interpolator.limits.toml``, each a ``Corner`` with
       ``name``, ``process``, ``vdd``, ``temp``, ``res`` and ``cap``
   * - ``Kit(root=None)``
     - the models under ``root/continuous``, by default
       ``$PDK_ROOT/sky130A/libs.tech/combined``
   * - ``kit.mim(corner)``
     - the MIM model, with ``area_f_per_um2``, ``grow_um`` and
       ``capacitance(w_um, l_um)`` in F
   * - ``kit.resistor(device, w_um, l_um, corner)``
     - the resistance in ohm at the corner's temperature
   * - ``kit.mos(device, w_um, l_um, corner)``
     - a ``MosModel``, the bin that ngspice picks for that size, with its
       parameters evaluated
   * - ``model.threshold(temperature_c, source_body_v=0.0)``
     - the threshold magnitude in V
   * - ``model.beta(w_um, l_um, temperature_c)``
     - the square-law factor u Cox Weff/Leff in A/V2
   * - ``model.gate_capacitance(w_um, l_um)``
     - Cox Weff (l - 2 dlc) and both overlaps, in F
   * - ``model.overlap_capacitance(w_um)``
     - the gate-drain overlap in F
   * - ``model.junction_capacitance(area_um2, perimeter_um, reverse_v=0.0, gate_edge_um=0.0)``
     - the source or drain junction capacitance in F

``read_corners`` refuses a missing or garbled file, a file without corners,
a corner without ``name``, ``process``, ``vdd`` or ``temp``, a process other
than tt, ss, ff, sf and fs, and a ``res`` or ``cap`` other than nom, high
and low. A corner that names neither takes nom.

``kit.mim`` reads ``sw_cap_mim_ca`` and ``sw_cap_mim_dw`` and gives
``sw_cap_mim_ca`` (w + dw)(l + dw), which is what the
``sky130_fd_pr__cap_mim_m3_1`` subckt computes. It checks that formula
against the subckt at two shapes, so a perimeter term added to the kit
would fail it. ``kit.resistor`` adds up the resistors that form one chain
between the subckt's first two ports, each the model's ``rsh`` times l over
w with its ``tc1`` and ``tc2`` about its ``tnom``. For
``sky130_fd_pr__res_high_po`` these are the head and the body.

``kit.mos`` works for ``sky130_fd_pr__nfet_01v8``, ``pfet_01v8``,
``nfet_01v8_lvt`` and ``pfet_01v8_lvt``. It evaluates the wrapper's
instance line at the size you give, with mult = 1, and picks the bin whose
``lmin`` and ``lmax``, ``wmin`` and ``wmax`` hold it. A size in no bin fails
with the device, w and l, where ngspice says "could not find a valid
modelname". The narrowest bin of each of the four starts at 0.42 um. The
bin's ``vth0``, ``u0``, ``k1``, ``k2``, ``kt1``, ``kt2``, ``ute``, ``vsat``
and ``at`` include their length and width terms. ``vth0`` carries the
wrapper's ``delvto`` and keeps the card's sign, so it is negative for a
pfet, and ``threshold_v`` is its magnitude.

What the module leaves out
~~~~~~~~~~~~~~~~~~~~~~~~~~

The MOS figures are for hand analysis and leave out most of BSIM4.

- ``beta`` is the square-law factor, with u0 (T/Tnom)\ :sup:`ute` and no
  field, velocity saturation or series resistance terms.
- ``threshold`` adds BSIM4's temperature term (kt1 + kt2 Vbs)(T/Tnom - 1)
  and the simple body effect k1 (sqrt(phi + Vsb) - sqrt(phi)) with
  phi = 0.8 V to ``vth0``. It leaves out k2, DIBL and the short-channel and
  narrow-width terms, so it is a long-channel figure. ngspice gives a short
  or narrow device a threshold well away from it.
- ``gate_capacitance`` uses Cox from ``toxe`` and Weff = w - 2 wint. In
  strong inversion BSIM4's capMod 2 puts the inversion charge below the
  oxide, and ngspice gives less.
- ``junction_capacitance`` takes the card's values at ``tnom`` without
  their temperature terms. As in BSIM4, ``perimeter_um`` excludes the gate
  edge, which you give as ``gate_edge_um``. For a drain of ``pd``, give
  pd - w and w.

Checks against ngspice
~~~~~~~~~~~~~~~~~~~~~~

``tests/test_models.py`` runs ngspice on the kit's wrappers in the test's
temporary folder, in batch mode on one thread. The figures below are from
``build/venv/bin/python -m pytest -q -s tests/test_models.py``. The
``sky130_fd_pr__nfet_01v8`` is 4 um by 0.5 um at tt and 27 C, at vgs =
1.8 V and vds = 0, with ad = 1.16 um2 and pd = 8.58 um. The long lvt
devices are 7 um by 8 um at ss and 27 C.

.. list-table::
   :header-rows: 1

   * - figure
     - module
     - ngspice
     - agreement asked
   * - gate capacitance, ``cgg``
     - 17.7547 fF
     - 15.0137 fF
     - 20 %
   * - drain junction at 0 V, ``capbd``
     - 2.6872 fF
     - 2.6835 fF
     - 10 %
   * - ``nfet_01v8_lvt`` threshold
     - 0.4394 V
     - 0.4465 V
     - 20 mV
   * - ``pfet_01v8_lvt`` threshold
     - 0.5485 V
     - 0.5501 V
     - 20 mV

The gate figure reads 18 % above ngspice's, the inversion charge that the
module leaves out. A factor of 2 or a lost sign fails each row, and so does
a ``delvto`` left out or of the wrong sign. The same run checks that the
module picks ngspice's bin for the 4 um device and for two sizes on bin
edges.

Dynamic flip-flop
-----------------

``dynamic_flip_flop`` is the library's own edge-triggered flip-flop for the
V2I's divide-by-32 counter and the code registers (design review R42). It
has nine devices where a ``sky130_fd_sc_hd`` ``dfxtp_1`` has 24. It is held
on its schematic, ``wadtile/cells/dynamic_flip_flop.spice``, and has no
layout yet. ``make views`` copies the schematic to
``build/spice/dynamic_flip_flop.spice``.

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - meaning
   * - ``D``
     - input
     - data
   * - ``CLK``
     - input
     - clock, sampled on its rising edge
   * - ``QB``
     - output
     - not D as sampled at the last rising edge
   * - ``VDD``
     - supply
     - 1.8 V, and the pfet bodies
   * - ``VSS``
     - ground
     - 0 V, and the nfet bodies

Function
~~~~~~~~

The cell is a true single-phase-clock flip-flop in three stages. While CLK
is low, stage 1 puts not D on node n1, stage 2 precharges node n2 high, and
QB keeps its level. At the rising edge stage 2 evaluates, so n2 becomes D,
and stage 3 drives QB to not D. While CLK is high, a change of D can only
pull n1 low, which no longer moves n2, so QB keeps not D until the next
rising edge.

.. list-table::
   :header-rows: 1

   * - CLK
     - n1
     - n2
     - QB
   * - low
     - not D, driven
     - high, precharged
     - held, floating
   * - rising edge
     - held
     - D
     - not D
   * - high
     - held, floating when high
     - held, floating when high
     - not D, driven

Each of n1, n2 and QB floats for up to half a clock period in one of its
states, so the cell needs a running clock. It is sized for 500 MHz, where
nothing floats longer than 1 ns. The V2I also clocks it at 250 MHz and, on
a pulse 1 ns wide, at 125 MHz, where QB floats for 7 ns. There each QB
drives one inverter only, because the edges of gates on a floating QB
pushed it 0.39 V below VSS at tt and 27 C ("Ramp phase interpolator",
section V2I).

.. list-table::
   :header-rows: 1

   * - device
     - kind
     - w (um)
     - l (um)
     - stage and gate
   * - ``XM1``
     - ``sky130_fd_pr__pfet_01v8``
     - 1
     - 0.15
     - 1, D
   * - ``XM2``
     - ``sky130_fd_pr__pfet_01v8``
     - 1
     - 0.15
     - 1, CLK
   * - ``XM3``
     - ``sky130_fd_pr__nfet_01v8``
     - 0.42
     - 0.15
     - 1, D
   * - ``XM4``
     - ``sky130_fd_pr__pfet_01v8``
     - 0.42
     - 0.15
     - 2, CLK, precharge
   * - ``XM5``
     - ``sky130_fd_pr__nfet_01v8``
     - 1.26
     - 0.15
     - 2, n1
   * - ``XM6``
     - ``sky130_fd_pr__nfet_01v8``
     - 2.1
     - 0.15
     - 2, CLK
   * - ``XM7``
     - ``sky130_fd_pr__pfet_01v8``
     - 0.84
     - 0.15
     - 3, n2
   * - ``XM8``
     - ``sky130_fd_pr__nfet_01v8``
     - 0.42
     - 0.15
     - 3, CLK
   * - ``XM9``
     - ``sky130_fd_pr__nfet_01v8``
     - 0.42
     - 0.15
     - 3, n2

Every device is one finger of a width that the MOS finger leaf draws. The
stage-3 nfets are at the least width and XM6 is wide because of the edge
dip that section Special cases describes.

Bench
~~~~~

``benches/dynamic_flip_flop.sp`` wires the cell as a divide-by-two. QB
feeds D through a buffer of two kit inverters, because the cell itself
inverts. QB carries the buffer's first inverter and two more inverters of
the same size, nfet 0.42 um and pfet 0.84 um. CLK is a 500 MHz square wave
with 50 ps edges. The deck runs 40 ns and prints the figures below.

.. list-table::
   :header-rows: 1

   * - figure
     - meaning
   * - ``toggles``
     - 1 when QB changed state on each of the last 16 rising edges and every
       sample of QB, taken 20 ps before each edge, lies within 10 % of a rail
   * - ``clock_to_q_rise_ps``
     - the worst delay over the last 10 edges from CLK's 50 % rising
       crossing to QB's 50 % rising crossing
   * - ``clock_to_q_fall_ps``
     - the same for QB falling

The deck prints the delays only when ``toggles`` is 1. Sign-off holds the
three figures in ``signoff/v2i.toml``.

You can run the deck alone through a wrapper that follows its title line
with ``.param vdd=1.8``, ``.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" PROCESS``,
``.temp TEMP`` and ``.include`` of the cell, and then runs ``ngspice -b`` on
one thread. ``tests/test_dynamic_flip_flop.py`` writes such a wrapper with
its ``wrapper`` function. The resistor and capacitor corners change nothing
here, because the cell and the bench hold no resistor or capacitor device.
``signoff run signoff/v2i.toml`` on issue 16 printed the figures below on
the schematic at each corner, the same as the wrapper.

.. list-table::
   :header-rows: 1

   * - corner
     - ``toggles``
     - ``clock_to_q_rise_ps``
     - ``clock_to_q_fall_ps``
   * - tt_hot, tt and 125 C
     - 1
     - 60.53
     - 65.03
   * - tt_cold, tt and -40 C
     - 1
     - 62.99
     - 49.37
   * - ss_hot, ss and 125 C
     - 1
     - 69.56
     - 80.99
   * - ss_cold, ss and -40 C
     - 1
     - 72.87
     - 58.39
   * - ff_hot, ff and 125 C
     - 1
     - 53.73
     - 54.39
   * - ff_cold, ff and -40 C
     - 1
     - 56.93
     - 42.68

Tests
~~~~~

``build/venv/bin/python -m pytest -q -s tests/test_dynamic_flip_flop.py``
runs the bench at tt and 27 C and at ff and 125 C and asks for
``toggles`` = 1 and delays from 20 to 300 ps. At tt and 27 C the rise reads
61.97 ps and the fall 55.81 ps. A copy of the cell with D and CLK swapped
reads ``toggles`` = 0.

The same file checks the deck's own measures on a QB written as a
piecewise-linear source in place of the cell. The worst delay is found
wherever it lies in the last 10 edges, and a larger delay before them is
left out. A level 5 mV past 10 % of either rail gives ``toggles`` = 0, and
5 mV inside gives 1. A missed toggle at edge 4 or 19 gives 0, and at edge 3,
just before the last 16, gives 1. A stuck QB prints ``toggles`` = 0 and no
delay, and a missing cell or an unparsed figure fails the run.

The hold check clocks the cell at ff and 125 C, where leakage is largest,
with D held low and then high, so that QB floats for the 1 ns of each low
clock phase and n2 floats high for each high phase. The same command gave
these figures.

.. list-table::
   :header-rows: 1

   * - node, D
     - level while floating
   * - QB high, D low
     - 1.8837 to 1.9078 V
   * - QB low, D high
     - -0.0874 to -0.0646 V
   * - n2 high, D high
     - at least 1.9271 V

Each floating level stays within 10 % of its rail. QB steps past its rail
as CLK falls, by coupling from the clocked nodes.

The hand check takes the stage-3 pull-down, XM8 and XM9 in series, from the
kit's model at tt and 27 C by an ngspice DC sweep. Its resistance is the
mean of VDD over the current at VDD and VDD/2 over the current at VDD/2,
12,882 ohm. The load is the gate charge of the bench's three inverters over
a full swing, 4.830 fF. So 0.69 RC is 42.93 ps, and the measured fall delay
of 55.81 ps is 1.300 times it. The estimate leaves out the clock's 50 ps
edge and the cell's own drain capacitance on QB, so the test accepts 0.9 to
1.9 times the estimate, which fails a delay off by a factor of 2 either
way.

Special cases
~~~~~~~~~~~~~

When QB is high and D stays low, QB dips briefly at each rising edge,
because XM8 and XM9 conduct until n2 has fallen. With the bench's load at
ff and 125 C, the hold check's run shows QB down to 1.5836 V, 0.2164 V
below the rail. A smaller load on QB deepens the dip. Where the dip would
matter, such as at the gate of an analogue switch, read QB through an
inverter.
