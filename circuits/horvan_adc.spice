* Horvan converter top level
.subckt horvan_adc VINP VINN VREFP VREFN VCM CLK RST_N EN TEST TSEL3 TSEL2 TSEL1 TSEL0
+ DOUT9 DOUT8 DOUT7 DOUT6 DOUT5 DOUT4 DOUT3 DOUT2 DOUT1 DOUT0 VALID TIDX3 TIDX2 TIDX1 TIDX0 TDONE
+ AVDD DVDD
xcore VINP VINN VREFP VREFN VCM CLK RST_N EN TEST TSEL3 TSEL2 TSEL1 TSEL0
+ DOUT9 DOUT8 DOUT7 DOUT6 DOUT5 DOUT4 DOUT3 DOUT2 DOUT1 DOUT0 VALID TIDX3 TIDX2 TIDX1 TIDX0 TDONE
+ AVDD AVDD AVDD AVDD DVDD horvan_adc_core
.ends horvan_adc

* The core brings each block's analog supply out on its own pin, so that the
* power-down bench can measure leakage block by block; horvan_adc joins them.
.subckt horvan_adc_core VINP VINN VREFP VREFN VCM CLK RST_N EN TEST TSEL3 TSEL2 TSEL1 TSEL0
+ DOUT9 DOUT8 DOUT7 DOUT6 DOUT5 DOUT4 DOUT3 DOUT2 DOUT1 DOUT0 VALID TIDX3 TIDX2 TIDX1 TIDX0 TDONE
+ AVDD_SAMPLER AVDD_SWITCH AVDD_COMPARATOR AVDD_INTEGRATOR DVDD

* logic inputs into the state machine
* every bridge is given its delay, since XSPICE defaults to 1 ns; one threshold,
* because a time point between two thresholds gives X, and 0 to X is an edge
abin [cmpq TSEL3 TSEL2 TSEL1 TSEL0 TEST EN RST_N CLK]
+ [dcmpq dtsel3 dtsel2 dtsel1 dtsel0 dtest den drst_n dclk] horvan_in_bridge
.model horvan_in_bridge adc_bridge(in_low={0.5*dvdd} in_high={0.5*dvdd} rise_delay=1n fall_delay=1n)

* state machine: the deck supplies horvan_ctrl_model, the compiled RTL under d_cosim
* d_cosim takes each vector most significant bit first
actrl [dcmpq dtsel3 dtsel2 dtsel1 dtsel0 dtest den drst_n dclk]
+ [dten dpd_n dcmpsel dcmpck dph2 dph1 dirst drdn drup dsx
+ ddn8 ddn7 ddn6 ddn5 ddn4 ddn3 ddn2 ddn1 ddn0 dup8 dup7 dup6 dup5 dup4 dup3 dup2 dup1 dup0
+ dcmv dtop dsmp dtdone dtidx3 dtidx2 dtidx1 dtidx0 dvalid dcode9 dcode8 dcode7 dcode6 dcode5 dcode4 dcode3 dcode2 dcode1 dcode0] horvan_ctrl_model

* logic outputs back to analog levels; every one that reaches an analog block
* goes through a kit buffer below, while the pins are driven from the bridge
about [dcode0 dcode1 dcode2 dcode3 dcode4 dcode5 dcode6 dcode7 dcode8 dcode9 dvalid dtidx0 dtidx1 dtidx2 dtidx3 dtdone
+ dsmp dtop dcmv dup0 dup1 dup2 dup3 dup4 dup5 dup6 dup7 dup8 ddn0 ddn1 ddn2 ddn3 ddn4 ddn5 ddn6 ddn7 ddn8 dsx drup drdn dirst dcmpck dcmpsel dten]
+ [DOUT0 DOUT1 DOUT2 DOUT3 DOUT4 DOUT5 DOUT6 DOUT7 DOUT8 DOUT9 VALID TIDX0 TIDX1 TIDX2 TIDX3 TDONE
+ bsmp btop bcmv bup0 bup1 bup2 bup3 bup4 bup5 bup6 bup7 bup8 bdn0 bdn1 bdn2 bdn3 bdn4 bdn5 bdn6 bdn7 bdn8 bsx brup brdn birst bcmpck bcmpsel bten] horvan_out_bridge
.model horvan_out_bridge dac_bridge(out_low=0 out_high={dvdd} out_undef={0.5*dvdd} t_rise=50p t_fall=50p)

* sampling controls with their complements
XBSMP smp bsmp DVDD 0 sg13g2_buf_4
XISMP smpb smp DVDD 0 sg13g2_inv_4
XBCMV cmv bcmv DVDD 0 sg13g2_buf_4
XICMV cmvb cmv DVDD 0 sg13g2_inv_4
* TOP drives the four top-plate gates and the integrator's CsR gates
XBTOP top btop DVDD 0 sg13g2_buf_4
XITOP topb top DVDD 0 sg13g2_inv_4

* bottom-plate controls; the N side takes UP and DN crossed
XBUP0 up0 bup0 DVDD 0 sg13g2_buf_1
XBDN0 dn0 bdn0 DVDD 0 sg13g2_buf_1
XBUP1 up1 bup1 DVDD 0 sg13g2_buf_1
XBDN1 dn1 bdn1 DVDD 0 sg13g2_buf_1
XBUP2 up2 bup2 DVDD 0 sg13g2_buf_1
XBDN2 dn2 bdn2 DVDD 0 sg13g2_buf_1
XBUP3 up3 bup3 DVDD 0 sg13g2_buf_1
XBDN3 dn3 bdn3 DVDD 0 sg13g2_buf_1
XBUP4 up4 bup4 DVDD 0 sg13g2_buf_1
XBDN4 dn4 bdn4 DVDD 0 sg13g2_buf_1
XBUP5 up5 bup5 DVDD 0 sg13g2_buf_1
XBDN5 dn5 bdn5 DVDD 0 sg13g2_buf_1
XBUP6 up6 bup6 DVDD 0 sg13g2_buf_1
XBDN6 dn6 bdn6 DVDD 0 sg13g2_buf_1
XBUP7 up7 bup7 DVDD 0 sg13g2_buf_1
XBDN7 dn7 bdn7 DVDD 0 sg13g2_buf_1
XBUP8 up8 bup8 DVDD 0 sg13g2_buf_1
XBDN8 dn8 bdn8 DVDD 0 sg13g2_buf_1

* comparator controls
XBCK cmpck bcmpck DVDD 0 sg13g2_buf_2
XBSEL cmpsel bcmpsel DVDD 0 sg13g2_buf_1
XISEL cmpselb cmpsel DVDD 0 sg13g2_inv_1

* integrator controls
XBSX sx bsx DVDD 0 sg13g2_buf_1
XISX sxb sx DVDD 0 sg13g2_inv_1
XBRUP rup brup DVDD 0 sg13g2_buf_1
XBRDN rdn brdn DVDD 0 sg13g2_buf_1
XBIRST irst birst DVDD 0 sg13g2_buf_1
XIIRST irstb irst DVDD 0 sg13g2_inv_1
XBTEN ten bten DVDD 0 sg13g2_buf_1
XITEN tenb ten DVDD 0 sg13g2_inv_1

* sampler, switches and array
* Each bottom plate samples through its own input gate, boosted by its side's bootstrap.
* The termination's switch has UP and DN low, so it samples and then sits at VCM.
XSAMPLE VINP VINN bootp bootn xp ap xn an VCM smp smpb top topb AVDD_SAMPLER 0 sampler
XSWP0 bp0 up0 dn0 cmv cmvb VINP bootp smpb VREFP VREFN VCM AVDD_SWITCH 0 cdac_switch units=1
XSWP1 bp1 up1 dn1 cmv cmvb VINP bootp smpb VREFP VREFN VCM AVDD_SWITCH 0 cdac_switch units=2
XSWP2 bp2 up2 dn2 cmv cmvb VINP bootp smpb VREFP VREFN VCM AVDD_SWITCH 0 cdac_switch units=4
XSWP3 bp3 up3 dn3 cmv cmvb VINP bootp smpb VREFP VREFN VCM AVDD_SWITCH 0 cdac_switch units=8
XSWP4 bp4 up4 dn4 cmv cmvb VINP bootp smpb VREFP VREFN VCM AVDD_SWITCH 0 cdac_switch units=1
XSWP5 bp5 up5 dn5 cmv cmvb VINP bootp smpb VREFP VREFN VCM AVDD_SWITCH 0 cdac_switch units=2
XSWP6 bp6 up6 dn6 cmv cmvb VINP bootp smpb VREFP VREFN VCM AVDD_SWITCH 0 cdac_switch units=4
XSWP7 bp7 up7 dn7 cmv cmvb VINP bootp smpb VREFP VREFN VCM AVDD_SWITCH 0 cdac_switch units=8
XSWP8 bp8 up8 dn8 cmv cmvb VINP bootp smpb VREFP VREFN VCM AVDD_SWITCH 0 cdac_switch units=16
XSWPT btp 0 0 cmv cmvb VINP bootp smpb VREFP VREFN VCM AVDD_SWITCH 0 cdac_switch units=1
XSWN0 bn0 dn0 up0 cmv cmvb VINN bootn smpb VREFP VREFN VCM AVDD_SWITCH 0 cdac_switch units=1
XSWN1 bn1 dn1 up1 cmv cmvb VINN bootn smpb VREFP VREFN VCM AVDD_SWITCH 0 cdac_switch units=2
XSWN2 bn2 dn2 up2 cmv cmvb VINN bootn smpb VREFP VREFN VCM AVDD_SWITCH 0 cdac_switch units=4
XSWN3 bn3 dn3 up3 cmv cmvb VINN bootn smpb VREFP VREFN VCM AVDD_SWITCH 0 cdac_switch units=8
XSWN4 bn4 dn4 up4 cmv cmvb VINN bootn smpb VREFP VREFN VCM AVDD_SWITCH 0 cdac_switch units=1
XSWN5 bn5 dn5 up5 cmv cmvb VINN bootn smpb VREFP VREFN VCM AVDD_SWITCH 0 cdac_switch units=2
XSWN6 bn6 dn6 up6 cmv cmvb VINN bootn smpb VREFP VREFN VCM AVDD_SWITCH 0 cdac_switch units=4
XSWN7 bn7 dn7 up7 cmv cmvb VINN bootn smpb VREFP VREFN VCM AVDD_SWITCH 0 cdac_switch units=8
XSWN8 bn8 dn8 up8 cmv cmvb VINN bootn smpb VREFP VREFN VCM AVDD_SWITCH 0 cdac_switch units=16
XSWNT btn 0 0 cmv cmvb VINN bootn smpb VREFP VREFN VCM AVDD_SWITCH 0 cdac_switch units=1
XARRAY xp ap xn an bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 btp btn 0 cdac_array

* comparator, reading the array or the integrator
XCMP xp xn osp osn cmpsel cmpselb cmpck cmpq cmpqb AVDD_COMPARATOR 0 comparator
* bridge input load on the latch output
XLQ cmpq_load cmpq DVDD 0 sg13g2_buf_1

* test-mode integrator
XINT xp xn osp osn VCM VREFP VREFN top topb sx sxb rup rdn irst irstb ten tenb CLK AVDD_INTEGRATOR DVDD 0 integrator
.ends horvan_adc_core
