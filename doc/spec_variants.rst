Specification variants
======================

Scry must size blocks from specifications that it has not seen, so the
project keeps a fixed family of variants of the locked specification and
sizes each one from scratch. A variant moves a band or a board value of the
corners and keeps every row, limit and corner definition of the locked file.
For each variant, Scry sizes gnss_lna, and the sparam, gain and noise
testbenches then run on the schematic of those sizes at every corner. Scry's
predictions are held against the testbenches' figures.

The family
----------

``tests/cases/spec_variants/family.toml`` lists the variants, and
``python -m scry.specvariants write tests/cases/spec_variants/family.toml``
writes each one's complete limits file beside it
(``tests/cases/spec_variants/NAME.limits.toml``). The generated files are
committed and say in their first lines what they set. A test fails when one
of them differs from what the family file and the locked file give, so run
the generator again after you change either. A band move is a fraction of
the band's centre, rounded to 1 kHz. The band's edges and its two ip3 tones
move with the centre by the same amount, so the band keeps its 20.46 MHz.

.. list-table::
   :header-rows: 1
   :widths: 18 42 40

   * - Variant
     - Change
     - Values
   * - locked
     - none, the locked file itself
     - L2 1227.60 MHz, L1 1575.42 MHz, Q 40, 200 fF
   * - l2_down_5
     - L2 down by 5 %
     - L2 1166.22 MHz
   * - l2_up_5
     - L2 up by 5 %
     - L2 1288.98 MHz
   * - l1_down_3
     - L1 down by 3 %
     - L1 1528.157 MHz
   * - l1_up_3
     - L1 up by 3 %
     - L1 1622.683 MHz
   * - bands_closer
     - L2 up by 5 % and L1 down by 3 %
     - L2 1288.98 MHz, L1 1528.157 MHz
   * - bands_apart
     - L2 down by 5 % and L1 up by 3 %
     - L2 1166.22 MHz, L1 1622.683 MHz
   * - q_25
     - Q of the off-chip parts
     - 25
   * - q_60
     - Q of the off-chip parts
     - 60
   * - load_100f
     - load on each output
     - 100 fF
   * - load_400f
     - load on each output
     - 400 fF

The rows' descriptions (``about``) are copied unchanged, so in a band variant
they still name the locked bands.

Running the family
------------------

Run the whole family with two variants at once::

    make spec-variants JOBS=2

``JOBS`` defaults to the free cores. Each variant runs in its own copy of the
project under ``build/spec_variants/NAME/``, and every command of a variant
is held to one CPU of its own with ``taskset``, so the run never takes more
than ``JOBS`` cores. The target is not part of CI. In each copy, the block's
sizes and facts are deleted, because they belong to the locked corners. The
runner then goes through these steps:

1. ``python -m scry size`` sizes the variant into the copy's
   ``blocks/gnss_lna/sizes.toml``.
2. make netlists the schematic and the sparam, gain and noise testbenches
   from those sizes.
3. ``scry size`` runs again with ``--netlist`` and ``--bench``, which holds
   the model against the schematic and runs the balance check, and writes
   its result and predictions with ``--summary``.
4. ``signoff sim`` runs the three testbenches at every corner of the
   variant on the schematic (``--schematic --samples 0``).

``build/spec_variants/table.md`` holds one line for each variant and, for
each variant that was sized, the prediction, the testbench's figure and
their difference at every corner and band. The command exits with 1 when a
variant misses.

Scry's predictions come from the block model without the layout's net
capacitances, because the schematic has none. These are the predictions that
the sizing report compares with the schematic. The worst S11 of a band is
taken with exact part values, and the least gain and the worst NF come from
the block model at the band's 11 points. The testbenches take the same
points. The S11 that Scry sizes the board to (with the net capacitances and
the parts' tolerances) is therefore not the figure compared here.

A variant misses in any of these cases:

- Scry cannot size it, and the miss gives Scry's message.
- The balance check refuses the sizes. The miss gives the worst point.
- A prediction of S11, gain or NF differs from the testbench's figure by more
  than 1.5 dB either way, at any corner and band.
- A testbench did not run with the variant's values (below).

What the testbenches see
------------------------

The testbenches read the board parts (``ls_h``, ``l1_h``, ``c1_f``,
``l2_h``, ``iref_a``) from the sizes through ``build/gnss_lna/sizes.tcl``.
They take the bands, ``q_offchip``, ``cload`` and ``rsource`` from the
corner parameters that the sign-off writes as ``.param`` lines. After the
run, the runner reads every deck that ``signoff sim`` ran (``run.sp`` in
each bench's corner folder) and checks these points:

- Every ``.param`` of ``f_l2_lo`` to ``f_l1_hi``, ``q_offchip``, ``cload``
  and ``rsource`` gives the variant's value, and the deck defines each one.
- Each parameter that the variant changes is read by the deck outside its
  own definitions. The noise bench reads only the band centres, so its edges
  are not asked for.
- The board values in the deck and the sized capacitors in its
  ``cells.spice`` are those of the variant's sizes (the same checks as
  ``scry size --netlist``).

No deck of the run below failed these checks.

The run on the mended models
----------------------------

The family was run with ``make spec-variants JOBS=4`` at commit 44352d6,
after the mends of the step-2 S11 model and of step 3 (``doc/sizing.rst``).
It took 2 min 57 s and 1961 ngspice runs. A variant that is sized takes 251
runs (91 for the device facts and step 1's reference MOSFET, 8 for the
network checks, 35 on the schematic, 102 for the balance sweep and 15 in the
testbenches), and one that Scry cannot size takes 91. The differences are
Scry's prediction less the testbench's figure, at the corner and band where
they are largest.

.. list-table::
   :header-rows: 1
   :widths: 13 10 18 13 13 13 20

   * - Variant
     - Boards that hold
     - Balance check, worst point
     - S11 (dB)
     - Gain (dB)
     - NF (dB)
     - Result
   * - locked
     - 2 of 122
     - holds, strong L1 +1.9 %
     - +0.40 (slow_hot L1)
     - +0.24 (slow_hot L1)
     - -0.15 (slow_cold L1)
     - holds
   * - l2_down_5
     - 7 of 324
     - holds, strong L1 +1.5 %
     - +0.47 (slow_hot L1)
     - +0.24 (slow_hot L1)
     - -0.15 (slow_cold L1)
     - holds
   * - l2_up_5
     - none
     - not run
     -
     -
     -
     - miss, not sized
   * - l1_down_3
     - none
     - not run
     -
     -
     -
     - miss, not sized
   * - l1_up_3
     - 5 of 216
     - holds, strong L2 +2.2 %
     - +0.59 (slow_hot L1)
     - +0.25 (slow_hot L1)
     - -0.15 (slow_cold L1)
     - holds
   * - bands_closer
     - none
     - not run
     -
     -
     -
     - miss, not sized
   * - bands_apart
     - none
     - not run
     -
     -
     -
     - miss, not sized
   * - q_25
     - 4 of 198
     - holds, strong L2 +3.3 %
     - +0.46 (slow_hot L1)
     - +0.25 (slow_hot L1)
     - -0.15 (slow_cold L1)
     - holds
   * - q_60
     - none
     - not run
     -
     -
     -
     - miss, not sized
   * - load_100f
     - 2 of 122
     - holds, strong L1 +1.8 %
     - +0.40 (slow_hot L1)
     - +0.24 (slow_hot L1)
     - -0.16 (slow_cold L1)
     - holds
   * - load_400f
     - 2 of 122
     - holds, strong L1 +1.8 %
     - +0.38 (slow_hot L1)
     - +0.25 (slow_hot L1)
     - -0.15 (slow_cold L1)
     - holds

Six variants hold, and five are listed misses, each on the pending list:

- l2_up_5 and bands_closer are not sized. Scry reports that no member of the
  family has purchasable neighbours for every part. In the run on the old
  models, the step-2 family computed again from that run's facts put the L1
  of every member between 0.31 and 0.46 nH (0.26 to 0.38 nH in
  bands_closer), under the 0.5 nH at which the design file's inductors
  begin. That figure was not computed again for this run.
- l1_down_3 is not sized. The best board (L1 0.5 nH, C1 27 pF, L2 12 nH, Ls
  1.4 nH) reaches -9.58 dB in L2 and -9.51 dB in L1 against step 2's target
  of -10.50 dB.
- bands_apart is not sized. The best board (0.9 nH, 16 pF, 10 nH, 1.2 nH)
  reaches -10.16 dB in L2 and -11.74 dB in L1.
- q_60 is not sized. The best board (0.6 nH, 22 pF, 11 nH, 1.4 nH) reaches
  -10.37 dB in L2 and -10.26 dB in L1. Parts of Q 40 give boards that hold,
  so parts of less loss make the match worse here, because the parts' loss
  supplies part of the input resistance.

Step 2's target is the specification's -10 dB less the 0.5 dB margin that
the design file keeps for the model's error. No prediction of a sized variant
is off by more than 1.5 dB. S11 is predicted within 0.59 dB, gain within
0.25 dB and NF within 0.16 dB at every corner and band of every sized
variant. The balance check holds within 3.3 % at every point, where the
same family on the old models read -18.5 to -23.1 % at the strong point and
refused q_25.

The run on the old step-2 and step-3 models
-------------------------------------------

Before the mends, ``make spec-variants JOBS=2`` at commit 7b9c15a (4 min
38 s, 1961 ngspice runs) sized the same five variants and q_25. The balance
check read -18.5 to -19.98 % at the strong point of each and refused q_25 at
-23.1 % (L2) and -20.3 % (L1). Scry predicted S11 0.43 to 1.49 dB higher
than the testbench at every corner and band of every sized variant, gain
within 0.6 dB and NF within 0.2 dB. l1_down_3 reached -9.87 and -9.47 dB,
bands_apart -10.43 dB and q_60 -10.53 and -10.11 dB with their best boards.
