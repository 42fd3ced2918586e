* Horvan comparator: StrongARM with an array pair and an integrator pair, output inverters and SR latch
.subckt comparator XP XN IP IN CMPSEL CMPSELB CMPCK Q QB AVDD AVSS

* tail
* Two CMPCK devices in series, because the tail is the only path across AVDD in reset,
* then one select device a pair, which CMPSEL holds through a decision. The narrow stack
* limits the pair's current, which keeps the pair near weak inversion at fast. A tail
* four times as wide gave about 30 % more noise there.
XNT1 TAIL CMPCK TAILM AVSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=6.8e-13 as=6.8e-13 pd=4.68u ps=4.68u
XNT2 TAILM CMPCK AVSS AVSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=6.8e-13 as=6.8e-13 pd=4.68u ps=4.68u
XNSA TAILA CMPSELB TAIL AVSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=6.8e-13 as=6.8e-13 pd=4.68u ps=4.68u
XNSI TAILI CMPSEL TAIL AVSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=6.8e-13 as=6.8e-13 pd=4.68u ps=4.68u

* array pair, X on the gates
* Wide and short for gm at the tail's current, which sets the noise. 4.8 um2 a device
* gave 3.2 mV of offset sigma over ten seeds at tt.
XNAP DP XP TAILA AVSS sg13_lv_nmos w=24u l=0.2u ng=8 ad=4.08e-12 as=5.1e-12 pd=26.72u ps=33.4u
XNAN DN XN TAILA AVSS sg13_lv_nmos w=24u l=0.2u ng=8 ad=4.08e-12 as=5.1e-12 pd=26.72u ps=33.4u

* integrator pair, on the OTA outputs
* same as the array pair, so a test-mode decision takes the time of a conversion's
XNIP DP IP TAILI AVSS sg13_lv_nmos w=24u l=0.2u ng=8 ad=4.08e-12 as=5.1e-12 pd=26.72u ps=33.4u
XNIN DN IN TAILI AVSS sg13_lv_nmos w=24u l=0.2u ng=8 ad=4.08e-12 as=5.1e-12 pd=26.72u ps=33.4u

* integration caps
* About 73 fF of MIM plus the two pairs' drains sets the first phase. The fast corner
* needs it, where the pair runs nearest strong inversion and the bcs caps are small;
* 37 fF left 0.17 mV of noise there. MIM rather than gate caps, because DP and DN sit
* at AVDD in power-down.
XCDP DP AVSS cap_cmim w=7u l=7u
XCDN DN AVSS cap_cmim w=7u l=7u

* cross-coupled pair
* Minimum length for regeneration speed. At 1.08 V, -20 C both devices sit near
* threshold while the latch regenerates, so the time constant barely moves with width.
XNLP OP ON DP AVSS sg13_lv_nmos w=4u l=0.13u ng=2 ad=6.8e-13 as=1.36e-12 pd=4.68u ps=9.36u
XNLN ON OP DN AVSS sg13_lv_nmos w=4u l=0.13u ng=2 ad=6.8e-13 as=1.36e-12 pd=4.68u ps=9.36u
XPLP OP ON AVDD AVDD sg13_lv_pmos w=4u l=0.13u ng=2 ad=6.8e-13 as=1.36e-12 pd=4.68u ps=9.36u
XPLN ON OP AVDD AVDD sg13_lv_pmos w=4u l=0.13u ng=2 ad=6.8e-13 as=1.36e-12 pd=4.68u ps=9.36u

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
CWOP OP AVSS 1f
CWON ON AVSS 1f

* kick neutralisation
* When the tail turns on, the array pair's gates draw charge from X itself, common mode
* on both sides, and the P and N bottom plates give it back through unlike switches, so
* a moved capacitor turns part of it into a code-dependent shift. NK rises two inverter
* delays after CMPCK, as TAIL falls, and returns that charge to X through a small MIM cap
* a side. MIM, because NK sits at 0 V under X in power-down. With X straight on the gates
* the kick is no longer slowed by a series gate, so the two inverters are strong enough to
* put NK's edge within about 0.1 ns of TAIL's at tt; weaker ones left a shift of 0.16 mV.
* The off device of each inverter in power-down is stacked.
XNKI1P ckb CMPCK AVDD AVDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u
XNKI1N1 ckb CMPCK nki1 AVSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=6.8e-13 as=6.8e-13 pd=4.68u ps=4.68u
XNKI1N2 nki1 CMPCK AVSS AVSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=6.8e-13 as=6.8e-13 pd=4.68u ps=4.68u
XNKI2P1 nki2 ckb AVDD AVDD sg13_lv_pmos w=4u l=0.13u ng=2 ad=6.8e-13 as=1.36e-12 pd=4.68u ps=9.36u
XNKI2P2 nk ckb nki2 AVDD sg13_lv_pmos w=4u l=0.13u ng=2 ad=6.8e-13 as=1.36e-12 pd=4.68u ps=9.36u
XNKI2N nk ckb AVSS AVSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u
XCNP XP nk cap_cmim w=2.2u l=2.2u
XCNN XN nk cap_cmim w=2.2u l=2.2u
.ends comparator
