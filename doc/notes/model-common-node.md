# Model efficiency above the transistors'

The Class-E model read 5 to 10 points of drain efficiency above the extracted core, while its output power agreed within 0.2 to 1.4 dB (figures below). The network solver had been checked against an independent one, so the missing loss had to sit in the switch table, the stack's charge or an element the model leaves out.

The drain node's own power tells where it sits. The model bench now takes the mean of v(drain) times the current into the drain node (choke current less series-branch current) from the whole-amplifier run, and the same from the model's steady state. At ss_hot the transistors put 6.25 mW into the drain node and the model 4.66 mW. The network's own losses (choke, resonator and match, without the load) come to about 1.7 mW in the transistors and 1.9 mW in the model, so the gap is in the stack.

## Cause

The model took the stack as one device. Its current came from a DC sweep against gate and drain voltage, and its charge from a 1 V/ns drain ramp with the switch off. In that ramp the common node between the two devices follows the drain up to about 0.7 V, where the cascode cuts off, so its charge counted as part of a lossless drain capacitance.

In the amplifier the drain rises by about 13 V/ns at ss_hot. A probe run there (`signoff sim` of the model bench's amplifier deck with the common node saved, extracted core) shows the common node lagging the drain by 0.2 to 0.8 V while it charges, so the cascode carries that charge in saturation with the drop across it. At every turn-on the switch device then empties the common node from about 0.83 V, where the gate's own rise has pushed it, into ground. Neither loss exists in a one-device table with a quasi-static charge.

## Fix

The model now holds the common node as a state of its own. The switch device is a table of current against gate and common-node voltage, swept with the drain tied to the common node so that the cascode carries nothing. The cascode is a table of current against common-node and drain voltage, swept with the switch off, and it conducts backwards where the common node is above the drain. The common node's charge comes from a ramp of that node with the drain tied to it, and the drain's own charge is the stack's ramp charge less the common node's charge at the level it followed to.

That left the model's drain node 0.16 to 0.30 mW under the transistors'. The rest is the gate's own swing, which reaches the common node through the switch device's gate-drain capacitance (293 to 304 fF from an ac run at the corner, with the common node held at 0.5 V and the switch off). The gate's rise lifts the common node before the switch conducts, and its fall pulls the node down, after which the cascode recharges it from the drain. The model takes that capacitance as a charge of the common node that moves with the gate voltage.

Figures from `signoff sim signoff/paveclass.toml model --corner C` on the extracted core. The one-device figures are computed by the earlier code from the records of the run at commit 224960b and its own DC sweep. The common-node figures are that run's, and the last columns are from `signoff sim signoff/paveclass.toml model --corner tt,ss_hot,ss_cold,ff_hot,ff_cold -j 3` at commit db11541.

| Corner | de_error_pts, one device | common node | with gate coupling | pout_error_db, one device | with gate coupling |
|---|---|---|---|---|---|
| tt | +6.7 | +1.2 | +0.35 | +0.37 | +0.08 |
| ss_hot | +10.4 | +2.5 | +0.94 | +1.11 | +0.34 |
| ss_cold | +10.5 | +3.7 | +1.83 | +1.35 | +0.62 |
| ff_hot | +6.2 | +0.7 | +0.36 | +0.31 | +0.08 |
| ff_cold | +4.9 | +0.5 | +0.07 | +0.17 | +0.04 |

| Corner | Drain node, transistors | one device | common node | with gate coupling |
|---|---|---|---|---|
| tt | 7.74 mW | 5.79 mW | 7.44 mW | 7.71 mW |
| ss_hot | 6.25 mW | 4.66 mW | 6.07 mW | 6.38 mW |
| ss_cold | 5.46 mW | 4.18 mW | 5.28 mW | 5.64 mW |
| ff_hot | 9.50 mW | 7.29 mW | 9.26 mW | 9.44 mW |
| ff_cold | 7.63 mW | 5.91 mW | 7.47 mW | 7.64 mW |

The one-device model missed row `model_agreement` at ss_hot and ss_cold on this circuit. The ss figures carry the predriver's drive gate (note "Predriver drive gate at the slow corners").
