# Scry sizing report: gnss_lna

Written by `make size`. Device facts are ngspice runs of the kit's models at the bias of the design file, at every locked corner; every figure below comes from that run.

## Device facts at bias

Q1 is 4 units of npn13G2 Nx=3 at 2.11 mA in all and VCE 0.466 V; the values are per unit. M3 is the cascode at Q1's current.

The operating point's cbe reads low at RF, so the model takes Cpi from the current gain h21 of the emitter-grounded unit at 1.385 GHz; fT is given both ways.

| corner | gm (mS) | cbe op (fF) | Cpi from h21 (fF) | Cmu (fF) | rb (ohm) | re (ohm) | fT op (GHz) | fT from h21 (GHz) | M3 gm (mS) | M3 Cgs (fF) | M3 Cgd (fF) | M3 gds (mS) | ESD pair (fF) | cmim (fF/um2) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 18.7 | 11.9 | 17.3 | 4.31 | 32.3 | 9.51 | 183 | 136 | 15.3 | 34.5 | 17.7 | 0.884 | 54.7 | 1.5 |
| slow_cold | 24.3 | 14.2 | 21.8 | 4.7 | 35.9 | 12.1 | 205 | 145 | 16 | 35.2 | 17.5 | 0.769 | 51.6 | 1.65 |
| slow_hot | 15.5 | 13.5 | 19.4 | 5.19 | 36.4 | 12.1 | 132 | 97.8 | 13.9 | 33.5 | 17 | 0.863 | 57.1 | 1.65 |
| fast_cold | 24.3 | 10.5 | 15.6 | 3.59 | 28.3 | 6.94 | 275 | 202 | 16.4 | 36.5 | 18.6 | 0.839 | 51.6 | 1.35 |
| fast_hot | 15.5 | 9.86 | 14.1 | 3.91 | 28.7 | 6.94 | 179 | 137 | 14.4 | 34.5 | 18 | 0.951 | 57.1 | 1.35 |

## Step 1: noise-optimal input capacitance

The published Eq. 1 gives the noise-optimal width of a MOSFET at constrained power (Low-Noise Amplifiers, Eq. 9.11), and Eq. 2 its gate capacitance, which sets the target CT. Q1 is an HBT, so Cex makes up the difference between CT and Q1's own Cpi.

| quantity | equation | value | simulated or note |
|---|---|---|---|
| f_mid | design choice (published Section 2.1) | 1.385 GHz |  |
| Cox | 3.9 e0 / tox of sg13_lv_nmos (PSP) | 15.4 fF/um2 |  |
| W | 1 / (3 w L Cox Rs) | 382.3 um |  |
| CT optimum | 2/3 Cox W L | 510.7 fF | PSP Cgs of the same device: 237.1 fF |
| CT | 1.5 x CT optimum (design choice) | 766.1 fF | 1.5 times the noise optimum |
| Cpi of Q1 | from h21 at bias, all units | 69.36 fF | operating point cbe: 47.77 fF |
| Cex | CT - Cpi | 696.7 fF | drawn 21.5 x 21.5 um: 696.8 fF (cap_cmim at tt) |

## Step 2: dual-band input network

The board is a parallel L1, C1 resonator in series with L2 (published Eq. 13). For each resonator pole between the bands, L1 and L2 cancel the chip's reactance at both band centres, and Ls is set so that the real input resistance, rb, re and every Q = 40 loss counted, averages 50 ohm over the two centres at tt. The chip is modelled with its pads, ESD pair, Cin, the bias resistor, Cmu into the cascode's source, Mf's gate and the layout's net capacitances. Each member is rounded to its purchasable neighbours, and a board holds only where S11 stays at or under -10.5 dB (the row's limit less the design margin) at every band point, every corner and every tolerance extreme. The least-loss board that holds is chosen.

Members of the family (every few poles):

| pole (GHz) | L1 (nH) | C1 (pF) | L2 (nH) | Ls (nH) | loss (dB) |
|---|---|---|---|---|---|
| 1.241 | 0.6 | 27.4 | 9.14 | 0.165 | 4.20 |
| 1.265 | 0.441 | 35.9 | 9.34 | 0.968 | 2.08 |
| 1.289 | 0.501 | 30.4 | 9.78 | 1.16 | 1.38 |
| 1.314 | 0.572 | 25.7 | 10.2 | 1.24 | 1.02 |
| 1.338 | 0.628 | 22.5 | 10.5 | 1.28 | 0.81 |
| 1.362 | 0.664 | 20.6 | 10.9 | 1.3 | 0.67 |
| 1.387 | 0.677 | 19.4 | 11.2 | 1.3 | 0.58 |
| 1.411 | 0.67 | 19 | 11.5 | 1.29 | 0.69 |
| 1.435 | 0.641 | 19.2 | 11.9 | 1.27 | 0.84 |
| 1.46 | 0.595 | 20 | 12.1 | 1.23 | 1.04 |
| 1.484 | 0.535 | 21.5 | 12.4 | 1.16 | 1.33 |
| 1.508 | 0.47 | 23.7 | 12.5 | 1.05 | 1.78 |
| 1.533 | 0.424 | 25.4 | 12.5 | 0.812 | 2.56 |
| 1.557 | 0.519 | 20.1 | 12.1 | 0.0845 | 4.36 |

Chosen board: 1 of 150 purchasable boards hold. The published Eq. 13 column resonates CT = 766.1 fF alone at the same pole, with no pads, Cmu or Ls.

| part | family member | purchasable | tolerance | published Eq. 13 |
|---|---|---|---|---|
| L1 | 0.6053 nH | 0.6 nH | +/-0.05 nH | 0.9196 nH |
| C1 | 23.76 pF | 22 pF | +/-0.44 pF | 15.64 pF |
| L2 | 10.37 nH | 11 nH | +/-0.22 nH | 15.57 nH |
| Ls | 1.266 nH | 1.2 nH | +/-0.1 nH | not in Eq. 13 |

Loss of the network: 0.53 dB at the worse band centre. Worst S11 with the tolerances: -11.48 dB in L2 (fast_cold, 1217.37 MHz) and -10.87 dB in L1 (slow_hot, 1585.65 MHz).

![S11 of the step 2 model](gnss_lna_s11.png)

### The model against an ngspice sp of the same network

The network of the model, written as R, L, C and a VCCS, simulated by ngspice (sp) at tt. The check fails beyond 1 % in Zin or 0.05 dB in S11.

| band | MHz | Zin model (ohm) | Zin ngspice (ohm) | difference | S11 model (dB) | S11 ngspice (dB) | check |
|---|---|---|---|---|---|---|---|
| L2 | 1227.6 | 40.5 - j108.6 | 40.5 - j108.6 | 0.000 % | -26.840 | -26.840 | holds |
| L1 | 1575.42 | 39.6 - j87.4 | 39.6 - j87.4 | 0.000 % | -26.858 | -26.858 | holds |

### Prediction for the planted fault halved_ls

Worst S11 of the model with exact part values, with Ls = 1.2 nH and with half of it.

| corner | L2, Ls (dB) | L2, Ls / 2 (dB) | L1, Ls (dB) | L1, Ls / 2 (dB) |
|---|---|---|---|---|
| tt | -22.91 | -10.90 | -24.28 | -10.00 |
| slow_cold | -25.74 | -11.69 | -23.19 | -10.32 |
| slow_hot | -16.88 | -9.06 | -14.59 | -7.87 |
| fast_cold | -14.55 | -13.02 | -17.19 | -14.01 |
| fast_hot | -16.33 | -9.60 | -21.05 | -9.76 |

## Step 2 against the schematic

The sparam testbench and a port on rfin, run on the block's schematic at every corner. The model column leaves out the layout's net capacitances, which the schematic does not have, so it predicts the schematic; the board was sized with them.

| corner | band | worst S11 model (dB) | worst S11 schematic (dB) | difference (dB) | Zin model (ohm) | Zin schematic (ohm) | NF schematic (dB) |
|---|---|---|---|---|---|---|---|
| tt | L2 | -9.51 | -10.14 | +0.62 | 72.1 - j136.7 | 69.6 - j133.2 | 1.60 |
| tt | L1 | -11.51 | -12.25 | +0.74 | 71.1 - j107.0 | 68.6 - j104.1 | 1.81 |
| slow_cold | L2 | -10.38 | -11.26 | +0.87 | 77.8 - j125.9 | 73.5 - j122.6 | 1.32 |
| slow_cold | L1 | -11.43 | -12.39 | +0.97 | 77.1 - j99.1 | 72.8 - j96.2 | 1.54 |
| slow_hot | L2 | -13.46 | -14.56 | +1.10 | 57.2 - j123.1 | 55.3 - j120.0 | 2.08 |
| slow_hot | L1 | -17.45 | -18.91 | +1.46 | 56.0 - j95.0 | 54.3 - j92.6 | 2.40 |
| fast_cold | L2 | -6.74 | -7.28 | +0.54 | 98.6 - j153.8 | 92.5 - j148.7 | 1.17 |
| fast_cold | L1 | -7.70 | -8.36 | +0.66 | 97.4 - j123.3 | 91.2 - j118.7 | 1.29 |
| fast_hot | L2 | -7.89 | -8.35 | +0.45 | 69.6 - j150.0 | 67.7 - j146.3 | 1.85 |
| fast_hot | L1 | -10.29 | -10.86 | +0.57 | 68.4 - j117.1 | 66.6 - j114.2 | 2.05 |

## Steps 3 to 5: balance, load capacitor and feedforward

Q2's base takes the signal along two paths: Cc from X, and Mf from Q1's base through RF and CF2. P is the part of |outn| that the feedforward alone gives at outp, with Cc loading both nodes. Step 3 sets Cc so that its path carries the remaining 1 - P (Eq. 3), from a balance derived with sympy from the node equations of X, Q2's base and Mf's drain, whose admittances are read from the block model with Cc and CF2 left out. The part of the feedforward in quadrature with the Cc path takes 1 - sqrt(1 - q^2) off what Cc must carry. The published Eq. 5 is evaluated beside it with Q1's gm for gm1, M3's Cgs for Cgs3 and Q2's Cpi for Cgs2.

Cc, CL and CF2 are drawn 12, 10 and 4 um wide, and the steps set their lengths. Step 3 at the nominal corner, with the final CL and CF2:

| band | P | P in phase | Cc, step 3 | Cc, published Eq. 5 |
|---|---|---|---|---|
| L2 | 0.080 | 0.071 | 232.8 fF | -18.5 fF |
| L1 | 0.085 | 0.071 | 231.9 fF | -18.5 fF |

Cc is drawn for the mean of the two bands, 12.8 um long. Eq. 5 as printed gives a negative Cc (design review finding 5).

### Step 4: CL

Section 2.3.1 adds CL to cut the share Cc / (Cgs2 + Cc) of Q1's noise that reaches the right-hand side. Re-derived for Q2's base with the balance held, that share is pinned: Q2 must carry as much signal whatever CL is, so Cc grows with CL and Q1's collector noise reaches Q2 in the same proportion as the signal. What CL still moves is X's impedance, Q1's Miller capacitance, the gain and the noise of the other devices. Step 4 therefore takes the CL with the least worst-case NF of the block model over every corner and both band centres, with Cc re-balanced at each CL and the least gain kept at 17 dB or more.

| CL length (um) | Cc length (um) | worst NF (dB) | least gain (dB) |  |
|---|---|---|---|---|
| 4 | 6.65 | 2.651 | 19.52 |  |
| 7.25 | 8.7 | 2.604 | 19.49 |  |
| 10.55 | 10.75 | 2.590 | 19.45 |  |
| 13.8 | 12.8 | 2.587 | 19.42 | chosen |
| 17.1 | 14.85 | 2.590 | 19.38 |  |
| 20.35 | 16.9 | 2.596 | 19.35 |  |
| 23.65 | 18.95 | 2.603 | 19.31 |  |
| 26.9 | 21 | 2.611 | 19.28 |  |
| 30.2 | 23.1 | 2.619 | 19.25 |  |
| 33.45 | 25.1 | 2.628 | 19.21 |  |
| 36.75 | 27.2 | 2.637 | 19.17 |  |
| 40 | 29.25 | 2.646 | 19.13 |  |

### Step 5: feedforward gain

Q1's collector noise reaches Q2's base through Cc from X, and reaches Q1's base through Ls and CT with the opposite sign to the signal. Af, the voltage gain from Q1's base to Q2's base through Mf, RF and CF2, cancels it at Q2's base when Af = -v(b2) / v(b1) for that noise (the published Eq. 14 at Q2's base). A larger Af also brings more of Mf's own noise (Eq. 19), so step 5 searches CF2 up to the cancelling Af for the least worst-case NF.

| band | Af that cancels | Af of the design | phase apart | Q1 noise at Q2's base removed |
|---|---|---|---|---|
| L2 | 1.989 at -159 deg | 0.099 at 162 deg | 40 deg | +3.7 % |
| L1 | 1.704 at -146 deg | 0.097 at 160 deg | 54 deg | +3.2 % |

The feedforward reaches Q2's base through CF2 at a phase apart from the cancelling one, so even at the cancelling magnitude the sine of that angle of Q1's noise stays at Q2's base.

| CF2 length (um) | Cc length (um) | Af | worst NF (dB) | least gain (dB) |  |
|---|---|---|---|---|---|
| 4 | 12.9 | 0.053 | 2.595 | 19.42 |  |
| 7.25 | 12.8 | 0.099 | 2.587 | 19.42 | chosen |
| 10.55 | 12.65 | 0.142 | 2.593 | 19.42 |  |
| 13.8 | 12.45 | 0.179 | 2.610 | 19.43 |  |
| 17.1 | 12.2 | 0.212 | 2.633 | 19.43 |  |
| 20.35 | 11.95 | 0.241 | 2.660 | 19.43 |  |
| 23.65 | 11.7 | 0.267 | 2.688 | 19.42 |  |
| 26.9 | 11.5 | 0.290 | 2.715 | 19.43 |  |
| 30.2 | 11.25 | 0.310 | 2.743 | 19.42 |  |
| 33.45 | 11.05 | 0.327 | 2.769 | 19.41 |  |
| 36.75 | 10.9 | 0.343 | 2.792 | 19.42 |  |
| 40 | 10.7 | 0.357 | 2.817 | 19.41 |  |

Steps 3 to 5 settled after 3 passes.

### Estimates of the block model, with the layout's net capacitances

The published Eq. 20 sums channel and induced gate noise of MOSFETs, which the HBTs do not have, so the NF estimate is re-derived as the noise of the block model: the thermal noise of every resistor and loss, the shot noise of each HBT's base and collector currents and the channel noise of each sg13_lv_nmos at its operating point, each carried to the differential output. Gain is the differential output into cload over half the source EMF, and NF is referred to 290 K, at each band centre.

| corner | band | gain (dB) | NF (dB) | NF without feedforward (dB) | outp over outn (dB) |
|---|---|---|---|---|---|
| tt | L2 | 23.15 | 1.513 | 1.538 | -0.02 |
| tt | L1 | 20.94 | 1.875 | 1.908 | -0.00 |
| slow_cold | L2 | 24.72 | 1.221 | 1.246 | +0.96 |
| slow_cold | L1 | 22.48 | 1.539 | 1.574 | +0.99 |
| slow_hot | L2 | 21.65 | 2.062 | 2.101 | -0.80 |
| slow_hot | L1 | 19.42 | 2.587 | 2.637 | -0.79 |
| fast_cold | L2 | 25.18 | 1.050 | 1.062 | +1.51 |
| fast_cold | L1 | 23.00 | 1.260 | 1.276 | +1.53 |
| fast_hot | L2 | 21.94 | 1.736 | 1.758 | -0.63 |
| fast_hot | L1 | 19.78 | 2.115 | 2.141 | -0.63 |

## Step 5's estimates against ngspice

The block model without the layout's net capacitances, against the schematic: gain from an ac run (output over half the EMF), NF from a .noise run at the band centre (referred to 290 K as the testbench does) and the sparam testbench's worst NF in the band. The published Eq. 21 is given beside the gain.

| corner | feedforward | band | gain model (dB) | gain ac (dB) | NF model (dB) | NF .noise (dB) | NF sp, worst in band (dB) |
|---|---|---|---|---|---|---|---|
| tt | with | L2 | 23.34 | 23.21 | 1.466 | 1.553 | 1.596 |
| tt | with | L1 | 21.37 | 21.21 | 1.675 | 1.779 | 1.809 |
| tt | without | L2 | 23.39 | 23.27 | 1.481 | 1.565 | 1.608 |
| tt | without | L1 | 21.42 | 21.27 | 1.690 | 1.794 | 1.824 |
| slow_hot | with | L2 | 22.23 | 22.52 | 1.892 | 2.020 | 2.075 |
| slow_hot | with | L1 | 20.20 | 20.47 | 2.207 | 2.372 | 2.400 |
| slow_hot | without | L2 | 22.25 | 22.55 | 1.917 | 2.046 | 2.102 |
| slow_hot | without | L1 | 20.23 | 20.50 | 2.235 | 2.405 | 2.432 |

The published Eq. 21 gives L2 35.6 dB, L1 32.0 dB at tt with the same values.

## Balance check

Cc swept on the schematic at the nominal corner, at the design's feedforward and at two more feedforward points of the design file, one on either side of P = 0.5, and the Cc at which |outp| = |outn| found at each band centre. Step 3 (on the block model without the layout's net capacitances) must find it within 20 %.

| feedforward | band | P | Cc, step 3 (fF) | Cc, schematic (fF) | difference | check |
|---|---|---|---|---|---|---|
| design | L2 | 0.05 | 206.8 | 213.1 | -3.0 % | holds |
| design | L1 | 0.06 | 206.9 | 212.7 | -2.7 % | holds |
| weak | L2 | 0.30 | 174.6 | 183.1 | -4.7 % | holds |
| weak | L1 | 0.30 | 161.7 | 170.5 | -5.2 % | holds |
| strong | L2 | 0.72 | 88.03 | 98.98 | -11.1 % | holds |
| strong | L1 | 0.72 | 72.69 | 84.91 | -14.4 % | holds |
