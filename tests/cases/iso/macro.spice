.subckt macro in pk vdd vss
xpd in pk vdd vss block
xlpf pk m vdd vss filter
.ends macro
