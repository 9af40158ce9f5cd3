* a four-bar resistor from pk to mean, bars 100, 300, 100, 300 um, and one bar body left floating
.subckt cell pk env mean vss
X1 pk a vss rppd l=100u w=0.5u
X2 a b vss rppd l=300u w=0.5u
X3 b c vss rppd l=100u w=0.5u
X4 c mean vss rppd l=300u w=0.5u
X5 env vss cap_cmim l=8.9u w=8.9u
C0 a vss 8f
C1 c vss 8f
C2 b env 2f
C3 bb vss 7f
Rfloat0 bb 0 1e15
.ends cell
