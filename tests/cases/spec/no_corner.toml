kind = "analog"
kit = "ihp-sg13g2"

[[spec]]
name = "nf_l1"
figure = "sparam.nf_l1_db"
max = 2.5
