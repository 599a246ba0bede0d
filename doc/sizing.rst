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
                5 search, the gain margin, and the balance check's two
                feedforward points
``step2``       band points, the number of resonator poles tried, the S11
                margin that the model must keep inside the row, the pad
                capacitance of the testbenches
``parts``       the purchasable inductor and capacitor values and their
                tolerance tiers
``parasitics``  the extracted capacitance of rfin, b1, e1, X and Q2's base
``sizes.*``     every size that steps 1 and 2 do not set
==============  ==============================================================

Device facts
------------

Each fact is an ngspice run of one kit device at the design file's bias, at
every locked corner, one ngspice thread a run and one run folder a worker.
The cache ``blocks/gnss_lna/facts.json`` keys each result by the exact deck
that made it, so a change of bias, size, corner or model path runs that deck
again and leaves the rest.

=================  ===========================================================
Element            Facts
=================  ===========================================================
npn13G2 unit       gm, Cpi, Cmu, Cbx (the parasitic base-collector part),
                   Ccs, rb (rbx + rbi), re, fT, from the VBIC operating point
npn13G2 at RF      Cpi and fT from the current gain h21 of the
                   emitter-grounded device at f_mid
sg13_lv_nmos       gm, gmb, gds, Cgs, Cgd, the source junction, Vdsat, and Cox
                   from the PSP oxide thickness
ESD pair           capacitance of diodevdd_2kv and diodevss_2kv at 0 V
cap_cmim           area and perimeter capacitance, from two squares
rppd               resistance of the bias, gate and drain resistors
=================  ===========================================================

For a Q1 unit at tt (0.53 mA), the VBIC operating point reports a Cpi of
11.9 fF, where the device shows 17.3 fF at 1.385 GHz, because its cbe leaves
out the charge that the base-collector voltage moves. The model therefore
takes Cpi from the current gain, and the report lists both. The fT from h21 is
136 GHz, against 183 GHz from the operating-point capacitances. These figures
are those of ``blocks/gnss_lna/facts.json``.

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
(a Miller gain of about 4), Mf's gate behind CF1, Ls with its Q = 40 loss on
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
values). Among the boards that hold, the one with the least loss, the noise
cost 10 log(1 + R/Rs) of the network's series resistance at the worse band
centre, is chosen. If no board holds, ``scry size`` stops and names the best
board and its worst S11.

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
net capacitances, and the shot, channel and resistor noise of each). The part
of the feedforward in quadrature with the Cc path cannot be balanced by Cc,
and takes 1 - sqrt(1 - q^2) off what Cc must carry. The printed Eq. 5 gives a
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
NF, because Mf's own noise grows with Af (Eq. 19). In this mapping the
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

Checks
------

``scry size`` writes the chip model and the chosen board as an ngspice deck of
R, L, C and a VCCS, runs an sp analysis at each band centre, and fails where
Zin differs by more than 1 % or S11 by more than 0.05 dB from the model. It
also writes the predicted S11 with Ls halved, for the planted fault
``halved_ls``, and, with ``--netlist`` and ``--bench``, runs the sparam
testbench and a port on rfin on the block's schematic at every corner. That
comparison uses the model without the layout's net capacitances, because the
schematic has none. The same run holds step 5's gain and NF against an ac run,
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
