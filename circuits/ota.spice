* Horvan test-mode OTA: two-stage Miller, NMOS input, switched-capacitor CMFB
.subckt ota INP INN OUTP OUTN SENSEP SENSEN VCM CK1 CK1B CK2 CK2B EN ENB READY AVDD AVSS

* beta-multiplier reference, 0.8 uA a branch at tt
* The reference and the second-stage sinks are 0.5 um long, because longer NMOS in this kit
* have a lower Early voltage (about 2 V at 0.5 um and 0.5 V at 2 um on the fast corner).
XMP1 nb pb AVDD AVDD sg13_lv_pmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMP2 pb pb AVDD AVDD sg13_lv_pmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMN1 nb nb vsl AVSS sg13_lv_nmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* eight units against one set the current with RS
XMN2 pb nb rs AVSS sg13_lv_nmos w=8u l=0.5u ng=8 ad=1.52p as=1.82p pd=11.04u ps=13.64u
XRS rs vsl AVSS rhigh w=0.5e-6 l=33e-6

* start-up: ST rises with EN while the reference carries no current
* two long PMOS in series keep the pull-up to a fraction of the sink below
XMK1 pk ENB AVDD AVDD sg13_lv_pmos w=0.3u l=8u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMK2 st ENB pk AVDD sg13_lv_pmos w=0.3u l=8u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMKS st nb vsl AVSS sg13_lv_nmos w=2u l=0.5u ng=2 ad=0.38p as=0.68p pd=2.76u ps=5.36u
XMKP st ENB AVSS AVSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMST pb st nb AVSS sg13_lv_nmos w=0.5u l=0.5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* power-down: reference gates to the rails, first-stage outputs high
XMPB pb EN AVDD AVDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMNB nb ENB AVSS AVSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMUP o1p EN AVDD AVDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMUN o1n EN AVDD AVDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMVC vc ENB AVSS AVSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* READY rises once the reference carries current, after about 250 ns on 200 fF
XMRD READY pb AVDD AVDD sg13_lv_pmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMRR READY ENB AVSS AVSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XCRD READY AVSS cap_cmim w=11.5u l=11.5u

* footer for every NMOS branch; two short devices in series leak least when off
XMF1 vsl EN vf AVSS sg13_lv_nmos w=10u l=0.13u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u
XMF2 vf EN AVSS AVSS sg13_lv_nmos w=10u l=0.13u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u

* load bias, 1.8 uA at tt, cascoded to match the reference branch
* XMNL, the tail and the CMFB devices share L = 1 um, so that the first stage keeps its
* current balance at every corner; against the 0.5 um reference their ratio moves by 30 %.
XMNL nl nb vsl AVSS sg13_lv_nmos w=2u l=1u ng=2 ad=0.38p as=0.68p pd=2.76u ps=5.36u
XMNLC pbl vcas nl AVSS sg13_lv_nmos w=2u l=0.3u ng=2 ad=0.38p as=0.68p pd=2.76u ps=5.36u
XMPL pbl pbl AVDD AVDD sg13_lv_pmos w=4u l=4u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u

* input pair, 40 um2 a device for 0.9 mV offset sigma, with short cascodes for gain
XM1 c1p INP tail AVSS sg13_lv_nmos w=16u l=2.5u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u
XM2 c1n INN tail AVSS sg13_lv_nmos w=16u l=2.5u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u
XM1C o1p vcas c1p AVSS sg13_lv_nmos w=8u l=0.3u ng=4 ad=1.52p as=2.12p pd=9.52u ps=14.12u
XM2C o1n vcas c1n AVSS sg13_lv_nmos w=8u l=0.3u ng=4 ad=1.52p as=2.12p pd=9.52u ps=14.12u
* tail, 6.6 uA at tt
XM0 tail nb vsl AVSS sg13_lv_nmos w=8u l=1u ng=8 ad=1.52p as=1.82p pd=11.04u ps=13.64u

* cascode bias, two diodes under 0.5 uA
XMPC vcas pb AVDD AVDD sg13_lv_pmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMCA vcas vcas vcm1 AVSS sg13_lv_nmos w=0.2u l=6u ng=1 ad=0.068p as=0.068p pd=1.08u ps=1.08u
XMCB vcm1 vcm1 vsl AVSS sg13_lv_nmos w=0.3u l=1u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u

* first-stage loads: 1.9 uA fixed (60 %), long for low gm
XM3A o1p pbl AVDD AVDD sg13_lv_pmos w=4.6u l=4u ng=1 ad=1.564p as=1.564p pd=9.88u ps=9.88u
XM4A o1n pbl AVDD AVDD sg13_lv_pmos w=4.6u l=4u ng=1 ad=1.564p as=1.564p pd=9.88u ps=9.88u
* 1.4 uA each from the CMFB, a share wide enough to take up the mismatch between the tail
* and the fixed loads
XM3B o1p md AVDD AVDD sg13_lv_pmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XM4B o1n md AVDD AVDD sg13_lv_pmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* second stage, 5 uA a side
XM5 OUTP o1p AVDD AVDD sg13_lv_pmos w=12u l=0.5u ng=2 ad=2.28p as=4.08p pd=12.76u ps=25.36u
XM6 OUTN o1n AVDD AVDD sg13_lv_pmos w=12u l=0.5u ng=2 ad=2.28p as=4.08p pd=12.76u ps=25.36u
XM7 OUTP nb vsl AVSS sg13_lv_nmos w=5u l=0.5u ng=5 ad=1.1p as=1.1p pd=8.2u ps=8.2u
XM8 OUTN nb vsl AVSS sg13_lv_nmos w=5u l=0.5u ng=5 ad=1.1p as=1.1p pd=8.2u ps=8.2u

* Miller compensation with nulling resistors, 313 fF and 25 kohm at tt
* Set by the beta = 1 reset loop at fast. Cc has to grow with the input pair's area: the
* 40 um2 pair left 33 deg there with the 9.5 um capacitor of the 20 um2 pair.
XRZP o1p zp AVSS rhigh w=0.5e-6 l=7.5e-6
XRZN o1n zn AVSS rhigh w=0.5e-6 l=7.5e-6
XCCP zp OUTP cap_cmim w=14.4u l=14.4u
XCCN zn OUTN cap_cmim w=14.4u l=14.4u

* CMFB: VC follows the sensed common mode less VCM plus VR
* VR's leg is mirrored from the load bias, so that the CMFB's share tracks the tail
XMPR vr pbl AVDD AVDD sg13_lv_pmos w=1.7u l=4u ng=1 ad=0.578p as=0.578p pd=4.08u ps=4.08u
XMR vr vr vsl AVSS sg13_lv_nmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMC mc vc vsl AVSS sg13_lv_nmos w=3u l=1u ng=3 ad=0.72p as=0.72p pd=5.44u ps=5.44u
XMCC md vcas mc AVSS sg13_lv_nmos w=4u l=0.3u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
* the diode runs at twice the share to keep the mirror pole above the CM crossover
XMD md md AVDD AVDD sg13_lv_pmos w=4u l=2u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u

* sense capacitors
XCSP vc SENSEP cap_cmim w=4.4u l=4.4u
XCSN vc SENSEN cap_cmim w=4.4u l=4.4u

* refresh capacitors, VCM and VR in CK1, across the sense capacitors in CK2
* equal NMOS and PMOS widths at VCM and lone NMOS at VC and VR keep the charge injected into VC small
XCRP crpc crpo cap_cmim w=3.1u l=3.1u
XCRN crnc crno cap_cmim w=3.1u l=3.1u
XSR1N crpo CK1 VCM AVSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XSR1P crpo CK1B VCM AVDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XSR2 crpc CK1 vr AVSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XSR3N crpo CK2 SENSEP AVSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XSR3P crpo CK2B SENSEP AVDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XSR4 crpc CK2 vc AVSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XSR5N crno CK1 VCM AVSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XSR5P crno CK1B VCM AVDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XSR6 crnc CK1 vr AVSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XSR7N crno CK2 SENSEN AVSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XSR7P crno CK2B SENSEN AVDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XSR8 crnc CK2 vc AVSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u

* wire estimates
CWO1P o1p AVSS 2f
CWO1N o1n AVSS 2f
CWVC vc AVSS 2f
.ends ota
