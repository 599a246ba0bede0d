# Concurrent dual-band GNSS LNA specification, variant bands_closer: L2 up by 5 % and L1 down by 3 %
#
# Written by `python -m scry.specvariants write` from tests/cases/spec_variants/family.toml and
# signoff/gnss_lna.limits.toml; do not edit. It sets f_l1 1528.157e6, f_l1_hi 1538.387e6, f_l1_lo
# 1517.927e6, f_l2 1288.98e6, f_l2_hi 1299.21e6, f_l2_lo 1278.75e6, ip3_l1_f1 1527.737e6, ip3_l1_f2
# 1532.737e6, ip3_l2_f1 1286.38e6, ip3_l2_f2 1291.38e6 in every corner. Every other line is the base
# file's, and the rows' descriptions name the base file's bands.

kind = "analog"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27
params = {f_l2 = 1288.98e6, f_l2_lo = 1278.75e6, f_l2_hi = 1299.21e6, f_l1 = 1528.157e6, f_l1_lo = 1517.927e6, f_l1_hi = 1538.387e6, cload = 200e-15, rsource = 50, q_offchip = 40, t_ref = 290, ip3_l2_f1 = 1286.38e6, ip3_l2_f2 = 1291.38e6, ip3_l1_f1 = 1527.737e6, ip3_l1_f2 = 1532.737e6, ip3_pin_dbm = -35, ip3_pin_low_dbm = -45, k_f_lo = 0.1e9, k_f_hi = 20e9}

[[corner]]
name = "slow_cold"
process = "ss"
res = "wcs"
cap = "wcs"
hbt = "wcs"
vdd = 1.2
temp = -40
params = {f_l2 = 1288.98e6, f_l2_lo = 1278.75e6, f_l2_hi = 1299.21e6, f_l1 = 1528.157e6, f_l1_lo = 1517.927e6, f_l1_hi = 1538.387e6, cload = 200e-15, rsource = 50, q_offchip = 40, t_ref = 290, ip3_l2_f1 = 1286.38e6, ip3_l2_f2 = 1291.38e6, ip3_l1_f1 = 1527.737e6, ip3_l1_f2 = 1532.737e6, ip3_pin_dbm = -35, ip3_pin_low_dbm = -45, k_f_lo = 0.1e9, k_f_hi = 20e9}

[[corner]]
name = "slow_hot"
process = "ss"
res = "wcs"
cap = "wcs"
hbt = "wcs"
vdd = 1.2
temp = 85
params = {f_l2 = 1288.98e6, f_l2_lo = 1278.75e6, f_l2_hi = 1299.21e6, f_l1 = 1528.157e6, f_l1_lo = 1517.927e6, f_l1_hi = 1538.387e6, cload = 200e-15, rsource = 50, q_offchip = 40, t_ref = 290, ip3_l2_f1 = 1286.38e6, ip3_l2_f2 = 1291.38e6, ip3_l1_f1 = 1527.737e6, ip3_l1_f2 = 1532.737e6, ip3_pin_dbm = -35, ip3_pin_low_dbm = -45, k_f_lo = 0.1e9, k_f_hi = 20e9}

[[corner]]
name = "fast_cold"
process = "ff"
res = "bcs"
cap = "bcs"
hbt = "bcs"
vdd = 1.2
temp = -40
params = {f_l2 = 1288.98e6, f_l2_lo = 1278.75e6, f_l2_hi = 1299.21e6, f_l1 = 1528.157e6, f_l1_lo = 1517.927e6, f_l1_hi = 1538.387e6, cload = 200e-15, rsource = 50, q_offchip = 40, t_ref = 290, ip3_l2_f1 = 1286.38e6, ip3_l2_f2 = 1291.38e6, ip3_l1_f1 = 1527.737e6, ip3_l1_f2 = 1532.737e6, ip3_pin_dbm = -35, ip3_pin_low_dbm = -45, k_f_lo = 0.1e9, k_f_hi = 20e9}

[[corner]]
name = "fast_hot"
process = "ff"
res = "bcs"
cap = "bcs"
hbt = "bcs"
vdd = 1.2
temp = 85
params = {f_l2 = 1288.98e6, f_l2_lo = 1278.75e6, f_l2_hi = 1299.21e6, f_l1 = 1528.157e6, f_l1_lo = 1517.927e6, f_l1_hi = 1538.387e6, cload = 200e-15, rsource = 50, q_offchip = 40, t_ref = 290, ip3_l2_f1 = 1286.38e6, ip3_l2_f2 = 1291.38e6, ip3_l1_f1 = 1527.737e6, ip3_l1_f2 = 1532.737e6, ip3_pin_dbm = -35, ip3_pin_low_dbm = -45, k_f_lo = 0.1e9, k_f_hi = 20e9}

[[spec]]
name = "s11_l2"
figure = "sparam.s11_l2_db"
max = -10
unit = "dB"
about = "Input reflection, worst point of the L2 band (1217.37 to 1237.83 MHz)"

[[spec]]
name = "s11_l1"
figure = "sparam.s11_l1_db"
max = -10
unit = "dB"
about = "Input reflection, worst point of the L1 band (1565.19 to 1585.65 MHz)"

[[spec]]
name = "gain_l2"
figure = "gain.av_l2_db"
min = 14
unit = "dB"
about = "Differential voltage gain into 200 fF per side, from the 50 ohm source's available voltage, worst point of the L2 band"

[[spec]]
name = "gain_l1"
figure = "gain.av_l1_db"
min = 14
unit = "dB"
about = "Differential voltage gain into 200 fF per side, from the 50 ohm source's available voltage, worst point of the L1 band"

[[spec]]
name = "nf_l2"
figure = "sparam.nf_l2_db"
max = 2.5
unit = "dB"
about = "Noise figure referred to 290 K, worst point of the L2 band"

[[spec]]
name = "nf_l1"
figure = "sparam.nf_l1_db"
max = 2.5
unit = "dB"
about = "Noise figure referred to 290 K, worst point of the L1 band"

[[spec]]
name = "iip3_l2"
figure = "ip3.iip3_l2_dbm"
min = -12
unit = "dBm"
about = "Input third-order intercept, two tones at 1225 and 1230 MHz"

[[spec]]
name = "iip3_l1"
figure = "ip3.iip3_l1_dbm"
min = -12
unit = "dBm"
about = "Input third-order intercept, two tones at 1575 and 1580 MHz"

[[spec]]
name = "idd"
figure = "supply.idd_ma"
max = 6
unit = "mA"
about = "Total current drawn from the 1.2 V supply, bias reference included"

[[spec]]
name = "k"
figure = "stability.k_min"
min = 1.000001
about = "Rollett factor K, least value from 0.1 to 20 GHz; the specification is K > 1"

[[spec]]
name = "mu"
figure = "stability.mu_min"
min = 1.000001
about = "Edwards-Sinsky factor mu, least value from 0.1 to 20 GHz; the specification is mu > 1"

[[spec]]
name = "amp_imbalance_l2"
figure = "gain.amp_imbalance_l2_db"
max = 0.5
unit = "dB"
stretch = true
about = "Output amplitude imbalance, worst point of the L2 band"

[[spec]]
name = "amp_imbalance_l1"
figure = "gain.amp_imbalance_l1_db"
max = 0.5
unit = "dB"
stretch = true
about = "Output amplitude imbalance, worst point of the L1 band"

[[spec]]
name = "phase_imbalance_l2"
figure = "gain.phase_imbalance_l2_deg"
max = 5
unit = "deg"
stretch = true
about = "Output phase error from 180 degrees, worst point of the L2 band"

[[spec]]
name = "phase_imbalance_l1"
figure = "gain.phase_imbalance_l1_deg"
max = 5
unit = "deg"
stretch = true
about = "Output phase error from 180 degrees, worst point of the L1 band"

[[spec]]
name = "amp_imbalance_mc_l2"
figure = "gain.amp_imbalance_l2_db"
max = 0.5
unit = "dB"
stretch = true
samples = 30
corners = ["tt"]
reason = "the mismatch run is specified at the typical corner"
about = "Amplitude imbalance over 30 fixed-seed mismatch samples, L2 band"

[[spec]]
name = "amp_imbalance_mc_l1"
figure = "gain.amp_imbalance_l1_db"
max = 0.5
unit = "dB"
stretch = true
samples = 30
corners = ["tt"]
reason = "the mismatch run is specified at the typical corner"
about = "Amplitude imbalance over 30 fixed-seed mismatch samples, L1 band"

[[spec]]
name = "phase_imbalance_mc_l2"
figure = "gain.phase_imbalance_l2_deg"
max = 5
unit = "deg"
stretch = true
samples = 30
corners = ["tt"]
reason = "the mismatch run is specified at the typical corner"
about = "Phase imbalance over 30 fixed-seed mismatch samples, L2 band"

[[spec]]
name = "phase_imbalance_mc_l1"
figure = "gain.phase_imbalance_l1_deg"
max = 5
unit = "deg"
stretch = true
samples = 30
corners = ["tt"]
reason = "the mismatch run is specified at the typical corner"
about = "Phase imbalance over 30 fixed-seed mismatch samples, L1 band"

[[spec]]
name = "notch"
figure = "gain.notch_depth_db"
min = 30
unit = "dB"
stretch = true
about = "Depth of the notch between the bands, below the lower of the two in-band gains"
