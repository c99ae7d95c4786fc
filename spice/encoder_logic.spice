* encoder, output register and output buffers as event-driven logic
* written by scripts/encoder_logic.py from spice/encoder.spice; edit the generator, not this file

.subckt encoder_logic vssa ck q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 mvalid o0 o1 o2 o3
+ o4 o5 n0 n1 n2 n3 n4 s0 s1 code0 code1 code2 code3 valid trim_offset0 trim_offset1 trim_offset2
+ trim_offset3 trim_offset4 trim_offset5 trim_rail0 trim_rail1 trim_rail2 trim_rail3 trim_rail4
+ trim_span0 trim_span1
.model logic_in adc_bridge in_low={0.4*vdd} in_high={0.6*vdd} rise_delay=1p fall_delay=1p
.model logic_out dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd} input_load=1f
+ t_rise=100p t_fall=100p
.model logic_nor d_nor rise_delay=1p fall_delay=1p input_load=1f
.model logic_nand d_nand rise_delay=1p fall_delay=1p input_load=1f
.model logic_register d_dff clk_delay=143p set_delay=1p reset_delay=1p ic=0
+ rise_delay=88p fall_delay=104p data_load=1f clk_load=1f
.model logic_buffer d_buffer rise_delay=14p fall_delay=46p input_load=1f

abridge_in [ck q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 mvalid o0 o1 o2 o3 o4 o5 n0 n1 n2
+ n3 n4 s0 s1]
+ [d_ck d_q1 d_q2 d_q3 d_q4 d_q5 d_q6 d_q7 d_q8 d_q9 d_q10 d_q11 d_q12 d_q13 d_q14 d_q15 d_mvalid
+ d_o0 d_o1 d_o2 d_o3 d_o4 d_o5 d_n0 d_n1 d_n2 d_n3 d_n4 d_s0 d_s1] logic_in

aencode_hot1 [d_q2 d_q3 ~d_q1] d_encode_hot1 logic_nor
aencode_hot2 [d_q3 d_q4 ~d_q2] d_encode_hot2 logic_nor
aencode_hot3 [d_q4 d_q5 ~d_q3] d_encode_hot3 logic_nor
aencode_hot4 [d_q5 d_q6 ~d_q4] d_encode_hot4 logic_nor
aencode_hot5 [d_q6 d_q7 ~d_q5] d_encode_hot5 logic_nor
aencode_hot6 [d_q7 d_q8 ~d_q6] d_encode_hot6 logic_nor
aencode_hot7 [d_q8 d_q9 ~d_q7] d_encode_hot7 logic_nor
aencode_hot8 [d_q9 d_q10 ~d_q8] d_encode_hot8 logic_nor
aencode_hot9 [d_q10 d_q11 ~d_q9] d_encode_hot9 logic_nor
aencode_hot10 [d_q11 d_q12 ~d_q10] d_encode_hot10 logic_nor
aencode_hot11 [d_q12 d_q13 ~d_q11] d_encode_hot11 logic_nor
aencode_hot12 [d_q13 d_q14 ~d_q12] d_encode_hot12 logic_nor
aencode_hot13 [d_q14 d_q15 ~d_q13] d_encode_hot13 logic_nor
aencode_hot14 [d_q15 ~d_q14] d_encode_hot14 logic_nor
aencode_low0 [d_encode_hot1 d_encode_hot3 d_encode_hot5 d_encode_hot7] d_encode_none0a logic_nor
aencode_high0 [d_encode_hot9 d_encode_hot11 d_encode_hot13 d_q15] d_encode_none0b logic_nor
aencode_bit0 [d_encode_none0a d_encode_none0b] d_encode_bit0 logic_nand
aencode_low1 [d_encode_hot2 d_encode_hot3 d_encode_hot6 d_encode_hot7] d_encode_none1a logic_nor
aencode_high1 [d_encode_hot10 d_encode_hot11 d_encode_hot14 d_q15] d_encode_none1b logic_nor
aencode_bit1 [d_encode_none1a d_encode_none1b] d_encode_bit1 logic_nand
aencode_low2 [d_encode_hot4 d_encode_hot5 d_encode_hot6 d_encode_hot7] d_encode_none2a logic_nor
aencode_high2 [d_encode_hot12 d_encode_hot13 d_encode_hot14 d_q15] d_encode_none2b logic_nor
aencode_bit2 [d_encode_none2a d_encode_none2b] d_encode_bit2 logic_nand
aencode_low3 [d_encode_hot8 d_encode_hot9 d_encode_hot10 d_encode_hot11] d_encode_none3a logic_nor
aencode_high3 [d_encode_hot12 d_encode_hot13 d_encode_hot14 d_q15] d_encode_none3b logic_nor
aencode_bit3 [d_encode_none3a d_encode_none3b] d_encode_bit3 logic_nand
aencode_output0 d_encode_bit0 d_ck NULL NULL d_register0 NULL logic_register
aencode_output1 d_encode_bit1 d_ck NULL NULL d_register1 NULL logic_register
aencode_output2 d_encode_bit2 d_ck NULL NULL d_register2 NULL logic_register
aencode_output3 d_encode_bit3 d_ck NULL NULL d_register3 NULL logic_register
aoutputs_code0 d_register0 d_code0 logic_buffer
aoutputs_code1 d_register1 d_code1 logic_buffer
aoutputs_code2 d_register2 d_code2 logic_buffer
aoutputs_code3 d_register3 d_code3 logic_buffer
aoutputs_valid d_mvalid d_valid logic_buffer
aoutputs_offset0 d_o0 d_trim_offset0 logic_buffer
aoutputs_offset1 d_o1 d_trim_offset1 logic_buffer
aoutputs_offset2 d_o2 d_trim_offset2 logic_buffer
aoutputs_offset3 d_o3 d_trim_offset3 logic_buffer
aoutputs_offset4 d_o4 d_trim_offset4 logic_buffer
aoutputs_offset5 d_o5 d_trim_offset5 logic_buffer
aoutputs_rail0 d_n0 d_trim_rail0 logic_buffer
aoutputs_rail1 d_n1 d_trim_rail1 logic_buffer
aoutputs_rail2 d_n2 d_trim_rail2 logic_buffer
aoutputs_rail3 d_n3 d_trim_rail3 logic_buffer
aoutputs_rail4 d_n4 d_trim_rail4 logic_buffer
aoutputs_span0 d_s0 d_trim_span0 logic_buffer
aoutputs_span1 d_s1 d_trim_span1 logic_buffer

abridge_out [d_code0 d_code1 d_code2 d_code3 d_valid d_trim_offset0 d_trim_offset1 d_trim_offset2
+ d_trim_offset3 d_trim_offset4 d_trim_offset5 d_trim_rail0 d_trim_rail1 d_trim_rail2 d_trim_rail3
+ d_trim_rail4 d_trim_span0 d_trim_span1]
+ [code0 code1 code2 code3 valid trim_offset0 trim_offset1 trim_offset2 trim_offset3 trim_offset4
+ trim_offset5 trim_rail0 trim_rail1 trim_rail2 trim_rail3 trim_rail4 trim_span0 trim_span1] logic_out
.ends encoder_logic

* the kit cells' input capacitance at tt, left on the nets that the logic reads
.subckt encoder_load vssa ck q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 mvalid o0 o1 o2 o3
+ o4 o5 n0 n1 n2 n3 n4 s0 s1
cload_ck ck vssa 7.18f
cload_q1 q1 vssa 1.45f
cload_q2 q2 vssa 3.85f
cload_q3 q3 vssa 6.23f
cload_q4 q4 vssa 6.23f
cload_q5 q5 vssa 6.23f
cload_q6 q6 vssa 6.23f
cload_q7 q7 vssa 6.23f
cload_q8 q8 vssa 6.23f
cload_q9 q9 vssa 6.23f
cload_q10 q10 vssa 6.23f
cload_q11 q11 vssa 6.23f
cload_q12 q12 vssa 6.23f
cload_q13 q13 vssa 6.23f
cload_q14 q14 vssa 6.26f
cload_q15 q15 vssa 14.13f
cload_mvalid mvalid vssa 1.73f
cload_o0 o0 vssa 1.73f
cload_o1 o1 vssa 1.73f
cload_o2 o2 vssa 1.73f
cload_o3 o3 vssa 1.73f
cload_o4 o4 vssa 1.73f
cload_o5 o5 vssa 1.73f
cload_n0 n0 vssa 1.73f
cload_n1 n1 vssa 1.73f
cload_n2 n2 vssa 1.73f
cload_n3 n3 vssa 1.73f
cload_n4 n4 vssa 1.73f
cload_s0 s0 vssa 1.73f
cload_s1 s1 vssa 1.73f
.ends encoder_load
