Closure of IIP3 and NF
======================

The first cut, with Q2 at two units and loads of 4 x 0.6 um, missed iip3_l2 at
slow_cold (-14.39 dBm after extraction with the wiring to the npn13G2
terminals, -12 dBm asked) and iip3_l1 there (-12.58 dBm), and nf_l1 at
slow_hot (2.86 dB, 2.5 dB asked). The contribution bench put 80 % of the
differential IM3 at slow_cold in L2 on Q2, 9 % on Q1, 7 % on M3 and 3 % on M4.
The design now takes Q2 at five units and loads of 4 x 1.4 um (attempt 7),
which meets both IIP3 rows at every corner after extraction while nf_l2,
S11, gain, idd, K and mu hold. nf_l1 stays open. This page records every
attempt, with the sizes, the runs and the reason each was kept or dropped.

Every attempt was screened on the schematic in a copy of the project, with
the bias of the design file taken from an operating point of the supply
testbench at tt and Cc, CL and CF2 sized again by ``make size``. The figures
come from ``signoff sim signoff/gnss_lna.toml BENCH --corner CORNER
--schematic`` in that copy: ip3 and gain at slow_cold, sparam at slow_hot,
supply at tt. For the first cut the extracted netlist with its wiring read
IIP3 0.13 dB (L2) and 0.53 dB (L1) higher than the schematic, and NF 0.28 dB
(L2) and 0.46 dB (L1) higher. With Q2 at five units the NF shift grew to
0.38 dB (L2) and 0.60 dB (L1), so a screened NF must clear its row by that
margin. Attempts 5, 7 and 7b were also run through ``make signoff`` in their
copies, which gave the extracted figures below.

Attempts
--------

.. list-table::
   :header-rows: 1
   :widths: 22 22 14 14 14 14

   * - Attempt
     - Sizes from Scry
     - IIP3 L2, L1 (dBm)
     - NF L2, L1 (dB)
     - Imbalance L2 (dB)
     - idd at tt (mA)
   * - First cut (Q2 at two units, 1.39 mA)
     - Cc 12 x 12.8, CL 10 x 13.8, CF2 4 x 7.25 um
     - -14.52, -13.11
     - 2.075, 2.400
     - 1.00
     - 4.55
   * - 1: Q2 from two to three units (1.79 mA)
     - Cc 12 x 11.3, CL 10 x 20.35, CF2 4 x 7.25 um
     - -13.32, -11.84
     - 2.131, 2.473
     - 1.11
     - 4.94
   * - 2: RB2 from 20 to 4 um (Q2 at 1.97 mA, 2.2 kohm at its base)
     - Cc 12 x 17.65, CL 10 x 36.75, CF2 4 x 10.55 um
     - -11.41, -9.96
     - 2.357, 2.772
     - 0.91
     - 5.12
   * - 2b: RB2 at 2 um (Q2 at 2.10 mA)
     - Cc 12 x 17.9, CL 10 x 40, CF2 4 x 10.55 um
     - -10.88, -9.43
     - 2.499, 2.917
     - 0.86
     - 5.25
   * - 3: Q2 from two to four units (2.10 mA)
     - Cc 12 x 9.3, CL 10 x 20.35, CF2 4 x 4 um
     - -12.29, -10.75
     - 2.167, 2.509
     - 0.88
     - 5.25
   * - 3b: as 3, with Cc 8 um wide and the strong balance point at CF2 20 um
     - Cc 8 x 14, CL 10 x 20.35, CF2 4 x 4 um
     - -12.31, -10.77
     - 2.166, 2.507
     - 0.91
     - 5.25
   * - 4: RB2 at 8 um (Q2 at 1.77 mA), CL up to 20 um wide
     - Cc 12 x 15.45, CL 20 x 13.8, CF2 4 x 10.55 um
     - -12.30, -10.87
     - 2.245, 2.629
     - 0.97
     - 4.92
   * - 4b: RB2 at 4 um, CL up to 20 um wide
     - Cc 12 x 16.45, CL 20 x 17.1, CF2 4 x 10.55 um
     - -11.36, -9.92
     - 2.369, 2.779
     - not recorded
     - 5.12
   * - 5: Q2 from two to five units (2.37 mA), strong balance point at CF2 30 um, RF 2 x 2 um
     - Cc 12 x 9.15, CL 10 x 23.65, CF2 4 x 4 um
     - -11.67, -10.13
     - 2.181, 2.528
     - 0.77
     - 5.51
   * - 6: as 5, with RL 4 x 0.8 um
     - Cc 12 x 9.05, CL 10 x 23.65, CF2 4 x 4 um
     - -11.65, -10.10
     - 2.139, 2.468
     - 0.76
     - 5.51
   * - 6b: as 5, with RL 4 x 1.0 um
     - Cc 12 x 8.95, CL 10 x 23.65, CF2 4 x 4 um
     - -11.62, -10.07
     - 2.110, 2.426
     - 0.75
     - 5.51
   * - 7: as 5, with RL 4 x 1.4 um (kept)
     - Cc 12 x 8.75, CL 10 x 23.65, CF2 4 x 4 um
     - -11.54, -9.99
     - 2.071, 2.370
     - 0.74
     - 5.51
   * - 7b: as 5, with RL 4 x 1.8 um
     - Cc 12 x 8.5, CL 10 x 23.65, CF2 4 x 4 um
     - -11.42, -9.87
     - 2.046, 2.337
     - 0.69
     - 5.51

A larger CT, sized by Scry with ct_scale at 1.8 and 2.1 in place of 1.5,
gained 1.05 and 1.73 dB in L2 (-13.47 and -12.79 dBm) for 0.20 and 0.42 dB of
NF in L2 (2.280 and 2.493 dB) and 0.23 and 0.58 dB in L1, a dearer trade than
Q2's current.

Side probes, not sized again by Scry: cascodes of 60 and 80 um (12 and 16
fingers) gained 1.06 and 1.77 dB of IIP3 with the first cut's Cc and CL, but
only 0.18 dB once Scry balanced the outputs again with Q2 at three units
(-13.14 and -11.69 dBm). With Q2 at three units and the cascodes at 80 um, CL
held between 8 and 12 um or between 12 and 16 um moved IIP3 by under 0.1 dB
(-13.08 and -13.16 dBm in L2), so the place of CL is no lever here. Lowering
both base feeds to 4 um raised idd to 6.43 mA and cost 0.64 dB of NF in L2,
because RB1 then loads Q1's base.

Why each was dropped
--------------------

Attempt 1 spends 0.4 mA for 1.2 dB of IIP3 at a cost of 0.06 to 0.07 dB of
NF. Q2's IM3 at a fixed output current falls with the square of its bias
current, but Q2's base capacitance grows with the units, so Scry's balance
keeps Cc nearly where it was and Q2 still swings the same current. L2 stays
1.3 dB short. Scry's balance check also misses at the strong feedforward
point (-25.3 % against a 20 % tolerance), so ``make size`` refuses the sizes.

Attempt 2 works through the base bias. RB2 was 10 kohm, so Q2's base was
current-driven at the 5 MHz tone spacing, where the base's IM2 current turns
into IM3 (finding 8 of the design review). At 2.2 kohm, which also raises Q2's
current by lowering the drop across RB2, L2 gains 3.1 dB and meets its row on
the schematic. RB2's current noise reaches Q2's base unbalanced, and NF rises
by 0.28 dB in L2 and 0.37 dB in L1 at slow_hot. After extraction L2 would then
read about 2.63 dB and fail its row, which the first cut meets, so the
attempt was dropped. The base feed of Q2 is now a size of its own
(``rppd.rb2``), which Scry's block model and the layout take.

Attempt 3 comes within 0.3 dB of the row on the schematic, for 0.09 dB of NF
in L2 and 0.11 dB in L1 and 0.7 mA. It was dropped for the first of these two
findings, and the second is mended since:

- Scry's balance check cannot hold Q2 at four units. At the design file's
  strong point (CF2 40 um) the feedforward alone drives Q2 past balance
  (P 0.75 leaves nothing for Cc), with the cascodes at 60 um it misses by
  -44 % at P 0.92, and with the point at CF2 20 um (3b) by -23.8 % at P 0.78. At those
  points Cc carries only the small rest of Q2's drive, so the balance is
  ill-conditioned. In Scry's model at P 0.78, Q2's gm raised by 20 % moves the
  balancing Cc from 44.9 to 10.7 fF, and Mf's gm lowered by 20 % moves it to
  85.7 fF. The check holds Cc within 20 %, which a few percent of error in
  either transconductance then breaks. The planted P for 1 - P fault is judged
  by the same check, which must pass on the clean design.
- The layout of four Q2 units (``D A A B B B B A A D``) shorted x to y,
  because M3's riser rose over a Q2 unit and through the y bus. The layout
  now places the cascodes clear of the Q2 units, and four Q2 units are a
  clean size variant (``doc/layout.rst``).

Attempt 4 let step 4 take CL up to 20 um wide, in case a CL beyond the 10 um
column had carried RB2's gain at less noise. Scry's optimum of CL lies inside
what the 10 um column reaches as well (276 and 342 um2 in the two runs, 368
um2 in attempt 2), so the wider column changed nothing: with RB2 at 4 um (4b)
the figures are those of attempt 2, and with RB2 at 8 um the L2 NF of 2.245 dB
would read about 2.52 dB after extraction for an IIP3 still 0.3 dB short. The
figures of 4b come from an earlier screening whose copy was not kept, and
those of 4 from a rerun of the same edits.

A smaller CT (``ct_scale`` 1.4 in place of 1.5, with Q2 at five units) leaves
step 2 without a board: the best purchasable member reaches -11.03 dB (L2)
and -10.18 dB (L1) of S11 at its worst band point, corner and tolerance
extreme, against the -10.5 dB that step 2 asks with its 0.5 dB margin. CT
therefore stays at 1.5 times the noise optimum.

Attempt 5 takes the supply's room into Q2's current, the cheapest lever of
attempts 1 to 3 (0.04 dB of L2 NF per dB of IIP3, against about 0.09 dB for
RB2). At five units Q2 draws 2.37 mA and L2 gains 2.9 dB. The balance check
holds once its strong point moves from CF2 40 um with RF 4 x 0.5 um to CF2 30
um with RF 2 x 2 um, where P is 0.66 (L2) and 0.58 (L1) and step 3 finds the
balancing Cc 17.6 % and 15.9 % low (18.6 % and 16.7 % with the kept loads), so
the check keeps one point on either side of P = 0.5 and is no longer dominated
by the small rest that Cc carries. That margin to the 20 % tolerance is thin,
and step 3's error grew with P at every point of the check (7 %, 11 % and 17
to 19 %), until step 3 was mended at its causes (``doc/sizing.rst``, Step 3
against ngspice), after which every point reads within 1.9 %. Through ``make signoff`` the copy read -11.62 dBm (L2) and -9.64 dBm
(L1) at slow_cold and met both IIP3 rows at every corner, but nf_l2 read 2.557
dB at slow_hot and failed. Step 5 takes CF2 at the least length of its search
(4 um), but the NF is flat there: with the search opened down to 2 um (attempt
8) it took 5.45 um for the same NF.

Attempts 6 and 7 spend the surplus gain on the loads. A longer RL lowers the
share of the loads' noise in the output and raises the gain, and IIP3 moves by
0.1 to 0.25 dB only, because Q2's base drive is set by the balance and not by
the load. Through ``make signoff`` in their copies, RL at 1.4 um read nf_l2
2.439 dB, iip3_l2 -11.56 dBm and iip3_l1 -9.60 dBm at slow_cold, nf_l1
2.961 dB, idd 5.52 mA at fast_hot, mu 1.239 and an NMOS headroom of 0.161 V;
RL at 1.8 um read nf_l2 2.415 dB and iip3_l2 -11.53 dBm with mu 1.190 and a
headroom of 0.106 V. RL at 1.4 um was kept. The 1.8 um load buys 0.024 dB of
NF for 0.055 V of headroom at fast_hot and 1.6 dB more gain, where the least
gain already stands 10 dB above its row.

Attempts on nf_l1
-----------------

Two more attempts on the kept design aimed at nf_l1 alone, screened the same
way:

.. list-table::
   :header-rows: 1
   :widths: 34 22 14 14 16

   * - Attempt
     - Sizes from Scry
     - IIP3 L2, L1 (dBm)
     - NF L2, L1 (dB)
     - idd at tt (mA)
   * - Kept design (attempt 7)
     - Cc 12 x 8.75, CL 10 x 23.65, CF2 4 x 4 um
     - -11.54, -9.99
     - 2.071, 2.370
     - 5.51
   * - 8: CF2's search from 2 um in place of 4 um
     - Cc 12 x 8.6, CL 10 x 23.65, CF2 4 x 5.45 um
     - -11.57, -10.04
     - 2.073, 2.373
     - 5.51
   * - 9: iref 5 % higher (378 uA), every branch with it
     - Cc 12 x 8.75, CL 10 x 23.65, CF2 4 x 4 um
     - -11.41, -9.85
     - 2.071, 2.364
     - 5.78

Neither moves NF in L1 by more than 0.01 dB, and attempt 9 spends 0.27 mA of
the 0.48 mA left at the worst corner. Both were dropped.

Probes of Q2's drive and degeneration
-------------------------------------

These probes edit the schematic netlist of a copy directly: Q2's units, an
ideal resistor from Q2's emitters to vss (RE2, a probe of degeneration and
not a drawn part) and Cc's length (12 um wide), with Scry's other sizes of the
first cut. The outputs are not balanced by Scry here, so the amplitude
imbalance at tt (gain bench) is given beside each point. The figures come from
the same three ``signoff sim ... --schematic`` runs as above.

.. list-table::
   :header-rows: 1
   :widths: 14 10 12 16 22 26

   * - Q2 units
     - RE2 (ohm)
     - Cc (um)
     - Imbalance at tt (dB)
     - IIP3 L2, L1 at slow_cold (dBm)
     - NF L2, L1 at slow_hot (dB)
   * - 2
     - 0
     - 12.8
     - 0.41
     - -14.52, -13.11
     - 2.075, 2.400
   * - 2
     - 0
     - 8
     - 1.83
     - -12.48, -11.04
     - 2.213, 2.573
   * - 3
     - 0
     - 7
     - 0.82
     - -12.31, -10.86
     - 2.233, 2.576
   * - 2
     - 10
     - 32
     - 0.02
     - -15.37, -13.91
     - 1.952, 2.250
   * - 3
     - 10
     - 16
     - 1.16
     - -13.32, -11.74
     - 2.000, 2.306
   * - 3
     - 20
     - 18
     - 3.54
     - -12.07, -10.42
     - 2.007, 2.324
   * - 3
     - 20
     - 14
     - 4.57
     - -11.02, -9.38
     - 2.043, 2.371
   * - 4
     - 20
     - 18
     - 3.10
     - -11.85, -10.19
     - 1.993, 2.304

Degeneration lowered NF in these probes, by 0.12 dB in L2 at balance, but it
lowered IIP3 too (-15.37 dBm with the outputs within 0.02 dB). With 10 ohm the
emitter drop took idd from 4.55 to 4.28 mA at tt, and Cc had to grow to 32 um
to balance the outputs. IIP3 rises only as Q2's share of the output falls.
Every point that meets -12 dBm in L2 leaves the outputs 3 dB or more apart,
which turns the pseudo-differential output into a mostly single-ended one and
misses the 0.5 dB imbalance goal by more than the first cut's 1.0 dB. None of
these points is taken into the design.

Analysis
--------

With Q2 at two units, every lever that moved L2 at slow_cold by the 2.4 dB it
lacked either spent NF that nf_l2 did not have after extraction (RB2), or
took Q2's current to where the balance check's strong point at CF2 40 um was
ill-conditioned (three and four units). Q2's IM3 at a fixed output current
falls with its bias current, and the emitter count sets that current through
the replica mirror at unchanged noise per unit of current, so the units were
the lever. Moving the strong point of the balance check to a feedforward
where P lies near 0.6 made five units checkable. The loads then took the NF
back (0.11 dB in L2 on the schematic) that the stronger Q2 and its wiring had
cost.

nf_l1 stays open at 2.96 dB after extraction. It was 2.86 dB with the first
cut, so the kept design trades 0.10 dB of it for the two IIP3 rows. The
contribution bench on the kept design's extracted netlist
(``doc/contributions.rst``) gives the source 55.9 % of the output noise at
slow_hot in L1, so the noise factor at 358 K is 1.79. The row asks 1.63
(2.5 dB referred to 290 K), which leaves 0.63 times the source's noise for
everything else, against 0.79 today. Q2 gives 0.19 of that and Q1 0.25, so
the row would need, for example, a noiseless Q2 (2.42 dB) or 63 % of Q1's
noise gone. Neither the loads, nor the feedforward, nor 5 % more current
(attempts 6 to 9) comes near, a smaller CT leaves step 2 without a board, and
the supply has 0.48 mA left at its worst corner. The row stays in
``signoff/pending`` with its figure, after the three attempts on it (7, 8 and
9) and the loads of attempt 6.
