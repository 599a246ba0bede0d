# gnss_lna net capacitances of the first cut
# The first cut's typed values, each net's whole capacitance to ground, with no couplings.

[ground]
rfin = 204e-15
b1 = 110e-15
e1 = 79e-15
x = 48e-15
b2 = 36e-15
y = 31e-15
outp = 27e-15
outn = 27e-15
gf = 29e-15
df = 12e-15
ff = 11e-15

[coupling]
