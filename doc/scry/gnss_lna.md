# Scry sizing report: gnss_lna

Written by `make size`. Device facts are ngspice runs of the kit's models at the bias of the design file, at the corners tt, slow_cold, slow_hot, fast_cold and fast_hot of gnss_lna.limits.toml; every figure below comes from that run.

## Device facts at bias

Q1 is 8 units of npn13G2 Nx=3 at 2.093 mA in all and VCE 0.461 V; the values are per unit. M3 is the cascode at Q1's current.

The operating point's cbe reads low at RF, so the model takes Cpi from the current gain h21 of the emitter-grounded unit at 1.385 GHz; fT is given both ways.

| corner | gm (mS) | cbe op (fF) | Cpi from h21 (fF) | Cmu (fF) | rb (ohm) | re (ohm) | fT op (GHz) | fT from h21 (GHz) | M3 gm (mS) | M3 Cgs (fF) | M3 Cgd (fF) | M3 gds (mS) | ESD pair (fF) | cmim (fF/um2) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 9.56 | 9.95 | 12.1 | 6.03 | 33.2 | 9.51 | 95.3 | 83.8 | 15.1 | 34.8 | 18.1 | 0.994 | 54.7 | 1.5 |
| slow_cold | 12.4 | 11.8 | 15.1 | 6.43 | 34.7 | 13.4 | 108 | 91.9 | 15.9 | 35.4 | 17.8 | 0.862 | 51.6 | 1.65 |
| slow_hot | 7.93 | 11.4 | 13.7 | 6.83 | 39.2 | 11.2 | 69.4 | 60.9 | 13.7 | 33.8 | 17.4 | 0.975 | 57.1 | 1.65 |
| fast_cold | 12.4 | 8.58 | 10.6 | 5.34 | 27.3 | 7.72 | 142 | 125 | 16.3 | 36.8 | 18.9 | 0.941 | 51.6 | 1.35 |
| fast_hot | 7.93 | 8.17 | 9.7 | 5.6 | 30.8 | 6.44 | 91.6 | 82.4 | 14.3 | 34.8 | 18.4 | 1.08 | 57.1 | 1.35 |

## Step 1: noise-optimal input capacitance

The published Eq. 1 gives the noise-optimal width of a MOSFET at constrained power (Low-Noise Amplifiers, Eq. 9.11), and Eq. 2 its gate capacitance, which sets the target CT. Q1 is an HBT, so Cex makes up the difference between CT and Q1's own Cpi.

| quantity | equation | value | simulated or note |
|---|---|---|---|
| f_mid | design choice (published Section 2.1) | 1.385 GHz |  |
| Cox | 3.9 e0 / tox of sg13_lv_nmos (PSP) | 15.4 fF/um2 |  |
| W | 1 / (3 w L Cox Rs) | 382.3 um |  |
| CT optimum | 2/3 Cox W L | 510.7 fF | PSP Cgs of the same device: 241.3 fF |
| CT | 1.5 x CT optimum (design choice) | 766.1 fF | 1.5 times the noise optimum |
| Cpi of Q1 | from h21 at bias, all units | 96.66 fF | operating point cbe: 79.57 fF |
| Cex | CT - Cpi | 669.4 fF | drawn 21.05 x 21.05 um: 668 fF (cap_cmim at tt) |

## Step 2: dual-band input network

The board is a parallel L1, C1 resonator in series with L2 (published Eq. 13). For each resonator pole between the bands, L1 and L2 cancel the chip's reactance at both band centres, and Ls is set so that the real input resistance, rb, re and every Q = 40 loss counted, averages 50 ohm over the two centres at tt. The chip is modelled with its pads, ESD pair, Cin, the bias resistor, Cmu into the cascode's source, Mf's gate and the layout's net capacitances. Each member is rounded to its purchasable neighbours, and a board holds only where S11 stays at or under -10.5 dB (the row's limit less the design margin) at every band point, every corner and every tolerance extreme. The least-loss board that holds is chosen.

Members of the family (every few poles):

| pole (GHz) | L1 (nH) | C1 (pF) | L2 (nH) | Ls (nH) | loss (dB) |
|---|---|---|---|---|---|
| 1.241 | 0.535 | 30.8 | 8.16 | 0.286 | 3.89 |
| 1.265 | 0.393 | 40.2 | 8.46 | 0.999 | 1.90 |
| 1.289 | 0.446 | 34.1 | 8.87 | 1.17 | 1.25 |
| 1.314 | 0.51 | 28.8 | 9.23 | 1.24 | 0.93 |
| 1.338 | 0.56 | 25.3 | 9.56 | 1.28 | 0.73 |
| 1.362 | 0.592 | 23.1 | 9.87 | 1.29 | 0.60 |
| 1.387 | 0.604 | 21.8 | 10.2 | 1.3 | 0.52 |
| 1.411 | 0.597 | 21.3 | 10.5 | 1.29 | 0.63 |
| 1.435 | 0.572 | 21.5 | 10.7 | 1.27 | 0.76 |
| 1.46 | 0.531 | 22.4 | 11 | 1.23 | 0.95 |
| 1.484 | 0.477 | 24.1 | 11.2 | 1.18 | 1.21 |
| 1.508 | 0.419 | 26.6 | 11.3 | 1.07 | 1.62 |
| 1.533 | 0.378 | 28.5 | 11.3 | 0.86 | 2.34 |
| 1.557 | 0.463 | 22.6 | 10.8 | 0.216 | 4.05 |

Chosen board: 3 of 68 purchasable boards hold. The published Eq. 13 column resonates CT = 766.1 fF alone at the same pole, with no pads, Cmu or Ls.

| part | family member | purchasable | tolerance | published Eq. 13 |
|---|---|---|---|---|
| L1 | 0.5032 nH | 0.5 nH | +/-0.05 nH | 0.8304 nH |
| C1 | 29.29 pF | 27 pF | +/-0.54 pF | 17.75 pF |
| L2 | 9.192 nH | 10 nH | +/-0.2 nH | 15.19 nH |
| Ls | 1.238 nH | 1.3 nH | +/-0.1 nH | not in Eq. 13 |

Loss of the network: 0.51 dB at the worse band centre. Worst S11 with the tolerances: -11.25 dB in L2 (slow_cold, 1237.83 MHz) and -11.72 dB in L1 (fast_cold, 1565.19 MHz).

![S11 of the step 2 model](gnss_lna_s11.png)

### The model against an ngspice sp of the same network

The network of the model, written as R, L, C and a VCCS, simulated by ngspice (sp) at tt. The check fails beyond 1 % in Zin or 0.05 dB in S11.

| band | MHz | Zin model (ohm) | Zin ngspice (ohm) | difference | S11 model (dB) | S11 ngspice (dB) | check |
|---|---|---|---|---|---|---|---|
| L2 | 1227.6 | 44.2 - j99.2 | 44.2 - j99.2 | 0.000 % | -29.289 | -29.289 | holds |
| L1 | 1575.42 | 43.3 - j80.9 | 43.3 - j80.9 | 0.000 % | -28.821 | -28.821 | holds |

### Prediction for the planted fault halved_ls

Worst S11 of the model with exact part values, with Ls = 1.3 nH and with half of it.

| corner | L2, Ls (dB) | L2, Ls / 2 (dB) | L1, Ls (dB) | L1, Ls / 2 (dB) |
|---|---|---|---|---|
| tt | -24.44 | -11.98 | -25.53 | -10.17 |
| slow_cold | -22.47 | -12.70 | -21.92 | -10.44 |
| slow_hot | -19.30 | -9.87 | -15.23 | -7.98 |
| fast_cold | -14.61 | -14.94 | -18.02 | -14.40 |
| fast_hot | -17.28 | -10.41 | -24.10 | -9.95 |

## Step 2 against the schematic

The sparam testbench and a port on rfin, run on the block's schematic at every corner. The model column leaves out the layout's net capacitances, which the schematic does not have, so it predicts the schematic; the board was sized with them. A row is flagged where the worst S11 of the model and the schematic differ by more than 0.5 dB; the flag does not stop the run.

| corner | band | worst S11 model (dB) | worst S11 schematic (dB) | difference (dB) | Zin model (ohm) | Zin schematic (ohm) | NF schematic (dB) | check |
|---|---|---|---|---|---|---|---|---|
| tt | L2 | -10.51 | -10.55 | +0.05 | 73.7 - j119.2 | 73.3 - j117.4 | 1.43 | holds |
| tt | L1 | -12.43 | -12.52 | +0.09 | 73.1 - j94.0 | 72.7 - j92.5 | 1.44 | holds |
| slow_cold | L2 | -10.85 | -10.94 | +0.08 | 80.4 - j108.5 | 79.8 - j106.6 | 1.13 | holds |
| slow_cold | L1 | -11.59 | -11.71 | +0.12 | 80.0 - j86.5 | 79.3 - j84.8 | 1.16 | holds |
| slow_hot | L2 | -14.97 | -15.37 | +0.41 | 59.3 - j107.2 | 58.3 - j105.4 | 1.82 | holds |
| slow_hot | L1 | -18.19 | -18.81 | +0.62 | 58.6 - j83.2 | 57.7 - j81.6 | 1.90 | over 0.5 dB |
| fast_cold | L2 | -7.52 | -7.55 | +0.03 | 97.9 - j132.7 | 96.9 - j130.9 | 1.08 | holds |
| fast_cold | L1 | -8.48 | -8.56 | +0.08 | 96.9 - j107.7 | 95.7 - j105.9 | 1.05 | holds |
| fast_hot | L2 | -9.01 | -8.97 | -0.03 | 70.1 - j131.7 | 70.2 - j130.3 | 1.69 | holds |
| fast_hot | L1 | -11.76 | -11.73 | -0.03 | 69.4 - j103.4 | 69.4 - j102.2 | 1.68 | holds |

## Steps 3 to 5: balance, load capacitor and feedforward

Q2's base takes the signal along two paths: Cc from X, and Mf from Q1's base through RF and CF2. P is the part of |outn| that the feedforward alone gives at outp, with Cc loading both nodes. Step 3 sets Cc so that its path carries the remaining 1 - P (Eq. 3), from a balance derived with sympy from the node equations of X, Q2's base and Mf's drain, whose admittances are read from the block model with Cc and CF2 left out. The part of the feedforward in quadrature with the Cc path takes 1 - sqrt(1 - q^2) off what Cc must carry. The published Eq. 5 is evaluated beside it with Q1's gm for gm1, M3's Cgs for Cgs3 and Q2's Cpi for Cgs2.

Cc, CL and CF2 are drawn 12, 10 and 4 um wide, and the steps set their lengths. Step 3 at the nominal corner, with the final CL and CF2:

| band | P | P in phase | Cc, step 3 | Cc, published Eq. 5 |
|---|---|---|---|---|
| L2 | 0.065 | 0.053 | 146.1 fF | -56.7 fF |
| L1 | 0.070 | 0.052 | 146.5 fF | -56.6 fF |

Cc is drawn for the mean of the two bands, 8.05 um long. Eq. 5 as printed gives a negative Cc (design review finding 5).

### Step 4: CL

Section 2.3.1 adds CL to cut the share Cc / (Cgs2 + Cc) of Q1's noise that reaches the right-hand side. Re-derived for Q2's base with the balance held, that share is pinned: Q2 must carry as much signal whatever CL is, so Cc grows with CL and Q1's collector noise reaches Q2 in the same proportion as the signal. What CL still moves is X's impedance, Q1's Miller capacitance, the gain and the noise of the other devices. Step 4 therefore takes the CL with the least worst-case NF of the block model over every corner and both band centres, with Cc re-balanced at each CL and the least gain kept at 17 dB or more.

| CL length (um) | Cc length (um) | worst NF (dB) | least gain (dB) |  |
|---|---|---|---|---|
| 4 | 7.35 | 2.079 | 24.66 |  |
| 7.25 | 8.05 | 2.074 | 24.65 | chosen |
| 10.55 | 8.75 | 2.075 | 24.63 |  |
| 13.8 | 9.4 | 2.080 | 24.60 |  |
| 17.1 | 10.1 | 2.086 | 24.58 |  |
| 20.35 | 10.8 | 2.093 | 24.57 |  |
| 23.65 | 11.5 | 2.101 | 24.55 |  |
| 26.9 | 12.15 | 2.111 | 24.53 |  |
| 30.2 | 12.85 | 2.120 | 24.51 |  |
| 33.45 | 13.55 | 2.129 | 24.50 |  |
| 36.75 | 14.25 | 2.138 | 24.48 |  |
| 40 | 14.95 | 2.147 | 24.47 |  |

### Step 5: feedforward gain

Q1's collector noise reaches Q2's base through Cc from X, and reaches Q1's base through Ls and CT with the opposite sign to the signal. Af, the voltage gain from Q1's base to Q2's base through Mf, RF and CF2, cancels it at Q2's base when Af = -v(b2) / v(b1) for that noise (the published Eq. 14 at Q2's base). A larger Af also brings more of Mf's own noise (Eq. 19), so step 5 searches CF2 up to the cancelling Af for the least worst-case NF.

| band | Af that cancels | Af of the design | phase apart | Q1 noise at Q2's base removed |
|---|---|---|---|---|
| L2 | 0.941 at -175 deg | 0.042 at 167 deg | 18 deg | +4.1 % |
| L1 | 0.776 at -157 deg | 0.041 at 166 deg | 37 deg | +4.1 % |

The feedforward reaches Q2's base through CF2 at a phase apart from the cancelling one, so even at the cancelling magnitude the sine of that angle of Q1's noise stays at Q2's base.

| CF2 length (um) | Cc length (um) | Af | worst NF (dB) | least gain (dB) |  |
|---|---|---|---|---|---|
| 4 | 8.05 | 0.042 | 2.074 | 24.65 | chosen |
| 7.25 | 7.8 | 0.077 | 2.110 | 24.63 |  |
| 10.55 | 7.5 | 0.109 | 2.181 | 24.61 |  |
| 13.8 | 7.2 | 0.137 | 2.271 | 24.60 |  |
| 17.1 | 6.9 | 0.163 | 2.370 | 24.59 |  |
| 20.35 | 6.6 | 0.185 | 2.470 | 24.57 |  |
| 23.65 | 6.35 | 0.205 | 2.565 | 24.57 |  |
| 26.9 | 6.15 | 0.223 | 2.650 | 24.58 |  |
| 30.2 | 5.95 | 0.239 | 2.732 | 24.59 |  |
| 33.45 | 5.75 | 0.252 | 2.809 | 24.58 |  |
| 36.75 | 5.6 | 0.265 | 2.875 | 24.59 |  |
| 40 | 5.45 | 0.276 | 2.938 | 24.59 |  |

Steps 3 to 5 settled after 2 passes.

### Estimates of the block model, with the layout's net capacitances

The published Eq. 20 sums channel and induced gate noise of MOSFETs, which the HBTs do not have, so the NF estimate is re-derived as the noise of the block model: the thermal noise of every resistor and loss, the shot noise of each HBT's base and collector currents and the channel noise of each sg13_lv_nmos at its operating point, each carried to the differential output. Gain is the differential output into cload over half the source EMF, and NF is referred to 290 K, at each band centre.

| corner | band | gain (dB) | NF (dB) | NF without feedforward (dB) | outp over outn (dB) |
|---|---|---|---|---|---|
| tt | L2 | 28.11 | 1.350 | 1.370 | +0.01 |
| tt | L1 | 25.89 | 1.502 | 1.526 | -0.01 |
| slow_cold | L2 | 29.68 | 1.054 | 1.070 | +0.96 |
| slow_cold | L1 | 27.42 | 1.183 | 1.203 | +0.95 |
| slow_hot | L2 | 26.98 | 1.808 | 1.841 | -0.60 |
| slow_hot | L1 | 24.72 | 2.074 | 2.113 | -0.63 |
| fast_cold | L2 | 29.46 | 0.962 | 0.972 | +1.00 |
| fast_cold | L1 | 27.30 | 1.022 | 1.034 | +0.99 |
| fast_hot | L2 | 26.80 | 1.588 | 1.610 | -0.67 |
| fast_hot | L1 | 24.65 | 1.745 | 1.770 | -0.69 |

## Step 5's estimates against ngspice

The block model without the layout's net capacitances, against the schematic: gain from an ac run (output over half the EMF), NF from a .noise run at the band centre (referred to 290 K as the testbench does) and the sparam testbench's worst NF in the band. The published Eq. 21 is given beside the gain.

| corner | feedforward | band | gain model (dB) | gain ac (dB) | NF model (dB) | NF .noise (dB) | NF sp, worst in band (dB) |
|---|---|---|---|---|---|---|---|
| tt | with | L2 | 28.32 | 28.34 | 1.337 | 1.380 | 1.428 |
| tt | with | L1 | 26.26 | 26.27 | 1.382 | 1.424 | 1.442 |
| tt | without | L2 | 28.24 | 28.27 | 1.351 | 1.392 | 1.440 |
| tt | without | L1 | 26.18 | 26.21 | 1.393 | 1.435 | 1.454 |
| slow_hot | with | L2 | 27.51 | 27.25 | 1.716 | 1.763 | 1.822 |
| slow_hot | with | L1 | 25.39 | 25.12 | 1.825 | 1.881 | 1.897 |
| slow_hot | without | L2 | 27.41 | 27.16 | 1.739 | 1.785 | 1.845 |
| slow_hot | without | L1 | 25.30 | 25.04 | 1.847 | 1.905 | 1.921 |

The published Eq. 21 gives L2 47.5 dB, L1 44.4 dB at tt with the same values.

## Balance check

Cc swept on the schematic at the nominal corner, at the design's feedforward and at two more feedforward points of the design file, one on either side of P = 0.5, and the Cc at which |outp| = |outn| found at each band centre. Step 3 (on the block model without the layout's net capacitances) must find it within 20 %.

| feedforward | band | P | Cc, step 3 (fF) | Cc, schematic (fF) | difference | check |
|---|---|---|---|---|---|---|
| design | L2 | 0.07 | 136.9 | 136.9 | +0.0 % | holds |
| design | L1 | 0.08 | 137.3 | 137 | +0.3 % | holds |
| weak | L2 | 0.42 | 91.82 | 92.6 | -0.8 % | holds |
| weak | L1 | 0.42 | 88.92 | 89.05 | -0.1 % | holds |
| strong | L2 | 0.66 | 56.41 | 55.82 | +1.1 % | holds |
| strong | L1 | 0.59 | 62.18 | 61.32 | +1.4 % | holds |
