.subckt frontend D0 D1 D2 D3 D4 D5 D6 D7 CLK RST_N EN SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9
+ SEL10 SEL11 ENLINE DVDD DVSS

* pins to logic levels
ainputs [%vd(EN DVSS) %vd(RST_N DVSS) %vd(CLK DVSS) %vd(D7 DVSS) %vd(D6 DVSS) %vd(D5 DVSS) %vd(D4 DVSS) %vd(D3 DVSS)
+ %vd(D2 DVSS) %vd(D1 DVSS) %vd(D0 DVSS)]
+ [en_d rst_n_d clk_d d7_d d6_d d5_d d4_d d3_d d2_d d1_d d0_d] pin_levels

* register and decoder
* Place one frontend in a deck, because every instance loads the same library
* and its output history is static storage shared between them.
alogic [en_d rst_n_d clk_d d7_d d6_d d5_d d4_d d3_d d2_d d1_d d0_d]
+ [enline_d sel11_d sel10_d sel9_d sel8_d sel7_d sel6_d sel5_d sel4_d sel3_d sel2_d sel1_d sel0_d] jundac_logic

* logic levels to the buffer inputs
aoutputs [enline_d sel11_d sel10_d sel9_d sel8_d sel7_d sel6_d sel5_d sel4_d sel3_d sel2_d sel1_d sel0_d]
+ [enline_a sel11_a sel10_a sel9_a sel8_a sel7_a sel6_a sel5_a sel4_a sel3_a sel2_a sel1_a sel0_a] switch_levels

* one kit buffer per switch line
xbuffer0 SEL0 sel0_a DVDD DVSS sg13g2_buf_2
xbuffer1 SEL1 sel1_a DVDD DVSS sg13g2_buf_2
xbuffer2 SEL2 sel2_a DVDD DVSS sg13g2_buf_2
xbuffer3 SEL3 sel3_a DVDD DVSS sg13g2_buf_2
xbuffer4 SEL4 sel4_a DVDD DVSS sg13g2_buf_2
xbuffer5 SEL5 sel5_a DVDD DVSS sg13g2_buf_2
xbuffer6 SEL6 sel6_a DVDD DVSS sg13g2_buf_2
xbuffer7 SEL7 sel7_a DVDD DVSS sg13g2_buf_2
xbuffer8 SEL8 sel8_a DVDD DVSS sg13g2_buf_2
xbuffer9 SEL9 sel9_a DVDD DVSS sg13g2_buf_2
xbuffer10 SEL10 sel10_a DVDD DVSS sg13g2_buf_2
xbuffer11 SEL11 sel11_a DVDD DVSS sg13g2_buf_2
xbuffer12 ENLINE enline_a DVDD DVSS sg13g2_buf_2

* The bridges switch at half of DVDD with 10 ps of delay, and the register takes
* 0.3 ns from clock to output (about a kit flip-flop's clock-to-Q), so that the
* buffers' own delay is the rest of the path. The output bridge drives to ground,
* which is DVSS in every bench.
.model pin_levels adc_bridge in_low={0.5*dvdd} in_high={0.5*dvdd} rise_delay=10p fall_delay=10p
.model jundac_logic d_cosim simulation="$ROOT/build/logic/jundac_logic.so" delay=0.3n
.model switch_levels dac_bridge out_low=0 out_high={dvdd} out_undef={0.5*dvdd} t_rise=50p t_fall=50p

.ends frontend
