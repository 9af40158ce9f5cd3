.subckt mac in out vdd vss
xa in mid vdd vss blka
xb mid out vdd vss blkb
.ends mac
