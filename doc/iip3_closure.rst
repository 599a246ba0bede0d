Closure of IIP3 and NF
======================

The committed design misses iip3_l2 at slow_cold (-14.39 dBm after extraction
with the wiring to the npn13G2 terminals, -12 dBm asked) and nf_l1 at
slow_hot (2.86 dB, 2.5 dB asked). The contribution bench puts 80 % of the
differential IM3 at slow_cold in L2 on Q2, 9 % on Q1, 7 % on M3 and 3 % on M4
(``doc/contributions.rst``). This page records the attempts to move IIP3
without spending noise, with the sizes, the runs and the reason each was kept
or dropped.

Every attempt was screened on the schematic in a copy of the project, with
the bias of the design file taken from an operating point of the supply
testbench at tt and Cc, CL and CF2 sized again by ``make size``. The figures
come from ``signoff sim signoff/gnss_lna.toml BENCH --corner CORNER
--schematic`` in that copy: ip3 and gain at slow_cold, sparam at slow_hot. For
the committed design the extracted netlist with its wiring reads IIP3 0.13 dB
(L2) and 0.53 dB (L1) higher than the schematic, and NF 0.28 dB (L2) and
0.46 dB (L1) higher, so a screened NF must clear its row by that margin.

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
   * - Committed design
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

A larger CT, sized by Scry with ct_scale at 1.8 and 2.1 in place of 1.5,
gained 1.05 and 1.73 dB in L2 (-13.47 and -12.79 dBm) for 0.20 and 0.42 dB of
NF in L2 (2.280 and 2.493 dB) and 0.23 and 0.58 dB in L1, a dearer trade than
Q2's current.

Side probes, not sized again by Scry: cascodes of 60 and 80 um (12 and 16
fingers) gained 1.06 and 1.77 dB of IIP3 with the committed Cc and CL, but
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
read about 2.63 dB and fail its row, which the committed design meets, so the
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

Probes of Q2's drive and degeneration
-------------------------------------

These probes edit the schematic netlist of a copy directly: Q2's units, an
ideal resistor from Q2's emitters to vss (RE2, a probe of degeneration and
not a drawn part) and Cc's length (12 um wide), with Scry's other sizes of the
committed design. The outputs are not balanced by Scry here, so the amplitude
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

Degeneration lowered NF in these probes, by 0.12 dB in L2 at balance, but
it lowered IIP3 too (-15.37 dBm with the outputs within 0.02 dB). With 10 ohm
the emitter drop took idd from 4.55 to 4.28 mA at tt, and Cc had to grow to
32 um to balance the outputs. IIP3 rises only as Q2's share of the output falls. Every point
that meets -12 dBm in L2 leaves the outputs 3 dB or more apart, which turns
the pseudo-differential output into a mostly single-ended one and misses the
0.5 dB imbalance goal by more than the committed design's 1.0 dB. None of
these points is taken into the design.

Analysis
--------

With Q2 at two units, every lever that moves L2 at slow_cold by the 2.4 dB it
lacks either spends NF that nf_l2 does not have after extraction (RB2), or
takes Q2's current to where Scry's balance is ill-conditioned (three and four
units). The supply has the room (5.25 mA at tt with four units). The rows
iip3_l2 and iip3_l1 therefore stay in ``signoff/pending`` with the committed
design's figures after extraction and attempt 3's figure on the schematic as
the best seen. Emitter degeneration of Q2 buys NF but no IIP3 at balance
(probes above), so a next attempt must linearise Q2 at a fixed share of the
output, for example with its current raised while its base stays
voltage-driven at the tone spacing, and needs a balance check whose
conditioning does not depend on Q2's size.
