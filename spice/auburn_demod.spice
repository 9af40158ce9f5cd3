.subckt auburn_demod rf_in dout tie hyst_en trim0 trim1 trim2 trim3 trim4 trim5 ibias vdd vddl vss
xpd   rf_in pk vbn vdd vss peakdet
xlpf  pk env mean tie vdd vddl vss lpf
xcmp  env mean out dp dn hyst_en ibias vbn vdd vddl vss comparator
xdac  dp dn trim0 trim1 trim2 trim3 trim4 trim5 vbn vdd vddl vss trimdac
xob   out dout vdd vddl vss outbuf
* wire loads between the blocks, estimated
* about 0.1 fF/um of metal 2 over an assumed run, until the level above is drawn
cw_pk   pk   vss 5f
cw_env  env  vss 8f
cw_mean mean vss 8f
cw_out  out  vss 5f
cw_vbn  vbn  vss 10f
.ends auburn_demod
