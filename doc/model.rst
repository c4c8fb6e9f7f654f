Class-E model
=============

The model (``paveclass/classe.py``) holds the Class-E analysis of
Milosevic, van der Tang and van Roermund, *Analysis of losses in non-ideal
passive components in the Class-E power amplifier*, sections II and III.A,
with the correction of V_CQ and the exchange of the ON and OFF states given in
the notes on a Class-E component calculator kept beside it (*Notes on a
program that computes ideal Class-E component values*, in translation). The
nominal element values, tan psi against the shunt capacitor's Q_c, R_DC and
the ESR loss are the paper's closed forms. The effect of the switch
on-resistance is derived in the module by the same method, because the part of
the paper in the references stops before it.

The chosen design departs from the nominal point (hard switching, a 4 nH
choke, the stack's charge below the clamp), so the closed forms alone do not
predict the transistors. The model therefore also solves the periodic steady
state of the actual network by shooting. The switch is the stack's drain
current against gate and drain voltage from a DC sweep (its slope at zero
drain voltage is the on-resistance of both devices), the stack's charge with
the switch off is taken from a drain ramp, the shunt capacitor carries its
ESR, and the choke, resonator and L-match are the elements of
``load_network`` with their Q. The gate is a trapezoid with the duty, edges
and levels that the driver gives. With an ideal switch, a very large choke
and a linear capacitor it returns the nominal analysis (a unit test).

Bench
-----

The ``model`` bench of ``signoff/paveclass.toml`` runs at each corner: the
extracted core alone (DC sweep, off-state ramp, on-resistance), a lone
cap_cmim of the shunt's size (ESR), the ``pa`` cell with its drain fed
through the choke into R_L (gate duty and edges), and the whole amplifier as
the main bench runs it (the transistors' output power). It then runs the
model and prints ``pout_error_db``, model less transistors.

Figures from ``signoff sim signoff/paveclass.toml model --corner C``, one
corner at a time, on the extracted core (the LO buffer, predriver and
decoupling as schematics), at the commit that added the bench.

.. list-table::
   :header-rows: 1

   * - Corner
     - Model
     - Transistors
     - Error
     - Drain efficiency, model
     - Drain efficiency, transistors
     - Drain at turn-on, model
     - Drain at turn-on, transistors
   * - tt
     - 9.78 dBm
     - 9.42 dBm
     - +0.36 dB
     - 47.4%
     - 41.1%
     - 0.83 V
     - 0.84 V
   * - ss_hot
     - 7.88 dBm
     - 7.06 dBm
     - +0.82 dB
     - 42.6%
     - 33.3%
     - 0.75 V
     - 0.79 V
   * - ss_cold
     - 8.95 dBm
     - 8.35 dBm
     - +0.61 dB
     - 49.6%
     - 41.3%
     - 0.68 V
     - 0.68 V
   * - ff_hot
     - 10.21 dBm
     - 9.90 dBm
     - +0.31 dB
     - 45.4%
     - 39.5%
     - 0.90 V
     - 0.93 V
   * - ff_cold
     - 11.03 dBm
     - 10.86 dBm
     - +0.17 dB
     - 51.3%
     - 46.6%
     - 0.86 V
     - 0.85 V

The model reads high at every corner, most at ss_hot. Its drain efficiency is
5 to 9 points above the transistors' and its drain peak 0.3 to 0.5 V lower
(2.18 V against 2.54 V at tt). The cause of that gap was not run down. The
model has no gate-to-drain coupling through the stack and no gate resistance
of the hv device, and the DC table cannot show the hv device's charge while
the switch turns on.

The planted fault ``predriver_narrow_pulldown`` moves the model with the
transistors: at tt its gate duty goes from 53.1% to 79.7% and the model's
output power from 9.78 to 7.82 dBm, against 7.81 dBm from the transistors
(``signoff sim ... model --corner tt`` on a patched copy).

Supply ripple
-------------

The bench also prints the drain-rail sideband for 10 mV of ripple, from
steady states at the rail plus and minus the ripple. This is quasi-static and
leaves out the choke's response at 48.8 MHz. It gives -43.1 to -43.7 dBc over
the corners, against -42.9 to -44.9 dBc from the ``ripple_drain`` bench (see
*Error budget*).

The driver-rail sideband function (``driver_ripple_sidebands``) is written
and unit-tested, but no bench yet feeds it the edge timing per millivolt, and
the driver jitter floor from ``.noise`` is not built. Both stand in the open
list.

Sweeps
------

``make model-sweeps`` runs the model at five points of the drain rail, the
bias pin and temperature at tt, each point with its own block runs, and the
whole amplifier at the end points (extracted core). Each folder's
``spec/values.csv`` under ``build/model-sweeps/`` is its record.

.. list-table::
   :header-rows: 1

   * - Point
     - Model
     - Model efficiency
     - Transistors
     - Transistor efficiency
     - Error
   * - Drain rail 0.85 V
     - 9.26 dBm
     - 46.8%
     - 8.92 dBm
     - 40.5%
     - +0.34 dB
   * - Drain rail 0.875 V
     - 9.53 dBm
     - 47.1%
     - 
     - 
     - 
   * - Drain rail 0.9 V
     - 9.78 dBm
     - 47.4%
     - 
     - 
     - 
   * - Drain rail 0.925 V
     - 10.03 dBm
     - 47.7%
     - 
     - 
     - 
   * - Drain rail 0.95 V
     - 10.27 dBm
     - 47.9%
     - 9.89 dBm
     - 41.5%
     - +0.38 dB
   * - Bias pin 1.6 V
     - 9.65 dBm
     - 47.3%
     - 9.22 dBm
     - 40.4%
     - +0.43 dB
   * - Bias pin 1.65 V
     - 9.73 dBm
     - 47.4%
     - 
     - 
     - 
   * - Bias pin 1.7 V
     - 9.78 dBm
     - 47.4%
     - 
     - 
     - 
   * - Bias pin 1.75 V
     - 9.82 dBm
     - 47.3%
     - 
     - 
     - 
   * - Bias pin 1.8 V
     - 9.85 dBm
     - 47.0%
     - 9.54 dBm
     - 41.2%
     - +0.31 dB
   * - Temperature -40 C
     - 10.24 dBm
     - 50.9%
     - 9.96 dBm
     - 45.2%
     - +0.28 dB
   * - Temperature -9 C
     - 10.04 dBm
     - 49.3%
     - 
     - 
     - 
   * - Temperature 27 C
     - 9.78 dBm
     - 47.4%
     - 
     - 
     - 
   * - Temperature 56 C
     - 9.55 dBm
     - 45.8%
     - 
     - 
     - 
   * - Temperature 85 C
     - 9.30 dBm
     - 44.2%
     - 8.84 dBm
     - 37.2%
     - +0.46 dB

The model stays 0.28 to 0.46 dB above the transistors over every sweep.
