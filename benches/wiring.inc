* estimated wiring of the undrawn lo buffer and predriver, added to a deck that includes
* benches/amplifier.inc or benches/amplifier_reference.inc (amplifier instance xpa)
* buffered and in: about 30 um of routed Metal2 each at the kit flow's 0.173 fF/um, for the
* two blocks abutted at the core's left edge with the in spine 4 um inside it
cwire_buffered xpa.buffered 0 5f
cwire_in xpa.in 0 5f
* lo: about 100 um from the pin to the coupling capacitor
cwire_lo lo 0 20f

* ngspice takes a misspelt net as a new node and says nothing, so paveclass.passives finds
* each net in the amplifier's netlist before the run
