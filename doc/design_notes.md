# Design notes

Each entry is a design failure met while building gmc_bpf, with its cause and the fix. Figures
name the run that made them and whether they come from the schematic, the model or an extracted
layout.

## Resonator Q far above g/g2 with no trim

With rail_aux equal to rail_tune (delta = 0) the typical core showed Q = 19.4 instead of the
g/g2 = 8 that the unit ratios give (schematic, resonator AC bench at tt, ideal rails). The cause
is the drain-gate capacitance of the L = 1 um inverters, about 13 fF a unit, which adds excess
phase around the gyrator and so acts as negative damping. The fix keeps the ratio design and
moves the trim: Q = 8 needs delta of -1.5 to -2.3 % over the corners, so rail_aux sits just below
rail_tune and the ladder taps sit just above 1/3 of rail_aux.

## ngspice names that shadow functions and constants

A subcircuit parameter named `ln` failed as a formula, because `ln` is an ngspice function, and a
control vector named `c` printed the speed of light. Both were renamed.

## Operating-point values lost after an AC run

A value printed after `ac` came from the AC plot, not the operating point, because each analysis
switches the current plot. Benches now write or print operating-point values before the next
analysis.
