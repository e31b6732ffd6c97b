# Headroom results

The reference's current mirror is cascoded. Each mirror device (MP1, MP2, MP3A, MP3B, MP4A, MP4B, MP5, MP9) has its cascode (MC1 to MC9) on the common gate vcg, which MPB sets. MPH supplies the trim drivers' rail VH, and the amplifier adds MP6, MP7, the tail MN6, the eight MP8 and the four MN7 of its second stage. Every one of these devices must stay in saturation with at least 50 mV to spare, at the lowest supply and at both ends of the R2 trim.

## How the bench measures

The bench (`PDK=ihp-sg13g2 tclsh benches/headroom.tcl`) runs the netlist at VDD = 1.08 V and 1.32 V, at R2 codes 0 and 1023 with R4 at 512, and 10 pF on VREF. Newton solves each point at 27 C from the nodesets of the supply testbench, and a DC sweep of temperature in steps of at most 5 C carries the solution to the corner's temperature. The headroom of a device is |vds| - |vdss| of its kit model (PSP) at the sweep's last point. A run fails if ngspice reports an error, if the sweep stops short of the corner's temperature, if VREF lies outside 0.4 to 0.8 V, if A and B are more than 1 mV apart, or if any device's line is missing or cannot be read. ngspice cannot address an instance with a bus index such as XMP8[0], so the bench's copy of the netlist names it xmp8_0.

tests/test_headroom.tcl checks the reading with one sg13_lv_pmos at VGS = -0.65 V and VDS = -0.6 V, swept to 120 C through the bench's own deck lines. The bench read 280.660 mV, and |VDS| from the node voltages less the VDSS printed by an operating point at 120 C in the same run gave 280.660 mV (336.592 mV at 27 C).

## Results

From `tclsh benches/headroom.tcl` on build/spice/bandgap.spice, with mirror units of 80/20 um and R3 at 0.5/421.54 um, so VREF lies between 0.53 and 0.62 V. The tightest device of each point and its headroom in mV:

| corner | MOS | passives | temp (C) | R2 code | VREF at 1.08 V (V) | tightest at 1.08 V | headroom at 1.08 V (mV) | verdict at 1.08 V | VREF at 1.32 V (V) | tightest at 1.32 V | headroom at 1.32 V (mV) | verdict at 1.32 V |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | tt | typ | 27 | 0 | 0.5342 | XMP3A | 80.6 | met | 0.5343 | XMP3A | 87.9 | met |
| tt | tt | typ | 27 | 1023 | 0.6077 | XMP4A | 86.1 | met | 0.6078 | XMP4A | 93.7 | met |
| slow_cold | ss | wcs | -40 | 0 | 0.5287 | XMP3A | 65.3 | met | 0.5287 | XMP3A | 72.8 | met |
| slow_cold | ss | wcs | -40 | 1023 | 0.6187 | XMP3A | 71.1 | met | 0.6187 | XMP3A | 78.9 | met |
| fast_hot | ff | bcs | 120 | 0 | 0.5439 | XMP7 | 78.7 | met | 0.5440 | XMP7 | 78.9 | met |
| fast_hot | ff | bcs | 120 | 1023 | 0.5923 | XMC4A | 75.8 | met | 0.5924 | XMP7 | 82.6 | met |
| fast_cold | ff | bcs | -40 | 0 | 0.5252 | XMP3A | 72.5 | met | 0.5253 | XMP3A | 79.7 | met |
| fast_cold | ff | bcs | -40 | 1023 | 0.6141 | XMP3A | 79.0 | met | 0.6142 | XMP3A | 86.6 | met |
| slow_hot | ss | wcs | 120 | 0 | 0.5489 | XMP4A | 93.7 | met | 0.5490 | XMP4A | 101.2 | met |
| slow_hot | ss | wcs | 120 | 1023 | 0.6005 | XMPH | 78.8 | met | 0.6006 | XMP4A | 105.5 | met |
| ss_bcs_cold | ss | bcs | -40 | 0 | 0.5253 | XMP3A | 72.7 | met | 0.5254 | XMP3A | 80.6 | met |
| ss_bcs_cold | ss | bcs | -40 | 1023 | 0.6143 | XMP3A | 79.0 | met | 0.6144 | XMP3A | 87.3 | met |
| ss_bcs_hot | ss | bcs | 120 | 0 | 0.5433 | XMP4A | 102.8 | met | 0.5434 | XMP4A | 110.8 | met |
| ss_bcs_hot | ss | bcs | 120 | 1023 | 0.5934 | XMC4A | 71.7 | met | 0.5935 | XMP4A | 115.4 | met |
| ff_wcs_cold | ff | wcs | -40 | 0 | 0.5285 | XMP3A | 64.8 | met | 0.5286 | XMP3A | 71.6 | met |
| ff_wcs_cold | ff | wcs | -40 | 1023 | 0.6184 | XMP3A | 70.7 | met | 0.6185 | XMP3A | 77.9 | met |
| ff_wcs_hot | ff | wcs | 120 | 0 | 0.5495 | XMP7 | 70.4 | met | 0.5497 | XMP7 | 70.6 | met |
| ff_wcs_hot | ff | wcs | 120 | 1023 | 0.5993 | XMP7 | 74.1 | met | 0.5994 | XMP7 | 74.3 | met |

Every point meets 50 mV. The least headroom is 64.8 mV, at XMP3A (ff with wcs passives, -40 C, code 0, 1.08 V), and the other mirror devices MP1 to MP4 are within 0.5 mV of it there. Of the cascodes, MC4A and MC4B come closest, at 71.7 mV (ss with bcs passives, 120 C, code 1023, 1.08 V), and of the amplifier MP7 at 70.4 mV (ff with wcs passives, 120 C, code 0). Note that MC4A and MC4B have VREF on their drains, so their headroom falls with every millivolt that VREF rises. The least headroom of each device over all points:

| device | least headroom (mV) | corner | R2 code | VDD (V) |
|---|---|---|---|---|
| XMP1 | 64.9 | ff_wcs_cold | 0 | 1.08 |
| XMC1 | 140.7 | ss_bcs_cold | 1023 | 1.08 |
| XMP2 | 64.9 | ff_wcs_cold | 0 | 1.08 |
| XMC2 | 140.8 | ss_bcs_cold | 1023 | 1.08 |
| XMP3A | 64.8 | ff_wcs_cold | 0 | 1.08 |
| XMC3A | 106.9 | ss_bcs_cold | 1023 | 1.08 |
| XMP3B | 64.8 | ff_wcs_cold | 0 | 1.08 |
| XMC3B | 106.9 | ss_bcs_cold | 1023 | 1.08 |
| XMP4A | 65.3 | ff_wcs_cold | 0 | 1.08 |
| XMC4A | 71.7 | ss_bcs_hot | 1023 | 1.08 |
| XMP4B | 65.3 | ff_wcs_cold | 0 | 1.08 |
| XMC4B | 71.7 | ss_bcs_hot | 1023 | 1.08 |
| XMP5 | 81.6 | ff_wcs_cold | 0 | 1.08 |
| XMC5 | 427.6 | ss_bcs_hot | 1023 | 1.08 |
| XMP9 | 81.2 | ff_wcs_cold | 0 | 1.08 |
| XMC9 | 105.4 | ss_bcs_cold | 1023 | 1.08 |
| XMPH | 78.8 | slow_hot | 1023 | 1.08 |
| XMPB | 227.2 | ff_wcs_hot | 0 | 1.08 |
| XMP6 | 74.9 | ff_wcs_hot | 0 | 1.08 |
| XMP7 | 70.4 | ff_wcs_hot | 0 | 1.08 |
| XMN6 | 153.3 | ss_bcs_hot | 1023 | 1.08 |
| XMP8[7] | 150.4 | ff_wcs_hot | 0 | 1.32 |
| XMP8[6] | 150.4 | ff_wcs_hot | 0 | 1.32 |
| XMP8[5] | 150.4 | ff_wcs_hot | 0 | 1.32 |
| XMP8[4] | 150.4 | ff_wcs_hot | 0 | 1.32 |
| XMP8[3] | 150.4 | ff_wcs_hot | 0 | 1.32 |
| XMP8[2] | 150.4 | ff_wcs_hot | 0 | 1.32 |
| XMP8[1] | 150.4 | ff_wcs_hot | 0 | 1.32 |
| XMP8[0] | 150.4 | ff_wcs_hot | 0 | 1.32 |
| XMN7[3] | 486.4 | ss_bcs_cold | 1023 | 1.08 |
| XMN7[2] | 486.4 | ss_bcs_cold | 1023 | 1.08 |
| XMN7[1] | 486.4 | ss_bcs_cold | 1023 | 1.08 |
| XMN7[0] | 486.4 | ss_bcs_cold | 1023 | 1.08 |
