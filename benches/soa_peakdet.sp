soa_peakdet: every terminal pair of the peak detector at a steady carrier (design review R21)
* runs and figures: reference manual, "soa_peakdet"

.param vpk=1.2
.param ramp=0
.param fcar=10e6

Vdd  vdd  0 {vdd}
Vddl vddl 0 {vddl}
Ib   vdd  vbn 1u
* copy of the comparator's master bias diode
XMB  vbn vbn 0 0 sg13_hv_nmos w=1u l=4u ng=1 m=1
Vtie tie 0 0

* carrier peak: vpk, rising by ramp (V/us) from 2 us in the sweep
Bamp amp 0 V = {vpk} + {ramp} * 1e6 * max(time - 2e-6, 0)
Bcar car 0 V = v(amp) * sin(2*pi*{fcar}*time)
Rs   car rf_in 1k
Cpad rf_in 0 0.5p

xpd  rf_in pk vbn vdd 0 peakdet
xlpf pk env mean tie vdd vddl 0 lpf
* the comparator's input gates and the wire to it
Cle  env  0 58f
Clm  mean 0 58f

* settled start: pk, the lpf and the mean near the envelope's level
.ic v(pk)={0.9 * vpk} v(xlpf.n1)={0.9 * vpk} v(env)={0.9 * vpk} v(mean)={0.9 * vpk}

* every node of the peak detector (scripts/soa.py stops on a terminal left out)
* every node: the post reads each device of the netlist, extracted nets unnamed by the drawing included
.save all
.option method=gear reltol=1e-4
.tran 1n {ramp > 0 ? 18u : 4u} 0 1n

.control
set wr_singlescale
set wr_vecnames
option numdgt=7
run
wrdata soa_peakdet.dat all
shell python3 $ROOT/scripts/cpu_time.py
.endc
.end
