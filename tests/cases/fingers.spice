.subckt cell a b vss
X1 a b vss vss sg13_lv_nmos ad=0.95p pd=5.38u as=1.7p ps=10.68u w=5u l=0.13u
X2 vss b a vss sg13_lv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.13u
X3 a b vss vss sg13_lv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.13u
X4 vss b a vss sg13_lv_nmos ad=1.7p pd=10.68u as=0.95p ps=5.38u w=5u l=0.13u
X5 a b vss vss sg13_lv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=4u l=0.13u
X6 a vss cap_cmim l=20u w=20u
Cw0 a b 1e-15
.ends cell
