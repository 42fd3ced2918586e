* Horvan bottom-plate switch: VREFP on UP, VREFN on DN, CMBUS otherwise
.subckt cdac_switch BOT UP DN CM VREFP VREFN AVDD AVSS units=1

* UPB: UP inverted; NMOS stacked since it is off in power-down
XPUB upb UP AVDD AVDD sg13_lv_pmos w=0.84u l=0.13u ng=1 ad=2.856e-13 as=2.856e-13 pd=2.36u ps=2.36u
XNUB1 upb UP nub AVSS sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52u ps=1.52u
XNUB2 nub UP AVSS AVSS sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52u ps=1.52u

* CMEN = NOR(UP, DN); each NMOS leg stacked for power-down leakage
XPC1 pc1 UP AVDD AVDD sg13_lv_pmos w=0.84u l=0.13u ng=1 ad=2.856e-13 as=2.856e-13 pd=2.36u ps=2.36u
XPC2 cmen DN pc1 AVDD sg13_lv_pmos w=0.84u l=0.13u ng=1 ad=2.856e-13 as=2.856e-13 pd=2.36u ps=2.36u
XNC1 cmen UP nc1 AVSS sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52u ps=1.52u
XNC2 nc1 UP AVSS AVSS sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52u ps=1.52u
XNC3 cmen DN nc2 AVSS sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52u ps=1.52u
XNC4 nc2 DN AVSS AVSS sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52u ps=1.52u

* CMENB: PMOS stacked, off in power-down
XPCB1 pcb cmen AVDD AVDD sg13_lv_pmos w=0.84u l=0.13u ng=1 ad=2.856e-13 as=2.856e-13 pd=2.36u ps=2.36u
XPCB2 cmenb cmen pcb AVDD sg13_lv_pmos w=0.84u l=0.13u ng=1 ad=2.856e-13 as=2.856e-13 pd=2.36u ps=2.36u
XNCB cmenb cmen AVSS AVSS sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52u ps=1.52u

* reference switches
* PMOS alone passes 0.9 V with 0.9 V of drive; 2u gives under 3 kohm, 0.5 ns on the 16 Cu cap
XPREF BOT upb VREFP AVDD sg13_lv_pmos w=2u l=0.13u ng=1 ad=6.8e-13 as=6.8e-13 pd=4.68u ps=4.68u
* NMOS alone passes 0.3 V with at least 0.78 V of drive
XNREF BOT DN VREFN AVSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68u ps=2.68u

* CMBUS gate; carries the input while sampling
* Near 0.55 V on the slow corner both devices sit at threshold and a 1u/2u pair is 74 kohm,
* so the gate grows with the capacitor it serves: units=4 on 16 Cu, 2 on 8 Cu, 1 on the rest.
XNCM BOT cmen CM AVSS sg13_lv_nmos w={units*1u} l=0.13u ng=1 ad={units*3.4e-13} as={units*3.4e-13} pd={units*1u+0.68u} ps={units*1u+0.68u}
XPCM BOT cmenb CM AVDD sg13_lv_pmos w={units*2u} l=0.13u ng=1 ad={units*6.8e-13} as={units*6.8e-13} pd={units*2u+0.68u} ps={units*2u+0.68u}
.ends cdac_switch
