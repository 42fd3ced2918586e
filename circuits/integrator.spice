* Horvan test-mode integrator around the OTA
.subckt integrator XP XN OSP OSN VCM VREFP VREFN TOP TOPB SX SXB RUP RDN IRST IRSTB TEN TENB CLK AVDD DVDD AVSS
XCORE XP XN OSP OSN OSP OSN VCM VREFP VREFN TOP TOPB SX SXB RUP RDN IRST IRSTB TEN TENB CLK AVDD DVDD AVSS
+ integrator_core
.ends integrator

* The OTA outputs (OSP, OSN) and the feedback side (OFP, OFN) are separate ports
* so that a testbench can open the loop there; the integrator joins them.
.subckt integrator_core XP XN OSP OSN OFP OFN VCM VREFP VREFN TOP TOPB SX SXB RUP RDN IRST IRSTB TEN TENB CLK
+ AVDD DVDD AVSS

XOTA sn sp OSP OSN OFP OFN VCM ck1 ck1b ck2 ck2b TEN TENB ready AVDD AVSS ota

* feedback capacitors, 8 Cu a side
XCFP1 sp OFP cap_cmim w=2.6u l=2.6u
XCFP2 sp OFP cap_cmim w=2.6u l=2.6u
XCFP3 sp OFP cap_cmim w=2.6u l=2.6u
XCFP4 sp OFP cap_cmim w=2.6u l=2.6u
XCFP5 sp OFP cap_cmim w=2.6u l=2.6u
XCFP6 sp OFP cap_cmim w=2.6u l=2.6u
XCFP7 sp OFP cap_cmim w=2.6u l=2.6u
XCFP8 sp OFP cap_cmim w=2.6u l=2.6u
XCFN1 sn OFN cap_cmim w=2.6u l=2.6u
XCFN2 sn OFN cap_cmim w=2.6u l=2.6u
XCFN3 sn OFN cap_cmim w=2.6u l=2.6u
XCFN4 sn OFN cap_cmim w=2.6u l=2.6u
XCFN5 sn OFN cap_cmim w=2.6u l=2.6u
XCFN6 sn OFN cap_cmim w=2.6u l=2.6u
XCFN7 sn OFN cap_cmim w=2.6u l=2.6u
XCFN8 sn OFN cap_cmim w=2.6u l=2.6u

* CsR, half a unit, with its bottom-plate switch; the N side takes RUP and RDN crossed
* CsR never samples, so its switch has the input gate off and its VCM gate enabled.
XCSRP crp cbp cap_cmim w=1.84u l=1.84u
XCSRN crn cbn cap_cmim w=1.84u l=1.84u
XSWRP cbp RUP RDN AVDD AVSS VCM AVSS AVDD VREFP VREFN VCM AVDD AVSS cdac_switch
XSWRN cbn RDN RUP AVDD AVSS VCM AVSS AVDD VREFP VREFN VCM AVDD AVSS cdac_switch

* CsR top plates to VCM with TOP
XTRPN crp TOP VCM AVSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XTRPP crp TOPB VCM AVDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XTRNN crn TOP VCM AVSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XTRNP crn TOPB VCM AVDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* SX: X and CsR onto the summing nodes
* 1u/2u settles X on 330 fF in a few ns at slow, well inside the 4 clocks of SX
XSXPN XP SX sp AVSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XSXPP XP SXB sp AVDD sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XSXNN XN SX sn AVSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XSXNP XN SXB sn AVDD sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XSCPN crp SX sp AVSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XSCPP crp SXB sp AVDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XSCNN crn SX sn AVSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XSCNP crn SXB sn AVDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* integrator reset across Cf
* the switch resistance and the input capacitance add a pole in the beta = 1 loop, so 2u/4u
XRSPN OFP IRST sp AVSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XRSPP OFP IRSTB sp AVDD sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XRSNN OFN IRST sn AVSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XRSNP OFN IRSTB sn AVDD sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u

* summing nodes and outputs held at VCM until the OTA's bias is up
* released together with TEN, the reset loop can fall into its stable state with both
* outputs and summing nodes at ground
XHSPN sp hold VCM AVSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XHSPP sp holdb VCM AVDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XHSNN sn hold VCM AVSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XHSNP sn holdb VCM AVDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XHOPN OSP hold VCM AVSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XHOPP OSP holdb VCM AVDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XHONN OSN hold VCM AVSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XHONP OSN holdb VCM AVDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* hold release
XHLD hold ready DVDD AVSS sg13g2_inv_1
XHLDB holdb hold DVDD AVSS sg13g2_inv_1

* CMFB clock pair from CLK, held in CK2 while TEN is low
XGCK ckn CLK TEN DVDD AVSS sg13g2_nand2_1
XICK ck ckn DVDD AVSS sg13g2_inv_1
XN1 n1 ckn ck2 DVDD AVSS sg13g2_nor2_1
XD1 d1 n1 DVDD AVSS sg13g2_buf_1
XI1B ck1b d1 DVDD AVSS sg13g2_inv_1
XI1 ck1 ck1b DVDD AVSS sg13g2_inv_1
XN2 n2 ck ck1 DVDD AVSS sg13g2_nor2_1
XD2 d2 n2 DVDD AVSS sg13g2_buf_1
XI2B ck2b d2 DVDD AVSS sg13g2_inv_1
XI2 ck2 ck2b DVDD AVSS sg13g2_inv_1

* wire estimates
CWSP sp AVSS 5f
CWSN sn AVSS 5f
CWOP OSP AVSS 5f
CWON OSN AVSS 5f
.ends integrator_core
