* the macro, flat: mid 4 fF of stripe to vss, 0.5 fF over xa's n1, 0.2 fF to in, 0.3 fF to out;
* out shielded by 0.4 fF
.subckt mac in out vdd vss
C0 mid vss 9f
C1 mid xa_n1 1.5f
C2 in mid 0.7f
C3 out vss 0.6f
C4 mid out 0.3f
C5 vdd vss 200f
R0 xa_n1 0 1e12
.ends
