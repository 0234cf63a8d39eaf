* SEQUENCER
* The deck drives the test pin (node test).
vclk clk 0 pulse(0 {vdd} 0 0.2n 0.2n 4.8n 10n)
vreset reset_n 0 pwl(0 0 5n 0 5.2n {vdd})
.model sequencer_model d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sequencer_cosim.vvp"]
.model logic_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=20p fall_delay=20p)
.model logic_out dac_bridge(out_low=0 out_high={vdd} t_rise=200p t_fall=200p)
alogic_in [clk reset_n test] [clk_d reset_d test_d] logic_in
asequencer [clk_d reset_d test_d] [q8_b q7_b q6 q5 q4 q3 q2 q1 q0] sequencer_model
.model rst_restore d_inverter(rise_delay=1e-12 fall_delay=1e-12)
arst_restore q8_b q8 rst_restore
afsh_restore q7_b q7 rst_restore
* With the plate short held at the operating point, gmin stepping fails under co-simulation and source stepping
* converges only from the summing node's and the output's rest level, at a current tolerance of 10 pA.
.nodeset v(xdut.xfcf.x)=0.5 v(out)=0.5
.option abstol=1e-11
alogic_out [q8 q7 q6 q5 q4 q3 q2 q1 q0] [rst_q fsh_q fpre_q s0_q pha_q phb_q inj_q sar_q tclk_q] logic_out
