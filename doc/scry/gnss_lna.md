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

The layout's net capacitances come from blocks/gnss_lna/parasitics.toml, which `make parasitics` writes from the extraction of the current layout. The input stage puts a coupling between two of its nodes in place, and takes one to a net that it leaves out (the outputs, Q2's collector, Mf's drain, the feedforward node) to ground at its own node:

| node or pair | capacitance (fF) |
|---|---|
| rfin | 164.9 |
| b1 | 58.97 |
| e1 | 58.1 |
| x | 52.29 |
| b2 | 43.22 |
| gf | 28.98 |
| rfin to b1 | 38.88 |
| b1 to e1 | 20.07 |
| e1 to b2 | 10.18 |
| e1 to x | 2.24 |
| b1 to gf | 2.08 |
| b1 to x | 1.55 |
| b1 to b2 | 1.32 |
| x to b2 | 1.04 |
| rfin to gf | 0.48 |

Members of the family (every few poles):

| pole (GHz) | L1 (nH) | C1 (pF) | L2 (nH) | Ls (nH) | loss (dB) |
|---|---|---|---|---|---|
| 1.241 | 0.602 | 27.3 | 9.17 | 0.144 | 4.21 |
| 1.265 | 0.443 | 35.8 | 9.22 | 0.901 | 2.08 |
| 1.289 | 0.502 | 30.3 | 9.6 | 1.08 | 1.38 |
| 1.314 | 0.573 | 25.6 | 9.97 | 1.15 | 1.02 |
| 1.338 | 0.63 | 22.5 | 10.3 | 1.19 | 0.81 |
| 1.362 | 0.666 | 20.5 | 10.7 | 1.2 | 0.67 |
| 1.387 | 0.679 | 19.4 | 11 | 1.21 | 0.58 |
| 1.411 | 0.672 | 18.9 | 11.3 | 1.2 | 0.69 |
| 1.435 | 0.643 | 19.1 | 11.6 | 1.18 | 0.84 |
| 1.46 | 0.597 | 19.9 | 11.9 | 1.14 | 1.04 |
| 1.484 | 0.537 | 21.4 | 12.2 | 1.08 | 1.33 |
| 1.508 | 0.472 | 23.6 | 12.4 | 0.975 | 1.78 |
| 1.533 | 0.425 | 25.4 | 12.4 | 0.756 | 2.56 |
| 1.557 | 0.521 | 20.1 | 12.2 | 0.0674 | 4.37 |

Chosen board: 1 of 140 purchasable boards hold. The published Eq. 13 column resonates CT = 766.1 fF alone at the same pole, with no pads, Cmu or Ls.

| part | family member | purchasable | tolerance | published Eq. 13 |
|---|---|---|---|---|
| L1 | 0.6072 nH | 0.6 nH | +/-0.05 nH | 0.9196 nH |
| C1 | 23.69 pF | 22 pF | +/-0.44 pF | 15.64 pF |
| L2 | 10.16 nH | 11 nH | +/-0.22 nH | 15.57 nH |
| Ls | 1.174 nH | 1.2 nH | +/-0.1 nH | not in Eq. 13 |

Loss of the network: 0.53 dB at the worse band centre. Worst S11 with the tolerances: -11.72 dB in L2 (slow_hot, 1237.83 MHz) and -10.96 dB in L1 (fast_cold, 1565.19 MHz).

![S11 of the step 2 model](gnss_lna_s11.png)

### The model against an ngspice sp of the same network

The network of the model, written as R, L, C and a VCCS, simulated by ngspice (sp) at tt. The check fails beyond 1 % in Zin or 0.05 dB in S11.

| band | MHz | Zin model (ohm) | Zin ngspice (ohm) | difference | S11 model (dB) | S11 ngspice (dB) | check |
|---|---|---|---|---|---|---|---|
| L2 | 1227.6 | 43.2 - j108.0 | 43.2 - j108.0 | 0.000 % | -31.826 | -31.826 | holds |
| L1 | 1575.42 | 42.5 - j86.5 | 42.5 - j86.5 | 0.000 % | -30.308 | -30.308 | holds |

### Prediction for the planted fault halved_ls

Worst S11 of the model with exact part values, with Ls = 1.2 nH and with half of it.

| corner | L2, Ls (dB) | L2, Ls / 2 (dB) | L1, Ls (dB) | L1, Ls / 2 (dB) |
|---|---|---|---|---|
| tt | -25.31 | -11.60 | -25.73 | -10.60 |
| slow_cold | -22.99 | -12.01 | -21.05 | -10.56 |
| slow_hot | -17.89 | -9.57 | -15.26 | -8.30 |
| fast_cold | -14.75 | -13.93 | -17.13 | -15.03 |
| fast_hot | -17.38 | -10.24 | -24.49 | -10.53 |

## Step 2 against the schematic

The sparam testbench and a port on rfin, run on the block's schematic at every corner. The model column leaves out the layout's net capacitances, which the schematic does not have, so it predicts the schematic; the board was sized with them. A row is flagged where the worst S11 of the model and the schematic differ by more than 0.5 dB; the flag does not stop the run.

| corner | band | worst S11 model (dB) | worst S11 schematic (dB) | difference (dB) | Zin model (ohm) | Zin schematic (ohm) | NF schematic (dB) | check |
|---|---|---|---|---|---|---|---|---|
| tt | L2 | -10.35 | -10.34 | -0.02 | 69.1 - j132.4 | 69.0 - j131.7 | 1.60 | holds |
| tt | L1 | -12.45 | -12.47 | +0.02 | 68.3 - j103.5 | 68.1 - j102.9 | 1.78 | holds |
| slow_cold | L2 | -11.46 | -11.46 | -0.00 | 73.1 - j121.9 | 72.9 - j121.1 | 1.32 | holds |
| slow_cold | L1 | -12.54 | -12.58 | +0.04 | 72.5 - j95.7 | 72.2 - j95.0 | 1.52 | holds |
| slow_hot | L2 | -14.80 | -15.00 | +0.20 | 55.5 - j119.5 | 54.8 - j118.6 | 2.05 | holds |
| slow_hot | L1 | -18.99 | -19.51 | +0.52 | 54.5 - j92.2 | 53.7 - j91.4 | 2.33 | over 0.5 dB |
| fast_cold | L2 | -7.38 | -7.37 | -0.00 | 92.7 - j147.7 | 91.9 - j147.0 | 1.21 | holds |
| fast_cold | L1 | -8.41 | -8.46 | +0.05 | 91.6 - j118.1 | 90.6 - j117.3 | 1.30 | holds |
| fast_hot | L2 | -8.56 | -8.50 | -0.05 | 67.1 - j145.2 | 67.2 - j144.6 | 1.85 | holds |
| fast_hot | L1 | -11.12 | -11.06 | -0.05 | 66.0 - j113.3 | 66.1 - j112.8 | 2.00 | holds |

## Steps 3 to 5: balance, load capacitor and feedforward

Q2's base takes the signal along two paths: Cc from X, and Mf from Q1's base through RF and CF2. P is the part of |outn| that the feedforward alone gives at outp, with Cc loading both nodes. Step 3 sets Cc so that its path carries the remaining 1 - P (Eq. 3), from a balance derived with sympy from the node equations of X, Q2's base and Mf's drain, whose admittances are read from the block model with Cc and CF2 left out. The part of the feedforward in quadrature with the Cc path takes 1 - sqrt(1 - q^2) off what Cc must carry. The published Eq. 5 is evaluated beside it with Q1's gm for gm1, M3's Cgs for Cgs3 and Q2's Cpi for Cgs2.

Cc, CL and CF2 are drawn 12, 10 and 4 um wide, and the steps set their lengths. Step 3 at the nominal corner, with the final CL and CF2:

| band | P | P in phase | Cc, step 3 | Cc, published Eq. 5 |
|---|---|---|---|---|
| L2 | 0.066 | 0.058 | 147.2 fF | -36 fF |
| L1 | 0.071 | 0.057 | 147.4 fF | -35.9 fF |

Cc is drawn for the mean of the two bands, 8.1 um long. Eq. 5 as printed gives a negative Cc (design review finding 5).

### Step 4: CL

Section 2.3.1 adds CL to cut the share Cc / (Cgs2 + Cc) of Q1's noise that reaches the right-hand side. Re-derived for Q2's base with the balance held, that share is pinned: Q2 must carry as much signal whatever CL is, so Cc grows with CL and Q1's collector noise reaches Q2 in the same proportion as the signal. What CL still moves is X's impedance, Q1's Miller capacitance, the gain and the noise of the other devices. Step 4 therefore takes the CL with the least worst-case NF of the block model over every corner and both band centres, with Cc re-balanced at each CL and the least gain kept at 17 dB or more.

| CL length (um) | Cc length (um) | worst NF (dB) | least gain (dB) |  |
|---|---|---|---|---|
| 4 | 5 | 2.574 | 25.11 |  |
| 7.25 | 5.8 | 2.534 | 25.11 |  |
| 10.55 | 6.55 | 2.517 | 25.08 |  |
| 13.8 | 7.3 | 2.510 | 25.06 |  |
| 17.1 | 8.1 | 2.507 | 25.05 | chosen |
| 20.35 | 8.85 | 2.510 | 25.02 |  |
| 23.65 | 9.65 | 2.513 | 25.01 |  |
| 26.9 | 10.4 | 2.520 | 24.98 |  |
| 30.2 | 11.15 | 2.527 | 24.95 |  |
| 33.45 | 11.95 | 2.533 | 24.94 |  |
| 36.75 | 12.7 | 2.542 | 24.91 |  |
| 40 | 13.5 | 2.549 | 24.90 |  |

### Step 5: feedforward gain

Q1's collector noise reaches Q2's base through Cc from X, and reaches Q1's base through Ls and CT with the opposite sign to the signal. Af, the voltage gain from Q1's base to Q2's base through Mf, RF and CF2, cancels it at Q2's base when Af = -v(b2) / v(b1) for that noise (the published Eq. 14 at Q2's base). A larger Af also brings more of Mf's own noise (Eq. 19), so step 5 searches CF2 up to the cancelling Af for the least worst-case NF.

| band | Af that cancels | Af of the design | phase apart | Q1 noise at Q2's base removed |
|---|---|---|---|---|
| L2 | 1.015 at -168 deg | 0.048 at 164 deg | 28 deg | +4.1 % |
| L1 | 0.865 at -154 deg | 0.047 at 163 deg | 43 deg | +3.8 % |

The feedforward reaches Q2's base through CF2 at a phase apart from the cancelling one, so even at the cancelling magnitude the sine of that angle of Q1's noise stays at Q2's base.

The search ends at the first CF2 whose P, the larger of the two band centres', passes 0.6, because a larger P leaves Cc too little of the balance to carry (design review finding 15).

| CF2 length (um) | Cc length (um) | Af | P | worst NF (dB) | least gain (dB) |  |
|---|---|---|---|---|---|---|
| 4 | 8.1 | 0.048 | 0.071 | 2.507 | 25.05 | chosen |
| 7.25 | 7.8 | 0.086 | 0.122 | 2.524 | 25.03 |  |
| 10.55 | 7.5 | 0.120 | 0.168 | 2.573 | 25.01 |  |
| 13.8 | 7.2 | 0.150 | 0.208 | 2.640 | 25.00 |  |
| 17.1 | 6.9 | 0.178 | 0.244 | 2.718 | 24.99 |  |
| 20.35 | 6.65 | 0.202 | 0.275 | 2.796 | 24.99 |  |
| 23.65 | 6.4 | 0.223 | 0.302 | 2.875 | 24.99 |  |
| 26.9 | 6.15 | 0.242 | 0.329 | 2.952 | 24.98 |  |
| 30.2 | 5.95 | 0.259 | 0.353 | 3.023 | 24.98 |  |
| 33.45 | 5.8 | 0.273 | 0.374 | 3.084 | 24.99 |  |
| 36.75 | 5.65 | 0.287 | 0.393 | 3.143 | 24.99 |  |
| 40 | 5.5 | 0.299 | 0.410 | 3.198 | 24.99 |  |

Steps 3 to 5 settled after 2 passes.

### Estimates of the block model, with the layout's net capacitances

The published Eq. 20 sums channel and induced gate noise of MOSFETs, which the HBTs do not have, so the NF estimate is re-derived as the noise of the block model: the thermal noise of every resistor and loss, the shot noise of each HBT's base and collector currents and the channel noise of each sg13_lv_nmos at its operating point, each carried to the differential output. Gain is the differential output into cload over half the source EMF, and NF is referred to 290 K, at each band centre.

| corner | band | gain (dB) | NF (dB) | NF without feedforward (dB) | outp over outn (dB) |
|---|---|---|---|---|---|
| tt | L2 | 28.50 | 1.525 | 1.555 | +0.09 |
| tt | L1 | 26.24 | 1.838 | 1.876 | +0.09 |
| slow_cold | L2 | 29.94 | 1.235 | 1.264 | +1.01 |
| slow_cold | L1 | 27.64 | 1.519 | 1.557 | +1.02 |
| slow_hot | L2 | 27.36 | 2.051 | 2.097 | -0.56 |
| slow_hot | L1 | 25.05 | 2.507 | 2.564 | -0.56 |
| fast_cold | L2 | 29.98 | 1.081 | 1.097 | +1.27 |
| fast_cold | L1 | 27.76 | 1.263 | 1.283 | +1.28 |
| fast_hot | L2 | 27.26 | 1.746 | 1.774 | -0.59 |
| fast_hot | L1 | 25.06 | 2.064 | 2.098 | -0.59 |

## Step 5's estimates against ngspice

The block model without the layout's net capacitances, against the schematic: gain from an ac run (output over half the EMF), NF from a .noise run at the band centre (referred to 290 K as the testbench does) and the sparam testbench's worst NF in the band. The published Eq. 21 is given beside the gain.

| corner | feedforward | band | gain model (dB) | gain ac (dB) | NF model (dB) | NF .noise (dB) | NF sp, worst in band (dB) |
|---|---|---|---|---|---|---|---|
| tt | with | L2 | 28.87 | 28.89 | 1.483 | 1.559 | 1.602 |
| tt | with | L1 | 26.78 | 26.80 | 1.663 | 1.749 | 1.780 |
| tt | without | L2 | 28.78 | 28.81 | 1.509 | 1.585 | 1.627 |
| tt | without | L1 | 26.69 | 26.72 | 1.693 | 1.781 | 1.812 |
| slow_hot | with | L2 | 28.01 | 27.77 | 1.909 | 1.994 | 2.049 |
| slow_hot | with | L1 | 25.86 | 25.61 | 2.184 | 2.298 | 2.326 |
| slow_hot | without | L2 | 27.90 | 27.67 | 1.948 | 2.034 | 2.089 |
| slow_hot | without | L1 | 25.75 | 25.51 | 2.230 | 2.348 | 2.376 |

The published Eq. 21 gives L2 42.9 dB, L1 39.7 dB at tt with the same values.

## Balance check

Cc swept on the schematic at the nominal corner, at the design's feedforward and at two more feedforward points of the design file, one on either side of P = 0.5, and the Cc at which |outp| = |outn| found at each band centre. Step 3 (on the block model without the layout's net capacitances) must find it within 20 %.

| feedforward | band | P | Cc, step 3 (fF) | Cc, schematic (fF) | difference | check |
|---|---|---|---|---|---|---|
| design | L2 | 0.08 | 131.3 | 131.3 | +0.0 % | holds |
| design | L1 | 0.08 | 131.8 | 131.4 | +0.3 % | holds |
| weak | L2 | 0.45 | 85.25 | 85.45 | -0.2 % | holds |
| weak | L1 | 0.44 | 83.48 | 83.28 | +0.2 % | holds |
| strong | L2 | 0.72 | 48.9 | 47.84 | +2.2 % | holds |
| strong | L1 | 0.63 | 57.21 | 56.26 | +1.7 % | holds |
