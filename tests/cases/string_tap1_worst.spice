* string_tap1_worst.spice
* Stand-in string whose first section is 2 % long, so that tap 1 errs most.
.subckt resistor_string T0 T1 T2 T3 T4 VSS
R1 T0 T1 1.02k
R2 T1 T2 1k
R3 T2 T3 1k
R4 T3 T4 1k
.ends
