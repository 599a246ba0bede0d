First-cut sizes of gnss_lna
===========================

The first cut of gnss_lna follows the two-path topology of the plan: Q1 is an
inductively degenerated common-emitter stage with its emitter on pin e1 and
the off-chip Ls, Q2 is a common-emitter stage with its emitter at vss, both
carry an sg13_lv_nmos cascode with gate at vdd, and Q2's base is driven by Cc
from X (Q1's collector) and by the feedforward device Mf. The values are in
``blocks/gnss_lna/sizes.toml``. This page gives the short hand calculation
behind them and the simulated figures that were used to settle the values
that the hand calculation leaves open. Scry's steps 1 to 5 will replace these
values with computed ones.

Bias
----

iref is sourced into the block and flows through the replica Qr
(npn13G2, Nx = 2, collector tied to its base through RR). Q1 (four units of
Nx = 3, 12 emitters), Q2 (two units, 6 emitters) and Mf's current sink QT
(Nx = 4) take their bases from the same node through RB1, RB2 and RBT.
Each base resistor is scaled by the emitter ratio, so that the drop of the
base current is the same in the replica and in the device it biases:

=========  ===============  =======================
Device     Emitter ratio    Base resistor (rppd)
=========  ===============  =======================
Q1         12 / 2 = 6       RB, 0.5 x 20 um
QT         4 / 2 = 2        RBT = 3 RB, 2 x 30 um
Qr         1                RR = 6 RB, 4 x 30 um
=========  ===============  =======================

With iref = 360 uA the hand estimate is I(Q1) = 6 iref = 2.16 mA,
I(QT) = 2 iref = 0.72 mA, and Q2 a little more than 3 iref because RB2 is
not scaled for its 6 emitters. Adding the cascodes' currents (they carry the
HBT currents) and iref itself gives about 4.4 mA from vdd. The operating
point of ``signoff sim signoff/gnss_lna.toml supply --corner tt --schematic``
gave 2.11 mA in Q1, 1.39 mA in Q2, 0.70 mA in QT and idd_ma = 4.55.

Headroom
--------

X sits at vdd less the cascode's VGS, 0.47 V at tt, so VCE of Q1 is 0.47 V and
its base-collector junction is forward biased by 0.34 V, which npn13G2
tolerates (the plan's budget). The loads drop 1.4 to 2.1 mA over about 60 ohm,
so the outputs sit near 1.07 V and the cascodes have 0.37 to 0.39 V of
VDS - VDsat. Mf's source sits on QT at vdd - VGS(Mf) and its drain load RD
(rppd, 2 x 2 um) leaves it 0.27 V above VDsat.

Input stage
-----------

Scry's steps 1 and 2 now set Cex, Ls and the board network from the
specification (``doc/sizing.rst``). This page keeps the first cut's hand
calculation, from which the other sizes still come.

The total capacitance of the input is CT = Cex + Cpi. Cex is one cap_cmim of
22 x 22 um, 0.73 pF at 1.5 fF/um2. Cpi of Q1 at 2.1 mA is about 0.05 pF, so
CT is about 0.78 pF. This is larger than the 0.51 pF of Eq. 2 at the 1.385 GHz
midpoint (Low-Noise Amplifiers, Section 9.4, and the published Section 2.1),
because a larger CT lowers the reactance to be cancelled and raises IIP3
(design review, findings 7 and 8). Cin is four cap_cmim units of 70 x 70 um,
29 pF, so it stays out of the resonance (finding 8).

The hand formula for the real part of the input impedance,
Re(Zin) = gm Ls / CT + rb + re, gives 78 ohm for gm = 75 mS (four units at
18.7 mS each, from the tt operating point above), CT = 0.78 pF and
Ls = 0.8 nH. The simulated impedance of the schematic at rfin (pads, ESD
diodes and Ls with its Q = 40 resistance included) was 46 - j128 ohm at L2
and 45 - j99 ohm at L1, so the hand formula is off by almost a factor of two.
Scry's step 2 must find the cause of that difference before it sizes Ls.

The extracted block differs again. Cin's bottom plate has about 0.16 pF to
the substrate, and the layout puts it on rfin, where the board network
absorbs it, and not on the base. That shunt capacitance in front of the
device lowers the real part of the impedance seen at rfin to 31 ohm at tt
with Ls = 0.8 nH. The first cut therefore takes Ls and the board network from
the extracted netlist: with Ls = 1.2 nH the extracted block gave
43.6 - j108 ohm at L2 and 42.8 - j86 ohm at L1 at tt, and 36 to 55 ohm of
real part over slow_hot and fast_cold. These came from ac runs of the
extracted netlist of ``signoff run signoff/gnss_lna.toml --only pex`` with
the testbench's pads and Ls, outside the repository.

Input network
-------------

The board network is a series L2 and a parallel L1, C1 between the source and
rfin (the published Eq. 13). Its reactance
X(w) = w L2 + w L1 / (1 - w^2 / wp^2) must cancel the chip's reactance at both
band centres. For a chosen resonator pole wp this is linear in L1 and L2, so
each wp gives one member of the family. The first cut takes the pole at
1.39 GHz, the geometric mean of the two centres, and the extracted chip
reactance at tt above:

=====  ========
Part   Value
=====  ========
L1     0.652 nH
C1     20.1 pF
L2     11.0 nH
Ls     1.2 nH
=====  ========

Every off-chip part has Q = 40 in the benches. The choice of wp with the
least loss among the members that hold S11 at every corner is Scry's step 2.

Cascodes and loads
------------------

The cascodes are 40 um wide with 8 fingers, so their 1/gm (about 66 ohm for
M3) keeps X low and Q1's Miller capacitance small. The gain sets the loads
(finding 9): with a transconductance per side of about 40 mS per volt of EMF
at CT near 1 pF, Av = 4 Gm RL needs RL of at least 31 ohm for 14 dB. The loads
are rppd of 4 x 0.6 um, about 60 ohm with their contact resistance, which
leaves margin for the slow corner and for extraction.

Balance and feedforward
-----------------------

Cc (12 x 12 um, 0.22 pF), CL (10 x 10 um, 0.15 pF), the feedforward
coupling CF1 (1.35 pF) and CF2 (24 fF), RF and RD were set by a short sweep
of the schematic at tt, slow_hot and fast_hot. A larger Cc lowers the noise
figure but moves the output amplitude towards outp. A strong feedforward
path added Mf's own noise, so the first cut keeps it weak (CF2 of 4 x 4 um).
In that sweep, an ac run of a study deck of the core with the same board
network, the amplitude imbalance was 0.2 to 1.9 dB over the corners, which
misses the 0.5 dB stretch row. The study deck is not kept, and the gain bench
that will measure the imbalance on the block is not built yet. Steps 3 to 5 of Scry size Cc, CL and Af
together, and are expected to replace these values.

Simulated first cut
-------------------

The figures of every corner, after extraction, are in the sign-off report
(build/signoff/gnss_lna/report.json) and the rows that miss are in the
pending list. The planted halved-Ls fault (Ls = 0.6 nH, applied to a copy of
the project) is caught by s11_l1 in the sign-off's fault run.
