* block b, extracted
.subckt blkb i o vdd vss
C0 i vss 2f
C1 o vss 1f
.ends
