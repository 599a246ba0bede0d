# Scry sizing report: gnss_lna

Written by `make size`. Device facts are ngspice runs of the kit's models at the bias of the design file, at the corners tt, slow_cold, slow_hot, fast_cold and fast_hot of gnss_lna.limits.toml; every figure below comes from that run.

## Device facts at bias

Q1 is 4 units of npn13G2 Nx=3 at 2.085 mA in all and VCE 0.461 V; the values are per unit. M3 is the cascode at Q1's current.

The operating point's cbe reads low at RF, so the model takes Cpi from the current gain h21 of the emitter-grounded unit at 1.385 GHz; fT is given both ways.

| corner | gm (mS) | cbe op (fF) | Cpi from h21 (fF) | Cmu (fF) | rb (ohm) | re (ohm) | fT op (GHz) | fT from h21 (GHz) | M3 gm (mS) | M3 Cgs (fF) | M3 Cgd (fF) | M3 gds (mS) | ESD pair (fF) | cmim (fF/um2) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 18.5 | 11.9 | 15.5 | 6.09 | 32.3 | 9.51 | 163 | 135 | 15.1 | 34.8 | 18.1 | 0.992 | 54.7 | 1.5 |
| slow_cold | 24.1 | 14.2 | 19.9 | 6.48 | 33.8 | 13.4 | 185 | 144 | 15.9 | 35.4 | 17.8 | 0.859 | 51.6 | 1.65 |
| slow_hot | 15.3 | 13.4 | 17.6 | 6.99 | 38.2 | 11.2 | 120 | 97 | 13.7 | 33.8 | 17.4 | 0.973 | 57.1 | 1.65 |
| fast_cold | 24.1 | 10.4 | 13.7 | 5.37 | 26.6 | 7.72 | 242 | 200 | 16.2 | 36.8 | 18.9 | 0.938 | 51.6 | 1.35 |
| fast_hot | 15.3 | 9.82 | 12.2 | 5.7 | 30.1 | 6.44 | 157 | 136 | 14.3 | 34.8 | 18.3 | 1.07 | 57.1 | 1.35 |

## Step 1: noise-optimal input capacitance

The published Eq. 1 gives the noise-optimal width of a MOSFET at constrained power (Low-Noise Amplifiers, Eq. 9.11), and Eq. 2 its gate capacitance, which sets the target CT. Q1 is an HBT, so Cex makes up the difference between CT and Q1's own Cpi.

| quantity | equation | value | simulated or note |
|---|---|---|---|
| f_mid | design choice (published Section 2.1) | 1.385 GHz |  |
| Cox | 3.9 e0 / tox of sg13_lv_nmos (PSP) | 15.4 fF/um2 |  |
| W | 1 / (3 w L Cox Rs) | 382.3 um |  |
| CT optimum | 2/3 Cox W L | 510.7 fF | PSP Cgs of the same device: 241.1 fF |
| CT | 1.5 x CT optimum (design choice) | 766.1 fF | 1.5 times the noise optimum |
| Cpi of Q1 | from h21 at bias, all units | 62 fF | operating point cbe: 47.59 fF |
| Cex | CT - Cpi | 704.1 fF | drawn 21.6 x 21.6 um: 703.3 fF (cap_cmim at tt) |

## Step 2: dual-band input network

The board is a parallel L1, C1 resonator in series with L2 (published Eq. 13). For each resonator pole between the bands, L1 and L2 cancel the chip's reactance at both band centres, and Ls is set so that the real input resistance, rb, re and every Q = 40 loss counted, averages 50 ohm over the two centres at tt. The chip is modelled with its pads, ESD pair, Cin, the bias resistor, Cmu into the cascode's source, Mf's gate and the layout's net capacitances. Each member is rounded to its purchasable neighbours, and a board holds only where S11 stays at or under -10.5 dB (the row's limit less the design margin) at every band point, every corner and every tolerance extreme. The least-loss board that holds is chosen.

Members of the family (every few poles):

| pole (GHz) | L1 (nH) | C1 (pF) | L2 (nH) | Ls (nH) | loss (dB) |
|---|---|---|---|---|---|
| 1.241 | 0.586 | 28.1 | 8.92 | 0.201 | 4.13 |
| 1.265 | 0.431 | 36.8 | 9.14 | 1.01 | 2.04 |
| 1.289 | 0.489 | 31.2 | 9.57 | 1.2 | 1.35 |
| 1.314 | 0.558 | 26.3 | 9.95 | 1.28 | 1.00 |
| 1.338 | 0.613 | 23.1 | 10.3 | 1.32 | 0.79 |
| 1.362 | 0.648 | 21.1 | 10.7 | 1.34 | 0.65 |
| 1.387 | 0.661 | 19.9 | 11 | 1.34 | 0.57 |
| 1.411 | 0.653 | 19.5 | 11.3 | 1.33 | 0.68 |
| 1.435 | 0.626 | 19.6 | 11.6 | 1.31 | 0.83 |
| 1.46 | 0.581 | 20.5 | 11.9 | 1.27 | 1.02 |
| 1.484 | 0.522 | 22 | 12.1 | 1.21 | 1.30 |
| 1.508 | 0.459 | 24.3 | 12.3 | 1.09 | 1.74 |
| 1.533 | 0.414 | 26.1 | 12.2 | 0.851 | 2.51 |
| 1.557 | 0.507 | 20.6 | 11.8 | 0.12 | 4.29 |

Chosen board: 2 of 122 purchasable boards hold. The published Eq. 13 column resonates CT = 766.1 fF alone at the same pole, with no pads, Cmu or Ls.

| part | family member | purchasable | tolerance | published Eq. 13 |
|---|---|---|---|---|
| L1 | 0.5847 nH | 0.5 nH | +/-0.05 nH | 0.9063 nH |
| C1 | 24.7 pF | 27 pF | +/-0.54 pF | 15.93 pF |
| L2 | 10.11 nH | 11 nH | +/-0.22 nH | 15.51 nH |
| Ls | 1.303 nH | 1.4 nH | +/-0.1 nH | not in Eq. 13 |

Loss of the network: 0.52 dB at the worse band centre. Worst S11 with the tolerances: -10.87 dB in L2 (fast_cold, 1217.37 MHz) and -10.88 dB in L1 (slow_hot, 1585.65 MHz).

![S11 of the step 2 model](gnss_lna_s11.png)

### The model against an ngspice sp of the same network

The network of the model, written as R, L, C and a VCCS, simulated by ngspice (sp) at tt. The check fails beyond 1 % in Zin or 0.05 dB in S11.

| band | MHz | Zin model (ohm) | Zin ngspice (ohm) | difference | S11 model (dB) | S11 ngspice (dB) | check |
|---|---|---|---|---|---|---|---|
| L2 | 1227.6 | 45.2 - j108.0 | 45.2 - j108.0 | 0.000 % | -26.552 | -26.552 | holds |
| L1 | 1575.42 | 44.2 - j87.9 | 44.2 - j87.9 | 0.000 % | -24.165 | -24.165 | holds |

### Prediction for the planted fault halved_ls

Worst S11 of the model with exact part values, with Ls = 1.4 nH and with half of it.

| corner | L2, Ls (dB) | L2, Ls / 2 (dB) | L1, Ls (dB) | L1, Ls / 2 (dB) |
|---|---|---|---|---|
| tt | -22.85 | -12.20 | -21.94 | -9.76 |
| slow_cold | -23.36 | -12.85 | -19.29 | -9.67 |
| slow_hot | -19.99 | -10.02 | -13.91 | -7.52 |
| fast_cold | -13.51 | -14.54 | -18.32 | -14.22 |
| fast_hot | -17.10 | -10.71 | -25.22 | -9.91 |

## Step 2 against the schematic

The sparam testbench and a port on rfin, run on the block's schematic at every corner. The model column leaves out the layout's net capacitances, which the schematic does not have, so it predicts the schematic; the board was sized with them. A row is flagged where the worst S11 of the model and the schematic differ by more than 0.5 dB; the flag does not stop the run.

| corner | band | worst S11 model (dB) | worst S11 schematic (dB) | difference (dB) | Zin model (ohm) | Zin schematic (ohm) | NF schematic (dB) | check |
|---|---|---|---|---|---|---|---|---|
| tt | L2 | -9.19 | -9.19 | -0.00 | 79.8 - j133.2 | 79.5 - j132.5 | 1.69 | holds |
| tt | L1 | -11.26 | -11.31 | +0.04 | 79.0 - j104.8 | 78.7 - j104.1 | 1.78 | holds |
| slow_cold | L2 | -9.77 | -9.78 | +0.01 | 84.5 - j123.0 | 84.1 - j122.3 | 1.41 | holds |
| slow_cold | L1 | -10.87 | -10.93 | +0.06 | 84.0 - j97.4 | 83.5 - j96.6 | 1.53 | holds |
| slow_hot | L2 | -12.89 | -13.09 | +0.20 | 63.9 - j119.6 | 62.9 - j118.6 | 2.15 | holds |
| slow_hot | L1 | -16.05 | -16.45 | +0.40 | 63.0 - j92.5 | 62.1 - j91.6 | 2.33 | holds |
| fast_cold | L2 | -6.55 | -6.56 | +0.01 | 106.9 - j150.1 | 105.8 - j149.4 | 1.29 | holds |
| fast_cold | L1 | -7.63 | -7.71 | +0.08 | 105.7 - j121.5 | 104.4 - j120.6 | 1.30 | holds |
| fast_hot | L2 | -7.95 | -7.91 | -0.04 | 77.3 - j145.9 | 77.3 - j145.3 | 1.95 | holds |
| fast_hot | L1 | -10.68 | -10.65 | -0.03 | 76.4 - j114.5 | 76.3 - j114.0 | 1.99 | holds |

## Steps 3 to 5: balance, load capacitor and feedforward

Q2's base takes the signal along two paths: Cc from X, and Mf from Q1's base through RF and CF2. P is the part of |outn| that the feedforward alone gives at outp, with Cc loading both nodes. Step 3 sets Cc so that its path carries the remaining 1 - P (Eq. 3), from a balance derived with sympy from the node equations of X, Q2's base and Mf's drain, whose admittances are read from the block model with Cc and CF2 left out. The part of the feedforward in quadrature with the Cc path takes 1 - sqrt(1 - q^2) off what Cc must carry. The published Eq. 5 is evaluated beside it with Q1's gm for gm1, M3's Cgs for Cgs3 and Q2's Cpi for Cgs2.

Cc, CL and CF2 are drawn 12, 10 and 4 um wide, and the steps set their lengths. Step 3 at the nominal corner, with the final CL and CF2:

| band | P | P in phase | Cc, step 3 | Cc, published Eq. 5 |
|---|---|---|---|---|
| L2 | 0.072 | 0.060 | 141.7 fF | -35.9 fF |
| L1 | 0.078 | 0.059 | 142.2 fF | -35.8 fF |

Cc is drawn for the mean of the two bands, 7.8 um long. Eq. 5 as printed gives a negative Cc (design review finding 5).

### Step 4: CL

Section 2.3.1 adds CL to cut the share Cc / (Cgs2 + Cc) of Q1's noise that reaches the right-hand side. Re-derived for Q2's base with the balance held, that share is pinned: Q2 must carry as much signal whatever CL is, so Cc grows with CL and Q1's collector noise reaches Q2 in the same proportion as the signal. What CL still moves is X's impedance, Q1's Miller capacitance, the gain and the noise of the other devices. Step 4 therefore takes the CL with the least worst-case NF of the block model over every corner and both band centres, with Cc re-balanced at each CL and the least gain kept at 17 dB or more.

| CL length (um) | Cc length (um) | worst NF (dB) | least gain (dB) |  |
|---|---|---|---|---|
| 4 | 4.7 | 2.717 | 24.54 |  |
| 7.25 | 5.45 | 2.666 | 24.51 |  |
| 10.55 | 6.25 | 2.635 | 24.50 |  |
| 13.8 | 7 | 2.623 | 24.48 |  |
| 17.1 | 7.8 | 2.617 | 24.47 | chosen |
| 20.35 | 8.55 | 2.618 | 24.44 |  |
| 23.65 | 9.35 | 2.621 | 24.43 |  |
| 26.9 | 10.1 | 2.627 | 24.40 |  |
| 30.2 | 10.9 | 2.633 | 24.39 |  |
| 33.45 | 11.65 | 2.641 | 24.37 |  |
| 36.75 | 12.45 | 2.648 | 24.35 |  |
| 40 | 13.2 | 2.657 | 24.33 |  |

### Step 5: feedforward gain

Q1's collector noise reaches Q2's base through Cc from X, and reaches Q1's base through Ls and CT with the opposite sign to the signal. Af, the voltage gain from Q1's base to Q2's base through Mf, RF and CF2, cancels it at Q2's base when Af = -v(b2) / v(b1) for that noise (the published Eq. 14 at Q2's base). A larger Af also brings more of Mf's own noise (Eq. 19), so step 5 searches CF2 up to the cancelling Af for the least worst-case NF.

| band | Af that cancels | Af of the design | phase apart | Q1 noise at Q2's base removed |
|---|---|---|---|---|
| L2 | 0.939 at -161 deg | 0.047 at 165 deg | 33 deg | +4.1 % |
| L1 | 0.769 at -144 deg | 0.046 at 164 deg | 52 deg | +3.5 % |

The feedforward reaches Q2's base through CF2 at a phase apart from the cancelling one, so even at the cancelling magnitude the sine of that angle of Q1's noise stays at Q2's base.

| CF2 length (um) | Cc length (um) | Af | worst NF (dB) | least gain (dB) |  |
|---|---|---|---|---|---|
| 4 | 7.8 | 0.047 | 2.617 | 24.47 | chosen |
| 7.25 | 7.5 | 0.086 | 2.636 | 24.48 |  |
| 10.55 | 7.15 | 0.121 | 2.695 | 24.49 |  |
| 13.8 | 6.85 | 0.152 | 2.771 | 24.50 |  |
| 17.1 | 6.5 | 0.181 | 2.865 | 24.48 |  |
| 20.35 | 6.2 | 0.205 | 2.959 | 24.47 |  |
| 23.65 | 5.9 | 0.227 | 3.055 | 24.46 |  |
| 26.9 | 5.7 | 0.246 | 3.136 | 24.48 |  |
| 30.2 | 5.45 | 0.264 | 3.223 | 24.45 |  |
| 33.45 | 5.25 | 0.279 | 3.299 | 24.44 |  |
| 36.75 | 5.1 | 0.293 | 3.366 | 24.43 |  |
| 40 | 4.95 | 0.305 | 3.429 | 24.41 |  |

Steps 3 to 5 settled after 2 passes.

### Estimates of the block model, with the layout's net capacitances

The published Eq. 20 sums channel and induced gate noise of MOSFETs, which the HBTs do not have, so the NF estimate is re-derived as the noise of the block model: the thermal noise of every resistor and loss, the shot noise of each HBT's base and collector currents and the channel noise of each sg13_lv_nmos at its operating point, each carried to the differential output. Gain is the differential output into cload over half the source EMF, and NF is referred to 290 K, at each band centre.

| corner | band | gain (dB) | NF (dB) | NF without feedforward (dB) | outp over outn (dB) |
|---|---|---|---|---|---|
| tt | L2 | 27.92 | 1.599 | 1.636 | +0.01 |
| tt | L1 | 25.69 | 1.890 | 1.937 | -0.01 |
| slow_cold | L2 | 29.33 | 1.299 | 1.334 | +0.91 |
| slow_cold | L1 | 27.04 | 1.575 | 1.622 | +0.90 |
| slow_hot | L2 | 26.80 | 2.154 | 2.208 | -0.66 |
| slow_hot | L1 | 24.47 | 2.617 | 2.686 | -0.69 |
| fast_cold | L2 | 29.38 | 1.130 | 1.150 | +1.20 |
| fast_cold | L1 | 27.25 | 1.273 | 1.299 | +1.19 |
| fast_hot | L2 | 26.72 | 1.823 | 1.857 | -0.65 |
| fast_hot | L1 | 24.56 | 2.100 | 2.143 | -0.67 |

## Step 5's estimates against ngspice

The block model without the layout's net capacitances, against the schematic: gain from an ac run (output over half the EMF), NF from a .noise run at the band centre (referred to 290 K as the testbench does) and the sparam testbench's worst NF in the band. The published Eq. 21 is given beside the gain.

| corner | feedforward | band | gain model (dB) | gain ac (dB) | NF model (dB) | NF .noise (dB) | NF sp, worst in band (dB) |
|---|---|---|---|---|---|---|---|
| tt | with | L2 | 28.03 | 28.05 | 1.566 | 1.648 | 1.694 |
| tt | with | L1 | 26.03 | 26.05 | 1.678 | 1.764 | 1.780 |
| tt | without | L2 | 27.93 | 27.96 | 1.595 | 1.673 | 1.720 |
| tt | without | L1 | 25.94 | 25.97 | 1.707 | 1.795 | 1.810 |
| slow_hot | with | L2 | 27.26 | 27.03 | 2.001 | 2.088 | 2.147 |
| slow_hot | with | L1 | 25.18 | 24.94 | 2.211 | 2.321 | 2.331 |
| slow_hot | without | L2 | 27.14 | 26.92 | 2.043 | 2.130 | 2.189 |
| slow_hot | without | L1 | 25.08 | 24.85 | 2.257 | 2.372 | 2.381 |

The published Eq. 21 gives L2 43.5 dB, L1 40.4 dB at tt with the same values.

## Balance check

Cc swept on the schematic at the nominal corner, at the design's feedforward and at two more feedforward points of the design file, one on either side of P = 0.5, and the Cc at which |outp| = |outn| found at each band centre. Step 3 (on the block model without the layout's net capacitances) must find it within 20 %.

| feedforward | band | P | Cc, step 3 (fF) | Cc, schematic (fF) | difference | check |
|---|---|---|---|---|---|---|
| design | L2 | 0.08 | 131.4 | 131.3 | +0.1 % | holds |
| design | L1 | 0.09 | 131.8 | 131.3 | +0.3 % | holds |
| weak | L2 | 0.47 | 81.14 | 81.45 | -0.4 % | holds |
| weak | L1 | 0.47 | 78.14 | 78.03 | +0.1 % | holds |
| strong | L2 | 0.76 | 40.25 | 39.91 | +0.9 % | holds |
| strong | L1 | 0.67 | 48.02 | 47.13 | +1.9 % | holds |
