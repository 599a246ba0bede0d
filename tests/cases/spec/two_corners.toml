# Limits file for the reader tests, cut down from the gnss_lna limits.

kind = "analog"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27
params = {f_l1 = 1575.42e6, rsource = 50, q_offchip = 40}

[[corner]]
name = "slow_cold"
process = "ss"
res = "wcs"
cap = "wcs"
hbt = "wcs"
vdd = 1.08
temp = -40
params = {f_l1 = 1575.42e6, rsource = 50, q_offchip = 40}

[[spec]]
name = "nf_l1"
figure = "sparam.nf_l1_db"
max = 2.5
unit = "dB"
about = "Noise figure referred to 290 K, worst point of the L1 band"

[[spec]]
name = "idd"
figure = "supply.idd_ma"
min = 1
max = 6
unit = "mA"

[[spec]]
name = "phase_imbalance_mc_l1"
figure = "gain.phase_imbalance_l1_deg"
max = 5
unit = "deg"
stretch = true
samples = 30
corners = ["tt"]
reason = "the mismatch run is specified at the typical corner"
