.subckt drivers rst fsh fpre s0 pha phb inj sar rst_h hold_h fsh_h fpre_h s0_h pha_h phb_h inj_h injb_h sar_h vdda vddh vssa

* LOGIC CELLS ON VDDA
.subckt drivers_inv a y vdd vss
xn y a vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xp y a vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
.ends drivers_inv

.subckt drivers_nand a b y vdd vss
xn1 y a m vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xn2 m b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xp1 y a vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xp2 y b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
.ends drivers_nand

.subckt drivers_nor a b y vdd vss
xn1 y a vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xn2 y b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xp1 y a m vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xp2 m b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
.ends drivers_nor

* RC delay, about 1 ns with the 24 fF default
.subckt drivers_delay a y vdd vss c=4u
xi1 a an vdd vss drivers_inv
xr an ar vss rppd w=0.5u l=38u
xc ar vss cap_cmim w={c} l={c}
xi2 ar y vdd vss drivers_inv
.ends drivers_delay

* Late rise: the output rises one delay after the input and falls with it.
.subckt drivers_late_rise a y yb vdd vss c=4u
xd a ad vdd vss drivers_delay c={c}
xg a ad yb vdd vss drivers_nand
xi yb y vdd vss drivers_inv
.ends drivers_late_rise

* Late fall: the output rises with the input and falls one delay after it.
.subckt drivers_late_fall a y yb vdd vss c=10u
xd a ad vdd vss drivers_delay c={c}
xg a ad yb vdd vss drivers_nor
xi yb y vdd vss drivers_inv
.ends drivers_late_fall

* LEVEL SHIFTER AND GATE DRIVER ON VDDH
* The pull-downs see only vdda on their gates, so they are wide against long,
* narrow pull-ups to flip the latch at slow_cold.
.subckt drivers_shift y yb z vddh vss
xn1 q y vss vss sg13_hv_nmos w=4u l=0.45u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xn2 qb yb vss vss sg13_hv_nmos w=4u l=0.45u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xp1 q qb vddh vddh sg13_hv_pmos w=0.5u l=1u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xp2 qb q vddh vddh sg13_hv_pmos w=0.5u l=1u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
* Devices whose gates swing to vddh are drawn at L 0.6 um (NMOS) and 0.5 um (PMOS), wider by the same ratio.
xn3 r qb vss vss sg13_hv_nmos w=1.33u l=0.6u ng=1 ad=0.452p as=0.452p pd=3.34u ps=3.34u
xp3 r qb vddh vddh sg13_hv_pmos w=2.2u l=0.5u ng=1 ad=0.748p as=0.748p pd=5.08u ps=5.08u
xn4 z r vss vss sg13_hv_nmos w=4u l=0.6u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u  ; about 0.2 pF of switch gates
xp4 z r vddh vddh sg13_hv_pmos w=6.7u l=0.5u ng=1 ad=2.28p as=2.28p pd=14.08u ps=14.08u
.ends drivers_shift

* EARLY PLATE SHORT
* The plate short also runs from the end of the SAR-DAC sample to the pre-charge.
* The amplifier then has 45 ns, not 10, to forget the last signal before the
* pre-charge, which otherwise carries part of it into the next frame's zero.
xarm1 fpre armb arm vdda vssa drivers_nor
xarm2 sar arm armb vdda vssa drivers_nor
xclr armb sar clear vdda vssa drivers_nor
xany1 fsh clear fshanyb vdda vssa drivers_nor
xany2 fshanyb fshany vdda vssa drivers_inv

* NON-OVERLAP
* Every H-bridge, reset, S0 and SAR gate turns on one delay late and off at once,
* so the windows of S0 keep equal length.
xfsh fshany fsh_l fsh_lb vdda vssa drivers_late_rise
xfpre fpre fpre_l fpre_lb vdda vssa drivers_late_rise
xs0 s0 s0_l s0_lb vdda vssa drivers_late_rise
xpha pha pha_l pha_lb vdda vssa drivers_late_rise
xphb phb phb_l phb_lb vdda vssa drivers_late_rise
xsar sar sar_l sar_lb vdda vssa drivers_late_rise

* The CSA reset releases about 1 ns after the reference hold.
xrst rst rst_l rst_lb vdda vssa drivers_late_fall c=7u
xhold1 rst hold_lb vdda vssa drivers_inv
xhold2 hold_lb hold_l vdda vssa drivers_inv

* The injection pair breaks before it makes, by 0.2 to 0.6 ns over the corners. An overlap joins det
* to vdump through both switches, and any difference between the two then moves charge that does not
* scale with the code (1.8 ns of overlap cost 10 points at code 16 at typical). The shifters make about 1 ns
* after they break, so the short late fall on vdda only trims that gap. The mirror's drain floats in it,
* and its charge still reaches the side that makes.
xinjn inj injn vdda vssa drivers_inv
xinj inj inj_l inj_lb vdda vssa drivers_late_fall c=3u
xinjb injn injb_l injb_lb vdda vssa drivers_late_fall c=3u

* LEVEL SHIFT
xlrst rst_l rst_lb rst_h vddh vssa drivers_shift
xlhold hold_l hold_lb hold_h vddh vssa drivers_shift
xlfsh fsh_l fsh_lb fsh_h vddh vssa drivers_shift
xlfpre fpre_l fpre_lb fpre_h vddh vssa drivers_shift
xls0 s0_l s0_lb s0_h vddh vssa drivers_shift
xlpha pha_l pha_lb pha_h vddh vssa drivers_shift
xlphb phb_l phb_lb phb_h vddh vssa drivers_shift
xlinj inj_l inj_lb inj_h vddh vssa drivers_shift
xlinjb injb_l injb_lb injb_h vddh vssa drivers_shift
xlsar sar_l sar_lb sar_h vddh vssa drivers_shift
.ends drivers
