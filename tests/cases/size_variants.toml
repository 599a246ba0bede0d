# gnss_lna size variants
#
# Each variant changes one value of blocks/gnss_lna/sizes.toml, or both sides of one cap. The values were
# worked out once from the sizes of the time and are kept as they are when the sizes move: cap sides at
# half and twice, Q1 and Q2 units one fewer and one more, cascode and Mf fingers one and two fewer and
# more, resistor lengths at half and twice. A value that the kit's PCell cannot draw is clamped to its
# limit, and the entry says so. Later additions: q2_units_4 for the IIP3 attempts, q2_units_6 as one more
# than the five units that the design took then, Cin's square side at 0.9 and 0.8 of 70 um after a
# 65 um Cin broke MIM.e, and the odd finger counts after seven cascode fingers broke M3.b. When Q1 went
# from four to eight units, with the replica at four emitters, Q2 at ten units and QT at eight emitters,
# the Q1 variants moved to seven and nine units, Q2 at nine and eleven units joined the older Q2 cases,
# and the replica and QT got one emitter fewer and more.
# `make variants` builds every variant and runs DRC and LVS on it.

# MIM sides

[[variant]]
name = "cin_w_half"
key = "cmim.cin.w"
value = 35.0

[[variant]]
name = "cin_w_twice"
key = "cmim.cin.w"
value = 76.05
clamped = "twice 70 um breaks MIM.g and the cmim PCell's Cmax of 8 pF, so this is the longest side within Cmax"

[[variant]]
name = "cin_l_half"
key = "cmim.cin.l"
value = 35.0

[[variant]]
name = "cin_l_twice"
key = "cmim.cin.l"
value = 76.05
clamped = "twice 70 um breaks MIM.g and the cmim PCell's Cmax of 8 pF, so this is the longest side within Cmax"

[[variant]]
name = "cex_w_half"
key = "cmim.cex.w"
value = 10.75

[[variant]]
name = "cex_w_twice"
key = "cmim.cex.w"
value = 43.0

[[variant]]
name = "cex_l_half"
key = "cmim.cex.l"
value = 10.75

[[variant]]
name = "cex_l_twice"
key = "cmim.cex.l"
value = 43.0

[[variant]]
name = "cc_w_half"
key = "cmim.cc.w"
value = 6.0

[[variant]]
name = "cc_w_twice"
key = "cmim.cc.w"
value = 24.0

[[variant]]
name = "cc_l_half"
key = "cmim.cc.l"
value = 6.4

[[variant]]
name = "cc_l_twice"
key = "cmim.cc.l"
value = 25.6

[[variant]]
name = "cl_w_half"
key = "cmim.cl.w"
value = 5.0

[[variant]]
name = "cl_w_twice"
key = "cmim.cl.w"
value = 20.0

[[variant]]
name = "cl_l_half"
key = "cmim.cl.l"
value = 6.9

[[variant]]
name = "cl_l_twice"
key = "cmim.cl.l"
value = 27.6

[[variant]]
name = "cf1_w_half"
key = "cmim.cf1.w"
value = 15.0

[[variant]]
name = "cf1_w_twice"
key = "cmim.cf1.w"
value = 60.0

[[variant]]
name = "cf1_l_half"
key = "cmim.cf1.l"
value = 15.0

[[variant]]
name = "cf1_l_twice"
key = "cmim.cf1.l"
value = 60.0

[[variant]]
name = "cf2_w_half"
key = "cmim.cf2.w"
value = 2.0

[[variant]]
name = "cf2_w_twice"
key = "cmim.cf2.w"
value = 8.0

[[variant]]
name = "cf2_l_half"
key = "cmim.cf2.l"
value = 3.625

[[variant]]
name = "cf2_l_twice"
key = "cmim.cf2.l"
value = 14.5

[[variant]]
name = "csf_w_half"
key = "cmim.csf.w"
value = 20.0

[[variant]]
name = "csf_w_twice"
key = "cmim.csf.w"
value = 80.0

[[variant]]
name = "csf_l_half"
key = "cmim.csf.l"
value = 20.0

[[variant]]
name = "csf_l_twice"
key = "cmim.csf.l"
value = 80.0

[[variant]]
name = "cvb_w_half"
key = "cmim.cvb.w"
value = 20.0

[[variant]]
name = "cvb_w_twice"
key = "cmim.cvb.w"
value = 80.0

[[variant]]
name = "cvb_l_half"
key = "cmim.cvb.l"
value = 20.0

[[variant]]
name = "cvb_l_twice"
key = "cmim.cvb.l"
value = 80.0

[[variant]]
name = "cdec_w_half"
key = "cmim.cdec.w"
value = 30.0

[[variant]]
name = "cdec_w_twice"
key = "cmim.cdec.w"
value = 88.73
clamped = "twice 60 um breaks MIM.g and the cmim PCell's Cmax of 8 pF, so this is the longest side within Cmax"

[[variant]]
name = "cdec_l_half"
key = "cmim.cdec.l"
value = 30.0

[[variant]]
name = "cdec_l_twice"
key = "cmim.cdec.l"
value = 88.73
clamped = "twice 60 um breaks MIM.g and the cmim PCell's Cmax of 8 pF, so this is the longest side within Cmax"

[[variant]]
name = "cin_side_0p9"
key = ["cmim.cin.w", "cmim.cin.l"]
value = 63.0

[[variant]]
name = "cin_side_0p8"
key = ["cmim.cin.w", "cmim.cin.l"]
value = 56.0

# HBT units

[[variant]]
name = "q1_units_7"
key = "hbt.q1_units"
value = 7

[[variant]]
name = "q1_units_9"
key = "hbt.q1_units"
value = 9

[[variant]]
name = "q2_units_1"
key = "hbt.q2_units"
value = 1

[[variant]]
name = "q2_units_3"
key = "hbt.q2_units"
value = 3

[[variant]]
name = "q2_units_4"
key = "hbt.q2_units"
value = 4

[[variant]]
name = "q2_units_6"
key = "hbt.q2_units"
value = 6

[[variant]]
name = "q2_units_9"
key = "hbt.q2_units"
value = 9

[[variant]]
name = "q2_units_11"
key = "hbt.q2_units"
value = 11

[[variant]]
name = "replica_nx_3"
key = "hbt.replica_nx"
value = 3

[[variant]]
name = "replica_nx_5"
key = "hbt.replica_nx"
value = 5

[[variant]]
name = "sink_nx_7"
key = "hbt.sink_nx"
value = 7

[[variant]]
name = "sink_nx_9"
key = "hbt.sink_nx"
value = 9

# NMOS fingers

[[variant]]
name = "cascode_ng_6"
key = "cascode.ng"
value = 6

[[variant]]
name = "cascode_ng_7"
key = "cascode.ng"
value = 7

[[variant]]
name = "cascode_ng_9"
key = "cascode.ng"
value = 9

[[variant]]
name = "cascode_ng_10"
key = "cascode.ng"
value = 10

[[variant]]
name = "feedforward_ng_2"
key = "feedforward.ng"
value = 2

[[variant]]
name = "feedforward_ng_3"
key = "feedforward.ng"
value = 3

[[variant]]
name = "feedforward_ng_5"
key = "feedforward.ng"
value = 5

[[variant]]
name = "feedforward_ng_6"
key = "feedforward.ng"
value = 6

# rppd lengths

[[variant]]
name = "rl_l_half"
key = "rppd.rl.l"
value = 0.5
clamped = "half of 0.6 um is under the rppd PCell's least length of 0.5 um"

[[variant]]
name = "rl_l_twice"
key = "rppd.rl.l"
value = 1.2

[[variant]]
name = "rd_l_half"
key = "rppd.rd.l"
value = 1.0

[[variant]]
name = "rd_l_twice"
key = "rppd.rd.l"
value = 4.0

[[variant]]
name = "rf_l_half"
key = "rppd.rf.l"
value = 1.0

[[variant]]
name = "rf_l_twice"
key = "rppd.rf.l"
value = 4.0

[[variant]]
name = "rgf_l_half"
key = "rppd.rgf.l"
value = 10.0

[[variant]]
name = "rgf_l_twice"
key = "rppd.rgf.l"
value = 40.0

[[variant]]
name = "rb_l_half"
key = "rppd.rb.l"
value = 10.0

[[variant]]
name = "rb_l_twice"
key = "rppd.rb.l"
value = 40.0

[[variant]]
name = "rb2_l_half"
key = "rppd.rb2.l"
value = 10.0

[[variant]]
name = "rb2_l_twice"
key = "rppd.rb2.l"
value = 40.0

[[variant]]
name = "rr_l_half"
key = "rppd.rr.l"
value = 15.0

[[variant]]
name = "rr_l_twice"
key = "rppd.rr.l"
value = 60.0

[[variant]]
name = "rbt_l_half"
key = "rppd.rbt.l"
value = 15.0

[[variant]]
name = "rbt_l_twice"
key = "rppd.rbt.l"
value = 60.0
