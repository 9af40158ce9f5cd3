soa case: a follower with its drain on vdd
Vdd vdd 0 3.3
xpd rf_in pk vbn vdd 0 peakdet
.end
