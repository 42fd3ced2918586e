* Horvan split capacitor array
.subckt cdac_array XP AP XN AN BP8 BP7 BP6 BP5 BP4 BP3 BP2 BP1 BP0 BN8 BN7 BN6 BN5 BN4 BN3 BN2 BN1 BN0 BTP BTN AVSS

* unit 2.6u square: 10.1 fF of area plus 0.4 fF of edge, near 10.6 fF in all
* kT/C on 32 Cu and unit sigma 0.4 %, so the MSB transition sigma stays near 0.35 LSB

* P side
* bit 8: 16 Cu on XP
XCP8_0 XP BP8 cap_cmim w=2.6u l=2.6u
XCP8_1 XP BP8 cap_cmim w=2.6u l=2.6u
XCP8_2 XP BP8 cap_cmim w=2.6u l=2.6u
XCP8_3 XP BP8 cap_cmim w=2.6u l=2.6u
XCP8_4 XP BP8 cap_cmim w=2.6u l=2.6u
XCP8_5 XP BP8 cap_cmim w=2.6u l=2.6u
XCP8_6 XP BP8 cap_cmim w=2.6u l=2.6u
XCP8_7 XP BP8 cap_cmim w=2.6u l=2.6u
XCP8_8 XP BP8 cap_cmim w=2.6u l=2.6u
XCP8_9 XP BP8 cap_cmim w=2.6u l=2.6u
XCP8_10 XP BP8 cap_cmim w=2.6u l=2.6u
XCP8_11 XP BP8 cap_cmim w=2.6u l=2.6u
XCP8_12 XP BP8 cap_cmim w=2.6u l=2.6u
XCP8_13 XP BP8 cap_cmim w=2.6u l=2.6u
XCP8_14 XP BP8 cap_cmim w=2.6u l=2.6u
XCP8_15 XP BP8 cap_cmim w=2.6u l=2.6u
* bit 7: 8 Cu on XP
XCP7_0 XP BP7 cap_cmim w=2.6u l=2.6u
XCP7_1 XP BP7 cap_cmim w=2.6u l=2.6u
XCP7_2 XP BP7 cap_cmim w=2.6u l=2.6u
XCP7_3 XP BP7 cap_cmim w=2.6u l=2.6u
XCP7_4 XP BP7 cap_cmim w=2.6u l=2.6u
XCP7_5 XP BP7 cap_cmim w=2.6u l=2.6u
XCP7_6 XP BP7 cap_cmim w=2.6u l=2.6u
XCP7_7 XP BP7 cap_cmim w=2.6u l=2.6u
* bit 6: 4 Cu on XP
XCP6_0 XP BP6 cap_cmim w=2.6u l=2.6u
XCP6_1 XP BP6 cap_cmim w=2.6u l=2.6u
XCP6_2 XP BP6 cap_cmim w=2.6u l=2.6u
XCP6_3 XP BP6 cap_cmim w=2.6u l=2.6u
* bit 5: 2 Cu on XP
XCP5_0 XP BP5 cap_cmim w=2.6u l=2.6u
XCP5_1 XP BP5 cap_cmim w=2.6u l=2.6u
* bit 4: 1 Cu on XP
XCP4_0 XP BP4 cap_cmim w=2.6u l=2.6u
* bit 3: 8 Cu on AP
XCP3_0 AP BP3 cap_cmim w=2.6u l=2.6u
XCP3_1 AP BP3 cap_cmim w=2.6u l=2.6u
XCP3_2 AP BP3 cap_cmim w=2.6u l=2.6u
XCP3_3 AP BP3 cap_cmim w=2.6u l=2.6u
XCP3_4 AP BP3 cap_cmim w=2.6u l=2.6u
XCP3_5 AP BP3 cap_cmim w=2.6u l=2.6u
XCP3_6 AP BP3 cap_cmim w=2.6u l=2.6u
XCP3_7 AP BP3 cap_cmim w=2.6u l=2.6u
* bit 2: 4 Cu on AP
XCP2_0 AP BP2 cap_cmim w=2.6u l=2.6u
XCP2_1 AP BP2 cap_cmim w=2.6u l=2.6u
XCP2_2 AP BP2 cap_cmim w=2.6u l=2.6u
XCP2_3 AP BP2 cap_cmim w=2.6u l=2.6u
* bit 1: 2 Cu on AP
XCP1_0 AP BP1 cap_cmim w=2.6u l=2.6u
XCP1_1 AP BP1 cap_cmim w=2.6u l=2.6u
* bit 0: 1 Cu on AP
XCP0_0 AP BP0 cap_cmim w=2.6u l=2.6u
* termination: samples with the array, then sits at VCM through its own switch
XCTP AP BTP cap_cmim w=2.6u l=2.6u
* bridge: top plate on A, bottom plate on X, where parasitics do no harm
* 2.58u (10.4 fF) rather than 16/15 Cu (11.3 fF), sized on the extracted array: the drawn
* A node adds 4.4 fF of wiring to X in parallel with the bridge, and 41 fF to AVSS and the
* substrate and 1.7 fF to the other side's A, which together weigh more. The schematic
* alone therefore reads its LSB array about 9 % light and every MSB-array transition near
* 2.3 LSB; simulate the converter on the extracted array.
XCBP AP XP cap_cmim w=2.58u l=2.58u

* N side
* bit 8: 16 Cu on XN
XCN8_0 XN BN8 cap_cmim w=2.6u l=2.6u
XCN8_1 XN BN8 cap_cmim w=2.6u l=2.6u
XCN8_2 XN BN8 cap_cmim w=2.6u l=2.6u
XCN8_3 XN BN8 cap_cmim w=2.6u l=2.6u
XCN8_4 XN BN8 cap_cmim w=2.6u l=2.6u
XCN8_5 XN BN8 cap_cmim w=2.6u l=2.6u
XCN8_6 XN BN8 cap_cmim w=2.6u l=2.6u
XCN8_7 XN BN8 cap_cmim w=2.6u l=2.6u
XCN8_8 XN BN8 cap_cmim w=2.6u l=2.6u
XCN8_9 XN BN8 cap_cmim w=2.6u l=2.6u
XCN8_10 XN BN8 cap_cmim w=2.6u l=2.6u
XCN8_11 XN BN8 cap_cmim w=2.6u l=2.6u
XCN8_12 XN BN8 cap_cmim w=2.6u l=2.6u
XCN8_13 XN BN8 cap_cmim w=2.6u l=2.6u
XCN8_14 XN BN8 cap_cmim w=2.6u l=2.6u
XCN8_15 XN BN8 cap_cmim w=2.6u l=2.6u
* bit 7: 8 Cu on XN
XCN7_0 XN BN7 cap_cmim w=2.6u l=2.6u
XCN7_1 XN BN7 cap_cmim w=2.6u l=2.6u
XCN7_2 XN BN7 cap_cmim w=2.6u l=2.6u
XCN7_3 XN BN7 cap_cmim w=2.6u l=2.6u
XCN7_4 XN BN7 cap_cmim w=2.6u l=2.6u
XCN7_5 XN BN7 cap_cmim w=2.6u l=2.6u
XCN7_6 XN BN7 cap_cmim w=2.6u l=2.6u
XCN7_7 XN BN7 cap_cmim w=2.6u l=2.6u
* bit 6: 4 Cu on XN
XCN6_0 XN BN6 cap_cmim w=2.6u l=2.6u
XCN6_1 XN BN6 cap_cmim w=2.6u l=2.6u
XCN6_2 XN BN6 cap_cmim w=2.6u l=2.6u
XCN6_3 XN BN6 cap_cmim w=2.6u l=2.6u
* bit 5: 2 Cu on XN
XCN5_0 XN BN5 cap_cmim w=2.6u l=2.6u
XCN5_1 XN BN5 cap_cmim w=2.6u l=2.6u
* bit 4: 1 Cu on XN
XCN4_0 XN BN4 cap_cmim w=2.6u l=2.6u
* bit 3: 8 Cu on AN
XCN3_0 AN BN3 cap_cmim w=2.6u l=2.6u
XCN3_1 AN BN3 cap_cmim w=2.6u l=2.6u
XCN3_2 AN BN3 cap_cmim w=2.6u l=2.6u
XCN3_3 AN BN3 cap_cmim w=2.6u l=2.6u
XCN3_4 AN BN3 cap_cmim w=2.6u l=2.6u
XCN3_5 AN BN3 cap_cmim w=2.6u l=2.6u
XCN3_6 AN BN3 cap_cmim w=2.6u l=2.6u
XCN3_7 AN BN3 cap_cmim w=2.6u l=2.6u
* bit 2: 4 Cu on AN
XCN2_0 AN BN2 cap_cmim w=2.6u l=2.6u
XCN2_1 AN BN2 cap_cmim w=2.6u l=2.6u
XCN2_2 AN BN2 cap_cmim w=2.6u l=2.6u
XCN2_3 AN BN2 cap_cmim w=2.6u l=2.6u
* bit 1: 2 Cu on AN
XCN1_0 AN BN1 cap_cmim w=2.6u l=2.6u
XCN1_1 AN BN1 cap_cmim w=2.6u l=2.6u
* bit 0: 1 Cu on AN
XCN0_0 AN BN0 cap_cmim w=2.6u l=2.6u
* termination: samples with the array, then sits at VCM through its own switch
XCTN AN BTN cap_cmim w=2.6u l=2.6u
* bridge, sized as on the P side
XCBN AN XN cap_cmim w=2.58u l=2.58u

* dummies, both plates on AVSS: the ring around both sides (rows above and below,
* the outer columns) and one inside each side (layout/cdac_array.py draws 48)
XD0 AVSS AVSS cap_cmim w=2.6u l=2.6u
XD1 AVSS AVSS cap_cmim w=2.6u l=2.6u
XD2 AVSS AVSS cap_cmim w=2.6u l=2.6u
XD3 AVSS AVSS cap_cmim w=2.6u l=2.6u
XD4 AVSS AVSS cap_cmim w=2.6u l=2.6u
XD5 AVSS AVSS cap_cmim w=2.6u l=2.6u
XD6 AVSS AVSS cap_cmim w=2.6u l=2.6u
XD7 AVSS AVSS cap_cmim w=2.6u l=2.6u
XD8 AVSS AVSS cap_cmim w=2.6u l=2.6u
XD9 AVSS AVSS cap_cmim w=2.6u l=2.6u
XD10 AVSS AVSS cap_cmim w=2.6u l=2.6u
XD11 AVSS AVSS cap_cmim w=2.6u l=2.6u
XD12 AVSS AVSS cap_cmim w=2.6u l=2.6u
XD13 AVSS AVSS cap_cmim w=2.6u l=2.6u
XD14 AVSS AVSS cap_cmim w=2.6u l=2.6u
XD15 AVSS AVSS cap_cmim w=2.6u l=2.6u
XD16 AVSS AVSS cap_cmim w=2.6u l=2.6u
XD17 AVSS AVSS cap_cmim w=2.6u l=2.6u
XD18 AVSS AVSS cap_cmim w=2.6u l=2.6u
XD19 AVSS AVSS cap_cmim w=2.6u l=2.6u
XD20 AVSS AVSS cap_cmim w=2.6u l=2.6u
XD21 AVSS AVSS cap_cmim w=2.6u l=2.6u
XD22 AVSS AVSS cap_cmim w=2.6u l=2.6u
XD23 AVSS AVSS cap_cmim w=2.6u l=2.6u
XD24 AVSS AVSS cap_cmim w=2.6u l=2.6u
XD25 AVSS AVSS cap_cmim w=2.6u l=2.6u
XD26 AVSS AVSS cap_cmim w=2.6u l=2.6u
XD27 AVSS AVSS cap_cmim w=2.6u l=2.6u
XD28 AVSS AVSS cap_cmim w=2.6u l=2.6u
XD29 AVSS AVSS cap_cmim w=2.6u l=2.6u
XD30 AVSS AVSS cap_cmim w=2.6u l=2.6u
XD31 AVSS AVSS cap_cmim w=2.6u l=2.6u
XD32 AVSS AVSS cap_cmim w=2.6u l=2.6u
XD33 AVSS AVSS cap_cmim w=2.6u l=2.6u
XD34 AVSS AVSS cap_cmim w=2.6u l=2.6u
XD35 AVSS AVSS cap_cmim w=2.6u l=2.6u
XD36 AVSS AVSS cap_cmim w=2.6u l=2.6u
XD37 AVSS AVSS cap_cmim w=2.6u l=2.6u
XD38 AVSS AVSS cap_cmim w=2.6u l=2.6u
XD39 AVSS AVSS cap_cmim w=2.6u l=2.6u
XD40 AVSS AVSS cap_cmim w=2.6u l=2.6u
XD41 AVSS AVSS cap_cmim w=2.6u l=2.6u
XD42 AVSS AVSS cap_cmim w=2.6u l=2.6u
XD43 AVSS AVSS cap_cmim w=2.6u l=2.6u
XD44 AVSS AVSS cap_cmim w=2.6u l=2.6u
XD45 AVSS AVSS cap_cmim w=2.6u l=2.6u
XD46 AVSS AVSS cap_cmim w=2.6u l=2.6u
XD47 AVSS AVSS cap_cmim w=2.6u l=2.6u

.ends cdac_array
