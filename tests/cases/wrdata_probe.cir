wrdata reader case: an RC step and a supply current
Vin in 0 PULSE(0 1.8 0.2n 50p 50p 0.5n 1n)
Rin in out 1k
Cout out 0 200f
Vdd vdd 0 1.8
Rload vdd 0 900
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
tran 20p 2n
wrdata probe.txt v(in) v(out) i(Vdd)
.endc
.end
