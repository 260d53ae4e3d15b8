# Nukar peaking-time split

This file is written by `make corners` (tools/corners.py) from `signoff sim` runs of the peak bench, with nukar_front simulated from its extraction and the other blocks from their schematics, trim code 8, 3 pF. Do not edit it by hand.

## 1. Split at tt

Lengthening every poly bar of the shaper by 10 % raises a 100 um bar by 9.90 % and the peaking time from 49.70 ns to 52.10 ns. The share set by resistors and gate capacitors is therefore P = 24.23 ns and the share resting on transistors is A = 25.47 ns.

## 2. Extreme corners

The table below gives the peaking time at each extreme corner, with the passives and the transistors moved alone. The resistor's move rho comes from a 100 um bar at the full corner. (alpha - rho) A equals t - t_tt (1 + rho), the part of the peaking time that does not follow the resistor.

| Corner | All | Passives alone | Transistors alone | rho | alpha | (alpha - rho) A |
|---|---|---|---|---|---|---|
| ss_0c_1v70 | 56.90 ns | 57.60 ns | 49.00 ns | +8.7 % | +20.0 % | +2.86 ns |
| ss_70c_1v70 | 56.10 ns | 57.60 ns | 48.50 ns | +12.8 % | +13.0 % | +0.06 ns |
| ff_0c_1v90 | 43.00 ns | 41.80 ns | 51.40 ns | -12.9 % | -14.0 % | -0.28 ns |
| ff_70c_1v90 | 43.10 ns | 41.80 ns | 51.30 ns | -9.7 % | -16.7 % | -1.79 ns |

Passives alone means tt transistors at 1.8 V and 27 C with the corner's resistor and capacitor files. Transistors alone means the corner's transistors, supply and temperature with typical passives, so the resistors' temperature term is in that column, not the other.

## 3. Against the aim

Code 8 aims at 43.0 to 57.0 ns at every extreme corner. The table below splits each corner's move from tt into the resistor's share t_tt rho, the capacitor corner's share (passives alone less t_tt (1 + rho) at the passive corner, which is the MIM load cell since the gate oxide does not move), the transistors' share (transistors alone less t_tt (1 + rho) at those transistors, supply and temperature) and what the two leave when combined.

| Corner | All | Margin to the aim | Resistor | Capacitor corner | Transistors | Combined rest |
|---|---|---|---|---|---|---|
| ss_0c_1v70 | 56.90 ns | +0.10 ns | +4.34 ns | +1.02 ns | +1.53 ns | +0.31 ns |
| ss_70c_1v70 | 56.10 ns | +0.90 ns | +6.34 ns | +1.02 ns | -0.73 ns | -0.24 ns |
| ff_0c_1v90 | 43.00 ns | +0.00 ns | -6.42 ns | -0.57 ns | +0.63 ns | -0.34 ns |
| ff_70c_1v90 | 43.10 ns | +0.10 ns | -4.81 ns | -0.57 ns | -1.36 ns | +0.14 ns |

Every extreme corner meets the aim.
