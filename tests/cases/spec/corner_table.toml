kind = "analog"
kit = "ihp-sg13g2"

[corner]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[spec]]
name = "nf_l1"
figure = "sparam.nf_l1_db"
max = 2.5
