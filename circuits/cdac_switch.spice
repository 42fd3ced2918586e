* Horvan bottom-plate switch: the input while sampling, then VREFP on UP, VREFN on DN, VCM otherwise
* units is the capacitor's size in Cu (1, 2, 4, 8 or 16)
.subckt cdac_switch BOT UP DN CMV CMVB VIN BOOT SMPB VREFP VREFN VCM AVDD AVSS units=1

* UPB: UP inverted; NMOS stacked since it is off in power-down
XPUB upb UP AVDD AVDD sg13_lv_pmos w=0.84u l=0.13u ng=1 ad=2.856e-13 as=2.856e-13 pd=2.36u ps=2.36u
XNUB1 upb UP nub AVSS sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52u ps=1.52u
XNUB2 nub UP AVSS AVSS sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52u ps=1.52u

* CMEN = NOR(UP, DN, CMVB); each NMOS leg stacked for power-down leakage
XPC1 pc1 UP AVDD AVDD sg13_lv_pmos w=1.26u l=0.13u ng=1 ad=4.284e-13 as=4.284e-13 pd=3.2u ps=3.2u
XPC2 pc2 DN pc1 AVDD sg13_lv_pmos w=1.26u l=0.13u ng=1 ad=4.284e-13 as=4.284e-13 pd=3.2u ps=3.2u
XPC3 cmen CMVB pc2 AVDD sg13_lv_pmos w=1.26u l=0.13u ng=1 ad=4.284e-13 as=4.284e-13 pd=3.2u ps=3.2u
XNC1 cmen UP nc1 AVSS sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52u ps=1.52u
XNC2 nc1 UP AVSS AVSS sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52u ps=1.52u
XNC3 cmen DN nc2 AVSS sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52u ps=1.52u
XNC4 nc2 DN AVSS AVSS sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52u ps=1.52u
XNC5 cmen CMVB nc3 AVSS sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52u ps=1.52u
XNC6 nc3 CMVB AVSS AVSS sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52u ps=1.52u

* CMENB: PMOS stacked, off in power-down
XPCB1 pcb cmen AVDD AVDD sg13_lv_pmos w=0.84u l=0.13u ng=1 ad=2.856e-13 as=2.856e-13 pd=2.36u ps=2.36u
XPCB2 cmenb cmen pcb AVDD sg13_lv_pmos w=0.84u l=0.13u ng=1 ad=2.856e-13 as=2.856e-13 pd=2.36u ps=2.36u
XNCB cmenb cmen AVSS AVSS sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52u ps=1.52u

* input gate
* The NMOS gate sits at VIN + AVDD while sampling, so its resistance hardly moves with
* the input. Both halves grow with the capacitor, so every plate tracks with the same
* time constant (about 2 kohm on 15 fF a unit at slow). The PMOS conducts a few ns
* before the NMOS gate is boosted and brings a plate that the last code left at VREFN
* up towards a high input first.
XNIN BOT BOOT VIN AVSS sg13_lv_nmos w={units*0.5u} l=0.13u ng=1 ad={units*1.7e-13} as={units*1.7e-13} pd={units*1u+0.68u} ps={units*1u+0.68u}
XPIN BOT SMPB VIN AVDD sg13_lv_pmos w={units*0.5u} l=0.13u ng=1 ad={units*1.7e-13} as={units*1.7e-13} pd={units*1u+0.68u} ps={units*1u+0.68u}

* reference switches
* PMOS alone passes 0.9 V with 0.9 V of drive; 2u gives under 3 kohm, 0.5 ns on the 16 Cu cap
XPREF BOT upb VREFP AVDD sg13_lv_pmos w=2u l=0.13u ng=1 ad=6.8e-13 as=6.8e-13 pd=4.68u ps=4.68u
* NMOS alone passes 0.3 V with at least 0.78 V of drive
XNREF BOT DN VREFN AVSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68u ps=2.68u

* VCM gate
* Near 0.55 V on the slow corner both devices sit at threshold and a 1u/2u pair is 74 kohm,
* so the gate is four times that on 16 Cu, twice on 8 Cu and 1u/2u on the rest.
.param vcm_units={max(1, units/4)}
XNCM BOT cmen VCM AVSS sg13_lv_nmos w={vcm_units*1u} l=0.13u ng=1 ad={vcm_units*3.4e-13} as={vcm_units*3.4e-13} pd={vcm_units*2u+0.68u} ps={vcm_units*2u+0.68u}
XPCM BOT cmenb VCM AVDD sg13_lv_pmos w={vcm_units*2u} l=0.13u ng=1 ad={vcm_units*6.8e-13} as={vcm_units*6.8e-13} pd={vcm_units*4u+0.68u} ps={vcm_units*4u+0.68u}

* strap estimates, 7 um a cell along the switch row at 0.2 fF/um
CWRP VREFP AVSS 1.4f
CWRN VREFN AVSS 1.4f
CWCM VCM AVSS 1.4f
.ends cdac_switch
