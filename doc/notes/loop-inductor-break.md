# Loop margin from an inductor break

The self-bias loop was first measured by cutting it with a 1 MH inductor between the inverter output and the feedback resistor and injecting through a large capacitor. That read 36 to 48 deg of phase margin at ss_cold and led to a 14 fF phase-lead capacitor and a slow bias (up to 28 ns for the feedback resistor and the coupling capacitor). The cut takes the feedback resistor's load off the inverter output, although near the crossover that resistor goes to AC ground through the coupling capacitor, so the forward gain and the crossover read too high. A Middlebrook double injection at the same point and the Bode return ratio of the inverter, taken from two current injections, agree within 5 deg and give 76 to 84 deg at every corner. With the correct figure the lead capacitor was removed and the feedback resistor was cut to 5.8 kohm, so the bias now settles about 6 ns after the LO starts. The loop bench uses the return ratio, because it needs no change to the cell.
