* Behavioural stand-in for outbuf: a copy of the tap
.subckt outbuf in_p in_n clk_p clk_n ibias vcc vss
vbias ibias vss 0.6
bp clk_p 0 v=v(in_p)+0.9
bn clk_n 0 v=v(in_n)+0.9
.ends outbuf
