# Quiet-rail filter sized for too small a load

The first quiet-rail filter (75 ohm and 220 pF) was sized for the buffer and one small stage 1 inverter, about 0.35 mA, and gave 19 to 25 mV of drop. The chain as built puts the predriver and the pa_core stage 1 on the quiet rail as well, and stage 1 charges the 300 um input of stage 2, so the quiet-rail load is 1.6 to 2.7 mA. With the first filter the drop reached 119 mV at tt, twice the limit. The resistor is now 16 ohm and the capacitor 820 pF of thin-oxide MOS gate (64000 um2), which keeps the 13 ns time constant and 12 dB at 48.8 MHz with 27 to 40 mV of drop. Each further milliampere on the quiet rail costs 14 to 18 mV of drop over the corners, and the limit is reached near 3.5 mA.
