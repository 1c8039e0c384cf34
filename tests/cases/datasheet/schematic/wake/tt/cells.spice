* The cells of bench wake
* lna
* balun
* core
.subckt core vdd vss
.ends core
