* block a, extracted
.subckt blka a y vdd vss
C0 y vss 3f
C1 y n1 1f
C2 a y 0.5f
C3 vdd vss 100f
.ends
