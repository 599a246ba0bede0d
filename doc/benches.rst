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
     - ``op`` with rfin held at 0 V, Ls on e1 and cload on each output. The
       deck writes every node voltage to ``supply_op.txt`` and lists the
       nMOS devices with ``show n : vds vdss``.
     - idd_ma from the deck. From the post script ``python -m
       scry.headroom``: vce_q1 and vce_q2, the least VCE over the
       npn13G2 units of Q1 and Q2; vbc_q1 and vbc_q2, the greatest VBC over
       the same units; vds_margin_min, the least VDS - VDsat of the nMOS
       devices.

The circuit temperature for the 290 K referral is read inside the deck from a
behavioural source with V = temper, so the deck needs no copy of the corner's
temperature. The referral was compared once with a second simulation: a
.noise run of the same extracted netlist at slow_hot and 1575.42 MHz gave a
noise factor of 1.723 at 85 C, which is 2.77 dB when referred to 290 K by
hand, against 2.79 dB from the sparam bench on that netlist (a study deck
outside the repository, before the wiring of b1 and e1 was widened). The
noise bench makes this comparison at every corner of every sign-off.

Headroom
--------

The headroom script reads the run folder of the supply bench: the deck that
ran (``run.sp``) with the netlist it includes, the log and
``supply_op.txt``. The devices come from that netlist, so the script holds
on the schematic and on the extracted netlist, where ``signoff`` renumbers
them.

Q1 is every npn13G2 of gnss_lna with its collector on net x, and Q2 every
one with its collector on net y. On the schematic the units sit on the label
nodes. On the wired netlist each unit has its own nodes (``x__hbt1``,
``e1__hbt1`` and so on) behind the measured wiring of ``layout/wire_r.py``,
and VCE and VBC are read there, so the drop across that wiring is included.

vds_margin_min needs a vds and vdss column for every sg13_lv_nmos of the
netlist. The script fails, with a message and exit code 1, when the log
lacks a device, lists a device twice, lists an nMOS that the netlist does
not hold, has a line with an ngspice error anywhere, or has a table with a
row missing, garbled or running on. It also fails when the netlist has no
unit of Q1 or Q2, or when ``supply_op.txt`` lacks one of their terminals.

The wiring moves the VCE figures at slow_hot as follows (``signoff sim
signoff/gnss_lna.toml supply --corner slow_hot``, with and without
``--schematic``, before and after the change to the terminals). On the
wired netlist the least unit of Q1 is 3.8 mV under the label nodes, and
the least unit of Q2 is 1.0 mV under them. The Q1 figure agrees with
a reading of ``supply_op.txt`` of that run, x__hbt4 - e1__hbt4 = 0.42334 -
0.00281 = 0.42053 V. vds_margin_min was 0.25015 V on
the wired netlist and 0.26047 V on the schematic in both runs.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Netlist
     - vce_q1 at the labels (V)
     - vce_q1 at the units (V)
     - vce_q2 at the labels (V)
     - vce_q2 at the units (V)
   * - schematic
     - 0.43153
     - 0.43153
     - 0.42017
     - 0.42017
   * - wired
     - 0.42431
     - 0.42053
     - 0.40883
     - 0.40781

Gain, noise, ip3 and stability
------------------------------

.. list-table::
   :header-rows: 1
   :widths: 12 38 50

   * - Bench
     - Analysis
     - Prints
   * - gain
     - ``ac`` from a 1 V source behind rsource through the board network,
       cload on each output, 11 points from each band's lower to upper edge
       with the board's R at that band's centre, then 161 points between
       the bands with the R at the mean of the two centres. The gain is the
       differential output over half the source EMF.
     - av_l2_db, av_l1_db (worst, the least), amp_imbalance_l2_db and
       amp_imbalance_l1_db (the largest |outp| over |outn| in dB),
       phase_imbalance_l2_deg and phase_imbalance_l1_deg (the largest error
       from 180 degrees), and notch_depth_db, the lower of the two in-band
       gains less the least gain between the bands. The sign-off also runs
       it over 30 fixed-seed mismatch samples at tt for the imbalance rows.
   * - noise
     - Two copies of the block in one deck, each on its own board, pads and
       Ls: ``.noise`` of v(outp, outn) from the plain source on the first,
       and ``sp`` with the ports of the sparam bench on the second, both at
       each band centre.
     - nf_noise_l2_db and nf_noise_l1_db (from .noise, F = inoise^2 /
       (4 k T rsource), referred to t_ref as the sparam bench does),
       nf_sp_l2_db and nf_sp_l1_db (from sp at the same point), and
       nf_gap_l2_db and nf_gap_l1_db, their difference. The project's rows
       nf_noise_l2 and nf_noise_l1 hold the gap within 0.15 dB at every
       corner, which a factor of 2 in noise power (3 dB) or a missing
       temperature referral (0.4 dB at 85 C) would break.
   * - ip3
     - Transient of two tones from the source, ip3_l*_f1 and ip3_l*_f2, each
       of ip3_pin_dbm and then ip3_pin_low_dbm of available power, in each
       band with the board's R at its centre. Each run settles for 200 ns
       and then records a 200 ns window, whole periods of the 5 MHz bin, at
       a 10 ps step (method gear, reltol 1e-4); the deck writes the window
       of v(outp) and v(outn) to ip3_BAND_LEVEL.raw, together with the
       two source EMFs, v(src) - v(tone) for f1 and v(tone) for f2. The
       post script ``python -m scry.ip3`` takes a coherent FFT of the
       differential output and checks the window, the noise floor under
       each product and the slopes. It also takes each tone's available
       power from its EMF and fails where it lies more than 0.1 dB from
       the level that the sign-off gives the script (SIGNOFF_IP3_PIN_DBM
       and SIGNOFF_IP3_PIN_LOW_DBM), because the intercept is computed
       from that level.
     - iip3_l2_dbm and iip3_l1_dbm, the lower of the two IM3 products' IIP3
       at ip3_pin_dbm, IIP3 = Pin + (tone - IM3) / 2, with 2 f1 - f2
       against f1 and 2 f2 - f1 against f2; each product's own figure; the
       slope of each product (2.5 to 3.5) and of each tone (0.8 to 1.2)
       between the two levels; each product's IIP3 at ip3_pin_low_dbm. A
       slope out of its range fails the run, also where the bent product is
       the better one.
   * - stability
     - ``sp`` of a three-port: port 1 at the source, port 2 the differential
       output (2 rsource) and port 3 the common-mode output (rsource / 2),
       through an ideal mixed-mode transformer AC-coupled to the outputs,
       from a little below k_f_lo to k_f_hi, 50 points a decade. The board
       takes the lower of each part's two resistances (the inductors' at
       L2's centre, C1's at L1's centre). The deck writes the S-parameters
       to stability.raw, and ``python -m scry.stability`` reads them.
     - k_min and mu_min, the least Rollett K and Edwards-Sinsky mu from
       k_f_lo to k_f_hi over both two-ports, rfin to the differential
       output and rfin to the common-mode output, so that a common-mode
       instability fails the rows; and each two-port's least K and mu with
       its frequency.

The step and settling of the ip3 bench come from one extracted run at
slow_cold (``signoff sim`` and decks built from it, outside the
repository): the four runs took 184 s at a 10 ps step with 200 ns of
settling. A 20 ps step gave IIP3 0.15 to 0.22 dB higher, and 50 ns of
settling at 20 ps moved it by about 0.1 dB, so the bench keeps 10 ps and
200 ns.

The tones that the deck records lay within 0.011 dB of ip3_pin_dbm and
ip3_pin_low_dbm in two runs of ``signoff sim signoff/gnss_lna.toml ip3``, at
tt with ``--schematic`` and at slow_hot on the wired netlist, well inside
the 0.1 dB that the post script allows.

Layout rule benches
-------------------

Two benches of the sign-off run a script of the project's own once on the
built GDS rather than a deck at each corner: lu_b (``layout/lu_b.py``) and
wide_space (``layout/wide_space.py``). Each prints ``violations``, which the
rows lu_b and wide_space hold at 0, and the worst distance with its place.
``doc/layout.rst`` describes what they measure.
