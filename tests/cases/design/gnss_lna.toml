# gnss_lna design choices
#
# `scry size signoff/gnss_lna.limits.toml blocks/gnss_lna/design.toml` sizes Cex (step 1) and the board
# network L1, C1, L2 and Ls (step 2) from these choices and the locked specification, and writes every
# size into sizes.toml. The sizes that steps 3 to 5 will set (Cc, CL, the feedforward path) are first-cut
# choices here until those steps exist.

block = "gnss_lna"
nominal = "tt"

# the layout's net capacitances, written by `make parasitics` from the extraction of the current layout
parasitics = "parasitics.toml"

[step1]
f_mid = 1.385e9      # the published midpoint of the two bands, Hz
length = 0.13        # um, the channel length of the reference MOSFET of Eq. 1
ct_scale = 1.5       # CT over the noise optimum: a larger CT lowers the reactance to cancel and raises IIP3

# operating point of the first-cut schematic at tt (op of the supply testbench, iref = 360 uA)
[bias]
q1_ic = 2.11e-3      # four units
q1_vce = 0.466
cascode_vds = 0.615  # M3, source on X
q2_ic = 1.39e-3      # two units
q2_vce = 0.514
mf_ids = 0.703e-3
mf_vds = 0.488
mf_vsb = 0.506

[step2]
points = 11          # per band, edges included, as in the sparam testbench
poles = 120          # resonator poles tried between the bands
s11_margin_db = 0.5  # the model must hold S11 this far inside the row's limit
pad_c = 30e-15       # each of rfin and e1, as in the testbenches

# Cc, CL and CF2 are cap_cmim units of fixed widths, which the layout stacks in a column, and Scry sets
# their lengths (um). Step 3 balances the outputs with Cc, step 4 searches CL and step 5 CF2 (the
# feedforward gain) for the least NF of the block model over every corner, keeping the least gain this
# far over the row. The balance check runs two more feedforward points, each as a square CF2 side and
# the RF width and length, one on either side of P = 0.5.
[steps3to5]
widths = [12.0, 10.0, 4.0]
start = [12.0, 10.0, 4.0]
cl_lengths = [4.0, 40.0]
cf2_lengths = [4.0, 40.0]
grid = 12
gain_margin_db = 3.0
iterations = 6
p_max = 0.6
balance_points = [[12.0, 2.0, 2.0], [40.0, 4.0, 0.5]]

# Purchasable off-chip parts. A tolerance tier [below, absolute, relative] holds for values under its
# bound, and its tolerance is the larger of the two parts. L1 is under 1 nH, where +/-0.1 nH moves the
# resonator pole so far that no member of the family holds S11 at the tolerance extremes, so the
# design takes thin-film inductors of +/-0.05 nH there.
[parts]
inductor_steps = [0.5e-9, 3.9e-9, 0.1e-9]   # from, to, step; E24 above
inductor_e24_to = 100e-9
inductor_tolerance = [[1e-9, 0.05e-9, 0.0], [1e-6, 0.1e-9, 0.02]]
capacitor_e24 = [0.5e-12, 100e-12]
capacitor_tolerance = [[1e-6, 0.1e-12, 0.02]]

# sizes that steps 1 and 2 do not set, copied into sizes.toml
[sizes.hbt]
unit_nx = 3
q1_units = 4
q2_units = 2
replica_nx = 2
sink_nx = 4

[sizes.cascode]
w = 40.0
l = 0.13
ng = 8

[sizes.feedforward]
w = 20.0
l = 0.13
ng = 4

[sizes.rppd]
rl = [4.0, 0.6, 0]
rd = [2.0, 2.0, 0]
rf = [2.0, 2.0, 0]
rgf = [0.5, 20.0, 1]
rb = [0.5, 20.0, 0]
rb2 = [0.5, 20.0, 0]
rr = [0.5, 30.0, 3]
rbt = [0.5, 30.0, 1]

[sizes.cmim]
cin = [70.0, 70.0, 4]
cf1 = [30.0, 30.0, 1]
csf = [40.0, 40.0, 4]
cvb = [40.0, 40.0, 1]
cdec = [60.0, 60.0, 2]

[sizes.board]
iref = 360e-6

