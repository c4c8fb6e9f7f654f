# Thick-oxide MOS capacitor on the cascode bias

The cascode bias pin was first decoupled with 30 pF of sg13_hv_nmos gate capacitance, which needs a third of the area of the same cap_cmim value. With a 100 um cascode stand-in the pin swung 460 mV peak to peak at 2.44 GHz. The kit's hv model carries a fixed gate resistance (rgo, 35 ohm) in every instance, whatever its width or finger count, so the capacitor looked like 35 ohm at the carrier. The lv model has no such resistance, and the large lv MOS capacitors elsewhere in the block show under 3 milliohms. The bias decoupling is now six cap_cmim instances (50 pF), which hold the pin to 12 to 26 mV peak to peak with the 500 um cascode. The same 35 ohm sits inside the cascode device itself, between the pin and its internal gate.
