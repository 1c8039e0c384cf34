* The cells of bench wake
* core, extracted by Magic
.subckt core vdd vss
.ends core
* lna
* balun
