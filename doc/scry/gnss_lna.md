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
| 1.241 | 0.516 | 31.9 | 7.89 | 0.356 | 3.80 |
| 1.265 | 0.379 | 41.8 | 8.34 | 1.1 | 1.84 |
| 1.289 | 0.43 | 35.5 | 8.8 | 1.29 | 1.21 |
| 1.314 | 0.491 | 29.9 | 9.17 | 1.37 | 0.90 |
| 1.338 | 0.54 | 26.2 | 9.5 | 1.41 | 0.71 |
| 1.362 | 0.57 | 23.9 | 9.81 | 1.43 | 0.59 |
| 1.387 | 0.582 | 22.6 | 10.1 | 1.43 | 0.51 |
| 1.411 | 0.575 | 22.1 | 10.4 | 1.42 | 0.61 |
| 1.435 | 0.551 | 22.3 | 10.6 | 1.4 | 0.74 |
| 1.46 | 0.511 | 23.3 | 10.9 | 1.36 | 0.92 |
| 1.484 | 0.46 | 25 | 11 | 1.29 | 1.17 |
| 1.508 | 0.404 | 27.6 | 11.1 | 1.18 | 1.57 |
| 1.533 | 0.364 | 29.6 | 11 | 0.956 | 2.28 |
| 1.557 | 0.446 | 23.4 | 10.4 | 0.283 | 3.95 |

Chosen board: 5 of 52 purchasable boards hold. The published Eq. 13 column resonates CT = 766.1 fF alone at the same pole, with no pads, Cmu or Ls.

| part | family member | purchasable | tolerance | published Eq. 13 |
|---|---|---|---|---|
| L1 | 0.5032 nH | 0.5 nH | +/-0.05 nH | 0.8777 nH |
| C1 | 28.94 pF | 27 pF | +/-0.54 pF | 16.59 pF |
| L2 | 9.247 nH | 9.1 nH | +/-0.182 nH | 15.38 nH |
| Ls | 1.38 nH | 1.3 nH | +/-0.1 nH | not in Eq. 13 |

Loss of the network: 0.49 dB at the worse band centre. Worst S11 with the tolerances: -10.88 dB in L2 (fast_cold, 1217.37 MHz) and -10.68 dB in L1 (fast_cold, 1565.19 MHz).

![S11 of the step 2 model](gnss_lna_s11.png)

### The model against an ngspice sp of the same network

The network of the model, written as R, L, C and a VCCS, simulated by ngspice (sp) at tt. The check fails beyond 1 % in Zin or 0.05 dB in S11.

| band | MHz | Zin model (ohm) | Zin ngspice (ohm) | difference | S11 model (dB) | S11 ngspice (dB) | check |
|---|---|---|---|---|---|---|---|
| L2 | 1227.6 | 41.0 - j96.2 | 41.0 - j96.2 | 0.000 % | -21.781 | -21.781 | holds |
| L1 | 1575.42 | 40.1 - j78.8 | 40.1 - j78.8 | 0.000 % | -23.873 | -23.873 | holds |

### Prediction for the planted fault halved_ls

Worst S11 of the model with exact part values, with Ls = 1.3 nH and with half of it.

| corner | L2, Ls (dB) | L2, Ls / 2 (dB) | L1, Ls (dB) | L1, Ls / 2 (dB) |
|---|---|---|---|---|
| tt | -19.37 | -10.92 | -22.70 | -10.19 |
| slow_cold | -24.99 | -12.65 | -30.41 | -11.08 |
| slow_hot | -19.65 | -9.53 | -17.07 | -8.31 |
| fast_cold | -13.80 | -12.86 | -15.59 | -13.49 |
| fast_hot | -14.66 | -9.29 | -17.44 | -9.43 |

## Step 2 against the schematic

The sparam testbench and a port on rfin, run on the block's schematic at every corner. The model column leaves out the layout's net capacitances, which the schematic does not have, so it predicts the schematic; the board was sized with them. A row is flagged where the worst S11 of the model and the schematic differ by more than 0.5 dB; the flag does not stop the run.

| corner | band | worst S11 model (dB) | worst S11 schematic (dB) | difference (dB) | Zin model (ohm) | Zin schematic (ohm) | NF schematic (dB) | check |
|---|---|---|---|---|---|---|---|---|
| tt | L2 | -9.60 | -9.63 | +0.03 | 73.7 - j119.2 | 73.3 - j117.4 | 1.42 | holds |
| tt | L1 | -11.39 | -11.46 | +0.07 | 73.1 - j94.0 | 72.7 - j92.5 | 1.43 | holds |
| slow_cold | L2 | -10.26 | -10.32 | +0.07 | 80.4 - j108.5 | 79.8 - j106.6 | 1.12 | holds |
| slow_cold | L1 | -11.17 | -11.28 | +0.11 | 80.0 - j86.5 | 79.3 - j84.8 | 1.14 | holds |
| slow_hot | L2 | -13.11 | -13.36 | +0.26 | 59.3 - j107.3 | 58.3 - j105.4 | 1.81 | holds |
| slow_hot | L1 | -16.59 | -17.12 | +0.52 | 58.6 - j83.2 | 57.6 - j81.6 | 1.86 | over 0.5 dB |
| fast_cold | L2 | -7.08 | -7.10 | +0.01 | 97.9 - j132.7 | 96.8 - j130.9 | 1.07 | holds |
| fast_cold | L1 | -7.95 | -8.02 | +0.06 | 96.9 - j107.7 | 95.7 - j105.9 | 1.04 | holds |
| fast_hot | L2 | -8.12 | -8.09 | -0.04 | 70.1 - j131.7 | 70.2 - j130.3 | 1.69 | holds |
| fast_hot | L1 | -10.36 | -10.32 | -0.03 | 69.4 - j103.4 | 69.4 - j102.2 | 1.68 | holds |

## Steps 3 to 5: balance, load capacitor and feedforward

Q2's base takes the signal along two paths: Cc from X, and Mf from Q1's base through RF and CF2. P is the part of |outn| that the feedforward alone gives at outp, with Cc loading both nodes. Step 3 sets Cc so that its path carries the remaining 1 - P (Eq. 3), from a balance derived with sympy from the node equations of X, Q2's base and Mf's drain, whose admittances are read from the block model with Cc and CF2 left out. The part of the feedforward in quadrature with the Cc path takes 1 - sqrt(1 - q^2) off what Cc must carry. The published Eq. 5 is evaluated beside it with Q1's gm for gm1, M3's Cgs for Cgs3 and Q2's Cpi for Cgs2.

Cc, CL and CF2 are drawn 12, 10 and 4 um wide, and the steps set their lengths. Step 3 at the nominal corner, with the final CL and CF2:

| band | P | P in phase | Cc, step 3 | Cc, published Eq. 5 |
|---|---|---|---|---|
| L2 | 0.064 | 0.051 | 148 fF | -56.8 fF |
| L1 | 0.070 | 0.050 | 148.6 fF | -56.6 fF |

Cc is drawn for the mean of the two bands, 8.15 um long. Eq. 5 as printed gives a negative Cc (design review finding 5).

### Step 4: CL

Section 2.3.1 adds CL to cut the share Cc / (Cgs2 + Cc) of Q1's noise that reaches the right-hand side. Re-derived for Q2's base with the balance held, that share is pinned: Q2 must carry as much signal whatever CL is, so Cc grows with CL and Q1's collector noise reaches Q2 in the same proportion as the signal. What CL still moves is X's impedance, Q1's Miller capacitance, the gain and the noise of the other devices. Step 4 therefore takes the CL with the least worst-case NF of the block model over every corner and both band centres, with Cc re-balanced at each CL and the least gain kept at 17 dB or more.

| CL length (um) | Cc length (um) | worst NF (dB) | least gain (dB) |  |
|---|---|---|---|---|
| 4 | 8.15 | 2.074 | 24.45 | chosen |
| 7.25 | 8.85 | 2.075 | 24.43 |  |
| 10.55 | 9.55 | 2.079 | 24.41 |  |
| 13.8 | 10.2 | 2.087 | 24.39 |  |
| 17.1 | 10.9 | 2.095 | 24.37 |  |
| 20.35 | 11.6 | 2.103 | 24.36 |  |
| 23.65 | 12.3 | 2.113 | 24.34 |  |
| 26.9 | 13 | 2.122 | 24.33 |  |
| 30.2 | 13.7 | 2.131 | 24.31 |  |
| 33.45 | 14.35 | 2.142 | 24.29 |  |
| 36.75 | 15.05 | 2.152 | 24.27 |  |
| 40 | 15.75 | 2.161 | 24.26 |  |

### Step 5: feedforward gain

Q1's collector noise reaches Q2's base through Cc from X, and reaches Q1's base through Ls and CT with the opposite sign to the signal. Af, the voltage gain from Q1's base to Q2's base through Mf, RF and CF2, cancels it at Q2's base when Af = -v(b2) / v(b1) for that noise (the published Eq. 14 at Q2's base). A larger Af also brings more of Mf's own noise (Eq. 19), so step 5 searches CF2 up to the cancelling Af for the least worst-case NF.

| band | Af that cancels | Af of the design | phase apart | Q1 noise at Q2's base removed |
|---|---|---|---|---|
| L2 | 1.034 at -176 deg | 0.041 at 168 deg | 16 deg | +3.8 % |
| L1 | 0.856 at -160 deg | 0.041 at 168 deg | 32 deg | +3.9 % |

The feedforward reaches Q2's base through CF2 at a phase apart from the cancelling one, so even at the cancelling magnitude the sine of that angle of Q1's noise stays at Q2's base.

| CF2 length (um) | Cc length (um) | Af | worst NF (dB) | least gain (dB) |  |
|---|---|---|---|---|---|
| 4 | 8.15 | 0.041 | 2.074 | 24.45 | chosen |
| 7.25 | 7.9 | 0.076 | 2.109 | 24.43 |  |
| 10.55 | 7.6 | 0.107 | 2.180 | 24.41 |  |
| 13.8 | 7.3 | 0.135 | 2.269 | 24.40 |  |
| 17.1 | 7 | 0.160 | 2.367 | 24.39 |  |
| 20.35 | 6.75 | 0.183 | 2.461 | 24.39 |  |
| 23.65 | 6.5 | 0.202 | 2.554 | 24.39 |  |
| 26.9 | 6.25 | 0.220 | 2.643 | 24.39 |  |
| 30.2 | 6.05 | 0.235 | 2.724 | 24.39 |  |
| 33.45 | 5.85 | 0.249 | 2.799 | 24.39 |  |
| 36.75 | 5.7 | 0.261 | 2.865 | 24.40 |  |
| 40 | 5.55 | 0.272 | 2.927 | 24.40 |  |

Steps 3 to 5 settled after 2 passes.

### Estimates of the block model, with the layout's net capacitances

The published Eq. 20 sums channel and induced gate noise of MOSFETs, which the HBTs do not have, so the NF estimate is re-derived as the noise of the block model: the thermal noise of every resistor and loss, the shot noise of each HBT's base and collector currents and the channel noise of each sg13_lv_nmos at its operating point, each carried to the differential output. Gain is the differential output into cload over half the source EMF, and NF is referred to 290 K, at each band centre.

| corner | band | gain (dB) | NF (dB) | NF without feedforward (dB) | outp over outn (dB) |
|---|---|---|---|---|---|
| tt | L2 | 27.99 | 1.354 | 1.375 | +0.01 |
| tt | L1 | 25.77 | 1.511 | 1.535 | -0.02 |
| slow_cold | L2 | 29.63 | 1.051 | 1.068 | +1.01 |
| slow_cold | L1 | 27.37 | 1.179 | 1.198 | +1.00 |
| slow_hot | L2 | 26.90 | 1.813 | 1.846 | -0.55 |
| slow_hot | L1 | 24.66 | 2.074 | 2.112 | -0.59 |
| fast_cold | L2 | 29.32 | 0.961 | 0.971 | +0.94 |
| fast_cold | L1 | 27.12 | 1.031 | 1.042 | +0.93 |
| fast_hot | L2 | 26.61 | 1.602 | 1.624 | -0.75 |
| fast_hot | L1 | 24.45 | 1.774 | 1.799 | -0.78 |

## Step 5's estimates against ngspice

The block model without the layout's net capacitances, against the schematic: gain from an ac run (output over half the EMF), NF from a .noise run at the band centre (referred to 290 K as the testbench does) and the sparam testbench's worst NF in the band. The published Eq. 21 is given beside the gain.

| corner | feedforward | band | gain model (dB) | gain ac (dB) | NF model (dB) | NF .noise (dB) | NF sp, worst in band (dB) |
|---|---|---|---|---|---|---|---|
| tt | with | L2 | 28.60 | 28.62 | 1.330 | 1.375 | 1.421 |
| tt | with | L1 | 26.57 | 26.58 | 1.362 | 1.406 | 1.428 |
| tt | without | L2 | 28.53 | 28.56 | 1.345 | 1.387 | 1.433 |
| tt | without | L1 | 26.51 | 26.53 | 1.372 | 1.417 | 1.439 |
| slow_hot | with | L2 | 27.80 | 27.54 | 1.700 | 1.751 | 1.806 |
| slow_hot | with | L1 | 25.74 | 25.46 | 1.784 | 1.843 | 1.865 |
| slow_hot | without | L2 | 27.72 | 27.46 | 1.724 | 1.774 | 1.829 |
| slow_hot | without | L1 | 25.66 | 25.40 | 1.805 | 1.865 | 1.888 |

The published Eq. 21 gives L2 49.3 dB, L1 46.2 dB at tt with the same values.

## Balance check

Cc swept on the schematic at the nominal corner, at the design's feedforward and at two more feedforward points of the design file, one on either side of P = 0.5, and the Cc at which |outp| = |outn| found at each band centre. Step 3 (on the block model without the layout's net capacitances) must find it within 20 %.

| feedforward | band | P | Cc, step 3 (fF) | Cc, schematic (fF) | difference | check |
|---|---|---|---|---|---|---|
| design | L2 | 0.08 | 124.7 | 124.5 | +0.1 % | holds |
| design | L1 | 0.08 | 125 | 124.5 | +0.4 % | holds |
| weak | L2 | 0.45 | 79.97 | 80.51 | -0.7 % | holds |
| weak | L1 | 0.45 | 77.06 | 77.12 | -0.1 % | holds |
| strong | L2 | 0.72 | 44.17 | 43.73 | +1.0 % | holds |
| strong | L1 | 0.64 | 50.27 | 49.62 | +1.3 % | holds |
