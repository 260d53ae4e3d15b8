# Nukar peaking-time split

This file is written by `make corners` (tools/corners.py) from `signoff sim` runs of the peak bench, with nukar_front simulated from its extraction and the other blocks from their schematics, trim code 8, 3 pF. Do not edit it by hand.

## 1. Split at tt

Lengthening every poly bar of the shaper by 10 % raises a 100 um bar by 9.90 % and the peaking time from 49.50 ns to 51.90 ns. The share set by resistors and gate capacitors is therefore P = 24.23 ns and the share resting on transistors is A = 25.27 ns.

## 2. Extreme corners

The table below gives the peaking time at each extreme corner, with the passives and the transistors moved alone. The resistor's move rho comes from a 100 um bar at the full corner. (alpha - rho) A equals t - t_tt (1 + rho), the part of the peaking time that does not follow the resistor.

| Corner | All | Passives alone | Transistors alone | rho | alpha | (alpha - rho) A |
|---|---|---|---|---|---|---|
| ss_0c_1v70 | 57.30 ns | 57.50 ns | 49.50 ns | +8.7 % | +22.5 % | +3.48 ns |
| ss_70c_1v70 | 57.00 ns | 57.50 ns | 49.80 ns | +12.8 % | +17.4 % | +1.18 ns |
| ff_0c_1v90 | 42.90 ns | 41.60 ns | 51.30 ns | -12.9 % | -13.7 % | -0.21 ns |
| ff_70c_1v90 | 42.70 ns | 41.60 ns | 51.00 ns | -9.7 % | -17.6 % | -2.01 ns |

Passives alone means tt transistors at 1.8 V and 27 C with the corner's resistor and capacitor files. Transistors alone means the corner's transistors, supply and temperature with typical passives, so the resistors' temperature term is in that column, not the other.
