* npl_xor2_1 instance with a port missing and a line that is no SPICE
.include "../../../spice/npl_xor2_1.spice"
xdut a b x vdd npl_xor2_1
vvdd vdd 0 1.2
this line is not spice
.control
tran 1p 1n
quit
.endc
.end
