* raw-format case: the complex response of a 50 ohm, 1 pF low-pass
V1 a 0 DC 0 AC 1
R1 a b 50
C1 b 0 1p
.ac dec 2 1e9 1e10
.control
set num_threads=1
run
write ngspice_ac.raw v(b)
set filetype=ascii
write ngspice_ac_ascii.raw v(b)
.endc
.end
