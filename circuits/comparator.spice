* Horvan comparator: input mux, StrongARM latch, output inverters and SR latch
.subckt comparator XP XN IP IN CMPSEL CMPSELB CMPCK Q QB AVDD AVSS

* array leg, on while CMPSEL is low
* The pair's gate dips about 0.1 V when the tail turns on and recovers through this gate
* during the decision, so a mismatch in the gates' resistance reads as offset. 2u/4u halves
* the resistance and its spread against 1u/2u, whose share was about 2 mV sigma at tt.
XNXP GP CMPSELB XP AVSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=6.8e-13 as=6.8e-13 pd=4.68u ps=4.68u
XPXP GP CMPSEL XP AVDD sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36e-12 as=1.36e-12 pd=8.68u ps=8.68u
XNXN GN CMPSELB XN AVSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=6.8e-13 as=6.8e-13 pd=4.68u ps=4.68u
XPXN GN CMPSEL XN AVDD sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36e-12 as=1.36e-12 pd=8.68u ps=8.68u

* integrator leg, on while CMPSEL is high
* sized like the array leg; the OTA holds IP and IN at VCM while it is off, so
* this open leg sees mid-rail on both sides and leaks nothing worth counting into X
XNIP GP CMPSEL IP AVSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=6.8e-13 as=6.8e-13 pd=4.68u ps=4.68u
XPIP GP CMPSELB IP AVDD sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36e-12 as=1.36e-12 pd=8.68u ps=8.68u
XNIN GN CMPSEL IN AVSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=6.8e-13 as=6.8e-13 pd=4.68u ps=4.68u
XPIN GN CMPSELB IN AVDD sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36e-12 as=1.36e-12 pd=8.68u ps=8.68u

* tail
* two in series, because the tail is the only path across AVDD in reset
XNT1 TAIL CMPCK TAILM AVSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=6.8e-13 as=6.8e-13 pd=4.68u ps=4.68u
XNT2 TAILM CMPCK AVSS AVSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=6.8e-13 as=6.8e-13 pd=4.68u ps=4.68u

* input pair
* 8u/0.5u for offset, about 2.8 mV sigma from the pair's threshold mismatch.
* Note that these thin gates leak into X through the array leg. At fast, 85 C we saw
* 0.25 nA a side at 0.6 V while evaluating and 2.3 nA on a side at 0.9 V.
XNIP1 DP GP TAIL AVSS sg13_lv_nmos w=8u l=0.5u ng=4 ad=1.52e-12 as=2.12e-12 pd=9.52u ps=14.12u
XNIN1 DN GN TAIL AVSS sg13_lv_nmos w=8u l=0.5u ng=4 ad=1.52e-12 as=2.12e-12 pd=9.52u ps=14.12u

* integration caps
* About 75 fF slows the first phase to about 2 ns, which keeps the noise down and the
* outputs' common-mode dip shallow. MIM rather than gate caps, because DP and DN sit at
* AVDD in power-down and 16 um2 of thin gate leaked about 70 nA at fast, 85 C.
XCDP DP AVSS cap_cmim w=7u l=7u
XCDN DN AVSS cap_cmim w=7u l=7u

* cross-coupled pair
* the NMOS pair's mismatch reaches the input at about a fifth, so 0.4u length
* keeps it near 1 mV sigma; the PMOS pair's hardly reaches it at all
XNLP OP ON DP AVSS sg13_lv_nmos w=2u l=0.4u ng=1 ad=6.8e-13 as=6.8e-13 pd=4.68u ps=4.68u
XNLN ON OP DN AVSS sg13_lv_nmos w=2u l=0.4u ng=1 ad=6.8e-13 as=6.8e-13 pd=4.68u ps=4.68u
XPLP OP ON AVDD AVDD sg13_lv_pmos w=2u l=0.2u ng=1 ad=6.8e-13 as=6.8e-13 pd=4.68u ps=4.68u
XPLN ON OP AVDD AVDD sg13_lv_pmos w=2u l=0.2u ng=1 ad=6.8e-13 as=6.8e-13 pd=4.68u ps=4.68u

* reset, 0.5u restores every node well inside the 41 ns low half
XPRP OP CMPCK AVDD AVDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68u ps=1.68u
XPRN ON CMPCK AVDD AVDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68u ps=1.68u
XPRDP DP CMPCK AVDD AVDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68u ps=1.68u
XPRDN DN CMPCK AVDD AVDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68u ps=1.68u

* output inverters
* One each, equal, so the latch state loads OP and ON alike. The weak stacked PMOS keeps
* the threshold near 0.55 V, below the 0.75 V or so that OP and ON reach together before
* the latch decides, so S and R stay low until one output really falls.
XPSP1 SM ON AVDD AVDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u
XPSP2 S ON SM AVDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u
XNSN1 S ON SN AVSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=2.04e-13 as=2.04e-13 pd=1.88u ps=1.88u
XNSN2 SN ON AVSS AVSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=2.04e-13 as=2.04e-13 pd=1.88u ps=1.88u
XPRP1 RM OP AVDD AVDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u
XPRP2 R OP RM AVDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u
XNRN1 R OP RN AVSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=2.04e-13 as=2.04e-13 pd=1.88u ps=1.88u
XNRN2 RN OP AVSS AVSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=2.04e-13 as=2.04e-13 pd=1.88u ps=1.88u

* SR latch, Q = NOR(R, QB)
* every device doubled in series because the held state stays powered in power-down;
* 0.6u PMOS still drives the bridge buffer and its wire within about 1 ns
XPQ1 QM1 R AVDD AVDD sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=2.04e-13 as=2.04e-13 pd=1.88u ps=1.88u
XPQ2 QM2 R QM1 AVDD sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=2.04e-13 as=2.04e-13 pd=1.88u ps=1.88u
XPQ3 QM3 QB QM2 AVDD sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=2.04e-13 as=2.04e-13 pd=1.88u ps=1.88u
XPQ4 Q QB QM3 AVDD sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=2.04e-13 as=2.04e-13 pd=1.88u ps=1.88u
XNQ1 Q R QN1 AVSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u
XNQ2 QN1 R AVSS AVSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u
XNQ3 Q QB QN3 AVSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u
XNQ4 QN3 QB AVSS AVSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u

* SR latch, QB = NOR(S, Q)
XPB1 BM1 S AVDD AVDD sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=2.04e-13 as=2.04e-13 pd=1.88u ps=1.88u
XPB2 BM2 S BM1 AVDD sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=2.04e-13 as=2.04e-13 pd=1.88u ps=1.88u
XPB3 BM3 Q BM2 AVDD sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=2.04e-13 as=2.04e-13 pd=1.88u ps=1.88u
XPB4 QB Q BM3 AVDD sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=2.04e-13 as=2.04e-13 pd=1.88u ps=1.88u
XNB1 QB S BN1 AVSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u
XNB2 BN1 S AVSS AVSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u
XNB3 QB Q BN3 AVSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u
XNB4 BN3 Q AVSS AVSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u

* wire estimates
CWGP GP AVSS 2f
CWGN GN AVSS 2f
CWOP OP AVSS 1f
CWON ON AVSS 1f

* kick neutralisation
* When the tail turns on, the pair's gates draw about 15 fC from X at tt (X falls some 30 mV
* common mode); the array's P and N bottom plates give it back through unlike switches, so a
* moved capacitor turned part of it into a code-dependent decision shift of 0.22 mV. NK rises
* two inverter delays after CMPCK, as TAIL falls, and returns over half of that charge to
* each gate through a small MIM cap. MIM, because NK sits at 0 V under X in power-down.
* The off device of each inverter in power-down is stacked, twice as wide to keep its speed.
* 2.2 um square (about 7.5 fF) left the least shift at tt, slow and fast of 2.0 and 2.2 um.
XNKI1P ckb CMPCK AVDD AVDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u
XNKI1N1 ckb CMPCK nki1 AVSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=2.04e-13 as=2.04e-13 pd=1.88u ps=1.88u
XNKI1N2 nki1 CMPCK AVSS AVSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=2.04e-13 as=2.04e-13 pd=1.88u ps=1.88u
XNKI2P1 nki2 ckb AVDD AVDD sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=2.04e-13 as=2.04e-13 pd=1.88u ps=1.88u
XNKI2P2 nk ckb nki2 AVDD sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=2.04e-13 as=2.04e-13 pd=1.88u ps=1.88u
XNKI2N nk ckb AVSS AVSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u
XCNP GP nk cap_cmim w=2.2u l=2.2u
XCNN GN nk cap_cmim w=2.2u l=2.2u
.ends comparator
