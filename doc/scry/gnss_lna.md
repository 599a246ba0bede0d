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

The layout's net capacitances come from blocks/gnss_lna/parasitics.toml, which `make parasitics` writes from the extraction of the current layout. The input stage puts a coupling between two of its nodes in place, and takes one to a net that it leaves out (the outputs, Q2's collector, Mf's drain, the feedforward node) to ground at its own node:

| node or pair | capacitance (fF) |
|---|---|
| rfin | 164.9 |
| b1 | 80.96 |
| e1 | 75.83 |
| x | 78.85 |
| b2 | 66.52 |
| gf | 36.42 |
| b1 to e1 | 39.18 |
| rfin to b1 | 38.88 |
| e1 to b2 | 20.99 |
| e1 to x | 4.51 |
| b1 to x | 3.34 |
| b1 to b2 | 2.67 |
| b1 to gf | 2.08 |
| x to b2 | 1.04 |
| rfin to gf | 0.48 |

Members of the family (every few poles):

| pole (GHz) | L1 (nH) | C1 (pF) | L2 (nH) | Ls (nH) | loss (dB) |
|---|---|---|---|---|---|
| 1.241 | 0.527 | 31.2 | 8.04 | 0.29 | 3.86 |
| 1.265 | 0.388 | 40.9 | 8.26 | 0.971 | 1.87 |
| 1.289 | 0.44 | 34.7 | 8.63 | 1.13 | 1.23 |
| 1.314 | 0.502 | 29.2 | 8.97 | 1.2 | 0.91 |
| 1.338 | 0.551 | 25.7 | 9.29 | 1.23 | 0.72 |
| 1.362 | 0.583 | 23.4 | 9.59 | 1.25 | 0.59 |
| 1.387 | 0.595 | 22.1 | 9.89 | 1.25 | 0.51 |
| 1.411 | 0.588 | 21.6 | 10.2 | 1.24 | 0.62 |
| 1.435 | 0.563 | 21.8 | 10.4 | 1.22 | 0.75 |
| 1.46 | 0.523 | 22.7 | 10.7 | 1.19 | 0.93 |
| 1.484 | 0.47 | 24.5 | 10.9 | 1.14 | 1.19 |
| 1.508 | 0.413 | 27 | 11.1 | 1.04 | 1.59 |
| 1.533 | 0.372 | 29 | 11 | 0.839 | 2.32 |
| 1.557 | 0.456 | 22.9 | 10.6 | 0.223 | 4.01 |

Chosen board: 5 of 76 purchasable boards hold. The published Eq. 13 column resonates CT = 766.1 fF alone at the same pole, with no pads, Cmu or Ls.

| part | family member | purchasable | tolerance | published Eq. 13 |
|---|---|---|---|---|
| L1 | 0.5019 nH | 0.5 nH | +/-0.05 nH | 0.8468 nH |
| C1 | 29.25 pF | 27 pF | +/-0.54 pF | 17.34 pF |
| L2 | 8.969 nH | 9.1 nH | +/-0.182 nH | 15.25 nH |
| Ls | 1.2 nH | 1.2 nH | +/-0.1 nH | not in Eq. 13 |

Loss of the network: 0.49 dB at the worse band centre. Worst S11 with the tolerances: -11.10 dB in L2 (fast_hot, 1217.37 MHz) and -10.95 dB in L1 (fast_cold, 1565.19 MHz).

![S11 of the step 2 model](gnss_lna_s11.png)

### The model against an ngspice sp of the same network

The network of the model, written as R, L, C and a VCCS, simulated by ngspice (sp) at tt. The check fails beyond 1 % in Zin or 0.05 dB in S11.

| band | MHz | Zin model (ohm) | Zin ngspice (ohm) | difference | S11 model (dB) | S11 ngspice (dB) | check |
|---|---|---|---|---|---|---|---|
| L2 | 1227.6 | 42.6 - j96.1 | 42.6 - j96.1 | 0.000 % | -22.507 | -22.507 | holds |
| L1 | 1575.42 | 42.0 - j77.7 | 42.0 - j77.7 | 0.000 % | -27.825 | -27.825 | holds |

### Prediction for the planted fault halved_ls

Worst S11 of the model with exact part values, with Ls = 1.2 nH and with half of it.

| corner | L2, Ls (dB) | L2, Ls / 2 (dB) | L1, Ls (dB) | L1, Ls / 2 (dB) |
|---|---|---|---|---|
| tt | -19.89 | -11.13 | -25.77 | -10.55 |
| slow_cold | -25.43 | -12.96 | -30.41 | -11.34 |
| slow_hot | -20.42 | -9.76 | -17.40 | -8.55 |
| fast_cold | -13.98 | -13.07 | -16.22 | -14.19 |
| fast_hot | -14.79 | -9.36 | -18.70 | -9.81 |

## Step 2 against the schematic

The sparam testbench and a port on rfin, run on the block's schematic at every corner. The model column leaves out the layout's net capacitances, which the schematic does not have, so it predicts the schematic; the board was sized with them. A row is flagged where the worst S11 of the model and the schematic differ by more than 0.5 dB; the flag does not stop the run.

| corner | band | worst S11 model (dB) | worst S11 schematic (dB) | difference (dB) | Zin model (ohm) | Zin schematic (ohm) | NF schematic (dB) | check |
|---|---|---|---|---|---|---|---|---|
| tt | L2 | -10.02 | -10.04 | +0.03 | 68.4 - j118.6 | 68.1 - j116.9 | 1.39 | holds |
| tt | L1 | -12.25 | -12.32 | +0.06 | 67.8 - j93.2 | 67.5 - j91.8 | 1.39 | holds |
| slow_cold | L2 | -11.03 | -11.10 | +0.07 | 74.7 - j107.7 | 74.1 - j105.9 | 1.10 | holds |
| slow_cold | L1 | -12.24 | -12.36 | +0.11 | 74.2 - j85.4 | 73.7 - j83.8 | 1.10 | holds |
| slow_hot | L2 | -13.58 | -13.82 | +0.24 | 55.1 - j107.1 | 54.3 - j105.3 | 1.78 | holds |
| slow_hot | L1 | -18.21 | -18.78 | +0.58 | 54.4 - j82.9 | 53.6 - j81.4 | 1.82 | over 0.5 dB |
| fast_cold | L2 | -7.46 | -7.47 | +0.00 | 90.9 - j131.4 | 90.1 - j129.6 | 1.05 | holds |
| fast_cold | L1 | -8.54 | -8.59 | +0.05 | 90.0 - j105.9 | 89.1 - j104.1 | 1.01 | holds |
| fast_hot | L2 | -8.25 | -8.21 | -0.04 | 65.2 - j131.3 | 65.3 - j129.9 | 1.66 | holds |
| fast_hot | L1 | -10.82 | -10.78 | -0.04 | 64.4 - j102.8 | 64.5 - j101.6 | 1.64 | holds |

## Steps 3 to 5: balance, load capacitor and feedforward

Q2's base takes the signal along two paths: Cc from X, and Mf from Q1's base through RF and CF2. P is the part of |outn| that the feedforward alone gives at outp, with Cc loading both nodes. Step 3 sets Cc so that its path carries the remaining 1 - P (Eq. 3), from a balance derived with sympy from the node equations of X, Q2's base and Mf's drain, whose admittances are read from the block model with Cc and CF2 left out. The part of the feedforward in quadrature with the Cc path takes 1 - sqrt(1 - q^2) off what Cc must carry. The published Eq. 5 is evaluated beside it with Q1's gm for gm1, M3's Cgs for Cgs3 and Q2's Cpi for Cgs2.

Cc, CL and CF2 are drawn 12, 10 and 4 um wide, and the steps set their lengths. Step 3 at the nominal corner, with the final CL and CF2:

| band | P | P in phase | Cc, step 3 | Cc, published Eq. 5 |
|---|---|---|---|---|
| L2 | 0.062 | 0.052 | 148.2 fF | -56.8 fF |
| L1 | 0.067 | 0.050 | 148.6 fF | -56.7 fF |

Cc is drawn for the mean of the two bands, 8.15 um long. Eq. 5 as printed gives a negative Cc (design review finding 5).

### Step 4: CL

Section 2.3.1 adds CL to cut the share Cc / (Cgs2 + Cc) of Q1's noise that reaches the right-hand side. Re-derived for Q2's base with the balance held, that share is pinned: Q2 must carry as much signal whatever CL is, so Cc grows with CL and Q1's collector noise reaches Q2 in the same proportion as the signal. What CL still moves is X's impedance, Q1's Miller capacitance, the gain and the noise of the other devices. Step 4 therefore takes the CL with the least worst-case NF of the block model over every corner and both band centres, with Cc re-balanced at each CL and the least gain kept at 17 dB or more.

| CL length (um) | Cc length (um) | worst NF (dB) | least gain (dB) |  |
|---|---|---|---|---|
| 4 | 8.15 | 1.984 | 24.73 | chosen |
| 7.25 | 8.85 | 1.985 | 24.71 |  |
| 10.55 | 9.55 | 1.990 | 24.69 |  |
| 13.8 | 10.2 | 1.997 | 24.66 |  |
| 17.1 | 10.9 | 2.005 | 24.64 |  |
| 20.35 | 11.6 | 2.014 | 24.63 |  |
| 23.65 | 12.3 | 2.023 | 24.61 |  |
| 26.9 | 12.95 | 2.033 | 24.58 |  |
| 30.2 | 13.65 | 2.042 | 24.57 |  |
| 33.45 | 14.35 | 2.052 | 24.55 |  |
| 36.75 | 15.05 | 2.061 | 24.53 |  |
| 40 | 15.7 | 2.071 | 24.51 |  |

### Step 5: feedforward gain

Q1's collector noise reaches Q2's base through Cc from X, and reaches Q1's base through Ls and CT with the opposite sign to the signal. Af, the voltage gain from Q1's base to Q2's base through Mf, RF and CF2, cancels it at Q2's base when Af = -v(b2) / v(b1) for that noise (the published Eq. 14 at Q2's base). A larger Af also brings more of Mf's own noise (Eq. 19), so step 5 searches CF2 up to the cancelling Af for the least worst-case NF.

| band | Af that cancels | Af of the design | phase apart | Q1 noise at Q2's base removed |
|---|---|---|---|---|
| L2 | 1.032 at 176 deg | 0.043 at 166 deg | 9 deg | +4.0 % |
| L1 | 0.849 at -167 deg | 0.042 at 166 deg | 27 deg | +4.3 % |

The feedforward reaches Q2's base through CF2 at a phase apart from the cancelling one, so even at the cancelling magnitude the sine of that angle of Q1's noise stays at Q2's base.

The search ends at the first CF2 whose P, the larger of the two band centres', passes 0.6, because a larger P leaves Cc too little of the balance to carry (design review finding 15).

| CF2 length (um) | Cc length (um) | Af | P | worst NF (dB) | least gain (dB) |  |
|---|---|---|---|---|---|---|
| 4 | 8.15 | 0.043 | 0.067 | 1.984 | 24.73 | chosen |
| 7.25 | 7.9 | 0.077 | 0.115 | 2.019 | 24.71 |  |
| 10.55 | 7.65 | 0.108 | 0.159 | 2.087 | 24.70 |  |
| 13.8 | 7.35 | 0.136 | 0.197 | 2.173 | 24.68 |  |
| 17.1 | 7.05 | 0.161 | 0.230 | 2.268 | 24.67 |  |
| 20.35 | 6.8 | 0.183 | 0.259 | 2.360 | 24.67 |  |
| 23.65 | 6.6 | 0.203 | 0.284 | 2.446 | 24.68 |  |
| 26.9 | 6.35 | 0.221 | 0.306 | 2.533 | 24.67 |  |
| 30.2 | 6.2 | 0.236 | 0.328 | 2.605 | 24.69 |  |
| 33.45 | 6 | 0.250 | 0.347 | 2.679 | 24.68 |  |
| 36.75 | 5.85 | 0.262 | 0.365 | 2.742 | 24.69 |  |
| 40 | 5.75 | 0.273 | 0.381 | 2.795 | 24.70 |  |

Steps 3 to 5 settled after 2 passes.

### Estimates of the block model, with the layout's net capacitances

The published Eq. 20 sums channel and induced gate noise of MOSFETs, which the HBTs do not have, so the NF estimate is re-derived as the noise of the block model: the thermal noise of every resistor and loss, the shot noise of each HBT's base and collector currents and the channel noise of each sg13_lv_nmos at its operating point, each carried to the differential output. Gain is the differential output into cload over half the source EMF, and NF is referred to 290 K, at each band centre.

| corner | band | gain (dB) | NF (dB) | NF without feedforward (dB) | outp over outn (dB) |
|---|---|---|---|---|---|
| tt | L2 | 28.23 | 1.325 | 1.343 | +0.08 |
| tt | L1 | 26.07 | 1.452 | 1.471 | +0.09 |
| slow_cold | L2 | 29.88 | 1.025 | 1.039 | +1.08 |
| slow_cold | L1 | 27.67 | 1.130 | 1.145 | +1.10 |
| slow_hot | L2 | 27.17 | 1.762 | 1.791 | -0.48 |
| slow_hot | L1 | 24.98 | 1.984 | 2.017 | -0.48 |
| fast_cold | L2 | 29.51 | 0.948 | 0.956 | +1.00 |
| fast_cold | L1 | 27.38 | 0.998 | 1.006 | +1.02 |
| fast_hot | L2 | 26.81 | 1.574 | 1.593 | -0.68 |
| fast_hot | L1 | 24.73 | 1.710 | 1.731 | -0.67 |

## Step 5's estimates against ngspice

The block model without the layout's net capacitances, against the schematic: gain from an ac run (output over half the EMF), NF from a .noise run at the band centre (referred to 290 K as the testbench does) and the sparam testbench's worst NF in the band. The published Eq. 21 is given beside the gain.

| corner | feedforward | band | gain model (dB) | gain ac (dB) | NF model (dB) | NF .noise (dB) | NF sp, worst in band (dB) |
|---|---|---|---|---|---|---|---|
| tt | with | L2 | 28.95 | 28.97 | 1.303 | 1.347 | 1.393 |
| tt | with | L1 | 26.94 | 26.95 | 1.324 | 1.369 | 1.391 |
| tt | without | L2 | 28.88 | 28.91 | 1.318 | 1.360 | 1.406 |
| tt | without | L1 | 26.87 | 26.90 | 1.336 | 1.381 | 1.403 |
| slow_hot | with | L2 | 28.11 | 27.84 | 1.669 | 1.721 | 1.776 |
| slow_hot | with | L1 | 26.06 | 25.78 | 1.741 | 1.801 | 1.824 |
| slow_hot | without | L2 | 28.02 | 27.77 | 1.693 | 1.744 | 1.799 |
| slow_hot | without | L1 | 25.98 | 25.71 | 1.763 | 1.825 | 1.848 |

The published Eq. 21 gives L2 49.0 dB, L1 45.9 dB at tt with the same values.

## Balance check

Cc swept on the schematic at the nominal corner, at the design's feedforward and at two more feedforward points of the design file, one on either side of P = 0.5, and the Cc at which |outp| = |outn| found at each band centre. Step 3 (on the block model without the layout's net capacitances) must find it within 20 %.

| feedforward | band | P | Cc, step 3 (fF) | Cc, schematic (fF) | difference | check |
|---|---|---|---|---|---|---|
| design | L2 | 0.07 | 124.7 | 124.5 | +0.1 % | holds |
| design | L1 | 0.08 | 125 | 124.6 | +0.3 % | holds |
| weak | L2 | 0.44 | 82.01 | 82.48 | -0.6 % | holds |
| weak | L1 | 0.43 | 79.69 | 79.69 | -0.0 % | holds |
| strong | L2 | 0.70 | 48.4 | 47.76 | +1.3 % | holds |
| strong | L1 | 0.62 | 54.76 | 54.19 | +1.0 % | holds |
