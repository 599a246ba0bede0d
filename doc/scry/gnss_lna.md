# Scry sizing report: gnss_lna

Written by `make size`. Device facts are ngspice runs of the kit's models at the bias of the design file, at the corners tt, slow_cold, slow_hot, fast_cold and fast_hot of gnss_lna.limits.toml; every figure below comes from that run.

## Device facts at bias

Q1 is 8 units of npn13G2 Nx=3 at 2.093 mA in all and VCE 0.461 V; the values are per unit. M3 is the cascode at Q1's current.

The operating point's cbe reads low at RF, so the model takes Cpi from the current gain h21 of the emitter-grounded unit at 1.385 GHz; fT is given both ways.

| corner | gm (mS) | cbe op (fF) | Cpi from h21 (fF) | Cmu (fF) | rb (ohm) | re (ohm) | fT op (GHz) | fT from h21 (GHz) | M3 gm (mS) | M3 Cgs (fF) | M3 Cgd (fF) | M3 gds (mS) | ESD pair (fF) | cmim (fF/um2) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 9.55 | 9.94 | 11.5 | 6.03 | 33.2 | 9.51 | 95.2 | 83.7 | 15.1 | 34.9 | 18.1 | 1.01 | 54.7 | 1.5 |
| slow_cold | 12.4 | 11.8 | 14 | 6.58 | 34.7 | 13.4 | 107 | 90.9 | 16 | 35.3 | 17.7 | 0.814 | 51.6 | 1.65 |
| slow_hot | 7.79 | 11.3 | 13.1 | 6.96 | 39.2 | 11.2 | 67.8 | 59.5 | 13.6 | 33.7 | 17.3 | 0.948 | 57.1 | 1.65 |
| fast_cold | 12.4 | 8.57 | 10 | 5.3 | 27.3 | 7.72 | 142 | 124 | 16.2 | 36.8 | 19 | 0.969 | 51.6 | 1.35 |
| fast_hot | 7.96 | 8.18 | 9.39 | 5.46 | 30.8 | 6.44 | 93 | 83.7 | 14.2 | 35.1 | 18.6 | 1.21 | 57.1 | 1.35 |

## Step 1: noise-optimal input capacitance

The published Eq. 1 gives the noise-optimal width of a MOSFET at constrained power (Low-Noise Amplifiers, Eq. 9.11), and Eq. 2 its gate capacitance, which sets the target CT. Q1 is an HBT, so Cex makes up the difference between CT and Q1's own Cpi.

| quantity | equation | value | simulated or note |
|---|---|---|---|
| f_mid | design choice (published Section 2.1) | 1.385 GHz |  |
| Cox | 3.9 e0 / tox of sg13_lv_nmos (PSP) | 15.4 fF/um2 |  |
| W | 1 / (3 w L Cox Rs) | 382.3 um |  |
| CT optimum | 2/3 Cox W L | 510.7 fF | PSP Cgs of the same device: 241.3 fF |
| CT | 1.5 x CT optimum (design choice) | 766.1 fF | 1.5 times the noise optimum |
| Cpi of Q1 | from h21 at bias, all units | 92.16 fF | operating point cbe: 79.55 fF |
| Cex | CT - Cpi | 673.9 fF | drawn 21.15 x 21.15 um: 674.4 fF (cap_cmim at tt) |

## Step 2: dual-band input network

The board is a parallel L1, C1 resonator in series with L2 (published Eq. 13). For each resonator pole between the bands, L1 and L2 cancel the chip's reactance at both band centres, and Ls is set so that the real input resistance, rb, re and every Q = 40 loss counted, averages 50 ohm over the two centres at tt. The chip is modelled with its pads, ESD pair, Cin, the bias resistor, Cmu into the cascode's source, Mf's gate and the layout's net capacitances. Each member is rounded to its purchasable neighbours, and a board holds only where S11 stays at or under -10.5 dB (the row's limit less the design margin) at every band point, every corner and every tolerance extreme. The least-loss board that holds is chosen.

The layout's net capacitances come from blocks/gnss_lna/parasitics.toml, which `make parasitics` writes from the extraction of the current layout. The input stage puts a coupling between two of its nodes in place, and takes one to a net that it leaves out (the outputs, Q2's collector, Mf's drain, the feedforward node) to ground at its own node:

| node or pair | capacitance (fF) |
|---|---|
| rfin | 164.9 |
| b1 | 80.97 |
| e1 | 75.98 |
| x | 63.14 |
| b2 | 66.51 |
| gf | 35.83 |
| outn | 10.48 |
| b1 to e1 | 39.13 |
| rfin to b1 | 38.88 |
| e1 to b2 | 20.99 |
| x to outn | 15.71 |
| e1 to x | 4.51 |
| b1 to x | 3.34 |
| b1 to b2 | 2.67 |
| b1 to gf | 2.08 |
| x to b2 | 1.05 |
| outn to gf | 0.59 |
| rfin to gf | 0.48 |

Members of the family (every few poles):

| pole (GHz) | L1 (nH) | C1 (pF) | L2 (nH) | Ls (nH) | loss (dB) |
|---|---|---|---|---|---|
| 1.241 | 0.524 | 31.4 | 7.98 | 0.298 | 3.84 |
| 1.265 | 0.385 | 41.1 | 8.2 | 0.977 | 1.86 |
| 1.289 | 0.437 | 34.9 | 8.57 | 1.14 | 1.22 |
| 1.314 | 0.498 | 29.5 | 8.9 | 1.2 | 0.91 |
| 1.338 | 0.548 | 25.8 | 9.22 | 1.24 | 0.72 |
| 1.362 | 0.579 | 23.6 | 9.52 | 1.25 | 0.59 |
| 1.387 | 0.591 | 22.3 | 9.81 | 1.25 | 0.51 |
| 1.411 | 0.584 | 21.8 | 10.1 | 1.25 | 0.61 |
| 1.435 | 0.559 | 22 | 10.4 | 1.23 | 0.75 |
| 1.46 | 0.519 | 22.9 | 10.6 | 1.2 | 0.93 |
| 1.484 | 0.467 | 24.6 | 10.8 | 1.14 | 1.18 |
| 1.508 | 0.41 | 27.2 | 11 | 1.04 | 1.59 |
| 1.533 | 0.37 | 29.2 | 11 | 0.845 | 2.30 |
| 1.557 | 0.453 | 23.1 | 10.6 | 0.23 | 3.99 |

Chosen board: 4 of 64 purchasable boards hold. The published Eq. 13 column resonates CT = 766.1 fF alone at the same pole, with no pads, Cmu or Ls.

| part | family member | purchasable | tolerance | published Eq. 13 |
|---|---|---|---|---|
| L1 | 0.5047 nH | 0.5 nH | +/-0.05 nH | 0.8626 nH |
| C1 | 28.97 pF | 27 pF | +/-0.54 pF | 16.95 pF |
| L2 | 8.94 nH | 9.1 nH | +/-0.182 nH | 15.32 nH |
| Ls | 1.209 nH | 1.2 nH | +/-0.1 nH | not in Eq. 13 |

Loss of the network: 0.49 dB at the worse band centre. Worst S11 with the tolerances: -11.26 dB in L2 (fast_hot, 1217.37 MHz) and -11.13 dB in L1 (fast_cold, 1565.19 MHz).

![S11 of the step 2 model](gnss_lna_s11.png)

### The model against an ngspice sp of the same network

The network of the model, written as R, L, C and a VCCS, simulated by ngspice (sp) at tt. The check fails beyond 1 % in Zin or 0.05 dB in S11.

| band | MHz | Zin model (ohm) | Zin ngspice (ohm) | difference | S11 model (dB) | S11 ngspice (dB) | check |
|---|---|---|---|---|---|---|---|
| L2 | 1227.6 | 42.5 - j95.4 | 42.5 - j95.4 | 0.000 % | -23.346 | -23.346 | holds |
| L1 | 1575.42 | 41.9 - j77.0 | 41.9 - j77.0 | 0.000 % | -28.479 | -28.479 | holds |

### Prediction for the planted fault halved_ls

Worst S11 of the model with exact part values, with Ls = 1.2 nH and with half of it.

| corner | L2, Ls (dB) | L2, Ls / 2 (dB) | L1, Ls (dB) | L1, Ls / 2 (dB) |
|---|---|---|---|---|
| tt | -20.50 | -11.17 | -26.59 | -10.50 |
| slow_cold | -26.77 | -12.86 | -29.07 | -11.19 |
| slow_hot | -19.86 | -9.61 | -16.70 | -8.38 |
| fast_cold | -14.29 | -13.19 | -16.59 | -14.13 |
| fast_hot | -15.03 | -9.46 | -19.02 | -9.86 |

## Step 2 against the schematic

The sparam testbench and a port on rfin, run on the block's schematic at every corner. The model column leaves out the layout's net capacitances, which the schematic does not have, so it predicts the schematic; the board was sized with them. A row is flagged where the worst S11 of the model and the schematic differ by more than 0.5 dB; the flag does not stop the run.

| corner | band | worst S11 model (dB) | worst S11 schematic (dB) | difference (dB) | Zin model (ohm) | Zin schematic (ohm) | NF schematic (dB) | check |
|---|---|---|---|---|---|---|---|---|
| tt | L2 | -10.20 | -10.18 | -0.02 | 68.1 - j117.6 | 67.9 - j117.9 | 1.39 | holds |
| tt | L1 | -12.45 | -12.47 | +0.02 | 67.5 - j92.4 | 67.2 - j92.5 | 1.39 | holds |
| slow_cold | L2 | -11.25 | -11.23 | -0.02 | 74.0 - j106.6 | 73.9 - j106.9 | 1.10 | holds |
| slow_cold | L1 | -12.45 | -12.48 | +0.03 | 73.7 - j84.4 | 73.4 - j84.6 | 1.11 | holds |
| slow_hot | L2 | -14.09 | -14.06 | -0.02 | 54.0 - j105.9 | 53.9 - j106.0 | 1.78 | holds |
| slow_hot | L1 | -19.15 | -19.17 | +0.01 | 53.3 - j81.9 | 53.1 - j82.0 | 1.83 | holds |
| fast_cold | L2 | -7.57 | -7.54 | -0.03 | 90.3 - j130.3 | 90.0 - j130.9 | 1.05 | holds |
| fast_cold | L1 | -8.65 | -8.67 | +0.02 | 89.5 - j104.9 | 88.8 - j105.2 | 1.01 | holds |
| fast_hot | L2 | -8.33 | -8.32 | -0.01 | 65.4 - j130.7 | 65.0 - j130.8 | 1.66 | holds |
| fast_hot | L1 | -10.91 | -10.92 | +0.01 | 64.6 - j102.3 | 64.1 - j102.4 | 1.64 | holds |

## Steps 3 to 5: balance, load capacitor and feedforward

Q2's base takes the signal along two paths: Cc from X, and Mf from Q1's base through RF and CF2. P is the part of |outn| that the feedforward alone gives at outp, with Cc loading both nodes. Step 3 sets Cc so that its path carries the remaining 1 - P (Eq. 3), from a balance derived with sympy from the node equations of X, Q2's base and Mf's drain, whose admittances are read from the block model with Cc and CF2 left out. The part of the feedforward in quadrature with the Cc path takes 1 - sqrt(1 - q^2) off what Cc must carry. The published Eq. 5 is evaluated beside it with Q1's gm for gm1, M3's Cgs for Cgs3 and Q2's Cpi for Cgs2.

Cc, CL and CF2 are drawn 12, 10 and 4 um wide, and the steps set their lengths. Step 3 at the nominal corner, with the final CL and CF2:

| band | P | P in phase | Cc, step 3 | Cc, published Eq. 5 |
|---|---|---|---|---|
| L2 | 0.062 | 0.052 | 146.8 fF | -54.4 fF |
| L1 | 0.067 | 0.051 | 147.2 fF | -54.2 fF |

Cc is drawn for the mean of the two bands, 8.1 um long. Eq. 5 as printed gives a negative Cc (design review finding 5).

### Step 4: CL

Section 2.3.1 adds CL to cut the share Cc / (Cgs2 + Cc) of Q1's noise that reaches the right-hand side. Re-derived for Q2's base with the balance held, that share is pinned: Q2 must carry as much signal whatever CL is, so Cc grows with CL and Q1's collector noise reaches Q2 in the same proportion as the signal. What CL still moves is X's impedance, Q1's Miller capacitance, the gain and the noise of the other devices. Step 4 therefore takes the CL with the least worst-case NF of the block model over every corner and both band centres, with Cc re-balanced at each CL and the least gain kept at 17 dB or more.

| CL length (um) | Cc length (um) | worst NF (dB) | least gain (dB) |  |
|---|---|---|---|---|
| 4 | 8.1 | 2.003 | 24.77 | chosen |
| 7.25 | 8.75 | 2.006 | 24.74 |  |
| 10.55 | 9.45 | 2.010 | 24.72 |  |
| 13.8 | 10.15 | 2.016 | 24.70 |  |
| 17.1 | 10.8 | 2.026 | 24.67 |  |
| 20.35 | 11.5 | 2.034 | 24.66 |  |
| 23.65 | 12.2 | 2.043 | 24.64 |  |
| 26.9 | 12.85 | 2.054 | 24.61 |  |
| 30.2 | 13.55 | 2.063 | 24.60 |  |
| 33.45 | 14.25 | 2.073 | 24.58 |  |
| 36.75 | 14.95 | 2.082 | 24.57 |  |
| 40 | 15.6 | 2.093 | 24.54 |  |

### Step 5: feedforward gain

Q1's collector noise reaches Q2's base through Cc from X, and reaches Q1's base through Ls and CT with the opposite sign to the signal. Af, the voltage gain from Q1's base to Q2's base through Mf, RF and CF2, cancels it at Q2's base when Af = -v(b2) / v(b1) for that noise (the published Eq. 14 at Q2's base). A larger Af also brings more of Mf's own noise (Eq. 19), so step 5 searches CF2 up to the cancelling Af for the least worst-case NF.

| band | Af that cancels | Af of the design | phase apart | Q1 noise at Q2's base removed |
|---|---|---|---|---|
| L2 | 1.033 at 176 deg | 0.043 at 167 deg | 9 deg | +4.0 % |
| L1 | 0.850 at -167 deg | 0.042 at 166 deg | 27 deg | +4.3 % |

The feedforward reaches Q2's base through CF2 at a phase apart from the cancelling one, so even at the cancelling magnitude the sine of that angle of Q1's noise stays at Q2's base.

The search ends at the first CF2 whose P, the larger of the two band centres', passes 0.6, because a larger P leaves Cc too little of the balance to carry (design review finding 15).

| CF2 length (um) | Cc length (um) | Af | P | worst NF (dB) | least gain (dB) |  |
|---|---|---|---|---|---|---|
| 4 | 8.1 | 0.043 | 0.067 | 2.003 | 24.77 | chosen |
| 7.25 | 7.85 | 0.077 | 0.116 | 2.040 | 24.75 |  |
| 10.55 | 7.55 | 0.109 | 0.160 | 2.112 | 24.72 |  |
| 13.8 | 7.25 | 0.137 | 0.198 | 2.201 | 24.70 |  |
| 17.1 | 7 | 0.162 | 0.232 | 2.296 | 24.70 |  |
| 20.35 | 6.75 | 0.185 | 0.261 | 2.390 | 24.70 |  |
| 23.65 | 6.5 | 0.205 | 0.286 | 2.483 | 24.70 |  |
| 26.9 | 6.3 | 0.222 | 0.308 | 2.567 | 24.70 |  |
| 30.2 | 6.1 | 0.238 | 0.330 | 2.647 | 24.70 |  |
| 33.45 | 5.95 | 0.251 | 0.350 | 2.716 | 24.71 |  |
| 36.75 | 5.8 | 0.264 | 0.368 | 2.782 | 24.72 |  |
| 40 | 5.65 | 0.275 | 0.384 | 2.843 | 24.72 |  |

Steps 3 to 5 settled after 2 passes.

### Estimates of the block model, with the layout's net capacitances

The published Eq. 20 sums channel and induced gate noise of MOSFETs, which the HBTs do not have, so the NF estimate is re-derived as the noise of the block model: the thermal noise of every resistor and loss, the shot noise of each HBT's base and collector currents and the channel noise of each sg13_lv_nmos at its operating point, each carried to the differential output. Gain is the differential output into cload over half the source EMF, and NF is referred to 290 K, at each band centre.

| corner | band | gain (dB) | NF (dB) | NF without feedforward (dB) | outp over outn (dB) |
|---|---|---|---|---|---|
| tt | L2 | 28.23 | 1.327 | 1.345 | +0.10 |
| tt | L1 | 26.06 | 1.455 | 1.475 | +0.11 |
| slow_cold | L2 | 29.85 | 1.029 | 1.043 | +1.06 |
| slow_cold | L1 | 27.64 | 1.134 | 1.150 | +1.08 |
| slow_hot | L2 | 27.10 | 1.775 | 1.805 | -0.41 |
| slow_hot | L1 | 24.90 | 2.003 | 2.037 | -0.40 |
| fast_cold | L2 | 29.52 | 0.949 | 0.958 | +1.07 |
| fast_cold | L1 | 27.39 | 0.999 | 1.008 | +1.09 |
| fast_hot | L2 | 26.86 | 1.571 | 1.590 | -0.61 |
| fast_hot | L1 | 24.77 | 1.707 | 1.728 | -0.60 |

## Step 5's estimates against ngspice

The block model without the layout's net capacitances, against the schematic: gain from an ac run (output over half the EMF), NF from a .noise run at the band centre (referred to 290 K as the testbench does) and the sparam testbench's worst NF in the band. The published Eq. 21 is given beside the gain.

| corner | feedforward | band | gain model (dB) | gain ac (dB) | NF model (dB) | NF .noise (dB) | NF sp, worst in band (dB) |
|---|---|---|---|---|---|---|---|
| tt | with | L2 | 28.96 | 28.94 | 1.304 | 1.349 | 1.395 |
| tt | with | L1 | 26.95 | 26.91 | 1.326 | 1.372 | 1.395 |
| tt | without | L2 | 28.89 | 28.87 | 1.319 | 1.362 | 1.408 |
| tt | without | L1 | 26.88 | 26.86 | 1.337 | 1.384 | 1.407 |
| slow_hot | with | L2 | 28.06 | 27.81 | 1.677 | 1.723 | 1.779 |
| slow_hot | with | L1 | 26.01 | 25.74 | 1.752 | 1.807 | 1.830 |
| slow_hot | without | L2 | 27.97 | 27.73 | 1.702 | 1.747 | 1.802 |
| slow_hot | without | L1 | 25.93 | 25.67 | 1.776 | 1.832 | 1.855 |

The published Eq. 21 gives L2 49.0 dB, L1 45.9 dB at tt with the same values.

## Balance check

Cc swept on the schematic at the nominal corner, at the design's feedforward and at two more feedforward points of the design file, one on either side of P = 0.5, and the Cc at which |outp| = |outn| found at each band centre. Step 3 (on the block model without the layout's net capacitances) must find it within 20 %.

| feedforward | band | P | Cc, step 3 (fF) | Cc, schematic (fF) | difference | check |
|---|---|---|---|---|---|---|
| design | L2 | 0.08 | 123.3 | 124.6 | -1.0 % | holds |
| design | L1 | 0.08 | 123.6 | 124.6 | -0.8 % | holds |
| weak | L2 | 0.44 | 80.71 | 82.5 | -2.2 % | holds |
| weak | L1 | 0.44 | 78.41 | 79.73 | -1.7 % | holds |
| strong | L2 | 0.70 | 47.08 | 47.79 | -1.5 % | holds |
| strong | L1 | 0.62 | 53.49 | 54.22 | -1.3 % | holds |
