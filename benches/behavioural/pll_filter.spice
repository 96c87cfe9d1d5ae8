.subckt pll_filter out mid idle vss
rzero out mid 7k
czero mid vss 57p
cshunt out vss 1.9p
cidle idle vss 5p
.ends
