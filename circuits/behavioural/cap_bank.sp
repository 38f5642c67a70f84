* Behavioural stand-in for cap_bank: the behavioural stages drive their nodes from sources, so the bank is left out
.subckt cap_bank node band0 band1 band2 vdd vss
.ends cap_bank
