# Nukar trim switches' share of the peaking time

This file is written by `make switch-share` (tools/switch_share.py) from `signoff sim` runs of tools/peak_fine.sp, with nukar_front simulated from its extraction and the other blocks from their schematics, trim code 8, 3 pF. Do not edit it by hand.

At code 8 one R1 switch and three switches each of C2 and C5 are on. The share is the peaking time on the project less the peaking time on a copy in which each of those switches has a 1 Ohm resistor across it, so that the switches keep their capacitance and lose their on-resistance. The peak time is interpolated between samples. The aim is at most 0.1 ns at every corner.

The table below gives both peaking times and the share at each corner.

| Corner | Project | Switches shunted | Share | Aim |
|---|---|---|---|---|
| tt | 49.803 ns | 49.783 ns | +0.020 ns | met |
| ss_0c_1v70 | 56.816 ns | 56.782 ns | +0.034 ns | met |
| ss_70c_1v70 | 56.198 ns | 56.119 ns | +0.079 ns | met |
| ff_0c_1v90 | 43.175 ns | 43.110 ns | +0.065 ns | met |
| ff_70c_1v90 | 43.284 ns | 43.217 ns | +0.067 ns | met |

Every corner meets the aim.
