Layout of gnss_lna
==================

``blocks/gnss_lna/layout.py`` draws the block with klayout.db into
``build/gnss_lna/gnss_lna.gds`` (``make layout``). It places the kit's
SG13_dev PCells (npn13G2, nmos, rppd, cmim) and draws the rest with the
project's own primitives in ``layout/primitives.py``: the common-centroid row
of Q1 and Q2 with its dummies, the guard rings, the rails and the wiring. The
block is ringed by a 2 um p+ substrate tie that carries vss, and each group
of devices (the input pair, the cascodes, the bias) has a 1 um ring of its own
joined to it. The GDS is built, never committed.

Floorplan
---------

The groups are placed from the sizes, not from fixed coordinates. The script
holds the floorplan that was drawn for the first sizes, and ``floorplan()``
moves each group by what the sizes add or take:

.. list-table::
   :header-rows: 1
   :widths: 36 64

   * - Size
     - Moves
   * - Cin's array width
     - the row and everything right of it, both ways
   * - Units in the input pair (Q1 and Q2)
     - the row's length, its centre and the cascodes above it; a longer row
       moves the right side out, and a shorter one leaves its gap
   * - Widths of Cex, Cvb, Cc, Cl and Cf2
     - Cvb, the feedforward group, the Csf and Cdec column and the lanes
       beside them, to the right
   * - Emitters of the replica QR (over two) and of QT (over four)
     - RR, Cvb and everything right of them with a wider replica, and Mf,
       RGF, the Csf and Cdec column and the lanes beside them with a wider
       QT, by 1.85 um an emitter; fewer emitters leave their gap
   * - Heights of Cin, Cf1, Csf with Cdec, and RGF's length
     - the top of the block, the vdd rail and the lanes under it, upwards
   * - Cc, Cl and Cf2 lengths
     - the balance column, which grows downwards from Cc's fixed top edge;
       the b2 post under Cc never rises above the place that the first cut's
       Cc (12.8 um) gave it, and a shorter Cc only lengthens the strap from
       its bottom plate down to the post

Two places follow the sizes within a group. The cascodes are centred over
their Q1 units for any finger count, and each gate's Metal3 lift to vdd keeps
0.6 um from the Metal3 feed of its load above. The script used to place the
cascodes by half the width of eight fingers, so with seven fingers the lift
came 0.15 um from the feed and broke M3.b and the wide-line spacing. The
TopMetal1 strap from the b1 post to Cin meets the unit of Cin's right column
that the post overlaps most and stays inside that unit's bottom plate, moving
along the post's TopMetal1 column where it must. With a 65 um Cin the upper
unit began 0.4 um above the strap, which broke MIM.e. For the committed sizes
both rules draw the layout as before (an XOR of the two GDS files is empty).

The input pair's row is generated for any unit counts as a palindrome with
the Q2 units nearest the centre and a dummy at each end (``D A A B B A A D``
for four and two units, ``D A A B B B B B A A D`` for four and five). Both counts must not be odd, because such a row has
no common centroid. The schematic draws Q1 and Q2 as vector instances
(``Q1[3:0]``, ``Q2[1:0]``) whose widths ``blocks/gnss_lna/units.tcl`` sets
from the sizes before xschem writes the netlist, and ``scry.sizes`` then
checks the netlist's unit counts against the sizes.

Size variants
-------------

``tests/cases/size_variants.toml`` holds a fixed list of 74 changes from the
committed sizes, each of one value or of both sides of one cap: each side of
every cap_cmim at one half and at twice its value, Cin's square side at 0.9
and 0.8 of its value (63 and 56 um), the units of Q1 and Q2 one fewer and one
more, the emitters of the replica and QT one fewer and one more, the fingers
of the cascodes and Mf one and two fewer and more, and each rppd length at one
half and at twice. An entry whose ``key`` is a list, such
as ``["cmim.cin.w", "cmim.cin.l"]``, sets every key in it to the value. Where
the kit cannot draw a value, it is clamped and the entry says why (Cin and
Cdec at 76.05 and 88.73 um, the cmim PCell's 8 pF, and RL at 0.5 um, the
rppd's least length). ``make variants`` builds each in a copy under
``build/variants/`` and runs ``signoff run signoff/gnss_lna.toml --only
drc,lvs`` there, with at most the free cores at once (``JOBS=N`` sets fewer),
and writes ``build/variants/summary.md``. It is not part of CI.

The last run over the whole list was made on the sizes of commit cc9b3ef,
with Q1 at eight units and Q2 at ten (``make variants JOBS=4``, 8 min 34 s).
All 74 variants were clean in DRC and LVS. The Q1 variants are seven and nine
units, which the row generator draws beside ten Q2 units. Q1 at three and
five units beside five Q2 units, on the list of the four-unit design, had no
common centroid in one row, because both counts were odd, and the row
generator refused them. The rule scripts ``layout/lu_b.py`` and
``layout/wide_space.py`` were not run on the variants' GDS files of this run.

Three variants failed on the layout of the first cut and are clean now:

- cc_l_half (Cc 6.4 um) and cvb_l_twice (Cvb 80 um) joined ff, x and sf,
  because the b2 post and the ff lift beside Cf2 rose into the TopMetal1 lane
  that takes sf down to Csf. The post no longer rises above the place that
  the first cut's Cc gave it, and Csf and Cdec rise with the row.
- cf2_w_half (Cf2 2 um wide) failed TM1.a, because the cmim PCell draws the
  top plate's TopMetal1 1.26 um wide for a 2 um side. The script widens a
  top plate under 1.64 um to that width.

The case q2_units_4 (four Q2 units) was added to the list after the IIP3
attempts of ``doc/iip3_closure.rst`` found it broken: in the row
``D A A B B B B A A D`` the cascodes sat 1.5 pitches from the centre, so
M3's riser over x rose above a Q2 unit and through the y bus, and LVS found x
and y one net. The cascodes now sit over the Q1 units nearest the centre on
the left of every Q2 unit, and their mirror, which leaves today's row as it
was (an XOR of the two GDS files is empty).

Cin's side at 0.9 and 0.8 and the odd finger counts (cascode_ng_7,
cascode_ng_9, feedforward_ng_3, feedforward_ng_5) were added after seven
cascode fingers and a 65 um Cin failed DRC on the layout of their time. The
cascodes' centring and the Cin strap described under Floorplan make them
clean.

The sign-off runs the kit's full KLayout DRC deck and LVS on the GDS. Two of
the kit's rules are also measured by scripts of the project's own, which the
sign-off runs as the benches lu_b and wide_space and judges by the rows of the
same names (at most 0 violations).

LU.b script
-----------

``layout/lu_b.py`` asks that every part of every N+ area outside a well lies
within 20 um of a substrate tie. It reads the GDS and the layer numbers by
name from the kit's layer properties file (``sg13g2.lyp``, or ``--layers``).

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Region
     - Drawn as
   * - N+ area
     - Activ (1/0) outside pSD (14/0) and nSD:block (7/21), which takes in
       the sources and drains of every nMOS and the collector contact strips
       of every npn13G2, plus the HBT emitter windows EmWind (33/0) and
       EmWiHV (156/0); all of it outside NWell (31/0)
   * - Substrate tie
     - Activ inside pSD, outside NWell, PWell:block (46/21) and the HBT
       region TRANS (26/0), in a merged piece that holds at least one
       Cont (6/0)
   * - Not N+
     - Activ under nSD:block (the base region of an npn13G2) and N+ inside
       NWell (an n-well tap)

For each merged N+ area the script finds the point farthest from the nearest
tie edge. It samples the area's corners, its edges and a grid inside at
0.1 um, then searches a 0.2 um square around the best sample at 5 nm. An
area is a violation when that distance exceeds 20 um. The script prints
``violations``, ``worst_um`` (the greatest distance of any area) and the
place of the worst, and names each area over the limit.

The hand check is a tie whose corner lies 12 um left of and 16 um below an
N+ corner, so the distance is the 3-4-5 triangle's 20.000 um, which the script
reports to 1 nm and does not count (``tests/test_lu_b.py``). The tests also
hold a bar between two ties, whose farthest point lies in its middle, away
from any corner.

The kit's own LU.b is narrower. It takes only N+ Activ of FETs, counts any p+
Activ on the substrate as a tie whether contacted or not, and flags an N+
shape only when no part of it touches the tie region grown by 20 um. The
npn13G2 PCell draws an uncontacted p+ ring around its device, so in the
kit's deck every HBT carries a tie of its own. With every guard ring left out
(fault guard_ring_removed), the kit's deck found no LU.b fault, and the own
script, counting the uncontacted rings as the kit does, put the farthest N+
part 18.52 um from a ring (run once outside CI on the layout built with the
fault's patch). With ties that hold a contact, as the own script
asks, the same layout has no tie left and all 43 N+ areas fail, so the fault
fails row lu_b.

Spacing beside wide lines
-------------------------

``layout/wide_space.py`` measures the least space beside wide lines:

.. list-table::
   :header-rows: 1
   :widths: 30 24 22 24

   * - Layer
     - Line wider than
     - Parallel run above
     - Least space
   * - Metal1 (8/0)
     - 0.3 um
     - 1 um
     - 0.22 um
   * - Metal1
     - 10 um
     - 10 um
     - 0.6 um
   * - Metal2 to Metal5 (10/0, 30/0, 50/0, 67/0)
     - 0.39 um
     - 1 um
     - 0.24 um
   * - Metal2 to Metal5
     - 10 um
     - 10 um
     - 0.6 um
   * - TopMetal2 (134/0)
     - 5 um
     - 50 um
     - 5 um

The wide part of a metal is found by shrinking it by half the width and
growing it back, so a line exactly as wide as the rule's width is not wide.
Each wide part is then checked against the whole metal with projection
metrics and a least parallel run of the rule's run plus one database unit, so
a run or a space exactly at the rule passes. Shielding is turned off, because
the wide part lies on its own metal and a shielded check hides every pair
whose far side is wide too (two wide lines, or a notch between two wide arms
of one polygon). The markers of one place are merged and counted once per
rule, at their least distance, so the count is not the kit's raw count of
edge pairs. The script prints ``violations`` and, where there are any,
``worst_um`` (the least space found) with its layer, rule and place. With no
violation it prints ``least_um``, the closest neighbour of a wide line within
twice the rule's space, with its place.

The hand check is two 0.5 um Metal1 lines with 0.215 um between them over
their whole length, which the script reports as 0.215 um and a violation
(``tests/test_wide_space.py``). The kit's TM2.bR leaves inductor areas out of
the wide part of TopMetal2, and this script does not, which makes no
difference while gnss_lna draws nothing on TopMetal2.

Wiring to the input pair
------------------------

Magic extracts no wire resistance to an npn13G2, so the sign-off simulates
Magic's netlist with the wiring of b1, e1, x, b2 and y to each unit added
from the drawn shapes (``make wired``). ``doc/wiring.rst`` gives the method,
the kit's sheet and via values and the figures.

One KLayout for every script
----------------------------

The layout script, ``layout/lu_b.py``, ``layout/wide_space.py``,
``layout/wire_r.py``, every post and command of the sign-off and the tests run
on the venv's Python (``build/venv/bin/python``). ``make setup`` makes the
venv with the system's site packages from the interpreter that ``PYTHON_EXE``
names (default ``/opt/eda/bin/python3``, Python 3.11.7 with KLayout 0.30.12),
so the figures do not depend on which ``python3`` comes first on your PATH.
``make setup`` refuses an interpreter that cannot import ``klayout.db`` and a
venv that reads another KLayout than its interpreter, and it makes the venv
again when the interpreter or its KLayout changes.

The rule scripts copy every shape out of the Layout that they read. KLayout
0.30.8 returns an empty region for a layer of a single polygon once the Layout
is freed, when the region was built on the cell's shape iterator, so a GDS
with one N+ box and no tie read as clean (``tests/test_gdsread.py`` and
``tests/test_lu_b.py`` hold both cases).

``layout/wire_r.py`` refuses a KLayout older than 0.30.12. Release 0.30.8
ignores the extractor's mesh settings (fixed by KLayout pull request 2431).
In a run outside CI, the strip of 40 squares of Metal1 behind the label's bar
in ``tests/test_wire_r.py`` read 4.140 ohm under 0.30.8 with each of four
meshes, which is less than its 40 squares alone (4.400 ohm). Under 0.30.12 it
read 4.533 ohm with the script's mesh (triangles of 1 um2 at most and
``triangulation_min_b`` 0.5), 4.558 ohm with a quarter of that area and
3.880 ohm with no refinement.

The two KLayout modules on this machine were compared once, outside CI, on
the GDS that ``make layout`` built under 0.30.12 from the committed sizes. The
0.30.8 venv was made with ``/usr/bin/python3 -m venv --system-site-packages``
(Python 3.13.5) and given numpy 2.2.4 and pytest 9.2.0 from PyPI. Each venv
ran ``python -m pytest -q tests/test_lu_b.py tests/test_wide_space.py
tests/test_wire_r.py tests/test_layout_primitives.py tests/test_gdsread.py``
and ``python layout/SCRIPT.py build/gnss_lna/gnss_lna.gds --cell gnss_lna``
for lu_b, wide_space and wire_r.

.. list-table::
   :header-rows: 1
   :widths: 28 36 36

   * - Run
     - KLayout 0.30.12
     - KLayout 0.30.8
   * - Tests
     - 196 passed
     - 179 passed, and the 17 command-line tests of ``test_wire_r.py`` fail
       because wire_r refuses the release
   * - lu_b
     - 55 N+ areas, 5 contacted ties, 0 violations, worst 10.950 um
     - the same
   * - wide_space
     - 0 violations, least 0.220 um at (278.610, 152.865) um
     - the same
   * - wire_r
     - e1 joined 0.9737 ohm, b1 1.1387, x 0.6949, b2 1.0276, y 0.3716
     - refused (exit 2)
   * - wire_r with its version check taken out in a copy
     -
     - e1 joined 0.9087 ohm (6.7 % low, and each e1 unit 0.065 to 0.066 ohm low),
       b1 1.1309, x 0.6890, b2 1.0219, y 0.3706

The scripts of the commit before this change gave the same wire_r figures
under 0.30.8 as the lifted run, so the wiring's difference comes from the
extractor alone. On this GDS they also gave the same lu_b and wide_space
figures as the table. Under 0.30.8 they failed 11 LU.b tests and the wire_r
test of unequal parallel paths.

Figures of the drawn block
--------------------------

Run on the GDS of the committed sizes (``layout/lu_b.py`` and
``layout/wide_space.py`` on ``build/gnss_lna/gnss_lna.gds``), LU.b has no
violation and its farthest N+ part, near (182.2, 91.6) um in the
common-centroid row of Q1 and Q2, lies 10.95 um from a tie. The spacing beside
wide lines has no violation either, and its least space, 0.220 um on Metal1
near (278.6, 152.9) um, is exactly the least that the rule allows. Both
scripts were run under KLayout 0.30.12 on ``make layout`` of the sizes as
committed with the odd-finger and Cin repairs of the floorplan.
