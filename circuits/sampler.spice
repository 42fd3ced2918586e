* Horvan input sampler and top-plate reset
.subckt sampler VINP VINN CMBP CMBN XP AP XN AN VCM SMP SMPB CMV CMVB TOP TOPB AVDD AVSS

* input onto CMBUS
* 4u/8u keeps the gate near 3 kohm at VCM on the slow corner, 1 ns on 330 fF
XNSP CMBP SMP VINP AVSS sg13_lv_nmos w=4u l=0.13u ng=2 ad=6.8e-13 as=1.36e-12 pd=4.68u ps=9.36u
XPSP CMBP SMPB VINP AVDD sg13_lv_pmos w=8u l=0.13u ng=2 ad=1.36e-12 as=2.72e-12 pd=8.68u ps=17.36u
XNSN CMBN SMP VINN AVSS sg13_lv_nmos w=4u l=0.13u ng=2 ad=6.8e-13 as=1.36e-12 pd=4.68u ps=9.36u
XPSN CMBN SMPB VINN AVDD sg13_lv_pmos w=8u l=0.13u ng=2 ad=1.36e-12 as=2.72e-12 pd=8.68u ps=17.36u

* CMBUS to VCM
* returns every unswitched bottom plate to VCM, so sized like the input gate
XNCP CMBP CMV VCM AVSS sg13_lv_nmos w=4u l=0.13u ng=2 ad=6.8e-13 as=1.36e-12 pd=4.68u ps=9.36u
XPCP CMBP CMVB VCM AVDD sg13_lv_pmos w=8u l=0.13u ng=2 ad=1.36e-12 as=2.72e-12 pd=8.68u ps=17.36u
XNCN CMBN CMV VCM AVSS sg13_lv_nmos w=4u l=0.13u ng=2 ad=6.8e-13 as=1.36e-12 pd=4.68u ps=9.36u
XPCN CMBN CMVB VCM AVDD sg13_lv_pmos w=8u l=0.13u ng=2 ad=1.36e-12 as=2.72e-12 pd=8.68u ps=17.36u

* top plates to VCM
* X returns from up to 0.3 V away within a quarter of the sampling clock; the
* width is kept small because an open gate leaks into X for the whole conversion
XNTXP XP TOP VCM AVSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68u ps=2.68u
XPTXP XP TOPB VCM AVDD sg13_lv_pmos w=2u l=0.13u ng=1 ad=6.8e-13 as=6.8e-13 pd=4.68u ps=4.68u
XNTXN XN TOP VCM AVSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68u ps=2.68u
XPTXN XN TOPB VCM AVDD sg13_lv_pmos w=2u l=0.13u ng=1 ad=6.8e-13 as=6.8e-13 pd=4.68u ps=4.68u
* A carries 17 Cu, half of X
XNTAP AP TOP VCM AVSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68u ps=1.68u
XPTAP AP TOPB VCM AVDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68u ps=2.68u
XNTAN AN TOP VCM AVSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68u ps=1.68u
XPTAN AN TOPB VCM AVDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68u ps=2.68u

* CMBUS wire estimates, one run past nine switches a side
CWCP CMBP AVSS 20f
CWCN CMBN AVSS 20f
.ends sampler
