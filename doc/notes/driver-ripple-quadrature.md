# Driver-ripple sideband at ss_cold

The driver-ripple sideband is -32.5 dBc at ss_cold, 0.5 dB over the limit, and -38.3 dBc at tt (ripple_driver bench, schematic). Splitting the output into AM and PM shows a phase deviation of 0.029 rad at ss_cold, lagging the rail ripple by about 90 degrees, and an AM index of 0.023 in phase with it. The stage-2 turn-off edge moves in phase with the raw rail (+0.09 ps/mV) as planned, but the residual ripple on the quiet stages has passed the RC filter, which shifts it by about 75 degrees at 48.8 MHz. The two can only cancel in phase, so the quadrature part of the quiet stages' timing is left over. Resizing stage 2 (100 to 130 um NMOS, 160 to 240 um PMOS) moved the sideband by less than 0.5 dB. Candidates are a second filter section for the buffer and predriver, or stage 1 on the raw rail so that its timing moves in phase with stage 2. The second changes the architecture and needs its review. The row stays open.
