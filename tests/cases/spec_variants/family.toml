# gnss_lna specification variants
#
# Each variant is the locked specification with band or board values of its corners moved, and every
# row, limit and corner otherwise as they are. A band move is a fraction of the band's centre, and the
# band's edges and its two ip3 tones move with the centre by the same amount. q_offchip is the Q of the
# off-chip parts and cload the load on each output. `python -m scry.specvariants write` writes each
# variant's limits file beside this one, and `make spec-variants` sizes and simulates every variant.

base = "signoff/gnss_lna.limits.toml"
baseline = "locked"

# bands

[[variant]]
name = "l2_down_5"
about = "L2 moved down by 5 %"
l2_move = -0.05

[[variant]]
name = "l2_up_5"
about = "L2 moved up by 5 %"
l2_move = 0.05

[[variant]]
name = "l1_down_3"
about = "L1 moved down by 3 %"
l1_move = -0.03

[[variant]]
name = "l1_up_3"
about = "L1 moved up by 3 %"
l1_move = 0.03

[[variant]]
name = "bands_closer"
about = "L2 up by 5 % and L1 down by 3 %"
l2_move = 0.05
l1_move = -0.03

[[variant]]
name = "bands_apart"
about = "L2 down by 5 % and L1 up by 3 %"
l2_move = -0.05
l1_move = 0.03

# board

[[variant]]
name = "q_25"
about = "off-chip parts of Q 25"
q_offchip = 25

[[variant]]
name = "q_60"
about = "off-chip parts of Q 60"
q_offchip = 60

[[variant]]
name = "load_100f"
about = "100 fF on each output"
cload = 100e-15

[[variant]]
name = "load_400f"
about = "400 fF on each output"
cload = 400e-15
