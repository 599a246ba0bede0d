Closure of nf_l1
================

The row nf_l1 asks for an NF of at most 2.5 dB in the L1 band at every corner
after extraction. With Q1 at four units (commit 0ff8eb9) it read 2.95 dB at
slow_hot after extraction with the wiring to the npn13G2 terminals, against
2.33 dB on the schematic. The design review split that step at slow_hot in
L1 on an extracted netlist of the sizes before the latest re-sizing, so its
figures are approximate. NF was 2.342 dB on the schematic, 2.830 dB with
Magic's extraction and 2.957 dB with the HBT wiring. Taking away the
capacitance to vss at rfin (163 fF, nearly all of it Cin's bottom plate)
lowered NF by 0.229 dB, at b1 by 0.155 dB and at e1 by 0.058 dB, and the HBT
wiring cost 0.127 dB. Referred to the noise power of the source, Q1 gave
0.254 (rb of 36 ohm a unit at slow_hot, 9 ohm for four units), Q2 0.185, the
board's losses 0.134, the extracted wiring 0.084, the loads 0.063 and RB1
with RB2 0.033. The row needs the sum of all parts to fall from 0.79 to 0.63.
Layout and board levers alone (no capacitance to vss at rfin and b1, Q1's
wiring halved) reached 2.574 dB at best, so a device lever is needed too.

Every attempt below runs after extraction with its wiring, on a board that
Scry sized from the net capacitances of the attempt's own extraction (design
review, section Review of the plan's change for nf_l1 and the second
topology, findings 16 to 19).

Attempts
--------

1: Q1 at eight units with the bias scaled (kept)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Q1 goes from four to eight units at the same current, so its base resistance
halves. The device facts at the new bias give rb at 39.2 ohm a unit at
slow_hot, 4.9 ohm for eight units. Q1, Q2 and QT take their bases from the
replica's node and mirror QR by their emitters, so the bias is scaled with
Q1 (fix a of finding 16). The replica goes from two to four emitters, Q2 from
five to ten units and QT from four to eight emitters. Every ratio stays
exactly as it was (Q1 6, Q2 7.5 and QT 2 times the replica), and RB1, RB2 and
RBT carry the same base currents, so they keep their sizes.

A bias branch of Q1's own (fix b) was not taken. The block has one reference
pin and one replica, so a second branch needs either a second reference
current, which is a new pin and a new board part, or a branch fed through a
resistor, whose current follows the supply and the process in place of iref.
Q1's current would then no longer track Q2's over the corners, and Cc
balances the outputs through the ratio of their gm. Eight Q1 units are also
the least count above four at which Q2's ratio stays exact, because six Q1
units would need 7.5 Q2 units.

The layout script moves RR and Cvb out with a wider replica and Mf's group
with a wider QT (commit 3758fbf), which it did not do before. The bias is
the operating point of the supply bench on the new schematic at tt (``signoff
sim signoff/gnss_lna.toml supply --corner tt --schematic``, read with an op
deck of the same run): Q1 2.093 mA, Q2 2.359 mA and Mf 0.703 mA, against
2.085, 2.366 and 0.701 mA with four Q1 units.

Scry's step 1 takes Q1's Cpi as 96.6 fF for eight units (62 fF for four), so
Cex falls from 21.6 to 21.05 um square (669 fF). The board was then refitted
to the attempt's own extraction by writing the summed net capacitances into
the design file's [parasitics] table, before ``make parasitics`` existed
(commit bff448f). The net
capacitances summed from Magic's netlist moved as follows, and the layout of
the refitted sizes extracts to the same values to the femtofarad.

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 12 12

   * - Net capacitance (fF)
     - b1
     - e1
     - x
     - b2
     - y
   * - Four Q1 units (0ff8eb9)
     - 123
     - 91
     - 57
     - 56
     - 48
   * - Eight Q1 units (bff448f)
     - 167
     - 141
     - 88
     - 91
     - 75

rfin (204 fF), outp and outn (27 fF) and df (12 fF) did not move, gf rose
from 32 to 39 fF. The measured wiring of b1, e1, x, b2 and y from each label
to all its terminals is 0.74, 0.96, 0.86, 0.74 and 0.34 ohm (1.14, 0.97,
0.69, 1.03 and 0.37 ohm with four units).

.. list-table::
   :header-rows: 1
   :widths: 28 36 36

   * - Size
     - Four Q1 units (0ff8eb9)
     - Eight Q1 units (bff448f)
   * - Board
     - L1 0.5 nH, C1 27 pF, L2 11 nH, Ls 1.4 nH
     - L1 0.5 nH, C1 27 pF, L2 9.1 nH, Ls 1.3 nH
   * - Cex
     - 21.6 x 21.6 um
     - 21.05 x 21.05 um
   * - Cc, CL, CF2
     - 12 x 7.8, 10 x 17.1, 4 x 4 um
     - 12 x 8.15, 10 x 4, 4 x 4 um

CL sits at 4 um, the least length that step 4 searches, because b2's own
capacitance has grown by 35 fF.

The figures come from ``make signoff`` in the h-q1units clone at commit
bff448f, and for four units from the same sign-off of commit 0ff8eb9 (``make
setup netlist layout report wired``, then ``signoff run
signoff/gnss_lna.toml -j 3``, in a work tree of that clone). Both are after
extraction with the wiring.

.. list-table::
   :header-rows: 1
   :widths: 28 14 29 29

   * - Row
     - Limit
     - Four Q1 units
     - Eight Q1 units
   * - nf_l1
     - 2.5 dB
     - 2.951 dB, slow_hot
     - 2.271 dB, slow_hot
   * - nf_l2
     - 2.5 dB
     - 2.474 dB, slow_hot
     - 2.038 dB, slow_hot
   * - iip3_l2
     - -12 dBm
     - -11.24 dBm, slow_cold
     - -11.28 dBm, slow_cold
   * - iip3_l1
     - -12 dBm
     - -9.27 dBm, slow_cold
     - -9.46 dBm, slow_cold
   * - s11_l2
     - -10 dB
     - -13.42 dB, fast_cold
     - -14.07 dB, fast_cold
   * - s11_l1
     - -10 dB
     - -14.10 dB, slow_hot
     - -16.87 dB, fast_cold
   * - gain_l2, gain_l1
     - 14 dB
     - 26.40, 24.17 dB, slow_hot
     - 26.43, 24.30 dB, slow_hot
   * - idd
     - 6 mA
     - 5.518 mA, fast_hot
     - 5.512 mA, fast_hot
   * - vce_q1, vce_q2
     - 0.3 V
     - 0.385, 0.367 V, slow_cold
     - 0.383, 0.365 V, slow_cold
   * - nmos_headroom
     - 0.05 V
     - 0.1615 V, fast_hot
     - 0.1615 V, fast_hot
   * - k, mu (least)
     - 1
     - 56.1 (fast_hot), 1.238 (slow_cold)
     - 27.8 (fast_hot), 1.248 (slow_cold)
   * - amp_imbalance (stretch)
     - 0.5 dB
     - 1.93, 1.97 dB, fast_cold
     - 1.92, 1.98 dB, fast_cold
   * - phase_imbalance (stretch)
     - 5 deg
     - 0.85 (slow_cold), 1.53 deg (slow_hot)
     - 2.44 (fast_hot), 4.39 deg (slow_hot)
   * - amp_imbalance_mc (stretch)
     - 0.5 dB
     - 0.51, 0.53 dB, 3 of 30 over
     - 1.04, 1.07 dB, 11 and 12 of 30 over
   * - notch (stretch)
     - 30 dB
     - 3.58 dB, fast_cold
     - 3.75 dB, fast_cold
   * - Area
     -
     - 74718 um2
     - 92506 um2

Where two figures share a cell, the first is L2 and the second L1. The
sign-off of bff448f ends in ``SIGNOFF FAIL`` only because nf_l1 is met while
its row still stands in ``signoff/pending`` ("nothing fails under the pending
row gnss_lna:spec:nf_l1"). The four planted faults still fail their checks.

The contribution bench splits the noise at slow_hot in L1 (``build/venv/bin/python
-m scry.contrib noise --netlist build/gnss_lna/gnss_lna_wired.spice --corner
slow_hot --band l1``, on the wired netlist of each commit). Each part is its
noise power over the source's.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Part
     - Four Q1 units
     - Eight Q1 units
   * - NF from the bench
     - 2.931 dB
     - 2.262 dB
   * - All parts
     - 0.780
     - 0.553
   * - Q1
     - 0.254
     - 0.173
   * - Q2
     - 0.188
     - 0.095
   * - Board losses (L1, C1, L2, Ls)
     - 0.111
     - 0.102
   * - Extracted wiring
     - 0.077
     - 0.046
   * - Loads RL1, RL2
     - 0.066
     - 0.063
   * - RB1 and RB2
     - 0.040
     - 0.033
   * - Cascodes M3, M4
     - 0.022
     - 0.024
   * - Feedforward (Mf, RD, RF, RGF, QT)
     - 0.020
     - 0.017

The board's and wiring's parts of four units differ from the review's (0.134
and 0.084) because the review ran before the latest re-sizing. The largest
fall is Q2's, whose units doubled as well, and Q1's follows.

The attempt is kept. nf_l1 is met at every corner with 0.23 dB to spare, and
nf_l2 gains 0.44 dB. Both IIP3 rows, idd, the VCE rows and the nMOS headroom
stay within 0.2 dB, 0.01 mA and 2 mV of their values with four units, and
S11 improves in both bands. The costs are 24 % more area, K at 27.8 in place
of 56.1, and three stretch rows. After extraction Cc no longer balances the
outputs at tt (0.44 dB in L2 and 0.47 dB in L1, against 0.23 and 0.24 dB
with four units), so the mismatch rows read about twice their former worst.
The phase imbalance grows to 4.39 deg in L1 at slow_hot, close to its 5 deg.
The cause of the phase error has not been studied.

The kept design, refitted by the command
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Attempt 1 was then refitted by ``make parasitics`` in place of the hand
refit. The command places each coupling between the two nets it joins
(``doc/sizing.rst``, Net capacitances of the layout), where the hand refit
had counted each one to ground at both ends. ``make size`` and ``make
parasitics`` settled in three passes: the second pass moved Cc from 8.3 to
8.15 um, CL from 7.25 to 4 um and L2 from 10 to 9.1 nH, and the third changed
nothing. The board is L1 0.5 nH, C1 27 pF, L2 9.1 nH and Ls 1.2 nH, Cex
21.05 x 21.05 um, Cc 12 x 8.15, CL 10 x 4 and CF2 4 x 4 um.

``make signoff`` at commit cc9b3ef ends in ``SIGNOFF PASS``, with every
row after extraction with the wiring:

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - Row
     - Limit
     - Worst figure
   * - nf_l1, nf_l2
     - 2.5 dB
     - 2.235, 2.011 dB, slow_hot
   * - iip3_l2, iip3_l1
     - -12 dBm
     - -11.56, -9.77 dBm, slow_cold
   * - s11_l2, s11_l1
     - -10 dB
     - -14.04 dB (fast_hot), -15.59 dB (slow_hot)
   * - gain_l2, gain_l1
     - 14 dB
     - 26.66, 24.53 dB, slow_hot
   * - idd
     - 6 mA
     - 5.514 mA, fast_hot
   * - vce_q1, vce_q2
     - 0.3 V
     - 0.383, 0.365 V, slow_cold
   * - nmos_headroom
     - 0.05 V
     - 0.1615 V, fast_hot
   * - k, mu (least)
     - 1
     - 26.8 (fast_hot), 1.248 (slow_cold)

Step 2's model then took Q1's and M3's bias from the sparam testbench's
operating point (``doc/sizing.rst``, Step 2 against the schematic), which
moved Cex to 21.15 um and Cc to 8.1 um and kept the board. Its ``make
signoff`` in the clone where that mend was made read nf_l1 2.25 dB, nf_l2
2.02 dB, iip3_l2 -11.50 dBm and S11 -14.20 dB (L2, fast_hot) and -15.42 dB
(L1, slow_hot), and ended in ``SIGNOFF PASS``.

The stretch rows read 1.92 and 1.96 dB of amplitude imbalance at fast_cold,
2.48 and 4.48 deg of phase imbalance at slow_hot, 1.03 and 1.06 dB in the
worst of 30 mismatch samples, and a notch of 3.88 dB. They stand in the
pending list.

The contribution bench on the wired netlist of cc9b3ef splits the noise at
slow_hot in L1 (NF 2.226 dB at the band centre, referred to 290 K) and the
IM3 at slow_cold in L2 (the ip3 bench's high level, -35 dBm a tone, IM3 at
1220 MHz)::

    build/venv/bin/python -m scry.contrib noise --netlist build/gnss_lna/gnss_lna_wired.spice --corner slow_hot --band l1
    build/venv/bin/python -m scry.contrib im3 --netlist build/gnss_lna/gnss_lna_wired.spice --corner slow_cold --band l2 --level high

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Noise source
     - Share of the output noise (%)
     - Power over the source's
   * - Source (50 ohm)
     - 64.85
     - 1
   * - Q1 (eight units)
     - 11.31
     - 0.174
   * - Q2 (ten units)
     - 5.83
     - 0.090
   * - Board losses (L1, C1, L2, Ls)
     - 6.57
     - 0.101
   * - Extracted wiring
     - 2.90
     - 0.045
   * - Loads RL1, RL2
     - 3.85
     - 0.059
   * - RB1 and RB2
     - 2.10
     - 0.032
   * - Cascodes M3, M4
     - 1.45
     - 0.022
   * - Feedforward (Mf, RD, RF, RGF, QT)
     - 1.07
     - 0.016

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Device
     - IM3 at the output (uV)
     - Phase (deg)
     - Share (%)
   * - Q1
     - 130.5
     - 67.8
     - 6.5
   * - Q2
     - 438.4
     - -5.5
     - 57.3
   * - M3
     - 124.8
     - -22.1
     - 15.2
   * - M4
     - 163.9
     - -10.0
     - 21.2
   * - Mf
     - 2.0
     - -128.3
     - -0.2
   * - Total
     - 761.0
     -
     - 100

Q2 still makes most of the IM3, as it did with four Q1 units (65.7 % on the
wired netlist of commit 7662327), and the cascodes take a larger share now
that CL has fallen to 4 um and X swings further (42.4 mV at f1 against
40.4 mV).

Screened variants
~~~~~~~~~~~~~~~~~

Each variant below was sized by ``scry size`` in its own folder from a copy
of the design file, with its bias from the supply bench's op at tt, and
screened with ``signoff sim CONFIG BENCH --corner C`` (ip3 at slow_cold,
sparam and noise at slow_hot, supply at fast_hot). None of them was refitted
to its own extraction or signed off. Their extracted figures are on the
first cut's [parasitics], and attempt 1 moved by 0.12 dB in nf_l1 and 0.58
dB in iip3_l2 (to 2.271 dB and -11.28 dBm) when it was refitted.

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14 14 14

   * - Variant (Q1 units, QR emitters, Q2 units, QT emitters)
     - nf_l1, nf_l2 (dB)
     - iip3_l2, iip3_l1 (dBm)
     - idd (mA)
     - Schematic nf_l1 (dB)
     - Area (um2)
   * - 6, 3, 7, 6
     - not extracted
     - -11.89, -10.47 (schematic)
     - 5.51 (schematic)
     - 1.984
     -
   * - 6, 3, 8, 6
     - 2.489, 2.174
     - -11.39, -9.51
     - 5.61
     - 1.975
     - 84488
   * - 8, 4, 10, 8 (attempt 1, before the refit)
     - 2.395, 2.107
     - -10.70, -8.80
     - 5.51
     - 1.898
     - 92506
   * - 10, 5, 12, 10
     - 2.237, 2.002
     - -10.57, -8.80
     - 5.45
     - 1.781
     - 100520

Six Q1 units cannot keep Q2's ratio of 7.5. Seven Q2 units draw 2.282 mA at
tt (3.5 % less), and iip3_l2 fell to -11.89 dBm on the schematic, which
extraction leaves little room for. Eight draw 2.437 mA (3 % more), and
nf_l1 cleared its row by 0.01 dB after extraction. Both were dropped. Ten
Q1 units with twelve Q2 units (2.312 mA, a ratio of 7.2) gave 0.16 dB more
margin than eight before the refit, but they take 9 % more area than eight,
leave Q2's ratio inexact and put QT at Nx = 10, the largest that the npn13G2
PCell draws. Because eight units meet the row with 0.23 dB after the refit,
ten were not taken further. The split of the ten-unit variant before its
refit gave Q1 0.167 and Q2 0.090 of the source's power, with all parts at
0.543, against 0.593 for eight units and 0.624 for six on the same footing.
Magic merged the two dummies of the six-unit row into one device of Nx = 6,
which the contribution bench refuses, so that split ran on a copy of the
netlist with the device written back as two of Nx = 3.

Scry chose a new board with every unit count. Four Q1 units on the schematic
with Ls 1.2 nH and L2 10 nH in place of Scry's 1.4 and 11 nH read nf_l1 2.211
dB and iip3_l2 -11.77 dBm, against 2.331 dB and -11.20 dBm on Scry's board,
so a board move explains about 0.12 dB of the 0.36 dB that six Q1 units
gained on the schematic.

2: DC block on the board, with Q1 at four units (dropped)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Attempt 2 ran beside attempt 1, on the design of four Q1 units that attempt
1 started from, so its figures compare with four units and not with the kept
design. It was judged before attempt 1 was kept and refitted.

The on-chip DC block Cin (four cap_cmim units of 70 x 70 um, about 29.5 pF)
leaves the chip, so that its bottom plate no longer loads rfin. The pin rfin
becomes Q1's base, and the board gains the DC block Cdc in series from the
source, ahead of the L1, C1 resonator, where L1 and L2 cannot carry the
source's DC to the base. Scry's step 2 takes Cdc as the least purchasable
capacitor of 30 pF or more (finding 17), which is 30 pF +/-0.6 pF, and
judges S11 at its tolerance extremes with the other parts.
The block's ports and symbol did not change. The layout lost Cin's array and
is 147 um narrower. A Metal5 and TopMetal1 lead as tall as the base post runs
from the block's edge to the post.

The net capacitances were written into the design file's [parasitics]
table from Magic's netlist of this layout, summed in the same way. rfin, which is now the whole of the former rfin and
b1, holds 66.7 fF where the two held 204 and 123 fF. The other nets stayed
within 0.2 fF of their values with Cin (e1 90.6, x 57.2, b2 55.8, y 47.6,
gf 31.7 fF). The layout of the refitted sizes extracts to within 0.6 fF of
these. With CT at 1.5 times the optimum, step 2 found no board that holds S11
on these values for any DC block from 30 to 100 pF. The best reached
-10.44 dB in L1 at 30 pF against step 2's -10.50 dB, at slow_hot with every
inductor and capacitor at its upper tolerance and Ls at its lower one. The
design file therefore takes CT at 1.6 times the optimum, where 1 of 180
boards holds. The measured wiring from the pin to all four bases joined is
1.19 ohm, against 1.14 ohm from the old b1 label.

.. list-table::
   :header-rows: 1
   :widths: 28 36 36

   * - Size
     - Cin on the chip (0ff8eb9)
     - DC block on the board
   * - Board
     - L1 0.5 nH, C1 27 pF, L2 11 nH, Ls 1.4 nH
     - Cdc 30 pF, L1 0.6 nH, C1 22 pF, L2 12 nH, Ls 0.9 nH
   * - Cex
     - 21.6 x 21.6 um
     - 22.4 x 22.4 um
   * - Cc, CL, CF2
     - 12 x 7.8, 10 x 17.1, 4 x 4 um
     - 12 x 8.1, 10 x 17.1, 4 x 4 um

The ip3 bench was timed again (``doc/benches.rst``), and it now settles for
600 ns in place of 200 ns.

The attempt's sources were not merged, and its commits stay in the copy it
was made in (the h-dcblock clone). The figures come from ``make signoff`` in
that clone, and for Cin on the chip from ``make signoff`` on commit
0ff8eb9 in a copy of that clone. Both are after extraction with the wiring.

.. list-table::
   :header-rows: 1
   :widths: 28 14 29 29

   * - Row
     - Limit
     - Cin on the chip
     - DC block on the board
   * - nf_l1
     - 2.5 dB
     - 2.951 dB, slow_hot
     - 2.675 dB, slow_hot
   * - nf_l2
     - 2.5 dB
     - 2.474 dB, slow_hot
     - 2.242 dB, slow_hot
   * - iip3_l2
     - -12 dBm
     - -11.24 dBm, slow_cold
     - -13.05 dBm, slow_cold
   * - iip3_l1
     - -12 dBm
     - -9.27 dBm, slow_cold
     - -11.15 dBm, slow_cold
   * - s11_l2
     - -10 dB
     - -13.42 dB, fast_cold
     - -14.80 dB, fast_cold
   * - s11_l1
     - -10 dB
     - -14.10 dB, slow_hot
     - -12.56 dB, slow_hot
   * - gain_l2, gain_l1
     - 14 dB
     - 26.40, 24.17 dB, slow_hot
     - 27.82, 25.50 dB, slow_hot
   * - idd
     - 6 mA
     - 5.518 mA, fast_hot
     - 5.527 mA, fast_hot
   * - vce_q1, vce_q2
     - 0.3 V
     - 0.385, 0.367 V, slow_cold
     - 0.390, 0.372 V, slow_cold
   * - nmos_headroom
     - 0.05 V
     - 0.1615 V, fast_hot
     - 0.1619 V, fast_hot
   * - k, mu (least)
     - 1
     - 56.0 (fast_hot), 1.238 (slow_cold)
     - 6.07 (fast_cold), 1.238 (slow_cold)
   * - amp_imbalance (stretch)
     - 0.5 dB
     - 1.93, 1.97 dB, fast_cold
     - 2.14, 2.16 dB, fast_cold
   * - phase_imbalance (stretch)
     - 5 deg
     - 0.86 (slow_cold), 1.51 deg (slow_hot)
     - 0.74 (slow_hot), 2.34 deg (slow_hot)
   * - amp_imbalance_mc (stretch)
     - 0.5 dB
     - 0.51, 0.53 dB, 3 of 30 over
     - 0.90, 0.91 dB, 11 of 30 over
   * - notch (stretch)
     - 30 dB
     - 3.58 dB, fast_cold
     - 4.47 dB, fast_cold
   * - Area
     -
     - 74718 um2
     - 49855 um2

Where two figures share a cell, the first is L2 and the second L1. The
sign-off with the DC block on the board ends in ``SIGNOFF FAIL``, because
iip3_l2 fails and is on no pending row. The four planted faults still fail
their checks (halved_ls reads -7.88 dB in L1 at slow_hot).

The contribution bench splits the noise at slow_hot in L1 (``build/venv/bin/python
-m scry.contrib noise --netlist build/gnss_lna/gnss_lna_wired.spice --corner
slow_hot --band l1``, on the wired netlist of each commit). Each part is its
noise power over the source's.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Part
     - Cin on the chip
     - DC block on the board
   * - NF from the bench
     - 2.931 dB
     - 2.671 dB
   * - All parts
     - 0.781
     - 0.688
   * - Q1
     - 0.254
     - 0.222
   * - Q2
     - 0.188
     - 0.141
   * - Board losses (Cdc, L1, C1, L2, Ls)
     - 0.111
     - 0.140
   * - Extracted wiring
     - 0.077
     - 0.062
   * - Loads RL1, RL2
     - 0.066
     - 0.049
   * - RB1 and RB2
     - 0.040
     - 0.036

The DC block's own loss is 0.002 of the source's power. The board's losses
grow because the new board has a smaller C1 and a larger L2. Every part on
the chip falls against the source, because the source's noise reaches the
output with more gain once the pin's capacitance to vss no longer takes a
share of its current.

The attempt is dropped. nf_l1 falls by 0.28 dB to 2.675 dB, still 0.175 dB
over its limit, and nf_l2 by 0.23 dB, but iip3_l2 fails by 1.05 dB at
slow_cold, where it held by 0.76 dB before. The gain at slow_cold rose by
1.59 dB in L2 and 1.48 dB in L1 (29.03 to 30.62 dB and 26.84 to 28.32 dB in
the gain bench), and IIP3 fell by 1.81 and 1.88 dB, so the output intercept
moved by only 0.2 to 0.4 dB. The capacitance that Cin's plate put on the pin
took a share of the source's current that now reaches Q1, which is what
lowers the NF, and the same larger swing drives Q1 and Q2 harder. In the
stretch rows, 11 of the 30 mismatch samples lie over 0.5 dB in place of 3.
K falls to 6.07 at fast_cold, still far over 1, and the area falls by a
third.

Screened follow-ups of attempt 2
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

A larger CT takes signal swing off Q1's base, so two copies of the attempt
with CT at 1.8 and 2.0 times the optimum were sized by ``make size`` in their
own folders on the attempt's refitted net capacitances, built with ``make
layout wired`` and screened with ``signoff sim signoff/gnss_lna.toml BENCH
--corner C`` (sparam and noise at slow_hot, supply at fast_hot, ip3 at
slow_cold). Neither was refitted to its own extraction (e1 rose by 4 and
6 fF, the other nets moved by 1 fF or less) or signed off.

.. list-table::
   :header-rows: 1
   :widths: 20 30 12 12 13 13

   * - CT over the optimum
     - Board
     - nf_l1 (dB)
     - nf_l2 (dB)
     - iip3_l2 (dBm)
     - iip3_l1 (dBm)
   * - 1.6 (the attempt)
     - L1 0.6 nH, C1 22 pF, L2 12 nH, Ls 0.9 nH
     - 2.675
     - 2.242
     - -13.05
     - -11.15
   * - 1.8
     - L1 0.6 nH, C1 22 pF, L2 11 nH, Ls 0.9 nH
     - 2.830
     - 2.351
     - -12.65
     - -10.78
   * - 2.0
     - L1 0.5 nH, C1 27 pF, L2 10 nH, Ls 1.0 nH
     - 2.995
     - 2.510
     - -11.90
     - -10.11

Both keep Cdc at 30 pF, idd at 5.53 mA and the nMOS headroom at 0.162 V at
fast_hot. At 2.0 times the optimum iip3_l2 holds again by 0.10 dB, but nf_l1
reads more than with Cin on the chip and nf_l2 fails by 0.01 dB. Re-running
steps 2 to 5 on the attempt's own extraction, which the refit already did,
does not recover iip3_l2 either, so no sizing of Scry's steps was found that
keeps both the NF and the IIP3.
