.subckt alsbiq vinp vinn vref clk pd rst_n dout valid avdd avss dvdd dvss

* sequencer, co-simulated
.model sequencer_model d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sequencer.vvp"]
.model to_logic adc_bridge in_low={0.45*vdd} in_high={0.55*vdd} rise_delay=10p fall_delay=10p
.model to_supply dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p
asense [clk pd rst_n] [clk_d pd_d rst_n_d] to_logic
asequencer [clk_d pd_d rst_n_d] [bias_en_d int_rst_d clk_en_d dac_en_d valid_d] sequencer_model
adrive [bias_en_d int_rst_d clk_en_d dac_en_d valid_d] [bias_en_a int_rst_a clk_en_a dac_en_a valid_a] to_supply
xbuf_bias bias_en bias_en_a dvdd dvss sg13g2_buf_2
xbuf_rst int_rst int_rst_a dvdd dvss sg13g2_buf_2
xbuf_clk clk_en clk_en_a dvdd dvss sg13g2_buf_2
xbuf_dac dac_en dac_en_a dvdd dvss sg13g2_buf_2
xbuf_valid valid valid_a dvdd dvss sg13g2_buf_4

* bias
xbias vref bias_en ib_amp ib_cmfb ib_dac ib_eld bias_gate bias_feedback bias_reference bias_tail avdd avss bias
xbiasamp bias_feedback bias_reference bias_gate bias_tail bias_en avdd avss biasamp

* loop filter
xamp xp xn op on cmc ib_amp bias_en avdd avss amp
xcmfb op on cmc ib_cmfb bias_en avdd avss cmfb
xsabnet vinp vinn xp xn op on int_rst avdd avss sabnet

* quantizer and feedback
xeld op on sp sn d db ib_eld dac_en avdd avss eld
xcomparator sp sn clk clk_en d db dout avdd avss comparator
xdac xp xn d db ib_dac bias_en dac_en avdd avss dac

* estimated wiring
cw_bias_en bias_en avss 20f
cw_int_rst int_rst avss 20f
cw_clk_en clk_en avss 10f
cw_dac_en dac_en avss 20f
.ends
