************************************************************************
* yokededge cell yo_detff_yu12_1: Yu's 12-transistor double-edge-triggered
* flip-flop with one local clock inverter (the specification, section 4).
* Schematic written by hand; never derived from the layout.
*
* Source: "Study and Design of Low-Power CMOS Double Edge-Triggered
* Flip-Flop Circuit" (Chien-Cheng Yu), section 3 and Table 2 (12 devices).
* Its figure 5 is not in the text copy; the connections rest on these
* sentences of section 3:
*  [S1] paragraph 1, sentence 2: two latches in parallel, one transparent
*       while the clock is high and one while it is low, and a multiplexer
*       that selects the latch that is holding.
*  [S2] paragraph 2, sentences 1-3: MP1 and MP2 are feedback PMOS devices
*       that restore the high level lost across the NMOS pass device; MP1
*       pulls N1 up while N2 is low, MP2 pulls N3 up while N4 is low.
*  [S3] paragraph 3: with the clock low the upper path samples D (N1 goes
*       high with MP1's help when D is high) and MN4 passes the lower
*       path's held data to Q; with the clock high the lower path samples
*       (N3 with MP2) and MN3 passes the upper path's held data to Q.
*
* Connections taken from those sentences:
*  - MP1: source VDD, drain N1, gate N2 [S2]. MP2: source VDD, drain N3,
*    gate N4 [S2].
*  - The upper path is the one transparent while CLK is low, the lower the
*    one transparent while CLK is high [S3].
*  - MN3 is the upper path's multiplexer device and conducts while CLK is
*    high; MN4 is the lower path's and conducts while CLK is low [S3].
*
* Connections inferred (not stated in the text), with the reason:
*  - [inferred] D reaches N1 through one NMOS pass device MN1 gated by CLKB,
*    and N3 through MN2 gated by CLK: [S2] names an NMOS pass device with a
*    threshold drop ahead of N1 and N3, and [S3] says which clock phase each
*    path samples in.
*  - [inferred] N2 is an inverter (MN5/MP3) of N1, and N4 an inverter
*    (MN6/MP4) of N3: MP1 must turn on when N1 is high ([S2], [S3]), so its
*    gate N2 is the complement of N1.
*  - [inferred] MN3 connects N2 to the multiplexer node X and MN4 connects
*    N4 to X, and an output inverter (MN7/MP5) drives Q from X: the device
*    count of 12 in Table 2 leaves two pass devices, two latch inverters,
*    MP1, MP2, MN3, MN4 and two devices more; an output inverter is the one
*    reading of those two that makes Q equal the sampled D (N2 and N4 hold
*    the complement) and isolates the multiplexer node from the load.
*  - [inferred] Gate of MN3 is CLK and of MN4 is CLKB ([S3], phases).
*  - [added, outside the paper's core] The paper's circuit takes CLKB; one
*    local inverter (MN8/MP6) makes it from CLK so that the cell has a single
*    CLK pin (the specification, section 4). The core subcircuit
*    yo_detff_yu12_core holds the paper's 12 devices; the cell has 14.
*
* Sizing (chosen for SG13G2 at 1.2 V, since the paper's sizes are not in its
* text), at the slow corner (gate_mix stimulus of the simulation gate,
* 1 Gb/s, schematic runs with 1 to 2.5 fF added on every inner node, then the
* extracted layout): N1/N3 only rise to about VDD minus an NMOS threshold
* through MN1/MN2, so the latch inverters MN5/MP3 and MN6/MP4 have a strong
* NMOS (0.96 um) against a narrower PMOS to switch at that level; MP3/MP4
* (0.55 um) must still hold N2/N4 high when the multiplexer turns on and X's
* charge flows in, or the latch flips through MP1/MP2 (read disturb): on the
* extracted layout 0.40 um lost bits at typ and slow, 0.80 um at slow, and
* 0.50 to 0.65 um held. MP1/MP2 (0.40 um) restore the high level without
* fighting the pass device's low.
* The multiplexer devices MN3/MN4 (two fingers of 0.85 um) and the output
* NMOS MN7 (three fingers of 0.96 um) are the widest: the multiplexer node X
* only rises to about VDD minus an NMOS threshold, and the output inverter
* must still pull Q low from it against MP5; narrower MN3/MN4 lost bits at
* slow with 2 fF on the inner nodes, and MN7 at 1.92 um and at 2.40 um lost
* bits at slow on the extracted layout (Q not below 0.1 VDD), where 2.88 um
* holds. L = 0.13 um for every device (the specification,
* section 1.2).
************************************************************************

.SUBCKT yo_detff_yu12_core D CLK CLKB Q VDD VSS
*.PININFO D:I CLK:I CLKB:I Q:O VDD:B VSS:B
* upper path: transparent while CLK is low
MN1 N1 CLKB D VSS sg13_lv_nmos m=1 w=0.70u l=0.13u ng=1
MN5 N2 N1 VSS VSS sg13_lv_nmos m=1 w=0.96u l=0.13u ng=1
MP3 N2 N1 VDD VDD sg13_lv_pmos m=1 w=0.55u l=0.13u ng=1
MP1 N1 N2 VDD VDD sg13_lv_pmos m=1 w=0.40u l=0.13u ng=1
MN3 X CLK N2 VSS sg13_lv_nmos m=1 w=1.70u l=0.13u ng=2
* lower path: transparent while CLK is high
MN2 N3 CLK D VSS sg13_lv_nmos m=1 w=0.70u l=0.13u ng=1
MN6 N4 N3 VSS VSS sg13_lv_nmos m=1 w=0.96u l=0.13u ng=1
MP4 N4 N3 VDD VDD sg13_lv_pmos m=1 w=0.55u l=0.13u ng=1
MP2 N3 N4 VDD VDD sg13_lv_pmos m=1 w=0.40u l=0.13u ng=1
MN4 X CLKB N4 VSS sg13_lv_nmos m=1 w=1.70u l=0.13u ng=2
* output inverter
MN7 Q X VSS VSS sg13_lv_nmos m=1 w=2.88u l=0.13u ng=3
MP5 Q X VDD VDD sg13_lv_pmos m=1 w=0.40u l=0.13u ng=1
.ENDS

.SUBCKT yo_detff_yu12_1 Q CLK D VDD VSS
*.PININFO CLK:I D:I Q:O VDD:B VSS:B
XCORE D CLK CLKB Q VDD VSS yo_detff_yu12_core
* local clock inverter (added, outside the paper's core)
MN8 CLKB CLK VSS VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
MP6 CLKB CLK VDD VDD sg13_lv_pmos m=1 w=0.70u l=0.13u ng=1
.ENDS
