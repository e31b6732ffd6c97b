* Stand-in for the bandgap in the tc bench's tests: each trim pin loads a 1 Mohm resistor,
* and VREF is tied to VDD through a divider, so the deck runs without the kit.
.subckt bandgap VDD VSS VREF TRIM_R2[9] TRIM_R2[8] TRIM_R2[7] TRIM_R2[6] TRIM_R2[5]
+ TRIM_R2[4] TRIM_R2[3] TRIM_R2[2] TRIM_R2[1] TRIM_R2[0] TRIM_R4[9] TRIM_R4[8] TRIM_R4[7]
+ TRIM_R4[6] TRIM_R4[5] TRIM_R4[4] TRIM_R4[3] TRIM_R4[2] TRIM_R4[1] TRIM_R4[0]
R29 TRIM_R2[9] VSS 1meg
R28 TRIM_R2[8] VSS 1meg
R27 TRIM_R2[7] VSS 1meg
R26 TRIM_R2[6] VSS 1meg
R25 TRIM_R2[5] VSS 1meg
R24 TRIM_R2[4] VSS 1meg
R23 TRIM_R2[3] VSS 1meg
R22 TRIM_R2[2] VSS 1meg
R21 TRIM_R2[1] VSS 1meg
R20 TRIM_R2[0] VSS 1meg
R49 TRIM_R4[9] VSS 1meg
R48 TRIM_R4[8] VSS 1meg
R47 TRIM_R4[7] VSS 1meg
R46 TRIM_R4[6] VSS 1meg
R45 TRIM_R4[5] VSS 1meg
R44 TRIM_R4[4] VSS 1meg
R43 TRIM_R4[3] VSS 1meg
R42 TRIM_R4[2] VSS 1meg
R41 TRIM_R4[1] VSS 1meg
R40 TRIM_R4[0] VSS 1meg
Rtop VDD VREF 1meg
Rbottom VREF VSS 1.4meg
.ends bandgap
