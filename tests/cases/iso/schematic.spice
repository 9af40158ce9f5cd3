.subckt cell in pk vdd vss
XMDET vdd g pk pk sg13_hv_nmos w=10u l=0.45u ng=1 m=1
XMK g ks vss vss sg13_hv_nmos w=0.5u l=20u ng=1 m=1
XRKS ks vss vss rhigh w=0.5u l=400u m=1 b=0
XCC g in cap_cmim w=23.1u l=23.1u m=1
XCH0 pk vss cap_cmim w=23.12u l=23.12u m=1
XCH1 pk vss cap_cmim w=23.12u l=23.12u m=1
XISO pk vdd vss isolbox l=20.1u w=16.78u
.ends
