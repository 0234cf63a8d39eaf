.subckt channel det out sample tclk rst fsh fpre s0 pha phb inj sar
+ code7 code6 code5 code4 code3 code2 code1 code0 gain3 gain2 gain1 gain0 vdda vddh vssa

* PERIPHERY
xbias vcsa vfcf vpre vdump ib_csa ib_fcf ib_tune ib_dac vdda vssa bias
xtune tclk vcsa vfcf ib_tune vtune vdda vddh vssa tune
xdac code7 code6 code5 code4 code3 code2 code1 code0 vinj ib_dac vdda vssa inj_dac

* PIXEL
xdrivers rst fsh fpre s0 pha phb inj sar rst_h hold_h fsh_h fpre_h s0_h pha_h phb_h inj_h injb_h sample
+ vdda vddh vssa drivers
xcore det vcsa csa_out rst_h hold_h vinj inj_h injb_h vdump ib_csa vdda vssa csa_core
xfcf csa_out out vfcf vpre vtune gain3 gain2 gain1 gain0 s0_h fsh_h fpre_h pha_h phb_h ib_fcf vdda vssa fcf

* PERIPHERY-TO-PIXEL LINES
* about 200 um of Metal2 each at 0.1 fF/um, as a column would route them
xw_vcsa vcsa vssa cparasitic c=20f
xw_vfcf vfcf vssa cparasitic c=20f
xw_vpre vpre vssa cparasitic c=20f
xw_vdump vdump vssa cparasitic c=20f
xw_vinj vinj vssa cparasitic c=20f
xw_vtune vtune vssa cparasitic c=20f
.ends
