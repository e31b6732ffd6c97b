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
* the drivers' gate nodes, which the bench sets nodesets on
Rd2g0 d2g[0] VSS 1meg
Rd2g1 d2g[1] VSS 1meg
Rd2g2 d2g[2] VSS 1meg
Rd2g3 d2g[3] VSS 1meg
Rd2g4 d2g[4] VSS 1meg
Rd2g5 d2g[5] VSS 1meg
Rd2g6 d2g[6] VSS 1meg
Rd2g7 d2g[7] VSS 1meg
Rd2g8 d2g[8] VSS 1meg
Rd2g9 d2g[9] VSS 1meg
Rd2gb0 d2gb[0] VSS 1meg
Rd2gb1 d2gb[1] VSS 1meg
Rd2gb2 d2gb[2] VSS 1meg
Rd2gb3 d2gb[3] VSS 1meg
Rd2gb4 d2gb[4] VSS 1meg
Rd2gb5 d2gb[5] VSS 1meg
Rd2gb6 d2gb[6] VSS 1meg
Rd2gb7 d2gb[7] VSS 1meg
Rd2gb8 d2gb[8] VSS 1meg
Rd2gb9 d2gb[9] VSS 1meg
Rd4g0 d4g[0] VSS 1meg
Rd4g1 d4g[1] VSS 1meg
Rd4g2 d4g[2] VSS 1meg
Rd4g3 d4g[3] VSS 1meg
Rd4g4 d4g[4] VSS 1meg
Rd4g5 d4g[5] VSS 1meg
Rd4g6 d4g[6] VSS 1meg
Rd4g7 d4g[7] VSS 1meg
Rd4g8 d4g[8] VSS 1meg
Rd4g9 d4g[9] VSS 1meg
Rd4gb0 d4gb[0] VSS 1meg
Rd4gb1 d4gb[1] VSS 1meg
Rd4gb2 d4gb[2] VSS 1meg
Rd4gb3 d4gb[3] VSS 1meg
Rd4gb4 d4gb[4] VSS 1meg
Rd4gb5 d4gb[5] VSS 1meg
Rd4gb6 d4gb[6] VSS 1meg
Rd4gb7 d4gb[7] VSS 1meg
Rd4gb8 d4gb[8] VSS 1meg
Rd4gb9 d4gb[9] VSS 1meg
.ends bandgap
