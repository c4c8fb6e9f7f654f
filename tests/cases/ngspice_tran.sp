* raw-format case: a 1 GHz, 1 V sine across 50 ohms, plus a let vector
V1 a 0 SIN(0 1 1e9)
R1 a 0 50
.tran 10p 2n
.control
set num_threads=1
run
let p_x = v(a)*2
write ngspice_tran.raw v(a) p_x
set filetype=ascii
write ngspice_tran_ascii.raw v(a) p_x
.endc
.end
