.subckt auburn_demod rf_in dout tie hyst_en trim0 trim1 trim2 trim3 trim4 trim5 ibias vdd vddl vss
xpd   rf_in pk vbn vdd vss peakdet
xlpf  pk env mean tie vdd vddl vss lpf
xcmp  env mean out dp dn hyst_en ibias vbn vdd vddl vss comparator
xdac  dp dn trim0 trim1 trim2 trim3 trim4 trim5 vbn vdd vddl vss trimdac
xob   out dout vdd vddl vss outbuf
.ends auburn_demod
