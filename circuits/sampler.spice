* Horvan sampler: one bootstrap circuit a side for the input gates, and the top-plate reset
.subckt sampler VINP VINN BOOTP BOOTN XP AP XN AN VCM SMP SMPB TOP TOPB AVDD AVSS

XBSP VINP BOOTP SMP SMPB AVDD AVSS bootstrap
XBSN VINN BOOTN SMP SMPB AVDD AVSS bootstrap

* top plates to VCM
* X sits at mid-rail, where both devices of a gate have under 0.5 V of drive on
* the slow corner; 1u/2u left X 1 mV short of VCM after the sampling clock
* there, so the gates are three times that
XNTXP XP TOP VCM AVSS sg13_lv_nmos w=3u l=0.13u ng=2 ad=5.1e-13 as=1.02e-12 pd=3.68u ps=7.36u
XPTXP XP TOPB VCM AVDD sg13_lv_pmos w=6u l=0.13u ng=2 ad=1.02e-12 as=2.04e-12 pd=6.68u ps=13.36u
XNTXN XN TOP VCM AVSS sg13_lv_nmos w=3u l=0.13u ng=2 ad=5.1e-13 as=1.02e-12 pd=3.68u ps=7.36u
XPTXN XN TOPB VCM AVDD sg13_lv_pmos w=6u l=0.13u ng=2 ad=1.02e-12 as=2.04e-12 pd=6.68u ps=13.36u
* A carries half the capacitance of X
XNTAP AP TOP VCM AVSS sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=5.1e-13 as=5.1e-13 pd=3.68u ps=3.68u
XPTAP AP TOPB VCM AVDD sg13_lv_pmos w=3u l=0.13u ng=2 ad=5.1e-13 as=1.02e-12 pd=3.68u ps=7.36u
XNTAN AN TOP VCM AVSS sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=5.1e-13 as=5.1e-13 pd=3.68u ps=3.68u
XPTAN AN TOPB VCM AVDD sg13_lv_pmos w=3u l=0.13u ng=2 ad=5.1e-13 as=1.02e-12 pd=3.68u ps=7.36u

* top-plate route estimates
* X leaves the array at its outer edges, about 69 um from the axis, and runs about 75 um
* to the comparator at the centre between AVSS lines, at 0.2 fF/um. A runs about 5 um
* from its exit to its gate. Where X passes A's gate, past the AVSS line between them,
* about 5 um at 0.02 fF/um couple the two, which adds to the bridge.
CWXP XP AVSS 15f
CWXN XN AVSS 15f
CWAP AP AVSS 1f
CWAN AN AVSS 1f
CWXAP XP AP 0.1f
CWXAN XN AN 0.1f

* line estimates along the switch row, 70 um each at 0.2 fF/um, from the bootstrap
* circuit at the row's outer end past ten switches
CWIP VINP AVSS 14f
CWIN VINN AVSS 14f
CWBP BOOTP AVSS 14f
CWBN BOOTN AVSS 14f
.ends sampler

* One side's bootstrap: BOOT at VIN + AVDD while SMP is high, at AVSS otherwise
.subckt bootstrap VIN BOOT SMP SMPB AVDD AVSS

* boost delay
* The input gates' PMOS halves close on SMPB at once, and the boost follows a few of
* their time constants later, so that no NMOS gate at VIN + AVDD faces a plate still at
* VREFN. Only the rising edge is slow: the NOR drops START as soon as SMPB rises, so
* that BOOT is off before the VCM gates close when EN falls mid-sample.
* four stacked 0.5 um NMOS discharge 60 fF of MIM in about 5 ns at tt
XPL1 late SMP AVDD AVDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68u ps=1.68u
XNL1 late SMP nd1 AVSS sg13_lv_nmos w=0.15u l=0.5u ng=1 ad=5.1e-14 as=5.1e-14 pd=0.98u ps=0.98u
XNL2 nd1 SMP nd2 AVSS sg13_lv_nmos w=0.15u l=0.5u ng=1 ad=5.1e-14 as=5.1e-14 pd=0.98u ps=0.98u
XNL3 nd2 SMP nd3 AVSS sg13_lv_nmos w=0.15u l=0.5u ng=1 ad=5.1e-14 as=5.1e-14 pd=0.98u ps=0.98u
XNL4 nd3 SMP AVSS AVSS sg13_lv_nmos w=0.15u l=0.5u ng=1 ad=5.1e-14 as=5.1e-14 pd=0.98u ps=0.98u
XCD late AVSS cap_cmim w=6.3u l=6.3u

* START = NOR(late, SMPB); its PMOS pair is the stack that holds it off in power-down
XPS1 ps late AVDD AVDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68u ps=2.68u
XPS2 start SMPB ps AVDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68u ps=2.68u
XNS1 start late AVSS AVSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68u ps=1.68u
XNS2 start SMPB AVSS AVSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68u ps=1.68u
* A little MIM on START slows its edge. Without it, a converter run at 1 MS/s stopped on
* a timestep too small as START switched after a 0.6 ns step, and converged with it.
XCS start AVSS cap_cmim w=1.6u l=1.6u

* EN: START through two inverters, which sharpen the slow edge of late
* The gates are small, so that a fast edge on SMPB kicks their outputs less than 0.05 V
* beyond the rails.
XPA1 starta start AVDD AVDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68u ps=1.68u
XNA1 starta start na AVSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68u ps=1.68u
XNA2 na start AVSS AVSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68u ps=1.68u
XPB1 pb starta AVDD AVDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68u ps=2.68u
XPB2 en starta pb AVDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68u ps=2.68u
XNB1 en starta AVSS AVSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68u ps=1.68u

* HOLD = NAND(EN, EN delayed), so that it falls about 0.3 ns after EN rises and rises
* with EN's fall. The bottom plate is held at AVSS while the top plate shares its charge
* with BOOT, since a floating bottom plate is pushed about 0.1 V below AVSS there.
* ENLATE, EN inverted and delayed both ways, releases the pull-down of BOOT.
XPC1 enlate en AVDD AVDD sg13_lv_pmos w=0.15u l=1u ng=1 ad=5.1e-14 as=5.1e-14 pd=0.98u ps=0.98u
XNC1 enlate en nc AVSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=5.1e-14 as=5.1e-14 pd=0.98u ps=0.98u
XNC2 nc en AVSS AVSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=5.1e-14 as=5.1e-14 pd=0.98u ps=0.98u
* A little MIM on ENLATE holds it within the rails. Without it, EN's rising edge kicked
* the node 0.12 V above AVDD at slow through the weak inverter's gates.
XCL enlate AVSS cap_cmim w=1.6u l=1.6u
XPD1 pd enlate AVDD AVDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u
XPD2 endelay enlate pd AVDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u
XND1 endelay enlate AVSS AVSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68u ps=1.68u
XPH1 hold en AVDD AVDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68u ps=2.68u
XPH2 hold endelay AVDD AVDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68u ps=2.68u
XNH1 hold en nh AVSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=6.8e-13 as=6.8e-13 pd=4.68u ps=4.68u
XNH2 nh endelay AVSS AVSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=6.8e-13 as=6.8e-13 pd=4.68u ps=4.68u

* boost capacitor, 20 um square, about 600 fF
* The gate line carries about 60 fF of input gates, 14 fF of wire and 15 fF of the
* circuit's own devices, so BOOT settles 83 to 89 % of AVDD above VIN, depending on VIN
* and the corner. Leakage off the top plate droops it by about 2 mV over the 125 ns that
* SMP is high at fast, 85 C, which moves the gates' resistance by well under 1 %.
XCB ctop cbot cap_cmim w=20u l=20u

* charge to AVDD while holding; the wells of the PMOS on the top plate sit on it
XPCH ctop BOOT AVDD ctop sg13_lv_pmos w=2u l=0.13u ng=1 ad=6.8e-13 as=6.8e-13 pd=4.68u ps=4.68u
XNBL cbot hold AVSS AVSS sg13_lv_nmos w=4u l=0.13u ng=2 ad=6.8e-13 as=1.36e-12 pd=4.68u ps=9.36u

* boost: the top plate onto BOOT, the bottom plate onto VIN
* The PMOS gate follows the bottom plate, so that it sees AVDD and never VIN + AVDD.
* The NMOS on EN starts it from the bottom plate at AVSS; the one on BOOT carries it up
* to VIN, past the threshold that stops the first. The starting NMOS is small, so that
* the top plate shares its charge with BOOT over about 1 ns, and the held bottom plate
* dips under 0.05 V below AVSS meanwhile.
XPBT BOOT gate ctop ctop sg13_lv_pmos w=4u l=0.13u ng=2 ad=6.8e-13 as=1.36e-12 pd=4.68u ps=9.36u
XNIN cbot BOOT VIN AVSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=6.8e-13 as=6.8e-13 pd=4.68u ps=4.68u
XPGH gate en AVDD AVDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68u ps=2.68u
XNGS gate en cbot AVSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u
XNGB gate BOOT cbot AVSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68u ps=2.68u

* BOOT to AVSS while holding
* The cascode on AVDD keeps the pull-down's drain within AVDD of BOOT. Left to itself its
* source only reaches AVDD less a threshold, about 0.5 V at slow, and BOOT at VIN + AVDD
* then put AVDD + 0.1 V across it, so a PMOS holds the source at AVDD while boosting.
* The PMOS and the pull-down share ENLATE, because a source left floating between them
* was lifted 0.15 V above AVDD as sampling ended. The pull-down waits on ENLATE until
* BOOT has fallen by VIN with the bottom plate, through the PMOS from the top plate.
XNBC BOOT AVDD casc AVSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=6.8e-13 as=6.8e-13 pd=4.68u ps=4.68u
XNBD casc enlate AVSS AVSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68u ps=2.68u
* small, since it only carries the cascode's leakage
XPBC casc enlate AVDD AVDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u
.ends bootstrap
