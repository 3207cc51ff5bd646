Wadtile library guide
=====================

This guide tells you how the library's leaf cells are drawn, what you can set,
and what the sign-off of each cell shows. The plan behind it is the Wadtile
architecture, section Library.

Building the views
------------------

Run ``make`` from the project's root. It draws every cell listed in
``wadtile/library.py`` with ``klayout.db`` and writes ``build/gds/CELL.gds``
and ``build/spice/CELL.spice``. Both views come from one set of parameters,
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

Netlister
---------

``wadtile.netlist`` writes one subcircuit per cell from the parameters the
generator drew. The fingers of a leaf are truly parallel, so a leaf is one
line with the finger's ``w`` and with ``m`` and ``mult`` both set to the
finger count, as the kit's xschem symbols write it::

    XM1 D G S B sky130_fd_pr__nfet_01v8 w=1 l=0.15 mult=4 m=4

The model then bins and samples mismatch per finger, as it does for the
fingers that Magic extracts one by one, and netgen's parallel merge matches
the two. A lone ring's subcircuit has the one port B and no device.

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

The short cells are the size a switch or a comparator input would use, and
the long cells the size a mirror would use.

Leaf bench
----------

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

The capacitance that extraction adds is 3 to 8 fF of wiring per cell.

Special cases
-------------

Sign-off refuses LVS of a cell whose schematic holds no device, and a lone
ring holds none. The two lone rings therefore stand on ``signoff/pending``
with a ``tool:`` reason, and ``tests/test_ring_closure.py`` stands in. It
checks that tap, li1 and met1 each form one loop with one hole around the
inner box and that pin B lies on the met1 loop, and it fails a ring with a
5 nm gap cut into it. DRC and extraction of both rings pass.
