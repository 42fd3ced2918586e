* Horvan bench part: the comparator on the floating top plates, as in the converter
* The deck drives VINP, VINN, the sampling phases (smp, top, cmv and their inverses),
* each capacitor's up0..up8 and dn0..dn8 (the P side's; the N side takes them crossed),
* cmpck, cmpsel and cmpselb, and supplies AVDD, DVDD, VREFP, VREFN and VCM.

XSAMPLE VINP VINN bootp bootn xp ap xn an VCM smp smpb top topb AVDD 0 sampler
XSWP0 bp0 up0 dn0 cmv cmvb VINP bootp smpb VREFP VREFN VCM AVDD 0 cdac_switch units=1
XSWP1 bp1 up1 dn1 cmv cmvb VINP bootp smpb VREFP VREFN VCM AVDD 0 cdac_switch units=2
XSWP2 bp2 up2 dn2 cmv cmvb VINP bootp smpb VREFP VREFN VCM AVDD 0 cdac_switch units=4
XSWP3 bp3 up3 dn3 cmv cmvb VINP bootp smpb VREFP VREFN VCM AVDD 0 cdac_switch units=8
XSWP4 bp4 up4 dn4 cmv cmvb VINP bootp smpb VREFP VREFN VCM AVDD 0 cdac_switch units=1
XSWP5 bp5 up5 dn5 cmv cmvb VINP bootp smpb VREFP VREFN VCM AVDD 0 cdac_switch units=2
XSWP6 bp6 up6 dn6 cmv cmvb VINP bootp smpb VREFP VREFN VCM AVDD 0 cdac_switch units=4
XSWP7 bp7 up7 dn7 cmv cmvb VINP bootp smpb VREFP VREFN VCM AVDD 0 cdac_switch units=8
XSWP8 bp8 up8 dn8 cmv cmvb VINP bootp smpb VREFP VREFN VCM AVDD 0 cdac_switch units=16
XSWPT btp 0 0 cmv cmvb VINP bootp smpb VREFP VREFN VCM AVDD 0 cdac_switch units=1
XSWN0 bn0 dn0 up0 cmv cmvb VINN bootn smpb VREFP VREFN VCM AVDD 0 cdac_switch units=1
XSWN1 bn1 dn1 up1 cmv cmvb VINN bootn smpb VREFP VREFN VCM AVDD 0 cdac_switch units=2
XSWN2 bn2 dn2 up2 cmv cmvb VINN bootn smpb VREFP VREFN VCM AVDD 0 cdac_switch units=4
XSWN3 bn3 dn3 up3 cmv cmvb VINN bootn smpb VREFP VREFN VCM AVDD 0 cdac_switch units=8
XSWN4 bn4 dn4 up4 cmv cmvb VINN bootn smpb VREFP VREFN VCM AVDD 0 cdac_switch units=1
XSWN5 bn5 dn5 up5 cmv cmvb VINN bootn smpb VREFP VREFN VCM AVDD 0 cdac_switch units=2
XSWN6 bn6 dn6 up6 cmv cmvb VINN bootn smpb VREFP VREFN VCM AVDD 0 cdac_switch units=4
XSWN7 bn7 dn7 up7 cmv cmvb VINN bootn smpb VREFP VREFN VCM AVDD 0 cdac_switch units=8
XSWN8 bn8 dn8 up8 cmv cmvb VINN bootn smpb VREFP VREFN VCM AVDD 0 cdac_switch units=16
XSWNT btn 0 0 cmv cmvb VINN bootn smpb VREFP VREFN VCM AVDD 0 cdac_switch units=1
XARRAY xp ap xn an bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 btp btn 0 cdac_array

* integrator's SX gates on X, open, with the OTA side held at VCM
XSXPN xp 0 VCM 0 sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XSXPP xp AVDD VCM AVDD sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XSXNN xn 0 VCM 0 sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XSXNP xn AVDD VCM AVDD sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* comparator, its integrator inputs at VCM, and the logic's load on Q
XCMP xp xn VCM VCM cmpsel cmpselb cmpck Q QB AVDD 0 comparator
XLQ QL Q DVDD 0 sg13g2_buf_1
