* pq_logic: pq_ctrl in Icarus through d_cosim, with transistor-level sg13g2 drivers
.subckt pq_logic VDD VSS CLK RST_N OUTC1 OUTC2 OUTC3 OUTF1 OUTF2 OUTF3 B3 B3B B2 B2B T4 T3 T2 T1 T0
+ CALSEL CALSELB D3 D2 D1 D0 VALID SOC CAL_DONE CAL_FAIL

* receivers
* Both levels sit at VDD/2, so a mid-swing input reads 0 and never x. Delays are
* sg13g2_buf_1 A to X in the slow Liberty (1.08 V, 125 C) at 174 ps slew and 23 fF.
aread [%vd(CLK VSS) %vd(RST_N VSS) %vd(OUTC3 VSS) %vd(OUTC2 VSS) %vd(OUTC1 VSS)
+ %vd(OUTF3 VSS) %vd(OUTF2 VSS) %vd(OUTF1 VSS)]
+ [clk_d rst_d oc3_d oc2_d oc1_d of3_d of2_d of1_d] pq_receiver
.model pq_receiver adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=248p fall_delay=239p

* pq_ctrl
* Icarus maps the ports in declaration order, each vector MSB first:
* in  clk rst_n out_coarse[2:0] out_fine[2:0]
* out dac_b3 dac_b2 trim[4:0] calsel d[3:0] valid soc cal_done cal_fail
* The delay is sg13g2_dfrbpq_1 CLK to Q (464 ps) plus sg13g2_a21o_1 A1 to X (310 ps),
* slow Liberty at 174 ps slew and 23 fF.
actrl [clk_d rst_d oc3_d oc2_d oc1_d of3_d of2_d of1_d]
+ [b3_d b2_d t4_d t3_d t2_d t1_d t0_d cal_d d3_d d2_d d1_d d0_d valid_d soc_d done_d fail_d] pq_ctrl_sim
.model pq_ctrl_sim d_cosim simulation="ivlng" sim_args=["$ROOT/build/pq_ctrl.vvp"] delay=774p

* register outputs
* Edges are sg13g2_dfrbpq_1 Q rise and fall transitions in the slow Liberty. An x would
* come out at VDD/2, where the bridge bench counts it.
awrite [b3_d b2_d t4_d t3_d t2_d t1_d t0_d cal_d]
+ [%vd(q_b3 VSS) %vd(q_b2 VSS) %vd(q_t4 VSS) %vd(q_t3 VSS) %vd(q_t2 VSS) %vd(q_t1 VSS) %vd(q_t0 VSS)
+ %vd(q_cal VSS)] pq_driver
awrite_code [d3_d d2_d d1_d d0_d valid_d soc_d done_d fail_d]
+ [%vd(D3 VSS) %vd(D2 VSS) %vd(D1 VSS) %vd(D0 VSS) %vd(VALID VSS) %vd(SOC VSS) %vd(CAL_DONE VSS)
+ %vd(CAL_FAIL VSS)] pq_driver
.model pq_driver dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=160p t_fall=130p

* analog drivers
xbuf_b3 B3 q_b3 VDD VSS sg13g2_buf_2
xinv_b3 B3B q_b3 VDD VSS sg13g2_inv_2
xbuf_b2 B2 q_b2 VDD VSS sg13g2_buf_2
xinv_b2 B2B q_b2 VDD VSS sg13g2_inv_2
xbuf_t4 T4 q_t4 VDD VSS sg13g2_buf_1
xbuf_t3 T3 q_t3 VDD VSS sg13g2_buf_1
xbuf_t2 T2 q_t2 VDD VSS sg13g2_buf_1
xbuf_t1 T1 q_t1 VDD VSS sg13g2_buf_1
xbuf_t0 T0 q_t0 VDD VSS sg13g2_buf_1
xbuf_cal CALSEL q_cal VDD VSS sg13g2_buf_1
xinv_cal CALSELB q_cal VDD VSS sg13g2_inv_1

* routes to the core, about 100 um each
cw_b3 B3 VSS 15f
cw_b3b B3B VSS 15f
cw_b2 B2 VSS 15f
cw_b2b B2B VSS 15f
cw_t4 T4 VSS 15f
cw_t3 T3 VSS 15f
cw_t2 T2 VSS 15f
cw_t1 T1 VSS 15f
cw_t0 T0 VSS 15f
cw_cal CALSEL VSS 15f
cw_calb CALSELB VSS 15f
.ends
