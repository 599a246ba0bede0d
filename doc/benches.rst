Testbenches of gnss_lna
=======================

Each testbench is an xschem schematic in ``blocks/gnss_lna/`` that instantiates
the block's symbol and is netlisted to a plain ngspice deck in
``build/gnss_lna/``. A deck reads {vdd} and the locked corner parameters
(band edges, cload, rsource, q_offchip, t_ref and the rest), and takes the
board parts from ``sizes.toml``. It holds no models: ``signoff`` adds the
corner's model sections and runs the deck on the extracted block. Each deck
prints its figures as ``name = number``.

Board and pads
--------------

Every off-chip inductor is an ideal L in series with R = 2 pi fc L / q_offchip,
and C1 has a series R = 1 / (2 pi fc C1 q_offchip), so that each part has
Q = 40 at fc, the centre of the band under test. Each of the pads rfin and e1
is modelled as 30 fF to ground with the kit's 2 kV ESD pair (diodevdd_2kv and
diodevss_2kv), because the kit's bondpad subcircuit is empty. The reference
current iref is a current source from vdd into pin iref, so idd_ma includes
it. None of these parts belongs to the signed-off block.

Built benches
-------------

.. list-table::
   :header-rows: 1
   :widths: 12 38 50

   * - Bench
     - Analysis
     - Prints
   * - sparam
     - ``sp`` with noise, 11 points from each band's lower to upper edge.
       Port 1 is the 50 ohm source in front of the board network. Port 2 is
       outp - outn through an ideal balun into 100 ohm, with cload on each
       output. The deck runs L2, then sets ``band = 1`` with ``alterparam``
       and runs L1, so the board resistances follow the band.
     - s11_l2_db, s11_l1_db (worst, the highest), nf_l2_db, nf_l1_db (worst,
       referred to t_ref by F = 1 + (F_T - 1) T / t_ref), and s21 (least) and
       s22 (highest) of each band for the datasheet.
   * - supply
     - ``op`` with rfin held at 0 V, Ls on e1 and cload on each output.
     - idd_ma, vce_q1, vbc_q1, vce_q2, vbc_q2, and vds_margin_min, the least
       VDS - VDsat of the nMOS devices, which the post script
       ``python3 -m scry.headroom`` reads from the deck's ``show`` table.

The circuit temperature for the 290 K referral is read inside the deck from a
behavioural source with V = temper, so the deck needs no copy of the corner's
temperature. The referral was compared once with a second simulation: a
.noise run of the same extracted netlist at slow_hot and 1575.42 MHz gave a
noise factor of 1.723 at 85 C, which is 2.77 dB when referred to 290 K by
hand, against 2.79 dB from the sparam bench on that netlist (a study deck
outside the repository, before the wiring of b1 and e1 was widened). The
noise bench will make this comparison at every sign-off.

Benches not built yet
---------------------

These are rows of ``signoff/pending`` until they exist. Each must hold the rule
given here.

.. list-table::
   :header-rows: 1
   :widths: 12 88

   * - Bench
     - Rule
   * - gain
     - ac with the 50 ohm source and cload on each output. The gain is the
       differential output over half the source EMF, worst of at least five
       points a band. It also prints amplitude and phase imbalance in each band,
       over 30 fixed-seed mismatch samples at tt as well, and notch_depth_db.
   * - noise
     - .noise at one point a band. Its NF, referred to t_ref, is held against
       the sparam bench's NF tightly enough to catch a factor of 2 or a wrong
       temperature.
   * - ip3
     - Transient two-tone at ip3_pin_dbm and ip3_pin_low_dbm, with a coherent
       FFT over whole periods of the 5 MHz bin. IIP3 is computed from each of
       the two IM3 products of a band (2 f1 - f2 and 2 f2 - f1), and the lower
       of the two is printed. The slope check between the two levels applies
       to both products.
   * - stability
     - sp from k_f_lo to k_f_hi. k_min and mu_min are the least values, over
       every frequency, of two two-ports: rfin to the differential output and
       rfin to the common-mode output of the pair. Both are judged by the k
       and mu rows, so a common-mode instability fails the sign-off.
