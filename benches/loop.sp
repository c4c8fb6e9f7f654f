loop: return ratio of the lo buffer's self-bias loop
* The feedback resistor sits inside lo_buffer, so the loop is not cut. Two identical copies
* take one ac current each, into out and into the cell's gate node, and the return ratio of
* the inverter's transconductance follows from the 2x2 impedance matrix (Bode). It agrees
* within 5 deg with a double injection at the feedback resistor. A plain inductor break there
* reads 15 to 40 deg low, because it takes the resistor's load off the output.

* copy a, current into out
vdriver_a driver_src_a 0 {vdd_driver}
ldriver_a driver_src_a driver_pin_a 1n
rdriver_a driver_pin_a vdd_driver_a 0.2
vbias_a bias_src_a 0 {vbias_cascode}
rbias_a bias_src_a bias_cascode_a 1k
xdecoupling_a vdd_driver_a vdd_quiet_a vdd_input_a bias_cascode_a 0 decoupling
vlo_a lo_src_a 0 dc 0
rlo_a lo_src_a lo_a 50
xbuffer_a lo_a out_a vdd_input_a 0 lo_buffer
rdrive_en_a vdd_driver_a drive_en_a 2k
xpredriver_a out_a in_a drive_en_a vdd_input_a 0 predriver
iinject_a 0 out_a dc 0 ac 1

* copy b, current into the gate node
vdriver_b driver_src_b 0 {vdd_driver}
ldriver_b driver_src_b driver_pin_b 1n
rdriver_b driver_pin_b vdd_driver_b 0.2
vbias_b bias_src_b 0 {vbias_cascode}
rbias_b bias_src_b bias_cascode_b 1k
xdecoupling_b vdd_driver_b vdd_quiet_b vdd_input_b bias_cascode_b 0 decoupling
vlo_b lo_src_b 0 dc 0
rlo_b lo_src_b lo_b 50
xbuffer_b lo_b out_b vdd_input_b 0 lo_buffer
rdrive_en_b vdd_driver_b drive_en_b 2k
xpredriver_b out_b in_b drive_en_b vdd_input_b 0 predriver
iinject_b 0 xbuffer_b.gate dc 0 ac 1

.control
set num_threads=1
op
print v(out_a) v(xbuffer_a.gate) v(vdd_input_a)
ac dec 40 10k 100g

* node 1 is out, node 2 the gate
let z11 = v(out_a)
let z21 = v(xbuffer_a.gate)
let z12 = v(out_b)
let z22 = v(xbuffer_b.gate)
let det = z11*z22 - z12*z21
let y11 = z22/det
let y12 = -z12/det
let y21 = -z21/det
let y22 = z11/det

* the non-reciprocal part is the transconductance
let ym = y12 - y21
let ratio = -ym*y21/(y11*y22 - y21*y21)
let ratio_db = db(ratio)
let ratio_deg = 180/pi*cph(ratio)

* a failed meas keeps an old value, so look for the crossing first
let last = length(ratio_db) - 1
if ratio_db[0] > 0 and ratio_db[last] < 0
  meas ac unity_gain_hz when ratio_db=0 cross=1
  meas ac phase_at_unity find ratio_deg when ratio_db=0 cross=1
  meas ac dc_loop_gain_db find ratio_db at=10k
  let phase_margin_deg = 180 + phase_at_unity
  print dc_loop_gain_db unity_gain_hz phase_margin_deg
else
  echo "error: the return ratio has no unity-gain crossing between 10 kHz and 100 GHz"
  print ratio_db[0] ratio_db[last]
end
.endc
.end
