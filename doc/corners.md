# Nukar peaking-time split

This file is written by `make corners` (tools/corners.py) from `signoff sim` runs of the peak bench, with nukar_front simulated from its extraction and the other blocks from their schematics, trim code 8, 3 pF. Do not edit it by hand.

## 1. Split at tt

Lengthening every poly bar of the shaper by 10 % raises a 100 um bar by 9.90 % and the peaking time from 49.80 ns to 52.20 ns. The share set by resistors and gate capacitors is therefore P = 24.23 ns and the share resting on transistors is A = 25.57 ns.

## 2. Extreme corners

The table below gives the peaking time at each extreme corner, with the passives and the transistors moved alone. The resistor's move rho comes from a 100 um bar at the full corner. (alpha - rho) A equals t - t_tt (1 + rho), the part of the peaking time that does not follow the resistor.

| Corner | All | Passives alone | Transistors alone | rho | alpha | (alpha - rho) A |
|---|---|---|---|---|---|---|
| ss_0c_1v70 | 56.80 ns | 57.90 ns | 48.90 ns | +8.7 % | +19.1 % | +2.65 ns |
| ss_70c_1v70 | 56.20 ns | 57.90 ns | 48.60 ns | +12.8 % | +12.9 % | +0.04 ns |
| ff_0c_1v90 | 43.20 ns | 41.80 ns | 51.60 ns | -12.9 % | -13.6 % | -0.17 ns |
| ff_70c_1v90 | 43.30 ns | 41.80 ns | 51.60 ns | -9.7 % | -16.2 % | -1.68 ns |

Passives alone means tt transistors at 1.8 V and 27 C with the corner's resistor and capacitor files. Transistors alone means the corner's transistors, supply and temperature with typical passives, so the resistors' temperature term is in that column, not the other.

## 3. Against the aim

Code 8 aims at 43.0 to 57.0 ns at every extreme corner. The table below splits each corner's move from tt into the resistor's share t_tt rho, the capacitor corner's share (passives alone less t_tt (1 + rho) at the passive corner, which is the MIM load cell since the gate oxide does not move), the transistors' share (transistors alone less t_tt (1 + rho) at those transistors, supply and temperature) and what the two leave when combined.

| Corner | All | Margin to the aim | Resistor | Capacitor corner | Transistors | Combined rest |
|---|---|---|---|---|---|---|
| ss_0c_1v70 | 56.80 ns | +0.20 ns | +4.35 ns | +1.21 ns | +1.34 ns | +0.11 ns |
| ss_70c_1v70 | 56.20 ns | +0.80 ns | +6.36 ns | +1.21 ns | -0.73 ns | -0.44 ns |
| ff_0c_1v90 | 43.20 ns | +0.20 ns | -6.43 ns | -0.65 ns | +0.72 ns | -0.24 ns |
| ff_70c_1v90 | 43.30 ns | +0.30 ns | -4.82 ns | -0.65 ns | -1.16 ns | +0.14 ns |

Every extreme corner meets the aim.
