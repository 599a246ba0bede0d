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
| 1.241 | 0.6 | 27.4 | 9.14 | 0.166 | 4.20 |
| 1.265 | 0.441 | 35.9 | 9.34 | 0.969 | 2.08 |
| 1.289 | 0.501 | 30.4 | 9.78 | 1.16 | 1.38 |
| 1.314 | 0.572 | 25.7 | 10.2 | 1.24 | 1.02 |
| 1.338 | 0.628 | 22.5 | 10.5 | 1.28 | 0.81 |
| 1.362 | 0.664 | 20.6 | 10.9 | 1.3 | 0.67 |
| 1.387 | 0.677 | 19.4 | 11.2 | 1.3 | 0.58 |
| 1.411 | 0.67 | 19 | 11.5 | 1.29 | 0.69 |
| 1.435 | 0.641 | 19.2 | 11.9 | 1.27 | 0.84 |
| 1.46 | 0.595 | 20 | 12.1 | 1.23 | 1.04 |
| 1.484 | 0.535 | 21.5 | 12.4 | 1.17 | 1.33 |
| 1.508 | 0.47 | 23.7 | 12.5 | 1.05 | 1.78 |
| 1.533 | 0.424 | 25.4 | 12.5 | 0.813 | 2.56 |
| 1.557 | 0.519 | 20.1 | 12.1 | 0.0855 | 4.36 |

Chosen board: 1 of 150 purchasable boards hold. The published Eq. 13 column resonates CT = 766.1 fF alone at the same pole, with no pads, Cmu or Ls.

| part | family member | purchasable | tolerance | published Eq. 13 |
|---|---|---|---|---|
| L1 | 0.6053 nH | 0.6 nH | +/-0.05 nH | 0.9196 nH |
| C1 | 23.76 pF | 22 pF | +/-0.44 pF | 15.64 pF |
| L2 | 10.37 nH | 11 nH | +/-0.22 nH | 15.57 nH |
| Ls | 1.268 nH | 1.2 nH | +/-0.1 nH | not in Eq. 13 |

Loss of the network: 0.53 dB at the worse band centre. Worst S11 with the tolerances: -11.48 dB in L2 (fast_cold, 1217.37 MHz) and -10.86 dB in L1 (slow_hot, 1585.65 MHz).

![S11 of the step 2 model](gnss_lna_s11.png)

### The model against an ngspice sp of the same network

The network of the model, written as R, L, C and a VCCS, simulated by ngspice (sp) at tt. The check fails beyond 1 % in Zin or 0.05 dB in S11.

| band | MHz | Zin model (ohm) | Zin ngspice (ohm) | difference | S11 model (dB) | S11 ngspice (dB) | check |
|---|---|---|---|---|---|---|---|
| L2 | 1227.6 | 40.4 - j108.6 | 40.4 - j108.6 | 0.000 % | -26.789 | -26.789 | holds |
| L1 | 1575.42 | 39.5 - j87.4 | 39.5 - j87.4 | 0.000 % | -26.785 | -26.785 | holds |

### Prediction for the planted fault halved_ls

Worst S11 of the model with exact part values, with Ls = 1.2 nH and with half of it.

| corner | L2, Ls (dB) | L2, Ls / 2 (dB) | L1, Ls (dB) | L1, Ls / 2 (dB) |
|---|---|---|---|---|
| tt | -22.88 | -10.88 | -24.23 | -9.99 |
| slow_cold | -25.77 | -11.67 | -23.18 | -10.30 |
| slow_hot | -16.86 | -9.05 | -14.57 | -7.85 |
| fast_cold | -14.56 | -13.00 | -17.20 | -13.99 |
| fast_hot | -16.32 | -9.58 | -21.02 | -9.75 |

## Step 2 against the schematic

The sparam testbench and a port on rfin, run on the block's schematic at every corner. The model column leaves out the layout's net capacitances, which the schematic does not have, so it predicts the schematic; the board was sized with them.

| corner | band | worst S11 model (dB) | worst S11 schematic (dB) | difference (dB) | Zin model (ohm) | Zin schematic (ohm) | NF schematic (dB) |
|---|---|---|---|---|---|---|---|
| tt | L2 | -9.52 | -10.13 | +0.61 | 72.1 - j136.8 | 69.5 - j133.3 | 1.57 |
| tt | L1 | -11.51 | -12.25 | +0.74 | 71.1 - j107.0 | 68.5 - j104.2 | 1.77 |
| slow_cold | L2 | -10.39 | -11.26 | +0.87 | 77.8 - j125.9 | 73.4 - j122.7 | 1.29 |
| slow_cold | L1 | -11.44 | -12.40 | +0.97 | 77.0 - j99.2 | 72.7 - j96.3 | 1.50 |
| slow_hot | L2 | -13.47 | -14.55 | +1.08 | 57.1 - j123.1 | 55.2 - j120.1 | 2.05 |
| slow_hot | L1 | -17.48 | -18.94 | +1.47 | 55.9 - j95.0 | 54.2 - j92.6 | 2.35 |
| fast_cold | L2 | -6.74 | -7.27 | +0.53 | 98.6 - j153.8 | 92.5 - j148.8 | 1.16 |
| fast_cold | L1 | -7.70 | -8.36 | +0.65 | 97.3 - j123.3 | 91.1 - j118.9 | 1.26 |
| fast_hot | L2 | -7.89 | -8.34 | +0.45 | 69.6 - j150.0 | 67.7 - j146.4 | 1.82 |
| fast_hot | L1 | -10.29 | -10.85 | +0.56 | 68.4 - j117.2 | 66.5 - j114.3 | 2.01 |
