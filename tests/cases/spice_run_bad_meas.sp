spice_run test: a measure that fails (a level the node never reaches)
V1 a 0 pulse(0 1 1n 1n 1n 5n 10n)
R1 a 0 1k
.control
tran 0.1n 20n
meas tran t2 when v(a)=2 rise=1
.endc
.end
