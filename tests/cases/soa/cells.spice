* peakdet, two devices
.subckt peakdet in pk vbn vdd vss
XMDET vdd g pk pk sg13_hv_nmos w=10u l=0.45u
+ ng=1 m=1
XCC g in cap_cmim w=23.1u l=23.1u m=1
XMS pk vbn vss vss sg13_hv_nmos w=0.8u l=4u ng=1 m=1
.ends
