# Sizes file for the reader tests, written here with the values of the first cut.

[hbt]
unit_nx = 3          # emitters of one npn13G2 unit of the input pair
q1_units = 4         # Q1 is four units in parallel
q2_units = 2         # Q2 is two units in parallel
replica_nx = 2       # bias replica, fed by iref
sink_nx = 4          # Mf's current sink

[cascode]            # M3 and M4
w = 40.0
l = 0.13
ng = 8

[feedforward]        # Mf
w = 20.0
l = 0.13
ng = 4

[rppd]               # w, l of one segment, and bends b (l is per segment, as in the PCell)
rl = [4.0, 0.6, 0]      # RL1, RL2
rd = [2.0, 2.0, 0]      # Mf drain load
rf = [2.0, 2.0, 0]      # feedforward series resistor
rgf = [0.5, 20.0, 1]    # Mf gate bias from vdd
rb = [0.5, 20.0, 0]     # Q1 base feed
rb2 = [0.5, 20.0, 0]    # Q2 base feed
rr = [0.5, 30.0, 3]    # replica base, rb scaled by the emitter ratio
rbt = [0.5, 30.0, 1]    # sink base, rb scaled by the emitter ratio

[cmim]               # w and l of one unit, and the number of parallel units
cin = [70.0, 70.0, 4]
cex = [22.0, 22.0, 1]
cc = [12.0, 12.0, 1]
cl = [10.0, 10.0, 1]
cf1 = [30.0, 30.0, 1]
cf2 = [4.0, 4.0, 1]
csf = [40.0, 40.0, 4]
cvb = [40.0, 40.0, 1]
cdec = [60.0, 60.0, 2]

[board]
iref = 360e-6        # sourced into pin iref
ls = 1.2e-9          # emitter inductor from e1
l1 = 0.652e-9        # parallel resonator
c1 = 20.1e-12
l2 = 11.0e-9         # series inductor
q = 40               # the specification's Q of every off-chip part
