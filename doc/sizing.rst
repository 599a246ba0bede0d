Sizing gnss_lna with Scry
=========================

Scry sizes gnss_lna from the locked specification and the design file
``blocks/gnss_lna/design.toml``, following the five steps of the published
flow: the noise-optimal input capacitance (step 1), the dual-band input network
(step 2), the balancing capacitor Cc (step 3), the load capacitor CL (step 4)
and the feedforward gain (step 5). The other sizes are choices of the design
file and go into ``sizes.toml`` unchanged. Run ``make size`` after you change the design file, and commit
``sizes.toml``, ``facts.json`` and ``doc/scry/gnss_lna.md`` together.

The design file
---------------

==============  ==============================================================
Section         Holds
==============  ==============================================================
``step1``       the frequency of Eq. 1, the reference channel length, and
                ``ct_scale``, the chosen CT over the noise optimum
``bias``        the operating point of Q1, Q2, the cascodes and Mf, taken from
                the op of the supply testbench at tt
``steps3to5``   the sides Cc, CL and CF2 start from, the ranges steps 4 and
                5 search, the gain margin, the largest share P of the
                balance that the feedforward may carry, and the balance
                check's two feedforward points
``step2``       band points, the number of resonator poles tried, the S11
                margin that the model must keep inside the row, the pad
                capacitance of the testbenches
``parts``       the purchasable inductor and capacitor values and their
                tolerance tiers
``parasitics``  the file of the layout's net capacitances, which
                ``make parasitics`` writes (Net capacitances of the layout)
``sizes.*``     every size that steps 1 and 2 do not set
==============  ==============================================================

Net capacitances of the layout
------------------------------

Steps 2 to 5 count the capacitance of each net of the drawn layout beside the
devices. They read it from ``blocks/gnss_lna/parasitics.toml``, which the
design file names and which is written from Magic's extraction of the
current layout::

    make wired
    make parasitics

``make parasitics`` runs ``build/venv/bin/python -m scry.parasitics
build/magic/gnss_lna.spice --write blocks/gnss_lna/parasitics.toml``. The
file is generated, and its first lines say so. Never edit it. After every
change of the layout, run both commands, then ``make size``, then the layout
again from the new sizes, until the file no longer changes. The sign-off
writes the same file from its own extraction into ``build/gnss_lna/`` and
fails where it differs from the committed one, so a layout change without a
refit of the board does not pass.

The command adds every capacitor of the block's subcircuit to the nets of its
two ends. The net of a node is its name before ``__``, because Magic names
the pieces of a net NET__PIECE. A capacitor with both ends on one net is
skipped. The rest are sorted by their ends:

====================================================  ==========================================
Ends of the capacitor                                 Counted as
====================================================  ==========================================
two nets of the model (rfin, b1, e1, x, b2, y, outp,  a coupling between the two, once for the
outn, gf, df, ff)                                     pair (section ``[coupling]``)
a net of the model and a net at AC ground (vdd, vss,  the model net's capacitance to ground
iref, sf, bt, vbr) or floating metal                  (section ``[ground]``)
no net of the model                                   left out
====================================================  ==========================================

Floating metal is a net that reaches no device terminal and no port. A net
that reaches a device and is neither a net of the model nor one at AC ground
stops the command, because its capacitance would have no place in the
models. So do a net of the model with no capacitance, a garbled capacitor
line and an empty netlist. A net's capacitance to ground and its couplings add
up to the first cut's sum over the net's pieces. The values are written to
0.01 fF, and a coupling that rounds to zero is left out.

The block model of steps 3 to 5 places every coupling between its two nets.
The input-stage model of step 2 holds rfin, b1, e1, X, Q2's base and Mf's
gate. It places a coupling between two of these nodes, and takes a coupling
to any other net to ground at the node that it holds (X to outn, for
example, counts to ground at X). Step 2's model of Mf's gate now counts the
gate's net capacitance, which it used to leave out. The b1 to e1 coupling
lies beside Cex, and step 1 sizes Cex without it, so CT is about 20 fF over
the step 1 target.

The table gives the file of the committed layout against the values that the
design file held before, typed from the extraction of the first cut (fF):

======  =====  =========  =========  =========================================
Net     Typed  Extracted  To ground  Couplings of 0.1 fF or more
======  =====  =========  =========  =========================================
rfin    204    204.3      164.9      b1 38.9, gf 0.5
b1      110    122.9      58.5       rfin 38.9, e1 20.1, gf 2.1, x 1.6,
                                     b2 1.3, y 0.5
e1      79     90.6       58.1       b1 20.1, b2 10.2, x 2.2
x       48     57.1       26.3       outn 15.7, y 10.0, e1 2.2, b1 1.6,
                                     b2 1.0, ff 0.2
b2      36     55.8       41.4       e1 10.2, ff 1.6, b1 1.3, x 1.0, y 0.2
y       31     47.6       21.1       outp 15.7, x 10.0, b1 0.5, b2 0.2
outp    27     26.8       10.5       y 15.7, gf 0.6
outn    27     26.8       10.5       x 15.7, gf 0.6
gf      29     31.5       27.1       b1 2.1, df 0.6, outn 0.6, outp 0.6,
                                     rfin 0.5
df      12     11.8       11.0       gf 0.6
ff      11     10.4       8.4        b2 1.6, x 0.2
======  =====  =========  =========  =========================================

The file settled in two passes. The first was written from the layout of the
sizes at commit 0ff8eb9, and ``make size`` on it moved Cc from 7.8 to 8.1 um
and chose another board (L1 0.6 nH, C1 22 pF, L2 11 nH, Ls 1.2 nH, where it
was 0.5 nH, 27 pF, 11 nH and 1.4 nH). The second, from the layout of those
sizes, differed in four values by 0.04 fF or less, and ``make size`` on it
gave the same sizes, so the layout and the file stay as they are.

The refitted board after extraction
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make signoff`` at commit 3d4f543 (this clone's sizes, five corners, after
extraction with the wiring) gives the figures below. The column before is the
sign-off of the sizes at commit 0ff8eb9 as recorded for the closure of nf_l1;
it was not run again here. The last column is a study outside the repository:
``scry size`` on a copy of the design file whose parasitics file folds every
coupling to ground at both ends (the first cut's rule on the current layout),
which chose L1 0.5 nH, C1 27 pF, L2 11 nH and Ls 1.5 nH with the same Cex, Cc,
CL and CF2, so the layout is the same. Its figures are ``signoff sim`` runs of
the ip3 bench at slow_cold and the sparam bench at the five corners, with
testbenches netlisted from that board, on this commit's extracted netlist.

==================  ======================  ======================  ======================
Row                 Before (0ff8eb9)        Refitted, Ls 1.2 nH     Couplings to ground,
                                                                    Ls 1.5 nH
==================  ======================  ======================  ======================
nf_l1 (max 2.5)     2.95 dB, slow_hot       2.886 dB, slow_hot      2.982 dB, slow_hot
nf_l2 (max 2.5)     2.473 dB, slow_hot      2.395 dB, slow_hot      2.495 dB, slow_hot
iip3_l2 (min -12)   -11.24 dBm, slow_cold   -12.052 dBm, slow_cold  -11.155 dBm, slow_cold
iip3_l1 (min -12)   -9.27 dBm, slow_cold    -10.079 dBm, slow_cold  -9.162 dBm, slow_cold
s11_l2 (max -10)    -13.42 dB, fast_cold    -15.925 dB, fast_cold   -12.619 dB, fast_cold
s11_l1 (max -10)    -14.10 dB, slow_hot     -14.156 dB, slow_hot    -14.971 dB, slow_hot
gain (min 14)       24.2 dB                 24.709 dB (L1),         not run
                                            slow_hot
idd (max 6)         5.52 mA, fast_hot       5.520 mA, fast_hot      not run
vce_q1, vce_q2      0.385, 0.367 V          0.385, 0.367 V,         not run
(min 0.3)                                   slow_cold
nmos_headroom       0.161 V                 0.161 V, fast_hot       not run
(min 0.05)
k, mu (over 1)      over 1                  51.6 (fast_hot), 1.238  not run
                                            (slow_cold)
==================  ======================  ======================  ======================

The refit gains 0.06 dB of NF in L1 and 2.5 dB of S11 margin in L2, and loses
0.8 dB of IIP3 in both bands, so iip3_l2 misses its row by 0.05 dB and the
sign-off fails. The smaller Ls degenerates Q1 less. Step 2 chooses the
least-loss board among those that hold S11 and does not judge IIP3, so which
Ls it takes decides the IIP3 rows unseen. Placing the couplings between their
nets rather than to ground is what moves the choice from 1.5 to 1.2 nH (at
the input the largest is b1 to e1, beside Cex); leaving Mf's gate net out of
step 2 again still gives 1.2 nH.
The stretch row of the amplitude imbalance also grows, from 1.59 to 2.16 dB
at fast_cold. At tt the outputs part by 0.46 dB after extraction, where the
block model with the couplings predicts 0.09 dB. Step 3 gives Cc 8.1 um
whether the couplings are placed or grounded, against 7.8 um from the typed
values, so the change of Cc comes from the extracted values (b2, y and x lie
9 to 20 fF over the typed ones).

Device facts
------------

Each fact is an ngspice run of one kit device at the design file's bias, at
every locked corner, one ngspice thread a run and one run folder a worker.
Q1 and M3 are measured again at each corner's operating point of the sparam
testbench on the schematic, when ``scry size`` is given a netlist (see below).
The cache ``blocks/gnss_lna/facts.json`` keys each result by the exact deck
that made it, so a change of bias, size, corner or model path runs that deck
again and leaves the rest.

=================  ===========================================================
Element            Facts
=================  ===========================================================
npn13G2 unit       gm, Cpi, Cmu, Cbx (the parasitic base-collector part and
                   the card's overlap cbco), Ccs, rb (rbx + rbi), re, fT,
                   from the VBIC operating point and the model card
npn13G2 at RF      Cpi from the input admittance y11 and fT from the current
                   gain h21 of the emitter-grounded device at f_mid
sg13_lv_nmos       gm, gmb, gds, Cgs, Cgd, the source junction, Vdsat, and Cox
                   from the PSP oxide thickness
ESD pair           capacitance of diodevdd_2kv and diodevss_2kv at 0 V
cap_cmim           area and perimeter capacitance, from two squares
rppd               resistance of the bias, gate and drain resistors
=================  ===========================================================

The operating point does not report cbco, the card's fixed base-collector
overlap of 2.36 fF x Nx / 4. The facts read it from the card and add it to
Cbx, because it lies from the outer base to the collector, as cbep does. VBIC
scales re and rbx with (T / tnom) to the power xre = -0.42 and xrb = 0.9, so
the facts write both at the corner's temperature. The unit's own heating, 0.4
to 0.6 K on the schematic, is in the facts too, because the facts' run heats
the same device at the same power. Only the scaling of re and rbx leaves it
out, which moves re by less than 0.1 %.

The VBIC operating point gives cbe without the charge that the base-collector
voltage moves, so its Cpi reads low at RF. Cpi is therefore read from y11 of
the emitter-grounded unit at f_mid. Cbx and rb are taken off at the outer
base and Cmu at the inner one, and what remains is the pi branch behind re.
For a Q1 unit at tt (0.261 mA, VCE 0.460 V), the operating point reports a
cbe of 9.9 fF, where y11 at 1.385 GHz gives a Cpi of 11.5 fF. The fT from h21
is 84 GHz, against 95 GHz from the operating-point capacitances. These are the
facts that ``make size`` measured with the code of commit 52d385f. The earlier
reading of Cpi from h21 as gm / (gpi + jw (Cpi + Cmu + Cbx)) left out the
current of Cmu and Cbx that re feeds back, and gave 12.1 fF at the same point,
which made y11 of a unit 3 to 8 % high.

Q1's base is fed from the replica's node through RB1, so its collector current
at a corner is that of the mirror, and its VCE is VDD less M3's VGS. Given a
block netlist (``--netlist`` and ``--bench``, or ``--bias`` with the
testbench beside the netlist), ``scry size`` runs the sparam testbench's
operating point at each corner and measures Q1 and M3 again at Q1's collector
current (to four digits), its VCE and M3's VDS (to 1 mV). The first sizing of
``make size`` takes them from the netlists of the committed sizes, because
the sized capacitors do not move the operating point and the board moves it
only through Ls's loss resistor. Without a netlist, every device keeps the
design file's bias, which is the schematic's at tt.

======================  =====  =========  ========  =========  ========
Q1 on the schematic     tt     slow_cold  slow_hot  fast_cold  fast_hot
======================  =====  =========  ========  =========  ========
collector current (mA)  2.091  2.089      2.054     2.083      2.102
VCE (V)                 0.460  0.393      0.431     0.486      0.527
======================  =====  =========  ========  =========  ========

The design file gives 2.093 mA and 0.461 V. The figures are those of ``make
impedances`` on the sizes of this commit.

Without cbco the overlap sat in Cpi, where no Miller gain multiplies it, so
Q2's base read about 35 fF (6 %) low against the schematic and step 3's Cc
about 7 % low at every point of the balance check (Step 3 against ngspice).

Step 1
------

Eq. 1 of the published LNA (Low-Noise Amplifiers, Eq. 9.11) gives the
noise-optimal width W = 1 / (3 w L Cox Rs), and Eq. 2 its gate capacitance,
which is the target CT. With W from Eq. 1, CT = 2 / (9 w Rs), so it does not
depend on Cox or L: 510.7 fF at the published 1.385 GHz. Q1 is an HBT, so Cex
makes up the difference between CT and Q1's own Cpi at bias. The design takes
CT at 1.5 times the optimum, because a larger CT lowers the reactance that the
board must cancel and raises IIP3 (design review findings 7 and 8). Cex is
drawn as a square cap_cmim on a 0.05 um step.

Step 2
------

The board network is a parallel L1, C1 resonator in series with L2 (published
Eq. 13). Scry does not resonate CT alone, as the printed equation does. It
models the whole chip as seen from rfin, with the pad and ESD capacitance,
Cin, the bias resistor, rb, Cpi, re, Cmu and Cbx into the cascode's source
(a Miller gain of about 4), the cascode as a common gate with RL and half of
port 2's 2 Rs on its drain, Mf's gate behind CF1, Ls with its Q = 40 loss on
e1 with that pad, and the layout's net capacitances. For a resonator pole
between the bands, L1 and L2 then cancel the chip's reactance at both band
centres, which is linear in L1 and L2, and a small Newton step corrects for
the parts' losses. Ls is set so that the input resistance, averaged over the
two centres at tt, is 50 ohm with every loss counted. This gives one member of
the family per pole.

Each member is rounded to its purchasable neighbours (every combination of the
value just below and just above for each of L1, C1, L2 and Ls). A board holds
where S11 stays at or under the row's limit less the design margin at every
band point, at every corner and at every tolerance extreme (all sixteen
combinations of each part at plus or minus its tolerance, and the nominal
values). S11 is the only row judged at the extremes (Purchasable parts and
their tolerances). Among the boards that hold, the one with the least loss,
the noise cost 10 log(1 + R/Rs) of the network's series resistance at the
worse band centre, is chosen. If no board holds, ``scry size`` stops and
names the best board and its worst S11.

Step 2 against the schematic
----------------------------

The report holds the model's worst S11 against the sparam testbench on the
schematic at every corner. When the two part, ``make impedances`` (``python -m
scry.impedances``) finds the part of the model that differs. It drives one
ampere into a node of the schematic at each band centre, with the testbench's
surroundings (the pads and ESD pairs, Ls with its R, CL, and port 2's 2 Rs
across the outputs), and compares the node's voltage with the model's
impedance at the same node, each with the same parts left out. It also
compares the Y parameters of one emitter-grounded Q1 unit at the facts' bias,
and gives Q1's collector current and VCE on the schematic beside those of the
facts, and the heating of one of its units, at each corner. It reads the facts cache
beside the design file and measures any point that is missing there.

At commit 9d312b8 the model's worst S11 lay 0.47 to 1.42 dB above the
testbench's. The study placed the difference in Q1. The nodes that do not see
Q1 agreed within 0.6 ohm, except Mf's gate, and Q1 alone, with e1 shorted,
showed about 16 % less input capacitance in the model than on the schematic.
The Y parameters of one unit gave the cause. Its y12 was 1.76 to 1.78 fF short
at every corner, which is cbco. The operating point does not report it, so the
model had left it out of Cbx, and the h21 reading had put it into Cpi, where
the Miller gain of about 4 onto X does not multiply it. For four units that
is about 35 fF at b1. y21 was also 2.5 % high at slow_cold and 1.1 % low at
slow_hot, because re was taken at 27 C. The facts now hold both (Device
facts).

The tables are rows of two runs of ``python -m scry.impedances
signoff/gnss_lna.limits.toml blocks/gnss_lna/design.toml --netlist
build/gnss_lna/gnss_lna.spice`` on the sizes and the netlist of commit
9d312b8, with ``scry/impedances.py`` of commit 3d43088. The column before
comes from the facts code of 9d312b8, the column after from that of 3d43088.
Every node at tt, L2:

=====================================  ==================  =================  ===============
node                                   model before (ohm)  model after (ohm)  ngspice (ohm)
=====================================  ==================  =================  ===============
rfin                                   71.5 - j136.7       69.6 - j133.3      69.5 - j133.4
rfin without its pad and ESD pair      86.0 - j145.7       83.3 - j141.8      83.1 - j142.0
b1 without Cin                         86.0 - j141.3       83.3 - j137.4      83.1 - j137.6
b1 with Q1 and the bias resistor only  633.5 - j823.0      518.0 - j714.2     516.9 - j712.6
b1 with Q1 only, e1 shorted            192.5 - j904.0      149.5 - j764.8     151.6 - j760.5
b1 without Cin and Q1                  4.2 - j167.1        4.2 - j167.1       4.0 - j166.8
e1                                     1.0 + j9.2          1.1 + j9.2         1.1 + j9.2
X                                      52.9 - j4.1         51.6 - j4.0        53.2 - j4.3
Mf's gate without CF1                  423.4 - j2938.8     423.4 - j2938.8    358.0 - j2937.0
=====================================  ==================  =================  ===============

rfin at every corner:

=========  ====  ==================  =================  =============
corner     band  model before (ohm)  model after (ohm)  ngspice (ohm)
=========  ====  ==================  =================  =============
tt         L2    71.5 - j136.7       69.6 - j133.3      69.5 - j133.4
tt         L1    70.5 - j106.9       68.7 - j104.2      68.5 - j104.3
slow_cold  L2    77.2 - j125.9       73.6 - j122.7      73.4 - j122.8
slow_cold  L1    76.5 - j99.0        72.9 - j96.4       72.7 - j96.4
slow_hot   L2    56.6 - j123.1       55.9 - j120.4      55.1 - j120.1
slow_hot   L1    55.5 - j94.9        54.8 - j92.9       54.1 - j92.6
fast_cold  L2    97.8 - j153.7       93.3 - j148.7      92.6 - j149.0
fast_cold  L1    96.5 - j123.1       92.1 - j118.9      91.2 - j119.0
fast_hot   L2    69.0 - j150.0       67.5 - j146.2      67.6 - j146.5
fast_hot   L1    67.8 - j117.1       66.4 - j114.1      66.5 - j114.4
=========  ====  ==================  =================  =============

One Q1 unit at L2:

=========  =========  =================  =================  =================
corner     parameter  model before (mS)  model after (mS)   ngspice (mS)
=========  =========  =================  =================  =================
tt         y11        0.0207 + j0.1464   0.0206 + j0.1485   0.0205 + j0.1414
tt         y12        -0.0000 - j0.0333  -0.0000 - j0.0470  -0.0001 - j0.0470
tt         y21        15.7045 - j0.1129  15.7046 - j0.1189  15.7049 - j0.1174
slow_cold  y11        0.0230 + j0.1655   0.0223 + j0.1657   0.0221 + j0.1535
slow_cold  y12        -0.0001 - j0.0363  -0.0000 - j0.0500  -0.0001 - j0.0499
slow_cold  y21        18.6190 - j0.1593  18.1625 - j0.1562  18.1679 - j0.1484
slow_hot   y11        0.0431 + j0.1655   0.0435 + j0.1690   0.0434 + j0.1608
slow_hot   y12        -0.0001 - j0.0402  -0.0001 - j0.0539  -0.0002 - j0.0538
slow_hot   y21        12.9146 - j0.1246  13.0598 - j0.1344  13.0594 - j0.1399
fast_cold  y11        0.0079 + j0.1301   0.0076 + j0.1306   0.0076 + j0.1241
fast_cold  y12        -0.0000 - j0.0277  -0.0000 - j0.0414  -0.0001 - j0.0414
fast_cold  y21        20.6045 - j0.1069  20.2801 - j0.1081  20.2824 - j0.0959
fast_hot   y11        0.0140 + j0.1278   0.0140 + j0.1298   0.0140 + j0.1257
fast_hot   y12        -0.0000 - j0.0303  -0.0000 - j0.0439  -0.0001 - j0.0439
fast_hot   y21        13.8540 - j0.0821  13.9498 - j0.0915  13.9480 - j0.0912
=========  =========  =================  =================  =================

With the change, Zin at rfin agrees within 1 ohm in its real part and
0.4 ohm in its reactance at every corner. With the board that ``make size``
then chose at commit 3d43088 (L1 0.5 nH, C1 27 pF, L2 11 nH, Ls 1.4 nH), the
model's worst S11 lies -0.04 to +0.40 dB from the testbench's at every corner
and band.

With Q1 at eight units (commit cc9b3ef) every corner and band held within
0.24 dB but slow_hot L1, which read +0.58 dB (model -18.21 dB, testbench
-18.78 dB). S11 lies near -19 dB there, so 1 ohm at rfin moves it by about
0.4 dB. ``make impedances`` at cc9b3ef put rfin 0.96 - j0.43 ohm over the
schematic at slow_hot L1, which alone gives the testbench's -18.78 dB with the
model's board, and traced it through b1 to Q1. Four terms of the model
differed from the schematic:

- Q1's collector current on the schematic was 2.054 mA at slow_hot, 1.8 %
  under the design file's 2.093 mA, while it lay within 0.5 % of it at the
  other corners. The real part at rfin grows with Q1's gm, so this was most
  of the residual.
- Q1's VCE on the schematic ran from 0.393 V at slow_cold to 0.527 V at
  fast_hot, against the design file's 0.461 V.
- The h21 reading of Cpi left out the current of Cmu and Cbx that re feeds
  back, so y11 of a unit was 3 to 8 % high.
- The model held the cascode's drain at AC ground, where the schematic has RL
  and the testbench's port on it, so X read 1.2 to 1.8 ohm low.

Each term was mended alone and in pairs in the model on the facts of cc9b3ef
(an exploratory script that is not kept), and the difference at slow_hot L1
was read each time. The Cpi reading alone made it +0.80 dB and the drain load
alone +0.31 dB, and the two together left it at +0.54 dB, because they pull
X's Miller capacitance in opposite directions. Q1's current and VCE took the
pair to +0.25 dB and +0.31 dB each, and all four together to +0.01 dB, with
every other corner and band within 0.03 dB. The unit's own heating is already
in the facts (Device facts), and counting it again moved slow_hot L1 by a
further 0.02 dB only. The facts now read Cpi from y11 and measure Q1 and M3 at
the testbench's operating point, and the model holds M3 as a common gate with
its drain load (Step 2).

``make size`` with these changes, followed by ``make parasitics``, moved Cex
from 21.05 to 21.15 um and Cc from 8.15 to 8.10 um and kept the board (L1
0.5 nH, C1 27 pF, L2 9.1 nH, Ls 1.2 nH). A second ``make size`` on the new
net capacitances and a second ``make parasitics`` on its layout left both
files as they were. The report's table of that sizing (``make size`` with the
code of commit 52d385f) reads:

=========  ====  ====================  ========================  ===============  ===============  ===================
corner     band  worst S11 model (dB)  worst S11 schematic (dB)  difference (dB)  Zin model (ohm)  Zin schematic (ohm)
=========  ====  ====================  ========================  ===============  ===============  ===================
tt         L2    -10.20                -10.18                    -0.02            68.1 - j117.6    67.9 - j117.9
tt         L1    -12.45                -12.47                    +0.02            67.5 - j92.4     67.2 - j92.5
slow_cold  L2    -11.25                -11.23                    -0.02            74.0 - j106.6    73.9 - j106.9
slow_cold  L1    -12.45                -12.48                    +0.03            73.7 - j84.4     73.4 - j84.6
slow_hot   L2    -14.09                -14.06                    -0.02            54.0 - j105.9    53.9 - j106.0
slow_hot   L1    -19.15                -19.17                    +0.01            53.3 - j81.9     53.1 - j82.0
fast_cold  L2    -7.57                 -7.54                     -0.03            90.3 - j130.3    90.0 - j130.9
fast_cold  L1    -8.65                 -8.67                     +0.02            89.5 - j104.9    88.8 - j105.2
fast_hot   L2    -8.33                 -8.32                     -0.01            65.4 - j130.7    65.0 - j130.8
fast_hot   L1    -10.91                -10.92                    +0.01            64.6 - j102.3    64.1 - j102.4
=========  ====  ====================  ========================  ===============  ===============  ===================

``make signoff`` on these files ended SIGNOFF PASS. Its binding rows read
iip3_l2 -11.50 dBm (slow_cold), nf_l1 2.25 dB and nf_l2 2.02 dB (slow_hot),
and S11 -14.20 dB in L2 (fast_hot) and -15.42 dB in L1 (slow_hot), against
-11.56 dBm, 2.23 dB, 2.01 dB, -14.04 dB and -15.59 dB before.

The schematic's Zin is now taken with port 2's 2 Rs across the outputs, as
the sparam testbench has it, so that it goes with the testbench's S11. With
the new facts, ``make impedances`` puts rfin within 0.7 ohm of the schematic
in its real part and 0.6 ohm in its reactance, and X within 0.3 ohm, at every
corner and band. What remains is left out:

- The real part of Mf's gate differs by up to 100 ohm, which moves b1 by
  0.6 ohm or less (b1 without Cin and Q1 in the study's output).
- Q2, M4 and Mf keep the design file's bias at every corner.
- The drain load takes the outputs as balanced, so that port 2 is Rs from
  outn to ground.

Purchasable parts and their tolerances
--------------------------------------

The design file takes inductors in 0.1 nH steps from 0.5 to 3.9 nH and E24
values above, and capacitors on the E24 series from 0.5 to 100 pF. A
capacitor's tolerance is the larger of 0.1 pF and 2 %. An inductor of 1 nH or
more has the larger of 0.1 nH and 2 %. With 0.1 nH on L1 as well, which is
about 0.6 nH, no purchasable member held S11 at the tolerance extremes: the
best reached -7.03 dB in L2 and -7.51 dB in L1 (a run of ``scry size`` on a
copy of the design file with that one tier). The
resonator pole moves by about 8 % over such a tolerance. The design therefore
takes inductors under 1 nH at 0.05 nH, which thin-film chip inductors are
specified to. This is an assumption of the design file, and the datasheet
must state it beside the board values.

The tolerance extremes are held for S11 only. NF and IIP3 are met with the
board at its nominal values, which is what every testbench uses. With the parts
at their tolerance extremes, NF misses its row in L2 at tt, slow_hot and
fast_hot and in L1 at slow_hot, and IIP3 in L2 misses its row at slow_cold.

Steps 3 to 5
------------

Q2's base takes the signal along two paths: Cc from X, which is inverted from
Q1's base, and Mf, which inverts Q1's base voltage once more and reaches Q2's
base through RF and CF2. P is the part of outn's swing that the feedforward
alone brings to outp. Step 3 sets Cc so that its path carries the remaining
1 - P (the published Eq. 3). The balance comes from the node equations of X,
Q2's base and Mf's drain, solved with sympy, with each node's own admittance
read from a small-signal model of the whole block (``scry/block.py``: every
device of the schematic with its facts, the board, the pads and the layout's
net capacitances, and the shot, channel and resistor noise of each). Q1's
current into X and Mf's into its drain are those that give the block's open
voltages at X and at Mf's drain through these admittances, so that what Cbc
and Cgd carry, and the pull of X's own swing on Q1's and Mf's inputs, are
counted. The part of the feedforward in quadrature with the Cc path cannot be
balanced by Cc, and takes 1 - sqrt(1 - q^2) off what Cc must carry. The printed Eq. 5 gives a
negative Cc for this HBT mapping, and the report lists it beside.

Section 2.3.1 of the published LNA adds CL to cut the share of Q1's noise that
reaches the right-hand side. With the balance held, that share is pinned in
this mapping: Q2 must carry as much signal whatever CL is, so Cc grows with CL
and Q1's collector noise reaches Q2 in the same proportion as the signal.
Step 4 therefore takes the CL with the least worst-case NF of the block model
over every corner and both band centres, re-balancing Cc at each CL and keeping
the least gain a margin over the row.

Step 5 finds Af, the voltage gain from Q1's base to Q2's base through the
feedforward, that cancels Q1's collector noise at Q2's base (the published
Eq. 14 at Q2's base), and searches CF2 up to that Af for the least worst-case
NF, because Mf's own noise grows with Af (Eq. 19). The search also ends at the
first CF2 whose P, the larger of the two band centres', passes the design
file's ``p_max`` (0.6). P grows with Af, and the design review puts it at
about 1.6 at the cancelling Af, where Cc would have to be negative, so a
larger feedforward is no lever for NF until its phase is mended. With the committed sizes P runs from
0.071 at the chosen CF2 (4 um) to 0.41 at the longest (40 um), so the bound
does not bind today. In this mapping the
feedforward arrives at Q2's base some 40 to 60 degrees from the cancelling
phase, and Q1's collector noise is a few percent of the output noise, so the
search settles on a small Af. The three steps are repeated until Cc, CL and
CF2 no longer change. Cc, CL and CF2 keep the widths of the design file (12, 10
and 4 um), and the steps set their lengths, because the layout stacks the three
in a column that grows downwards.

The balance check
-----------------

``make balance`` (``scry balance``) sweeps Cc on the schematic at the nominal
corner from 30 fF to 3 pF, at the design's feedforward and at the design
file's two check points, and finds the Cc at which outp and outn swing
equally at each band centre. The check points set CF2 and RF so that P lies
on either side of 0.5, because P and 1 - P can only be told apart away from
one half. Step 3, run on the block model without the layout's net
capacitances (the schematic has none), must find each balancing Cc within
20 %. The planted fault ``p_for_one_minus_p`` writes P in place of 1 - P in
step 3 on a copy of the project, and the balance check must fail on it.

With the sizes that ``make size`` writes from commit df44280, step 3 finds
every balancing Cc within 1.9 % of the sweep (at tt, P from 0.08 to 0.76). The
gate stays at 20 %.

Step 3 against ngspice
~~~~~~~~~~~~~~~~~~~~~~

The study ``scry.step3study`` holds each part of step 3's reduced model
against ngspice on the schematic, at the nominal corner, at both band centres
and at the three feedforward points of the check. Run it after ``make
netlist``::

    build/venv/bin/python -m scry.step3study signoff/gnss_lna.limits.toml blocks/gnss_lna/design.toml --netlist build/gnss_lna/gnss_lna.spice --jobs 2

It takes a copy of the block with Cc, CF2 and RF left out, as the model does,
and runs it with the testbench's source, board, pads and loads in four ways:
driven by the source, and with 1 A of AC into X, into Q2's base and into Mf's
drain. RF and CF2 are run alone as a two-port at each point.

=========  ================================================================
Part       ngspice measures
=========  ================================================================
Yx, Yb     the inverse of the driving-point impedance at X and Q2's base
Yd         the same at Mf's drain, with the shunt that RF and CF2 add there
Yf         the series admittance of RF and CF2 (Yb takes their other shunt)
jf         Mf's current over Q1's, each the open voltage of the source run
           at its node times that node's admittance
to_outp    v(outp) / v(b2) with the drive at Q2's base
to_outn    v(outn) / v(x) with the drive at X
=========  ================================================================

The study then finds step 3's Cc three ways: on the model's parts, on
ngspice's parts, and on the model's parts with one part at a time taken from
ngspice. It also runs the balance check's sweep. Every table below comes from
the committed sizes of commit 9d312b8 (Cc 8.75 um, CL 23.65 um, CF2 4 um) at
tt. The columns "before" are a run of the study at commit b8d4707, before the
two mends, and the columns "after" a run at commit df44280.

========  ====  ===================  ===================  ======  ===================  ======
Part      Band  ngspice              Model, before        Apart   Model, after         Apart
========  ====  ===================  ===================  ======  ===================  ======
Yx        L2    16.34 + j2.242 mS    16.21 + j1.822 mS    2.7 %   16.32 + j2.279 mS    0.2 %
Yx        L1    16.58 + j2.261 mS    16.40 + j1.905 mS    2.4 %   16.59 + j2.315 mS    0.3 %
Yb        L2    0.2615 + j4.467 mS   0.2390 + j4.193 mS   6.2 %   0.2614 + j4.492 mS   0.5 %
Yb        L1    0.3073 + j5.727 mS   0.2704 + j5.377 mS   6.1 %   0.3069 + j5.759 mS   0.6 %
Yd        L2    3.826 + j0.199 mS    3.835 + j0.126 mS    1.9 %   3.836 + j0.126 mS    1.9 %
Yd        L1    3.834 + j0.222 mS    3.839 + j0.146 mS    2.0 %   3.840 + j0.146 mS    2.0 %
jf        L2    0.0991 at 32.2 deg   0.1033 at 32.0 deg   4.3 %   0.1006 at 27.5 deg   8.5 %
jf        L1    0.1048 at 39.4 deg   0.1101 at 39.7 deg   5.1 %   0.1059 at 35.8 deg   6.3 %
to_outp   L2    7.706 at 166.4 deg   7.722 at 167.1 deg   1.2 %   7.720 at 166.8 deg   0.8 %
to_outp   L1    7.614 at 162.6 deg   7.636 at 163.5 deg   1.6 %   7.633 at 163.2 deg   1.0 %
to_outn   L2    1.695 at -9.9 deg    1.696 at -9.3 deg    0.9 %   1.696 at -9.3 deg    0.9 %
to_outn   L1    1.677 at -12.6 deg   1.682 at -11.9 deg   1.2 %   1.682 at -11.9 deg   1.2 %
========  ====  ===================  ===================  ======  ===================  ======

"Apart" is the magnitude of the complex difference over that of ngspice. Yf
agrees within 0.1 % at every point, and the shunts of RF and CF2 stay under
0.01 mS.

Step 3 on ngspice's parts finds the sweep's Cc within 0.5 % at every point,
so the reduction itself holds, and the error lay in the parts. Before the
mends, Yb alone from ngspice takes the error at the strong point from -18.6 %
to -4.7 % (L2), and jf alone to -11.5 %:

===========  ====  =========  ========  ==================  ==================  ========
Feedforward  Band  Schematic  ngspice   Before              Before, Yb from     After
                   (fF)       parts     (model parts)       ngspice             (model parts)
===========  ====  =========  ========  ==================  ==================  ========
design       L2    159.3      -0.1 %    -6.9 %              -0.5 %              -0.1 %
weak         L2    112.5      +0.2 %    -11.3 %             -2.5 %              -0.3 %
strong       L2    76.0       +0.5 %    -18.6 %             -4.7 %              +2.1 %
design       L1    159.5      -0.1 %    -6.7 %              -0.4 %              +0.2 %
weak         L1    110.4      +0.3 %    -11.7 %             -2.7 %              +0.1 %
strong       L1    83.5       +0.5 %    -16.7 %             -4.4 %              +1.6 %
===========  ====  =========  ========  ==================  ==================  ========

Two causes were mended. Yb was short by the base-collector overlap cbco under
Q2's Miller gain, which the device facts now count (see Device facts); this
removes the -7 % that the check showed with almost no feedforward. The rest
grew with P and came from jf, which step 3 took as Mf's gm times its gate
voltage over Q1's gm times its base-emitter voltage. Those currents leave out
what Cbc and Cgd carry and how X's swing moves Q1's and Mf's inputs. Step 3
now takes both currents from the open voltages, as the study does, and agrees
with a sweep of Cc on its own block model within 0.1 % at every point
(``tests/test_step3.py``).

The jf of the block model still lags ngspice's by 4.7 degrees (L2) and 3.6
degrees (L1), because the block model puts Mf's source at ground, where the
schematic has the four CSF capacitors (9.6 pF) and the sink QT. It accounts
for the +2.1 % that remains at the strong point. In a trial copy of the block
model with Mf's source on CSF, run through the study at commit df44280, jf
came within 1.1 % of ngspice and step 3 within 1.0 % of the sweep at every
point. That change was not taken in, because step 5's feedforward gain takes
Mf's current as gm times the gate voltage, which a source off ground no longer
gives. Yd is also about 8 to 10 fF short of capacitance, and taking Yd alone
from ngspice moves Cc by up to 1.3 %.

Checks
------

``scry size`` writes the chip model and the chosen board as an ngspice deck of
R, L, C and a VCCS, runs an sp analysis at each band centre, and fails where
Zin differs by more than 1 % or S11 by more than 0.05 dB from the model. It
also writes the predicted S11 with Ls halved, for the planted fault
``halved_ls``, and, with ``--netlist`` and ``--bench``, runs the sparam
testbench and a port on rfin on the block's schematic at every corner. That
comparison uses the model without the layout's net capacitances, because the
schematic has none, and flags a corner and band where the worst S11 of the
model and the testbench differ by more than 0.5 dB. The flag does not stop the
run. The same run holds step 5's gain and NF against an ac run,
a .noise run and the sparam testbench, at the nominal corner and at slow_hot,
with and without the feedforward, and runs the balance check.

The sizes, the facts and the report are written to a staging folder under
the runs folder and are put in their places only when the network check and
the balance check hold. When a check refuses the sizes, the command leaves
the files as they were, moves the refused ones to
``build/scry/gnss_lna/refused/`` (``--refused``), names both sets of paths
in its message and exits with 1. ``--summary FILE`` writes the result, the
boards that hold, the balance check and the model's predictions for the
schematic as JSON, which ``make spec-variants`` reads
(``doc/spec_variants.rst``).
