# Headroom results

The reference's current mirror is cascoded. Each mirror device (MP1, MP2, MP3A, MP3B, MP4A, MP4B, MP5, MP9) has its cascode (MC1 to MC9) on the common gate vcg, which MPB sets from the current of RB. MPH supplies the trim drivers' rail VH, and the amplifier adds MP6, MP7, the tail MN6, the eight MP8 and the four MN7 of its second stage. Every one of these devices must stay in saturation with at least 50 mV to spare, at the lowest supply and at both ends of the R2 trim. The figures below are from the schematic with the thick-oxide sink. Since then the second stage has sixteen MP8, and the sink is four thin-oxide MN7 under four cascodes MN8, which the bench now lists too; the bench has not been run on that schematic, and at ff and 120 C MN7 is expected to miss its 50 mV, because its drain sits at 68 mV with its threshold near zero (Bandgap reference, design review D2).

## How the bench measures

The bench (`PDK=ihp-sg13g2 tclsh benches/headroom.tcl`) runs the netlist at VDD = 1.08 V and 1.32 V, at R2 codes 0 and 1023 with R4 at 512, and 10 pF on VREF. Newton solves each point at 27 C from the nodesets of the supply testbench, and a DC sweep of temperature in steps of at most 5 C carries the solution to the corner's temperature. The headroom of a device is |vds| - |vdss| of its kit model (PSP) at the sweep's last point. A run fails if ngspice reports an error, if the sweep stops short of the corner's temperature, if VREF lies outside 0.4 to 0.8 V, if A and B are more than 1 mV apart, or if any device's line is missing or cannot be read. ngspice cannot address an instance with a bus index such as XMP8[0], so the bench's copy of the netlist names it xmp8_0.

tests/test_headroom.tcl checks the reading with one sg13_lv_pmos at VGS = -0.65 V and VDS = -0.6 V, swept to 120 C through the bench's own deck lines. The bench read 280.660 mV, and |VDS| from the node voltages less the VDSS printed by an operating point at 120 C in the same run gave 280.660 mV (336.592 mV at 27 C).

## Results

From `tclsh benches/headroom.tcl -jobs 2` on build/spice/bandgap.spice as it stands (26 December 2026): mirror units of 80/20 um, R3 at 0.5/421.54 um, so VREF lies between 0.53 and 0.62 V, and the cascode gate from MPB into RB (rppd 0.5/2500 um). The tightest device of each point and its headroom in mV:

| corner | MOS | passives | temp (C) | R2 code | VREF at 1.08 V (V) | tightest at 1.08 V | headroom at 1.08 V (mV) | verdict at 1.08 V | VREF at 1.32 V (V) | tightest at 1.32 V | headroom at 1.32 V (mV) | verdict at 1.32 V |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | tt | typ | 27 | 0 | 0.5343 | XMP3A | 93.1 | met | 0.5344 | XMP3A | 132.2 | met |
| tt | tt | typ | 27 | 1023 | 0.6077 | XMP4A | 86.0 | met | 0.6078 | XMP4A | 125.1 | met |
| slow_cold | ss | wcs | -40 | 0 | 0.5287 | XMP3A | 73.0 | met | 0.5288 | XMP3A | 108.1 | met |
| slow_cold | ss | wcs | -40 | 1023 | 0.6186 | XMP3A | 65.9 | met | 0.6187 | XMP3A | 101.0 | met |
| fast_hot | ff | bcs | 120 | 0 | 0.5437 | XMP7 | 79.6 | met | 0.5438 | XMP7 | 79.9 | met |
| fast_hot | ff | bcs | 120 | 1023 | 0.5922 | XMC4A | 66.8 | met | 0.5922 | XMP7 | 83.6 | met |
| fast_cold | ff | bcs | -40 | 0 | 0.5252 | XMP3A | 89.9 | met | 0.5253 | XMP3A | 126.1 | met |
| fast_cold | ff | bcs | -40 | 1023 | 0.6141 | XMP3A | 82.3 | met | 0.6142 | XMP3A | 118.6 | met |
| slow_hot | ss | wcs | 120 | 0 | 0.5490 | XMP4A | 101.2 | met | 0.5490 | XMP4A | 144.4 | met |
| slow_hot | ss | wcs | 120 | 1023 | 0.6006 | XMC4A | 82.3 | met | 0.6006 | XMP4A | 138.7 | met |
| ss_bcs_cold | ss | bcs | -40 | 0 | 0.5254 | XMP3A | 79.1 | met | 0.5254 | XMP3A | 117.6 | met |
| ss_bcs_cold | ss | bcs | -40 | 1023 | 0.6142 | XMP3A | 71.4 | met | 0.6143 | XMP3A | 109.9 | met |
| ss_bcs_hot | ss | bcs | 120 | 0 | 0.5434 | XMP4A | 108.3 | met | 0.5435 | XMN6 | 136.6 | met |
| ss_bcs_hot | ss | bcs | 120 | 1023 | 0.5934 | XMC4A | 76.6 | met | 0.5935 | XMN6 | 131.2 | met |
| ff_wcs_cold | ff | wcs | -40 | 0 | 0.5285 | XMP3A | 82.4 | met | 0.5286 | XMP3A | 115.2 | met |
| ff_wcs_cold | ff | wcs | -40 | 1023 | 0.6184 | XMP3A | 75.3 | met | 0.6185 | XMP3A | 108.2 | met |
| ff_wcs_hot | ff | wcs | 120 | 0 | 0.5493 | XMP7 | 71.4 | met | 0.5494 | XMP7 | 71.7 | met |
| ff_wcs_hot | ff | wcs | 120 | 1023 | 0.5991 | XMC4A | 74.1 | met | 0.5992 | XMP7 | 75.4 | met |

Every point meets 50 mV. The least headroom is 65.9 mV, at XMP3A (slow_cold, code 1023, 1.08 V). With RB at 0.5/1923.08 um (1 Mohm) the output cascodes MC4A and MC4B had only 38.3 mV at fast_hot and 46.8 mV with fast MOS and slow passives at 120 C (code 1023, 1.08 V), because a fixed current in MPB sets VCG too low when hot; with 2 Mohm the units had only 36.4 mV at slow_cold (code 1023). RB was set between the two. The cascode gate's first bias (a copy of the tail bias through MNB0) gave 64.8 mV at least.

| device | least headroom (mV) | corner | R2 code | VDD (V) |
|---|---|---|---|---|
| XMP1 | 66.0 | slow_cold | 1023 | 1.08 |
| XMC1 | 134.8 | fast_cold | 0 | 1.08 |
| XMP2 | 66.0 | slow_cold | 1023 | 1.08 |
| XMC2 | 134.8 | fast_cold | 0 | 1.08 |
| XMP3A | 65.9 | slow_cold | 1023 | 1.08 |
| XMC3A | 104.2 | fast_cold | 1023 | 1.08 |
| XMP3B | 65.9 | slow_cold | 1023 | 1.08 |
| XMC3B | 104.2 | fast_cold | 1023 | 1.08 |
| XMP4A | 66.1 | slow_cold | 1023 | 1.08 |
| XMC4A | 66.8 | fast_hot | 1023 | 1.08 |
| XMP4B | 66.1 | slow_cold | 1023 | 1.08 |
| XMC4B | 66.8 | fast_hot | 1023 | 1.08 |
| XMP5 | 82.8 | slow_cold | 1023 | 1.08 |
| XMC5 | 432.4 | ss_bcs_hot | 1023 | 1.08 |
| XMP9 | 82.2 | slow_cold | 1023 | 1.08 |
| XMC9 | 112.9 | ss_bcs_cold | 1023 | 1.08 |
| XMPH | 103.2 | slow_hot | 1023 | 1.08 |
| XMPB | 236.2 | ff_wcs_hot | 1023 | 1.08 |
| XMP6 | 75.2 | ff_wcs_hot | 0 | 1.08 |
| XMP7 | 71.4 | ff_wcs_hot | 0 | 1.08 |
| XMN6 | 127.6 | ss_bcs_hot | 1023 | 1.08 |
| XMP8[7] | 150.0 | ff_wcs_hot | 0 | 1.32 |
| XMP8[6] | 150.0 | ff_wcs_hot | 0 | 1.32 |
| XMP8[5] | 150.0 | ff_wcs_hot | 0 | 1.32 |
| XMP8[4] | 150.0 | ff_wcs_hot | 0 | 1.32 |
| XMP8[3] | 150.0 | ff_wcs_hot | 0 | 1.32 |
| XMP8[2] | 150.0 | ff_wcs_hot | 0 | 1.32 |
| XMP8[1] | 150.0 | ff_wcs_hot | 0 | 1.32 |
| XMP8[0] | 150.0 | ff_wcs_hot | 0 | 1.32 |
| XMN7[3] | 486.3 | ss_bcs_cold | 1023 | 1.08 |
| XMN7[2] | 486.3 | ss_bcs_cold | 1023 | 1.08 |
| XMN7[1] | 486.3 | ss_bcs_cold | 1023 | 1.08 |
| XMN7[0] | 486.3 | ss_bcs_cold | 1023 | 1.08 |
