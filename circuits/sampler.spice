* Horvan input sampler and top-plate reset
.subckt sampler VINP VINN CMBP CMBN XP AP XN AN VCM SMP SMPB CMV CMVB TOP TOPB AVDD AVSS

* input onto CMBUS
* 12u/24u is 4.8 kohm at 0.55 V on the slow corner, the worst point of the range,
* 2 ns on the 420 fF of a side's bottom plates and CMBUS
XNSP CMBP SMP VINP AVSS sg13_lv_nmos w=12u l=0.13u ng=4 ad=2.04e-12 as=3.06e-12 pd=13.36u ps=20.04u
XPSP CMBP SMPB VINP AVDD sg13_lv_pmos w=24u l=0.13u ng=4 ad=4.08e-12 as=6.12e-12 pd=25.36u ps=38.04u
XNSN CMBN SMP VINN AVSS sg13_lv_nmos w=12u l=0.13u ng=4 ad=2.04e-12 as=3.06e-12 pd=13.36u ps=20.04u
XPSN CMBN SMPB VINN AVDD sg13_lv_pmos w=24u l=0.13u ng=4 ad=4.08e-12 as=6.12e-12 pd=25.36u ps=38.04u

* CMBUS to VCM
* moves every bottom plate from the input to VCM half a clock before the first decision, so sized like the input gate
XNCP CMBP CMV VCM AVSS sg13_lv_nmos w=12u l=0.13u ng=4 ad=2.04e-12 as=3.06e-12 pd=13.36u ps=20.04u
XPCP CMBP CMVB VCM AVDD sg13_lv_pmos w=24u l=0.13u ng=4 ad=4.08e-12 as=6.12e-12 pd=25.36u ps=38.04u
XNCN CMBN CMV VCM AVSS sg13_lv_nmos w=12u l=0.13u ng=4 ad=2.04e-12 as=3.06e-12 pd=13.36u ps=20.04u
XPCN CMBN CMVB VCM AVDD sg13_lv_pmos w=24u l=0.13u ng=4 ad=4.08e-12 as=6.12e-12 pd=25.36u ps=38.04u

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

* CMBUS wire estimates, one run past nine switches a side
CWCP CMBP AVSS 20f
CWCN CMBN AVSS 20f
.ends sampler
