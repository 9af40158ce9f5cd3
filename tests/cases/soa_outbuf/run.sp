soa case: outbuf as Magic extracts it, devices unnamed
Vdd vdd 0 3.6
xob in dout vdd vddl 0 outbuf
.end
