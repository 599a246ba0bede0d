IM3 and noise by device
=======================

The contribution bench (``scry/contrib.py``) splits two figures of gnss_lna
among the devices that make them, at one corner and band, on an extracted
netlist. The first is the lower IM3 product (2 f1 - f2) of the ip3 bench's
differential output. The second is the output noise of the noise bench at the
band centre, with the NF referred to 290 K. The bench reads the corner's model
sections and parameters from ``signoff/gnss_lna.limits.toml`` and writes the
same header as the sign-off. It takes the circuit around the block from the
ip3 and noise benches in ``build/gnss_lna/``, and it names the extracted
devices after the schematic netlist ``build/gnss_lna/gnss_lna.spice``, which
it matches by model and nets.

Running it
----------

Split the IM3 at slow_cold in the L2 band with -35 dBm tones::

    build/venv/bin/python -m scry.contrib im3 --netlist build/gnss_lna/gnss_lna_wired.spice --corner slow_cold --band l2 --level high

Split the noise at slow_hot in the L1 band::

    build/venv/bin/python -m scry.contrib noise --netlist build/gnss_lna/gnss_lna_wired.spice --corner slow_hot --band l1

``--level low`` takes the ip3 bench's lower level (-45 dBm a tone) and
``--band l1`` or ``l2`` picks the band. The runs go to
``build/contrib/MODE-CORNER-BAND`` (with ``-LEVEL`` for im3) unless you give
``--out``. The tables go to standard output, and the main figures follow them
as ``name = number`` lines (``im3_l2_q2_pct``, ``im3_l2_residual_uv``,
``nf_noise_l1_db`` and the like). Progress goes to standard error. The bench
exits with 1 and a message, and prints no figure, when the netlist is missing
or garbled, when an ngspice run fails, when a vector is missing, or when the
window does not hold whole periods of the tones and products.

Before it runs, the bench holds the extracted netlist to the schematic
netlist group by group. Every device group of the schematic (the Q1 units,
the fingers of M3, the cmim units of CIN and the like) must be matched by
nets with the same number of units of the same size, and every extracted
device must match a group. A netlist with a Q1 unit fewer, or with a finger
of M3 more, is refused with a message that names the group. The schematic
netlist is the reference because it names every device, whereas the sizes
count only the repeated groups. ``make netlist`` holds the repeated units of
that netlist to ``blocks/gnss_lna/sizes.toml`` with ``scry.sizes --netlist``.

An im3 run takes about two minutes, nearly all of it the two-tone transient.
A noise run takes about a second.

How the IM3 split is defined
----------------------------

The bench copies the cell of the extracted netlist and puts a 0 V source in
series with each terminal of every npn13G2 unit of Q1 and Q2 and every finger
of M3, M4 and Mf. The substrate of an npn13G2 and the bulk of an nMOS are left
without a probe, because they serve as the reference terminal. Q2's emitter
sits on vss with its substrate, so it has no probe either. The copy then runs
the ip3 bench's two-tone transient at the chosen band and level, with the
bench's tones, settling time, window, step and options. The coherent spectrum
of the differential output, of each probe current and of every terminal
voltage is taken at f1 and at 2 f1 - f2 as ``scry/ip3.py`` takes it, and the
output passes the same checks of coherence and floor as in the ip3 bench.

For each probed terminal k of a device, the IM3 current that the device
generates itself is::

    g_k = i_k - sum over j of Y_kj v_j

where i_k is the IM3 current into terminal k, v_j is the IM3 voltage at each of
the device's four terminals, and Y_kj is the device's small-signal admittance
at 2 f1 - f2. The admittance comes from an ac run of the device on its own,
with each terminal held at the cell's operating point by a source and one
terminal driven at a time. The bench stops if the device on its own does not
draw the cell's DC terminal currents to within 1e-4.

Each g_k is carried to the output by the transfer H_k, which is the
differential output per ampere drawn from terminal k's node into the reference
node. H_k comes from an ac run of the probed cell at 2 f1 - f2 with a current
source of ac 1 at that terminal, one source at a time. A device's part of the
output IM3 is the complex sum of H_k g_k over its terminals and units. Because
the probes, the admittances and the transfers see the same linear circuit,
the parts of all nonlinear elements add to the output IM3 exactly.

The split leaves out the nonlinear elements that carry no probe. These are the
ESD diodes, QT, the bias replica, and the voltage dependence of the resistors
and MIM capacitors. Their sum and any numerical error stay in the residual
(total less the parts), which the bench prints. A device's generated current
holds every product that its own nonlinearity makes, including the mixing of
second-order products (at f2 - f1 and 2 f1) that reach its terminals from
other devices. IM3 that reaches its terminals from elsewhere is not counted as
its own.

The table gives, for each device:

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - Column
     - Meaning
   * - c/d uA
     - Magnitude of the generated IM3 current at the collector or drain,
       summed over the units. The drain of an nMOS finger is the side at the
       higher voltage.
   * - b/g uA
     - The same at the base or gate.
   * - out uV
     - Magnitude of the device's part of the output IM3.
   * - phase
     - Phase of that part against the total, in degrees.
   * - share %
     - The part's component in phase with the total, over the total, so that
       the shares and the residual add to 100.
   * - c/d %
     - Share of the collector or drain term alone, with its current
       returning through the emitter or source.
   * - f1 c/d uA
     - Current at f1 into the collectors or drains, for reference.

IM3 at slow_cold, L2, -35 dBm
-----------------------------

The run used ``build/gnss_lna/gnss_lna_wired.spice`` of the kept design (Q2
at five units, loads of 4 x 1.4 um), the extracted netlist with the wiring to
the npn13G2 terminals, with tones at 1225 and 1230 MHz. The output holds
166.3 mV at f1 (-11.61 dBm) and 753.3 uV at 1220 MHz (-58.48 dBm), which puts
the lower intercept at -11.57 dBm, as the ip3 bench gives it (-11.56 dBm).

.. list-table::
   :header-rows: 1

   * - Device
     - Units
     - c/d uA
     - b/g uA
     - out uV
     - phase
     - share %
     - c/d %
     - f1 c/d uA
   * - Q1
     - 4
     - 1.072
     - 0.017
     - 147.2
     - 10.6
     - 19.2
     - 15.9
     - 688.9
   * - Q2
     - 5
     - 5.092
     - 0.002
     - 489.6
     - -6.8
     - 64.5
     - 64.1
     - 724.9
   * - M3
     - 8
     - 0.585
     - 0.015
     - 58.7
     - 30.3
     - 6.7
     - 6.3
     - 681.5
   * - M4
     - 8
     - 3.621
     - 0.008
     - 72.9
     - 3.5
     - 9.7
     - 9.5
     - 722.5
   * - Mf
     - 4
     - 0.035
     - 0.000
     - 1.9
     - -121.4
     - -0.1
     - -0.1
     - 65.1
   * - residual
     -
     -
     -
     - 1.5
     - -86.4
     - 0.0
     -
     -
   * - total
     -
     -
     -
     - 753.3
     - 0.0
     - 100.0
     -
     -

Q2 makes 65 % of the output IM3, against 80 % in the first cut (two units,
649.5 of 807.6 uV at -14.39 dBm). Its IM3 collector current fell from 11.1 to
5.1 uA for about the same current at f1, because its bias rose from 1.39 to
2.37 mA. Q1 now gives 19 % and the cascodes 16 %, so a further gain in Q2's
linearity moves IIP3 less than it did. The residual is 1.5 uV.

The IM3 voltages at the inner nodes were:

.. list-table::
   :header-rows: 1

   * - Node
     - f1 (mV)
     - IM3 (uV)
   * - b1
     - 12.109
     - 5.9
   * - e1
     - 6.482
     - 6.2
   * - x
     - 43.242
     - 66.3
   * - b2
     - 8.835
     - 8.3
   * - output
     - 166.256
     - 753.3

How the noise split is defined
------------------------------

The bench runs ``.noise`` at the band centre on the noise bench's own circuit
(the source, board network, pads and output capacitors around x1) with the extracted
netlist in place of the block. The second copy of the block that the noise
bench keeps for its sp run is left out. With a summary of every point,
ngspice 45 lists the output noise density of each noise source (a vector
``onoise_`` followed by the element's name) and of its parts (the same name
with a suffix such as ``_ic`` or ``_thermal``). The bench keeps one vector per
element and stops unless their powers add to the output noise to within
1e-4. It then groups them by the element they sit in, a testbench part or an
element of the cell, which it names after the schematic.

A share is the part of the output noise power, at the circuit temperature of
the corner. The NF is referred to 290 K as the noise bench does it, with
F_T = inoise^2 / (4 k T rsource) and NF = 10 log10(1 + (F_T - 1) T / 290), so
the source's share is 1 / F_T. The board parts are the series resistances of
L1, C1, L2 and Ls that the benches give each part for Q = 40. The extracted
wiring row holds every resistor of the extraction and of the wiring to the
npn13G2 terminals.

Noise at slow_hot, L1
---------------------

The run used ``build/gnss_lna/gnss_lna_wired.spice`` of the kept design at
1575.42 MHz and 85 C. The output noise is 11.15 nV/rtHz, the noise factor at
358.15 K is 1.79, and the NF referred to 290 K is 2.957 dB, the same as the
noise bench's ``nf_noise_l1_db`` at that corner.

.. list-table::
   :header-rows: 1

   * - Source
     - nV/rtHz
     - Share (%)
   * - source (RSRC)
     - 8.334
     - 55.87
   * - L1 loss (RL1)
     - 1.520
     - 1.86
   * - C1 loss (RC1)
     - 1.728
     - 2.40
   * - L2 loss (RL2)
     - 1.945
     - 3.04
   * - Ls loss (RLS)
     - 0.444
     - 0.16
   * - ESD pads
     - 0.130
     - 0.01
   * - Q1
     - 4.204
     - 14.21
   * - Q2
     - 3.590
     - 10.36
   * - load XRL1
     - 1.516
     - 1.85
   * - load XRL2
     - 1.434
     - 1.65
   * - cascode M3
     - 1.106
     - 0.98
   * - cascode M4
     - 0.309
     - 0.08
   * - Mf
     - 0.408
     - 0.13
   * - Mf drain RD
     - 0.314
     - 0.08
   * - Mf feed RF
     - 0.505
     - 0.21
   * - Mf gate RGF
     - 0.785
     - 0.50
   * - Mf tail QT
     - 0.078
     - 0.00
   * - bias RB1
     - 1.143
     - 1.05
   * - bias RB2
     - 0.981
     - 0.77
   * - bias replica (QR, RR, RBT)
     - 0.075
     - 0.00
   * - MIM capacitor loss
     - 0.275
     - 0.06
   * - extracted wiring
     - 2.420
     - 4.71
   * - total
     - 11.150
     - 100.00

After the source, Q1 gives the most noise (14 %), then Q2 (10 %), the board's
L1, C1 and L2 losses (7 %), the extracted wiring (4.7 %) and the two loads
(3.5 %). In the first cut (2.856 dB) the source gave 57.0 %, Q2 8.6 % and the
loads 5.2 %. The longer loads took half of their share off, and the larger Q2
and its wiring added more than that.
