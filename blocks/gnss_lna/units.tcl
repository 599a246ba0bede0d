# unit counts of the input pair, from the sizes
xschem setprop instance {Q1[3:0]} name "Q1\[[expr {$::sz(hbt.q1_units) - 1}]:0\]" fast
xschem setprop instance {Q2[1:0]} name "Q2\[[expr {$::sz(hbt.q2_units) - 1}]:0\]" fast
xschem netlist
