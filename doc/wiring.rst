Wiring to the input pair
========================

The input pair is a common-centroid row of npn13G2 units (Nx = 3). Eight Q1
units sit on x, b1 and e1, and ten Q2 units sit on y and b2. The figures on
this page were measured on the first cut, which had four Q1 and two Q2 units.
On the kept design of ``doc/iip3_closure.rst`` (four Q1 and five Q2 units) the
``make signoff`` run measured the wiring of b1, e1, x, b2 and y, from each
label to all its terminals joined, at 1.14, 0.97, 0.69, 1.03 and 0.37 ohm.
With eight Q1 and ten Q2 units (``make wired`` at commit bff448f) they are
0.74, 0.96, 0.86, 0.74 and 0.34 ohm. Magic extracts no resistance in the wires
to an npn13G2 and hangs every HBT terminal on the node where its net's
extraction starts, which is the net's label. The feeds, via stacks and buses
between each label and the units are therefore missing from the netlist that
the sign-off simulates. A few ohms in b1 or e1 cost tenths of a dB of NF, so
the project measures that wiring itself and adds it to Magic's netlist.

``layout/wire_r.py`` measures the resistance on the drawn GDS, and
``scry/wiring.py`` splits each HBT terminal of Magic's netlist onto a node of
its own and joins it to the label node through the measured network.

Running it
----------

Measure the five nets of the built layout and keep the networks::

    build/venv/bin/python layout/wire_r.py build/gnss_lna/gnss_lna.gds --json build/gnss_lna/wire_r.json

Extract the layout with Magic and run the sparam bench at slow_hot on Magic's
netlist and on the wired one::

    signoff extract signoff/gnss_lna.toml gnss_lna
    build/venv/bin/python -m scry.wiring --wiring build/gnss_lna/wire_r.json --extracted build/extracted/gnss_lna.spice

``--corner`` picks another corner and ``--write PATH`` writes the wired
netlist without running anything. ``wire_r.py`` takes ``--nets`` to measure
fewer nets, ``--values high`` for the kit's maximum values and ``--temp`` to
scale the sheets to a temperature. Both scripts exit with 2 and a message
when an input is missing or cannot be read.

``scry.wiring`` also exits with 2 when the wiring file does not cover the
netlist. The file must hold each of b1, e1, x, b2 and y, and every npn13G2
of the netlist with a terminal on one of them must pair with a unit of the
file whose terminals sit on exactly the same nets. A net whose network
leaves a terminal unjoined to the label, which includes an empty network, is
refused. A file written with ``--nets`` for fewer nets is therefore refused,
so the per-net rows of the NF table below cannot be made again this way.

Sheet and via values
--------------------

The values are the target column of the kit's process specification
(SG13G2 Process Specification, Rev. 1.2, Sections 2.13 and 2.14). The same figures stand in ``libs.tech/parasitics/itf/sg13g2_typ.itf``
and in the resistances that Magic extracts with
(``libs.tech/magic/ihp-sg13g2-extract.tech``).

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Layer
     - Nominal
     - High
     - TC1 (ppm/K)
   * - Metal1 (mohm/sq)
     - 110
     - 135
     - 3400
   * - Metal2 to Metal5 (mohm/sq)
     - 88
     - 103
     - 3500
   * - TopMetal1 (mohm/sq)
     - 18
     - 21
     - 3700
   * - Via1 to Via4 (ohm/cut)
     - 9
     - 20
     - none given
   * - TopVia1 (ohm/cut)
     - 2.2
     - 4
     - none given

The specification gives no temperature coefficient for the vias, so
``--temp`` scales the sheets only, from 300 K.

How the script measures
-----------------------

For each net the script finds the one label on a metal's text layer in the
top cell and grows the net from the shape under it, through Via1 to TopVia1,
over Metal1 to TopMetal1. The MIM plates are not conductors here, because the
cmim cells reach them through Vmim and no TopVia1 lands on MIM. The terminals
are the pin shapes of every placed npn13G2 (Metal1.pin for C and B, Metal2.pin
for E, named by the cell's C, B and E texts) that touch the net.

KLayout's ``klayout.pex.RNetExtractor`` turns the net into a resistor network,
with the label as a point and each pin as an equipotential polygon. Every
sheet is tessellated with triangles of at most 1 um\ :sup:`2`, because square
counting puts a pin's node at its centre and misses the spreading in a wide
plate such as Cex's bottom plate on e1. On the real nets, triangles of a
fifth of that area move no figure by more than 1 %. Square counting gives the
same figures within 1.5 % on b1, x, b2 and y, and 0.16 to 0.19 ohm less per
unit on e1.

The inner nodes are then eliminated, which leaves a full mesh of resistors
between the label and the terminals. The table gives the resistance from the
label to each terminal with the other terminals open, and to all terminals
joined. The mesh, not the table, goes into the netlist, because the feeds of
e1 share a long trunk that a resistor per unit would divide by four.

Results
-------

Measured by ``layout/wire_r.py`` on the GDS of the committed sizes, at the
nominal values:

.. list-table::
   :header-rows: 1
   :widths: 12 18 14 14 14 14 14

   * - Net
     - Terminal
     - Unit 1 (ohm)
     - Unit 2 (ohm)
     - Unit 3 (ohm)
     - Unit 4 (ohm)
     - All joined (ohm)
   * - b1
     - Q1 base
     - 3.748
     - 3.683
     - 3.691
     - 3.881
     - 1.074
   * - e1
     - Q1 emitter
     - 1.242
     - 1.394
     - 1.586
     - 1.673
     - 0.961
   * - x
     - Q1 collector
     - 1.691
     - 1.429
     - 1.442
     - 1.651
     - 0.536
   * - b2
     - Q2 base
     - 4.549
     - 4.526
     -
     -
     - 2.288
   * - y
     - Q2 collector
     - 1.358
     - 1.333
     -
     -
     - 0.697

Units are numbered from the left. The Q1 units are placed at x = 182.25,
192.65, 223.85 and 234.25 um and the Q2 units at 203.05 and 213.45 um, all
at y = 92 um. The e1 label is the pin at the bottom edge of the block, so the
whole run from the pin through Cex's bottom plate and the e1 bus is part of
each emitter's figure.

Most of each base's resistance is its feed's via stack. Every base feed
reaches the bus through 6 cuts of Via1 and 6 of Via2, which is 3.0 ohm of the
3.7 ohm on b1 and of the 4.5 ohm on b2.

Hand check of b1
----------------

The path from the b1 label (207.71, 87.80 um, Metal3) to the base of unit 2
(192.65 um) has four parts.

.. list-table::
   :header-rows: 1
   :widths: 30 45 25

   * - Part
     - Count
     - Resistance (ohm)
   * - Metal1 feed
     - 2.14 um from the pin's edge (y = 90.74 um) to the via stack
       (y = 88.60 um), 0.875 um wide, so 2.45 squares at 0.110
     - 0.269
   * - Via1
     - 6 cuts (2 by 3) at 9 ohm
     - 1.500
   * - Via2
     - 6 cuts at 9 ohm
     - 1.500
   * - Metal3 bus with the sheet above it
     - 15.60 um from the feed's centre (192.11 um) to the label
     - 0.521
   * - Total
     -
     - 3.790

The bus is 1.6 um of Metal3 (r1 = 0.055 ohm/um) under a 4 um sheet of
Metal4, Metal5 and TopMetal1 (r2 = 0.0032 ohm/um), joined by 150 cuts of
Via3 over 24 um (g = 0.694 S/um). Current enters and leaves on Metal3 and
moves into the sheet over a length of lambda = 1/sqrt(g (r1 + r2)) = 4.97 um,
so the two coupled lines give::

    R = L r1 r2 / (r1 + r2) + 2 lambda tanh(L / (2 lambda)) r1^2 / (r1 + r2) = 0.047 + 0.474 ohm

The script gives 3.683 ohm, so the hand value is 2.9 % higher. The hand
calculation joins the sheet through Via3 alone and ends the bus at the two
ports, and both of these raise it.

NF at slow_hot
--------------

``scry.wiring`` runs ``build/gnss_lna/tb_sparam.spice`` as the sign-off does,
with the corner's header, the extracted cell in place of the bench's own copy
and one ngspice thread a run. On Magic's netlist it gives the sign-off's own
figures to the last printed digit.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Netlist at slow_hot
     - nf_l2_db
     - shift
     - nf_l1_db
     - shift
   * - Magic's
     - 2.269
     -
     - 2.746
     -
   * - with the wiring, nominal values
     - 2.352
     - +0.084
     - 2.862
     - +0.116
   * - with the wiring, sheets at 85 C
     - 2.361
     - +0.092
     - 2.874
     - +0.128
   * - with the wiring, high values at 85 C
     - 2.419
     - +0.150
     - 2.953
     - +0.207
   * - b1 alone, nominal
     - 2.286
     - +0.017
     - 2.770
     - +0.024
   * - e1 alone, nominal
     - 2.322
     - +0.053
     - 2.820
     - +0.074
   * - x, y and b2, nominal
     - 2.282
     - +0.013
     - 2.765
     - +0.019

The emitter wiring costs most, because it adds to the degeneration and moves
the input match as well. With all the wiring the worst S11 rises by 1.1 dB in
L2 and 0.8 dB in L1 (to -18.0 and -15.1 dB), and the worst S21 falls by
0.26 dB in both bands. At the other four corners the NF moves by 0.06 to
0.08 dB in L2 and 0.08 to 0.11 dB in L1.

Sign-off on the wired netlist
-----------------------------

The sign-off accepts a netlist of the project's own as ``extracted`` in
``[[cell]]`` when it matches the schematic and holds at least half of
Magic's capacitance. Magic's netlist with the 36 resistors of
``scry.wiring --write`` passes both, and the sparam bench then prints the
wired figures above. A wired netlist with one unit's base left open, or with
the capacitors scaled to 45 %, is refused by the pex check. Note that with
``extracted`` set, ``signoff extract`` writes the project's netlist, so
Magic's own must be asked for with the key emptied (``-D wired=`` where the
key reads ``$wired``).

What is left out
----------------

The terminal is the PCell's pin, so the wiring inside the npn13G2 cell is not
counted. Each emitter's Metal2 pin reaches its three Metal1 pads through 24
cuts of Via1 (0.375 ohm a unit), and each base's Metal1 strip runs 5.65 um
along the unit. Cex's bottom plate and the other devices on these nets stay
on Magic's nodes, which for e1 lie at the pin rather than along the emitter
path.

klayout-pex
-----------

klayout-pex 0.11.1 (with KLayout's Python module 0.30.14 in its own venv on
Python 3.12.1) extracts resistance for SG13G2 with its 2.5D engine::

    kpex extract --pdk ihp-sg13g2 --gds gnss_lna.gds --schematic gnss_lna.spice --cell gnss_lna --2.5D --mode R --threads 1 --out-dir out_r

It ran in 48 s and wrote a network of 12,367 resistors, after warning that
the KLayout executable (0.30.8) is older than the 0.30.13 it recommends. It
uses the same sheet and via values and KLayout's square counting. Its
collector figures on x and y equal the script's square-counting figures, and
its b2 figures lie 2 % lower. It cannot serve for b1 and e1, because of where
it places the HBT terminals. It takes each terminal from the device's
footprint on whatever conductor of the net lies over it, so three of the four
Q1 bases land on the b1 sheet of Metal4 above the units (0.24 to 0.30 ohm, with
the Metal1 feed and Via1 to Via3 skipped) and the fourth on Metal1 (3.81 ohm).
Each Q1 emitter is one finger's emitter window on Metal1 (0.07 by 0.9 um),
which sends the unit's whole current through one pad's Via1 cuts and gives
2.2 to 2.6 ohm.
