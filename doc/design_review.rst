Design review table
===================

Each finding of the design review of the plan is listed below with the test,
bench or run of this project that covers it. Where a part is not built yet,
the row says so, and the part is a row of ``signoff/pending``.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 40 26

   * - #
     - Finding
     - Covered by
     - State
   * - 1
     - Through a shared tail Q1's emitter does not see ground, so the network
       resonates off band.
     - The schematic puts Q1's emitter on pin e1, to ground through the
       off-chip Ls. The sparam bench measures S11 at every corner after
       extraction.
     - Covered. Scry's step 2 models the chip with its real emitter and
       base impedances and holds Zin and S11 at each band centre against an
       ngspice sp of the same network at every ``scry size``
       (``tests/test_check.py``), and against the schematic at every corner
       (``doc/scry/gnss_lna.md``).
   * - 2
     - The CE-CB pair is noisy.
     - The two-path topology (Cc and Mf into the common-emitter Q2). The
       sparam bench measures nf_l2_db and nf_l1_db at 290 K at every corner.
     - Covered.
   * - 3
     - A feedforward into the tail has the wrong sign and too little gain.
     - Mf's output is AC-coupled into Q2's base through RF and CF2.
     - Covered. Step 5's NF is held against ngspice .noise and the sparam
       testbench with and without the feedforward (``doc/scry/gnss_lna.md``).
   * - 4
     - A tail at 0.06 to 0.10 V is in triode.
     - No tail. The supply bench prints VCE and VBC of Q1 and Q2 and the least
       VDS - VDsat of every nMOS finger (``scry.headroom``) at every
       corner.
     - Covered at the five corners. The crossing runs (1.14 and 1.26 V,
       iref moved by 10 %) are not built yet, and the built block already
       misses the idd row with iref 10 % high (row scry:crossings).
   * - 5
     - Eq. 5 as printed gives a negative Cc.
     - Scry's own balance condition and its sign test
       (``tests/test_step3.py``), and the balance check with the planted
       P for 1 - P patch (fault p_for_one_minus_p).
     - Covered.
   * - 6
     - A wildcard pending row hides regressions.
     - ``signoff/pending`` holds one row per failing item of gnss_lna, and
       ``.ci/run`` prints it at every run.
     - Covered.
   * - 7
     - A network fitted at tt fails S11 at the capacitor corners.
     - The sparam bench runs at all five corners, which move cap_cmim by
       10 %, on the extracted block.
     - Covered. Step 2 holds S11 at every band point and corner in its
       model, and the sign-off measures it after extraction
       (``tests/test_step2.py``).
   * - 8
     - A small DC block in the resonance current-drives the base at the tone
       spacing.
     - Cin is 29 pF (four 70 x 70 um units), out of the resonance, and the
       bases are fed from a node held by a 2.4 pF capacitor.
     - Covered. The ip3 bench measures IIP3 at every corner after
       extraction.
   * - 9
     - The gain budget was optimistic.
     - The loads are about 56 ohm (``doc/first_cut.rst``). Scry's gain
       estimate is held against an ac run of the schematic at tt and
       slow_hot (``doc/scry/gnss_lna.md``).
     - Covered. The gain bench measures av_l2_db and av_l1_db into 200 fF at
       every corner after extraction (20.2 dB at worst, fast_hot, L1).
   * - 10
     - The least-loss rule alone picks a broken network.
     - Scry's step 2 takes the least loss only among boards whose S11 holds
       at the band edges, every corner and every tolerance extreme
       (``tests/test_step2.py``).
     - Covered.
   * - 11
     - The IM3 slope needs two drive levels.
     - The locked ip3_pin_low_dbm parameter.
     - Covered. The ip3 bench's post script fails a run whose IM3 slope
       lies outside 2.5 to 3.5 for either product.
   * - 12
     - S11 within 1.5 dB is ill-posed at deep match.
     - Scry's report compares the worst in-band S11 and gives Zin in ohms
       beside it (``doc/scry/gnss_lna.md``).
     - Covered for S11, and for gain and NF at the band centres at tt and
       slow_hot. The worst-in-band comparison at every corner is not built
       yet (row scry:prediction:gnss_lna).
   * - 13
     - The kit's bondpad model is an empty placeholder.
     - The testbenches model each of rfin and e1 as 30 fF with the kit's
       2 kV ESD pair (diodevdd_2kv, diodevss_2kv).
     - Covered.
   * - 14
     - Halving Ls may leave S11 within the limit.
     - The fault halved_ls of ``signoff/gnss_lna.toml``, caught by
       spec:s11_l1 on the extracted block.
     - Covered. Scry's report predicts the halved-Ls S11 at every corner
       (worst -7.8 dB in L1 at slow_hot in its model) before the fault run.

Cases of the second review
--------------------------

Three more cases were found by reading the plan. Each was checked with a
short simulation of the first-cut schematic (study decks outside the
repository, on the first-cut board values, at all five corners). Each held
for the plan. The rule of each is written into the description of the part
that it concerns (``doc/benches.rst`` for the benches, ``doc/sizing.rst`` for
step 2), and the state column says how each part holds it now.

.. list-table::
   :header-rows: 1
   :widths: 4 30 40 26

   * - #
     - Case
     - What the short simulation showed
     - State
   * - 1
     - The common-mode K is only reported, so a common-mode instability
       would pass the k and mu rows.
     - From 0.1 to 20 GHz the rfin-to-differential two-port had K of at
       least 88 and mu of at least 1.61, and the rfin-to-common-mode
       two-port K of at least 616 and mu of at least 1.63. A pulse into each
       pin of the terminated block died away at every corner. This design
       shows no instability, but the rule of the stability bench is that
       k_min and mu_min are the least over both two-ports.
     - Fixed. The stability bench's k_min and mu_min are the least over
       both two-ports (``scry/stability.py``).
   * - 2
     - The board parts are exact in the benches, but real parts have a
       tolerance, and step 2 leaves no margin.
     - With L1 at +0.1 nH the worst S11 was -8.98 dB in L2 (slow_cold), and
       with L1 at -0.1 nH -8.82 dB in L1 (fast_cold). L2 at 2 %, C1 at 2 %
       and Ls at 0.1 nH each held S11 at -10 dB or better. L1 needs about
       0.08 nH or better. Step 2 must choose purchasable values and hold S11
       at the tolerance extremes, and the datasheet must state them.
     - Fixed in step 2, which chooses purchasable values and holds S11 at
       every tolerance extreme. With 0.1 nH on L1 no board held (best
       -7.03 dB), so the design takes inductors under 1 nH at 0.05 nH. The
       datasheet that must state this is not built yet (row scry:datasheet).
   * - 3
     - The ip3 bench does not say which IM3 product it uses, so the better
       one can pass.
     - The two products of a band differed by 0.16 dB (L2) and 0.01 dB (L1)
       at slow_cold and by up to 4.1 dB at fast_hot, where the lower product
       was the larger. The ip3 bench must compute IIP3 from both products,
       print the lower, and check the slope of both.
     - Fixed. The ip3 bench prints the lower of the two products' IIP3 and
       checks the slope of both (``scry/ip3.py``).

The same study put the first cut's IIP3 at -16.4 dBm (L2) and -14.9 dBm (L1)
at slow_cold with -35 dBm tones, with an IM3 slope of 2.7 to 2.9 between the
two levels. With the board refitted to the extracted block it gave
-15.1 dBm (L2) and -13.5 dBm (L1) at slow_cold. IIP3 is therefore expected to
miss its row when the ip3 bench is built.

Findings of the project's own runs
----------------------------------

The fault guard_ring_removed leaves out every guard ring of the layout. The
kit's DRC deck found no LU.b fault in that layout, because it counts the
uncontacted p+ ring that every npn13G2 PCell draws as a substrate tie, and
because it flags an N+ shape only when no part of it reaches the grown tie.
Counted the same way, the farthest N+ part of the ring-less layout lies
18.52 um from such a ring (the own script's functions with the contact
requirement dropped, run once outside CI on the layout built with the
fault's patch). The project's own LU.b script (``layout/lu_b.py``,
described in ``doc/layout.rst``) takes only contacted p+ as a tie and every
part of every N+ area, HBT collectors and emitters included, so the same
layout has no tie left and fails row lu_b with all 43 N+ areas. The fault now
names spec:lu_b. It also still fails LVS, because the rings carry vss to the
dummies and the cmim bottom plates.

The spacing beside wide lines on Metal1 to TopMetal2 is measured by
``layout/wide_space.py``. The drawn block has no violation, and two Metal1
places sit at exactly 0.220 um, the least space that the rule allows.

Findings of the layout review
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 36 26

   * - #
     - Finding
     - Covered by
     - State
   * - 1
     - A fixed-seed draw of six single-size changes broke the layout twice
       (CL at 10 x 5 um left its bottom plate open, CF2 at 2 x 4 um failed
       TM1.a), because the floorplan held fixed coordinates.
     - ``floorplan()`` in ``blocks/gnss_lna/layout.py`` moves every group by
       what the sizes add or take, and ``make variants`` runs 68 single-size
       changes through drc and lvs (``doc/layout.rst``), among them Cin's
       side at 0.9 and 0.8 of its value and one finger fewer and one more
       on the cascodes and Mf.
     - 66 of 68 clean with the kept design of ``doc/iip3_closure.rst``.
       cc_l_half, cf2_w_half and cvb_l_twice failed on the first cut and are
       mended (finding 4 of the IIP3 closure below, and ``doc/layout.rst``).
       q1_units_3 and q1_units_5 stand in ``signoff/pending``, because with
       five Q2 units both counts would be odd.
   * - 2
     - The schematic held four Q1 and two Q2 instances, so a change of the
       unit counts in the sizes could not be netlisted.
     - Q1 and Q2 are vector instances whose widths ``units.tcl`` sets from
       the sizes, and ``scry.sizes`` checks the netlist's counts
       (``tests/test_sizes.py``).
     - Covered for Q2 (one, three, four and six units are clean in drc and
       lvs). Q1 at three or five units cannot form a common-centroid row
       with five Q2 units (rows scry:layout_sizes:q1_units_3 and _5).
   * - 3
     - The sizes reader passed sizes that the kit's PCells do not draw as
       asked: the rppd PCell draws 0.5 um for a shorter length, so LVS would
       miss the change, and a cmim over 8 pF or an nMOS finger outside 0.15
       to 10 um are refused by the PCell.
     - ``scry.sizes`` refuses each, with a case just inside and just past
       every limit (``tests/test_sizes.py``, ``tests/test_variants.py``).
     - Covered.
   * - 4
     - Magic extracts no wire resistance to an npn13G2, so the NF after
       extraction left out the base and emitter wiring of Q1 and Q2.
     - ``layout/wire_r.py`` measures the wiring of b1, e1, x, b2 and y to
       each unit, and ``scry.wiring`` adds it to Magic's netlist
       (``doc/wiring.rst``). The sign-off now signs off on that netlist
       (``extracted``), which it matches against the schematic.
     - Covered. At slow_hot the wiring adds 0.08 dB to NF in L2 and 0.12 dB
       in L1 (sparam bench on the two netlists, ``doc/wiring.rst``).
   * - 5
     - klayout-pex gives the collector and Q2 base resistances, but puts
       three of the four Q1 bases on the b1 sheet above the units and each
       emitter on one window.
     - The own estimate stands in for b1 and e1 (``doc/wiring.rst``).
     - The capacitance comparison of the second extraction is not built
       yet (row scry:second_extraction).

Findings of the IIP3 closure
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 36 26

   * - #
     - Finding
     - Covered by
     - State
   * - 1
     - Scry's runs of the sparam testbench took the testbench's own copy of
       the block, which xschem writes from the drawn schematic without the
       unit counts of the sizes. With five Q2 units the report's schematic
       NF at slow_hot in L2 read 2.29 dB where the sparam bench gave
       2.18 dB, because the copy still held two.
     - ``check.bench_deck`` swaps the copy for the block netlist and fails
       where the testbench holds no copy or more than one
       (``tests/test_check.py``).
     - Fixed. The report's schematic NF at slow_hot in L2 (2.07 dB) now
       equals the sparam bench's (2.071 dB, attempt 7 of
       ``doc/iip3_closure.rst``).
   * - 2
     - With the first cut, the lower IM3 product of L1 at fast_cold sat 8 dB
       under the upper one at -35 dBm and grew 2.27 dB per dB between the two
       levels, a partial cancellation. The post script refused the whole run,
       so neither band had an IIP3 at fast_cold, although the upper product
       gave +0.80 dBm with a slope of 3.07.
     - The refusal stands: a bent product fails the run even where it is the
       better one (``tests/test_ip3.py``). The post script now also prints
       each product's IIP3 at the lower level, so a log shows how far the
       two levels agree.
     - With the kept design every IM3 slope lies between 2.96 and 3.03 at
       all five corners after extraction, and both bands are measured at
       fast_cold.
   * - 3
     - The balance check's strong point (CF2 40 um, RF 4 x 0.5 um) drove Q2
       past balance with the feedforward alone once Q2 had more than two
       units, so no larger Q2 could be sized.
     - The strong point is CF2 30 um with RF 2 x 2 um, where P is 0.66 (L2)
       and 0.58 (L1) with five units.
     - Holds at six points. With the device facts counting cbco and step 3
       taking its currents from the open voltages, ``make size`` at commit
       44352d6 reads the strong point (P 0.76 and 0.67) at +0.9 % (L2) and
       +1.9 % (L1) against the 20 % tolerance, and every point within 1.9 %
       (``doc/scry/gnss_lna.md``, the balance check).
   * - 4
     - A Cc shorter than the first cut's 12.8 um raised the b2 post and the
       ff lift beside Cf2 into the TopMetal1 lane that takes sf down to Csf,
       which joined ff, x and sf. The kept Cc of 8.75 um does so.
     - ``balance()`` in ``blocks/gnss_lna/layout.py`` keeps the post where
       the first cut's Cc put it and runs Cc's bottom plate down to it.
     - Covered by the sign-off's drc and lvs of the kept design and by the
       size variants cc_l_half and cvb_l_twice, which are clean now
       (``doc/layout.rst``).
   * - 5
     - The fault outputs_shorted drew its bar from 1.5 pitches left of the
       row's centre. With five Q2 units outn lies farther out, the bar missed
       it, and the fault was not caught.
     - The patch joins the two output exits wherever the floorplan puts
       them.
     - Caught by lvs (the ports outp and outn are shorted).
   * - 6
     - The cmim PCell draws the top plate's TopMetal1 1.26 um wide for a side
       of 2 um, under TM1.a's 1.64 um (size variant cf2_w_half).
     - ``Block.caps`` widens a top plate under 1.64 um to that width.
     - Covered by the size variant cf2_w_half, clean now.


Findings of the review of the checks on bad input
-------------------------------------------------

The project's own scripts were fed missing, empty and garbled inputs and run
under both KLayout modules of the machine. Each finding below now fails with
a message and a non-zero exit, or reads the right figure, and has its test.

.. list-table::
   :header-rows: 1
   :widths: 4 34 36 26

   * - #
     - Finding
     - Covered by
     - State
   * - 1
     - The venv was made from the first python3 on PATH, so a bare PATH gave
       KLayout 0.30.8, under which the rule scripts' regions read empty once
       the Layout was freed and the wiring extractor ignores its mesh.
     - The Makefile makes the venv from ``PYTHON_EXE`` alone and runs every
       script and post with it; ``layout/gdsread.py`` copies the shapes out;
       ``layout/wire_r.py`` refuses a KLayout older than 0.30.12.
     - ``tests/test_gdsread.py``, ``tests/test_wire_r.py``, and the two
       modules compared in ``doc/layout.rst``.
   * - 2
     - lu_b and wide_space read 0 violations on an empty cell or one without
       metal.
     - Both scripts refuse a cell with nothing to judge.
     - ``tests/test_lu_b.py``, ``tests/test_wide_space.py``.
   * - 3
     - scry.wiring wrote Magic's own netlist from a wiring file without
       nets or units, dropped e1's wiring when e1 was left out, and let the
       Q1 bases float on an empty b1 network.
     - The wiring file must cover every measured net and every npn13G2 unit
       on it, each terminal joined to its label.
     - ``tests/test_wiring.py``.
   * - 4
     - The contribution bench ran a netlist with one Q1 unit fewer.
     - The extracted netlist is held to the schematic netlist group by group.
     - ``tests/test_contrib.py``.
   * - 5
     - The headroom post kept the last of two tables of a device, passed a
       log short of the worst device and one with ngspice errors.
     - The devices come from the netlist that ran; a missing, repeated or
       unknown device and any error line fail.
     - ``tests/test_headroom.py``.
   * - 6
     - The supply bench read VCE between the label nodes, 3.8 mV high for
       Q1 on the wired netlist at slow_hot.
     - VCE and VBC are read at each unit's own terminals, the least VCE over
       the units.
     - ``tests/test_headroom.py``; ``doc/benches.rst`` gives the figures.
   * - 7
     - The ip3 post took the tone levels it was told, so a level 10 dB off
       gave an IIP3 10 dB off.
     - The bench records its source voltages and the post fails where a
       tone differs from its level by more than 0.1 dB.
     - ``tests/test_ip3.py``.
   * - 8
     - ``scry size`` sized at fewer corners over the committed files, and
       several bad inputs gave tracebacks.
     - The sizes and facts record their corners and are never overwritten
       from other corners; every file and limit is checked before the first
       run.
     - ``tests/test_cli.py``, ``tests/test_design.py``, ``tests/test_spec.py``,
       ``tests/test_sizes.py``, ``tests/test_facts.py``.
   * - 9
     - The fault halved_ls patched one written Ls, so it broke when Scry
       chose another.
     - The patch halves Ls where the sparam testbench reads it.
     - ``tests/test_halved_ls.py``.
   * - 10
     - Cascodes of seven fingers failed M3.b and Cin at 4 x 65 um failed
       MIM.e.
     - The cascodes are centred for any finger count, and Cin's strap stays
       inside the unit it joins.
     - Size variants cascode_ng_7, cascode_ng_9, feedforward_ng_3,
       feedforward_ng_5, cin_side_0p9 and cin_side_0p8, clean.
   * - 11
     - RBT at 1.0 um wide and CF2 at 2 um long were caught by no bench.
     - No bench yet.
     - Rows ``scry:size_draw:rbt_w1`` and ``scry:size_draw:cf2_l2`` of
       ``signoff/pending``.


Findings of the review of the plan's change for nf_l1
-----------------------------------------------------

Findings 15 to 19 come from the Design review of the plan, section "Review of
the plan's change for nf_l1 and the second topology". The sign-off named
below is ``make signoff`` at commit 3d4f543, whose figures are given in
``doc/sizing.rst`` (The refitted board after extraction).

.. list-table::
   :header-rows: 1
   :widths: 4 30 40 26

   * - #
     - Finding
     - Covered by
     - State
   * - 15
     - A feedforward that cancels Q1's noise leaves no balance, because P
       grows with Af to about 1.6 at the cancelling Af.
     - Step 5 ends its CF2 search at the first CF2 whose P passes the design
       file's ``p_max`` (0.6) and refuses settled sizes past it. The tests of
       ``tests/test_step5.py`` hold P just inside and just past 0.6 in both
       orders, and the search against a bound just above and just under the
       design's own P. The report gives P at every CF2 it tried
       (``doc/scry/gnss_lna.md``).
     - Covered for P. With Q1 at eight units (``make size`` at commit
       cc9b3ef) the chosen CF2 (4 um) gives P 0.067 and the longest tried
       (40 um) 0.38, so the bound does not bind. Q2's current is the design
       file's bias, which step 5 does not move, and the ip3 bench at
       slow_cold reads -11.56 dBm in L2 in the sign-off of that commit. The
       phase of the feedforward path is not mended.
   * - 16
     - More Q1 units at the same current break the shared bias.
     - The supply and ip3 benches at every corner after extraction
       (``make signoff``).
     - Covered by attempt 1 of ``doc/nf_closure.rst``, which scales the
       replica, Q2 and QT with Q1's eight units so that every mirror ratio
       stays exact. ``make signoff`` at commit cc9b3ef gives idd 5.514 mA at
       fast_hot and iip3_l2 -11.56 dBm at slow_cold. The screened variants
       of six Q1 units, whose Q2 ratio cannot stay exact, are recorded
       there too.
   * - 17
     - The DC block cannot simply shrink, turn or leave.
     - The ip3 bench at slow_cold, the supply bench, and step 2's tolerance
       extremes.
     - Covered by attempt 2 of ``doc/nf_closure.rst``, which put a 30 pF
       DC block (+/-0.6 pF) on the board ahead of the resonator, entered it
       in step 2 at its tolerance extremes and timed the ip3 bench's settling
       again (600 ns in place of 200 ns) in its own copy. After extraction
       nf_l1 fell to 2.675 dB, but iip3_l2 read -13.05 dBm at slow_cold, so
       the attempt was dropped and not merged. Cin stays on chip (four
       70 x 70 um units), and step 2 has no DC block among its parts.
   * - 18
     - A board fitted to one extraction is detuned by the next.
     - ``make parasitics`` (``python -m scry.parasitics``) writes
       ``blocks/gnss_lna/parasitics.toml`` from Magic's extraction of the
       current layout, and ``make size`` reads it (``doc/sizing.rst``, Net
       capacitances of the layout). The sign-off's ``[[rebuilt]]`` items hold
       the committed file equal to one written from its own extraction, and
       the sizes equal to a sizing from it. ``tests/test_parasitics.py``
       tests the command and the models' couplings.
     - Covered for the net capacitances. With Q1 at eight units the file
       settled in three passes, and the sign-off's rebuilt items pass at
       commit cc9b3ef. The refitted board (Ls 1.2 nH, L2 9.1 nH) holds S11 at
       -14.04 dB (L2, fast_hot) and -15.59 dB (L1, slow_hot) and iip3_l2 at
       -11.56 dBm. Step 2 does not judge IIP3, so a board of smaller Ls can
       still cost IIP3, as the refit of four Q1 units did (-12.05 dBm). Once
       step 2's model took Q1's and M3's bias from the sparam testbench's
       operating point (``doc/sizing.rst``), the S11 model lies within
       0.03 dB of the schematic at every corner and band, and the refit
       read iip3_l2 -11.50 dBm and nf_l1 2.25 dB in ``make signoff``.
   * - 19
     - Schematic screening cannot see layout levers.
     - Every candidate for nf_l1 runs ``make signoff`` after extraction with
       its wiring.
     - Covered by the attempts of ``doc/nf_closure.rst``: attempt 1 and its
       refit ran ``make signoff`` after extraction with the wiring, and each
       screened variant that was dropped says whether it was extracted.
