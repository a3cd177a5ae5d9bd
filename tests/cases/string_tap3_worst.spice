* string_tap3_worst.spice
* Stand-in string whose last section is 2 % long, so that tap 3 errs most.
.subckt resistor_string T0 T1 T2 T3 T4 VSS
R1 T0 T1 1k
R2 T1 T2 1k
R3 T2 T3 1k
R4 T3 T4 1.02k
.ends
