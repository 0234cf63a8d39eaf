* CHANNEL UNDER TEST
.include spice/csa_core.sp
.include spice/fcf.sp
.include spice/channel.sp
.include benches/lib/sar_load.sp
* Frame n starts at 10 ns + n * 200 ns. The deck sets the detector current, the test pin (node test) and
* .param code, and may set gain_code.
.param gain_code=15
.param code_bit0='code - 2*floor(code/2)'
.param code_bit1='floor(code/2) - 2*floor(code/4)'
.param code_bit2='floor(code/4) - 2*floor(code/8)'
.param code_bit3='floor(code/8) - 2*floor(code/16)'
.param code_bit4='floor(code/16) - 2*floor(code/32)'
.param code_bit5='floor(code/32) - 2*floor(code/64)'
.param code_bit6='floor(code/64) - 2*floor(code/128)'
.param code_bit7='floor(code/128) - 2*floor(code/256)'
.param gain_bit0='gain_code - 2*floor(gain_code/2)'
.param gain_bit1='floor(gain_code/2) - 2*floor(gain_code/4)'
.param gain_bit2='floor(gain_code/4) - 2*floor(gain_code/8)'
.param gain_bit3='floor(gain_code/8) - 2*floor(gain_code/16)'

xdut det out sample tclk rst fsh fpre s0 pha phb inj sar
+ code7 code6 code5 code4 code3 code2 code1 code0 gain3 gain2 gain1 gain0 vdda vddh 0 channel

* SUPPLIES
vdda vdda_source vdda_step {vdd}
vddh vddh_source 0 {vddh}
xr_vdda vdda_source vdda 0 rppd w=20u l=0.5u
xr_vddh vddh_source vddh 0 rppd w=20u l=0.5u
xc_vdda vdda 0 cap_cmim w=30u l=30u
xc_vddh vddh 0 cap_cmim w=20u l=20u

* SENSOR AND SAR-DAC
xsensor det 0 cap_cmim w=8.165u l=8.165u
xsar out sample 0 sar_load

* OPERATING POINT
* The CSA is in reset at the operating point. Without this nodeset gmin and source stepping fail at typical and
* ngspice falls back to a transient operating point.
.nodeset v(det)=0.62 v(xdut.csa_out)=0.62
* Each level shifter is a cross-coupled pair, which Newton's method meets at its balance point. The nodeset gives
* every pair the state that its input holds at the start of a frame (rst and fsh high, the rest low), and the
* tune loop's plate phases, whose shifters hold each other, the state with p1 low and p2 high, outputs too.
* Without it the operating point at slow_cold (and at ss, 1.08 V, 85 C in a cut with four tune shifters) fails
* in gmin and source stepping and then in ngspice's transient fallback, which stalls on the bias block's HBT.
.nodeset v(xdut.xdrivers.xlrst.q)=0 v(xdut.xdrivers.xlrst.qb)={vddh} v(xdut.xdrivers.xlrst.r)=0
+ v(xdut.xdrivers.xlfsh.q)=0 v(xdut.xdrivers.xlfsh.qb)={vddh} v(xdut.xdrivers.xlfsh.r)=0
+ v(xdut.xdrivers.xlhold.q)=0 v(xdut.xdrivers.xlhold.qb)={vddh} v(xdut.xdrivers.xlhold.r)=0
+ v(xdut.xdrivers.xlinjb.q)=0 v(xdut.xdrivers.xlinjb.qb)={vddh} v(xdut.xdrivers.xlinjb.r)=0
+ v(xdut.xdrivers.xlfpre.q)={vddh} v(xdut.xdrivers.xlfpre.qb)=0 v(xdut.xdrivers.xlfpre.r)={vddh}
+ v(xdut.xdrivers.xlinj.q)={vddh} v(xdut.xdrivers.xlinj.qb)=0 v(xdut.xdrivers.xlinj.r)={vddh}
+ v(xdut.xdrivers.xlpha.q)={vddh} v(xdut.xdrivers.xlpha.qb)=0 v(xdut.xdrivers.xlpha.r)={vddh}
+ v(xdut.xdrivers.xlphb.q)={vddh} v(xdut.xdrivers.xlphb.qb)=0 v(xdut.xdrivers.xlphb.r)={vddh}
+ v(xdut.xdrivers.xls0.q)={vddh} v(xdut.xdrivers.xls0.qb)=0 v(xdut.xdrivers.xls0.r)={vddh}
+ v(xdut.xdrivers.xlsar.q)={vddh} v(xdut.xdrivers.xlsar.qb)=0 v(xdut.xdrivers.xlsar.r)={vddh}
+ v(xdut.xtune.xls1.q)={vddh} v(xdut.xtune.xls1.qb)=0 v(xdut.xtune.xls2.q)=0 v(xdut.xtune.xls2.qb)={vddh} v(xdut.xtune.p1h)=0 v(xdut.xtune.p2h)={vddh}

* SEQUENCER OUTPUT STAGES
* The deck drives NAME_q from the co-simulated sequencer (benches/lib/sequencer.sp) or from the phase
* sources that build/rtl/phases.sp holds. Each output stage is about 500 Ohm.
xr_rst rst_q rst 0 rppd w=1u l=1.8u
xr_fsh fsh_q fsh 0 rppd w=1u l=1.8u
xr_fpre fpre_q fpre 0 rppd w=1u l=1.8u
xr_s0 s0_q s0 0 rppd w=1u l=1.8u
xr_pha pha_q pha 0 rppd w=1u l=1.8u
xr_phb phb_q phb 0 rppd w=1u l=1.8u
xr_inj inj_q inj 0 rppd w=1u l=1.8u
xr_sar sar_q sar 0 rppd w=1u l=1.8u
xr_tclk tclk_q tclk 0 rppd w=1u l=1.8u

* STATIC CODES
vcode7 code7 0 {vdd*code_bit7}
vcode6 code6 0 {vdd*code_bit6}
vcode5 code5 0 {vdd*code_bit5}
vcode4 code4 0 {vdd*code_bit4}
vcode3 code3 0 {vdd*code_bit3}
vcode2 code2 0 {vdd*code_bit2}
vcode1 code1 0 {vdd*code_bit1}
vcode0 code0 0 {vdd*code_bit0}
vgain3 gain3 0 {vddh*gain_bit3}
vgain2 gain2 0 {vddh*gain_bit2}
vgain1 gain1 0 {vddh*gain_bit1}
vgain0 gain0 0 {vddh*gain_bit0}
