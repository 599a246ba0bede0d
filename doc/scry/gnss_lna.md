# Scry sizing report: gnss_lna

Written by `make size`. Device facts are ngspice runs of the kit's models at the bias of the design file, at the corners tt, slow_cold, slow_hot, fast_cold and fast_hot of gnss_lna.limits.toml; every figure below comes from that run.

## Device facts at bias

Q1 is 4 units of npn13G2 Nx=3 at 2.085 mA in all and VCE 0.461 V; the values are per unit. M3 is the cascode at Q1's current.

The operating point's cbe reads low at RF, so the model takes Cpi from the current gain h21 of the emitter-grounded unit at 1.385 GHz; fT is given both ways.

| corner | gm (mS) | cbe op (fF) | Cpi from h21 (fF) | Cmu (fF) | rb (ohm) | re (ohm) | fT op (GHz) | fT from h21 (GHz) | M3 gm (mS) | M3 Cgs (fF) | M3 Cgd (fF) | M3 gds (mS) | ESD pair (fF) | cmim (fF/um2) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 18.5 | 11.9 | 17.3 | 4.32 | 32.3 | 9.51 | 181 | 135 | 15.1 | 34.8 | 18.1 | 0.992 | 54.7 | 1.5 |
| slow_cold | 24.1 | 14.2 | 21.7 | 4.71 | 35.9 | 12.1 | 203 | 144 | 15.9 | 35.4 | 17.8 | 0.859 | 51.6 | 1.65 |
| slow_hot | 15.3 | 13.4 | 19.3 | 5.22 | 36.4 | 12.1 | 131 | 97 | 13.7 | 33.8 | 17.4 | 0.973 | 57.1 | 1.65 |
| fast_cold | 24.1 | 10.4 | 15.5 | 3.6 | 28.3 | 6.94 | 273 | 200 | 16.2 | 36.8 | 18.9 | 0.938 | 51.6 | 1.35 |
| fast_hot | 15.3 | 9.82 | 14 | 3.93 | 28.7 | 6.94 | 178 | 136 | 14.3 | 34.8 | 18.3 | 1.07 | 57.1 | 1.35 |

## Step 1: noise-optimal input capacitance

The published Eq. 1 gives the noise-optimal width of a MOSFET at constrained power (Low-Noise Amplifiers, Eq. 9.11), and Eq. 2 its gate capacitance, which sets the target CT. Q1 is an HBT, so Cex makes up the difference between CT and Q1's own Cpi.

| quantity | equation | value | simulated or note |
|---|---|---|---|
| f_mid | design choice (published Section 2.1) | 1.385 GHz |  |
| Cox | 3.9 e0 / tox of sg13_lv_nmos (PSP) | 15.4 fF/um2 |  |
| W | 1 / (3 w L Cox Rs) | 382.3 um |  |
| CT optimum | 2/3 Cox W L | 510.7 fF | PSP Cgs of the same device: 241.1 fF |
| CT | 1.5 x CT optimum (design choice) | 766.1 fF | 1.5 times the noise optimum |
| Cpi of Q1 | from h21 at bias, all units | 69.08 fF | operating point cbe: 47.59 fF |
| Cex | CT - Cpi | 697 fF | drawn 21.5 x 21.5 um: 696.8 fF (cap_cmim at tt) |

## Step 2: dual-band input network

The board is a parallel L1, C1 resonator in series with L2 (published Eq. 13). For each resonator pole between the bands, L1 and L2 cancel the chip's reactance at both band centres, and Ls is set so that the real input resistance, rb, re and every Q = 40 loss counted, averages 50 ohm over the two centres at tt. The chip is modelled with its pads, ESD pair, Cin, the bias resistor, Cmu into the cascode's source, Mf's gate and the layout's net capacitances. Each member is rounded to its purchasable neighbours, and a board holds only where S11 stays at or under -10.5 dB (the row's limit less the design margin) at every band point, every corner and every tolerance extreme. The least-loss board that holds is chosen.

Members of the family (every few poles):

| pole (GHz) | L1 (nH) | C1 (pF) | L2 (nH) | Ls (nH) | loss (dB) |
|---|---|---|---|---|---|
| 1.241 | 0.601 | 27.4 | 9.14 | 0.167 | 4.20 |
| 1.265 | 0.441 | 35.9 | 9.34 | 0.978 | 2.08 |
| 1.289 | 0.501 | 30.4 | 9.78 | 1.17 | 1.38 |
| 1.314 | 0.572 | 25.7 | 10.2 | 1.25 | 1.02 |
| 1.338 | 0.628 | 22.5 | 10.5 | 1.29 | 0.81 |
| 1.362 | 0.664 | 20.6 | 10.9 | 1.31 | 0.67 |
| 1.387 | 0.678 | 19.4 | 11.2 | 1.31 | 0.58 |
| 1.411 | 0.67 | 19 | 11.5 | 1.3 | 0.70 |
| 1.435 | 0.642 | 19.2 | 11.9 | 1.28 | 0.84 |
| 1.46 | 0.595 | 20 | 12.1 | 1.24 | 1.05 |
| 1.484 | 0.535 | 21.5 | 12.4 | 1.18 | 1.33 |
| 1.508 | 0.47 | 23.7 | 12.5 | 1.06 | 1.78 |
| 1.533 | 0.424 | 25.4 | 12.5 | 0.82 | 2.56 |
| 1.557 | 0.519 | 20.1 | 12.1 | 0.0857 | 4.36 |

Chosen board: 1 of 150 purchasable boards hold. The published Eq. 13 column resonates CT = 766.1 fF alone at the same pole, with no pads, Cmu or Ls.

| part | family member | purchasable | tolerance | published Eq. 13 |
|---|---|---|---|---|
| L1 | 0.6055 nH | 0.6 nH | +/-0.05 nH | 0.9196 nH |
| C1 | 23.75 pF | 22 pF | +/-0.44 pF | 15.64 pF |
| L2 | 10.37 nH | 11 nH | +/-0.22 nH | 15.57 nH |
| Ls | 1.278 nH | 1.2 nH | +/-0.1 nH | not in Eq. 13 |

Loss of the network: 0.53 dB at the worse band centre. Worst S11 with the tolerances: -11.55 dB in L2 (fast_cold, 1217.37 MHz) and -10.77 dB in L1 (slow_hot, 1585.65 MHz).

![S11 of the step 2 model](gnss_lna_s11.png)

### The model against an ngspice sp of the same network

The network of the model, written as R, L, C and a VCCS, simulated by ngspice (sp) at tt. The check fails beyond 1 % in Zin or 0.05 dB in S11.

| band | MHz | Zin model (ohm) | Zin ngspice (ohm) | difference | S11 model (dB) | S11 ngspice (dB) | check |
|---|---|---|---|---|---|---|---|
| L2 | 1227.6 | 40.1 - j108.5 | 40.1 - j108.5 | 0.000 % | -26.454 | -26.454 | holds |
| L1 | 1575.42 | 39.2 - j87.3 | 39.2 - j87.3 | 0.000 % | -26.142 | -26.142 | holds |

### Prediction for the planted fault halved_ls

Worst S11 of the model with exact part values, with Ls = 1.2 nH and with half of it.

| corner | L2, Ls (dB) | L2, Ls / 2 (dB) | L1, Ls (dB) | L1, Ls / 2 (dB) |
|---|---|---|---|---|
| tt | -22.75 | -10.80 | -23.76 | -9.91 |
| slow_cold | -25.73 | -11.59 | -22.94 | -10.23 |
| slow_hot | -16.68 | -8.99 | -14.43 | -7.80 |
| fast_cold | -14.66 | -12.90 | -17.39 | -13.86 |
| fast_hot | -16.25 | -9.51 | -20.83 | -9.68 |

## Step 2 against the schematic

The sparam testbench and a port on rfin, run on the block's schematic at every corner. The model column leaves out the layout's net capacitances, which the schematic does not have, so it predicts the schematic; the board was sized with them.

| corner | band | worst S11 model (dB) | worst S11 schematic (dB) | difference (dB) | Zin model (ohm) | Zin schematic (ohm) | NF schematic (dB) |
|---|---|---|---|---|---|---|---|
| tt | L2 | -9.56 | -10.17 | +0.61 | 71.5 - j136.7 | 69.4 - j132.5 | 1.62 |
| tt | L1 | -11.60 | -12.29 | +0.69 | 70.5 - j106.9 | 68.5 - j103.6 | 1.81 |
| slow_cold | L2 | -10.46 | -11.29 | +0.83 | 77.2 - j125.9 | 73.4 - j121.9 | 1.34 |
| slow_cold | L1 | -11.54 | -12.43 | +0.89 | 76.5 - j99.0 | 72.7 - j95.7 | 1.56 |
| slow_hot | L2 | -13.52 | -14.66 | +1.14 | 56.6 - j123.1 | 55.2 - j119.4 | 2.07 |
| slow_hot | L1 | -17.67 | -19.09 | +1.42 | 55.5 - j94.9 | 54.1 - j92.0 | 2.37 |
| fast_cold | L2 | -6.77 | -7.28 | +0.51 | 97.8 - j153.7 | 92.4 - j147.9 | 1.21 |
| fast_cold | L1 | -7.76 | -8.37 | +0.61 | 96.5 - j123.1 | 91.2 - j118.1 | 1.32 |
| fast_hot | L2 | -7.90 | -8.37 | +0.47 | 69.0 - j150.0 | 67.6 - j145.6 | 1.86 |
| fast_hot | L1 | -10.35 | -10.90 | +0.55 | 67.8 - j117.1 | 66.5 - j113.6 | 2.03 |

## Steps 3 to 5: balance, load capacitor and feedforward

Q2's base takes the signal along two paths: Cc from X, and Mf from Q1's base through RF and CF2. P is the part of |outn| that the feedforward alone gives at outp, with Cc loading both nodes. Step 3 sets Cc so that its path carries the remaining 1 - P (Eq. 3), from a balance derived with sympy from the node equations of X, Q2's base and Mf's drain, whose admittances are read from the block model with Cc and CF2 left out. The part of the feedforward in quadrature with the Cc path takes 1 - sqrt(1 - q^2) off what Cc must carry. The published Eq. 5 is evaluated beside it with Q1's gm for gm1, M3's Cgs for Cgs3 and Q2's Cpi for Cgs2.

Cc, CL and CF2 are drawn 12, 10 and 4 um wide, and the steps set their lengths. Step 3 at the nominal corner, with the final CL and CF2:

| band | P | P in phase | Cc, step 3 | Cc, published Eq. 5 |
|---|---|---|---|---|
| L2 | 0.064 | 0.055 | 158.5 fF | -40.3 fF |
| L1 | 0.068 | 0.054 | 159 fF | -40.2 fF |

Cc is drawn for the mean of the two bands, 8.75 um long. Eq. 5 as printed gives a negative Cc (design review finding 5).

### Step 4: CL

Section 2.3.1 adds CL to cut the share Cc / (Cgs2 + Cc) of Q1's noise that reaches the right-hand side. Re-derived for Q2's base with the balance held, that share is pinned: Q2 must carry as much signal whatever CL is, so Cc grows with CL and Q1's collector noise reaches Q2 in the same proportion as the signal. What CL still moves is X's impedance, Q1's Miller capacitance, the gain and the noise of the other devices. Step 4 therefore takes the CL with the least worst-case NF of the block model over every corner and both band centres, with Cc re-balanced at each CL and the least gain kept at 17 dB or more.

| CL length (um) | Cc length (um) | worst NF (dB) | least gain (dB) |  |
|---|---|---|---|---|
| 4 | 4.1 | 2.755 | 25.03 |  |
| 7.25 | 4.85 | 2.680 | 25.01 |  |
| 10.55 | 5.65 | 2.635 | 25.00 |  |
| 13.8 | 6.4 | 2.613 | 24.98 |  |
| 17.1 | 7.2 | 2.599 | 24.97 |  |
| 20.35 | 7.95 | 2.595 | 24.95 |  |
| 23.65 | 8.75 | 2.593 | 24.94 | chosen |
| 26.9 | 9.5 | 2.595 | 24.91 |  |
| 30.2 | 10.3 | 2.597 | 24.90 |  |
| 33.45 | 11.05 | 2.602 | 24.88 |  |
| 36.75 | 11.8 | 2.608 | 24.85 |  |
| 40 | 12.6 | 2.613 | 24.84 |  |

### Step 5: feedforward gain

Q1's collector noise reaches Q2's base through Cc from X, and reaches Q1's base through Ls and CT with the opposite sign to the signal. Af, the voltage gain from Q1's base to Q2's base through Mf, RF and CF2, cancels it at Q2's base when Af = -v(b2) / v(b1) for that noise (the published Eq. 14 at Q2's base). A larger Af also brings more of Mf's own noise (Eq. 19), so step 5 searches CF2 up to the cancelling Af for the least worst-case NF.

| band | Af that cancels | Af of the design | phase apart | Q1 noise at Q2's base removed |
|---|---|---|---|---|
| L2 | 1.094 at -160 deg | 0.041 at 162 deg | 38 deg | +2.9 % |
| L1 | 0.935 at -148 deg | 0.040 at 162 deg | 50 deg | +2.6 % |

The feedforward reaches Q2's base through CF2 at a phase apart from the cancelling one, so even at the cancelling magnitude the sine of that angle of Q1's noise stays at Q2's base.

| CF2 length (um) | Cc length (um) | Af | worst NF (dB) | least gain (dB) |  |
|---|---|---|---|---|---|
| 4 | 8.75 | 0.041 | 2.593 | 24.94 | chosen |
| 7.25 | 8.45 | 0.076 | 2.598 | 24.95 |  |
| 10.55 | 8.1 | 0.109 | 2.633 | 24.95 |  |
| 13.8 | 7.8 | 0.137 | 2.684 | 24.96 |  |
| 17.1 | 7.45 | 0.163 | 2.749 | 24.95 |  |
| 20.35 | 7.15 | 0.186 | 2.816 | 24.94 |  |
| 23.65 | 6.9 | 0.206 | 2.881 | 24.93 |  |
| 26.9 | 6.65 | 0.224 | 2.946 | 24.91 |  |
| 30.2 | 6.45 | 0.240 | 3.005 | 24.90 |  |
| 33.45 | 6.25 | 0.254 | 3.063 | 24.88 |  |
| 36.75 | 6.1 | 0.267 | 3.113 | 24.87 |  |
| 40 | 5.95 | 0.278 | 3.161 | 24.85 |  |

Steps 3 to 5 settled after 2 passes.

### Estimates of the block model, with the layout's net capacitances

The published Eq. 20 sums channel and induced gate noise of MOSFETs, which the HBTs do not have, so the NF estimate is re-derived as the noise of the block model: the thermal noise of every resistor and loss, the shot noise of each HBT's base and collector currents and the channel noise of each sg13_lv_nmos at its operating point, each carried to the differential output. Gain is the differential output into cload over half the source EMF, and NF is referred to 290 K, at each band centre.

| corner | band | gain (dB) | NF (dB) | NF without feedforward (dB) | outp over outn (dB) |
|---|---|---|---|---|---|
| tt | L2 | 28.64 | 1.545 | 1.578 | +0.02 |
| tt | L1 | 26.33 | 1.894 | 1.937 | -0.00 |
| slow_cold | L2 | 30.26 | 1.258 | 1.290 | +1.09 |
| slow_cold | L1 | 27.91 | 1.572 | 1.616 | +1.07 |
| slow_hot | L2 | 27.29 | 2.092 | 2.141 | -0.79 |
| slow_hot | L1 | 24.94 | 2.593 | 2.656 | -0.82 |
| fast_cold | L2 | 30.43 | 1.084 | 1.102 | +1.48 |
| fast_cold | L1 | 28.17 | 1.289 | 1.314 | +1.47 |
| fast_hot | L2 | 27.36 | 1.755 | 1.785 | -0.67 |
| fast_hot | L1 | 25.12 | 2.110 | 2.149 | -0.70 |

## Step 5's estimates against ngspice

The block model without the layout's net capacitances, against the schematic: gain from an ac run (output over half the EMF), NF from a .noise run at the band centre (referred to 290 K as the testbench does) and the sparam testbench's worst NF in the band. The published Eq. 21 is given beside the gain.

| corner | feedforward | band | gain model (dB) | gain ac (dB) | NF model (dB) | NF .noise (dB) | NF sp, worst in band (dB) |
|---|---|---|---|---|---|---|---|
| tt | with | L2 | 28.81 | 28.53 | 1.499 | 1.574 | 1.616 |
| tt | with | L1 | 26.75 | 26.44 | 1.692 | 1.783 | 1.813 |
| tt | without | L2 | 28.72 | 28.45 | 1.525 | 1.598 | 1.641 |
| tt | without | L1 | 26.67 | 26.36 | 1.723 | 1.814 | 1.845 |
| slow_hot | with | L2 | 27.86 | 27.43 | 1.921 | 2.016 | 2.071 |
| slow_hot | with | L1 | 25.74 | 25.27 | 2.211 | 2.342 | 2.370 |
| slow_hot | without | L2 | 27.76 | 27.33 | 1.959 | 2.054 | 2.109 |
| slow_hot | without | L1 | 25.64 | 25.18 | 2.257 | 2.390 | 2.418 |

The published Eq. 21 gives L2 40.8 dB, L1 37.7 dB at tt with the same values.

## Balance check

Cc swept on the schematic at the nominal corner, at the design's feedforward and at two more feedforward points of the design file, one on either side of P = 0.5, and the Cc at which |outp| = |outn| found at each band centre. Step 3 (on the block model without the layout's net capacitances) must find it within 20 %.

| feedforward | band | P | Cc, step 3 (fF) | Cc, schematic (fF) | difference | check |
|---|---|---|---|---|---|---|
| design | L2 | 0.07 | 148.3 | 159.3 | -6.9 % | holds |
| design | L1 | 0.07 | 148.8 | 159.5 | -6.7 % | holds |
| weak | L2 | 0.41 | 99.81 | 112.5 | -11.3 % | holds |
| weak | L1 | 0.40 | 97.45 | 110.4 | -11.7 % | holds |
| strong | L2 | 0.66 | 61.83 | 75.99 | -18.6 % | holds |
| strong | L1 | 0.58 | 69.59 | 83.55 | -16.7 % | holds |
