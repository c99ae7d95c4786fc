.subckt capture vdda vssa ck c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15
+ q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 k1 k8 k15

xcapture1 ck c1 vssa vssa vdda vdda q1 sky130_fd_sc_hd__dfxtp_1
xcapture2 ck c2 vssa vssa vdda vdda q2 sky130_fd_sc_hd__dfxtp_1
xcapture3 ck c3 vssa vssa vdda vdda q3 sky130_fd_sc_hd__dfxtp_1
xcapture4 ck c4 vssa vssa vdda vdda q4 sky130_fd_sc_hd__dfxtp_1
xcapture5 ck c5 vssa vssa vdda vdda q5 sky130_fd_sc_hd__dfxtp_1
xcapture6 ck c6 vssa vssa vdda vdda q6 sky130_fd_sc_hd__dfxtp_1
xcapture7 ck c7 vssa vssa vdda vdda q7 sky130_fd_sc_hd__dfxtp_1
xcapture8 ck c8 vssa vssa vdda vdda q8 sky130_fd_sc_hd__dfxtp_1
xcapture9 ck c9 vssa vssa vdda vdda q9 sky130_fd_sc_hd__dfxtp_1
xcapture10 ck c10 vssa vssa vdda vdda q10 sky130_fd_sc_hd__dfxtp_1
xcapture11 ck c11 vssa vssa vdda vdda q11 sky130_fd_sc_hd__dfxtp_1
xcapture12 ck c12 vssa vssa vdda vdda q12 sky130_fd_sc_hd__dfxtp_1
xcapture13 ck c13 vssa vssa vdda vdda q13 sky130_fd_sc_hd__dfxtp_1
xcapture14 ck c14 vssa vssa vdda vdda q14 sky130_fd_sc_hd__dfxtp_1
xcapture15 ck c15 vssa vssa vdda vdda q15 sky130_fd_sc_hd__dfxtp_1

* decisions for the calibration logic
xtap1 q1 vssa vssa vdda vdda k1 sky130_fd_sc_hd__buf_2
xtap8 q8 vssa vssa vdda vdda k8 sky130_fd_sc_hd__buf_2
xtap15 q15 vssa vssa vdda vdda k15 sky130_fd_sc_hd__buf_2
.ends capture

.subckt encode vdda vssa ck q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
+ code0 code1 code2 code3

* one-of-n, hot_k = q_k and not q_k+1 and not q_k+2
* a single low comparator below the highest high one raises no second hot line
xhot1 q2 q3 q1 vssa vssa vdda vdda hot1 sky130_fd_sc_hd__nor3b_1
xhot2 q3 q4 q2 vssa vssa vdda vdda hot2 sky130_fd_sc_hd__nor3b_1
xhot3 q4 q5 q3 vssa vssa vdda vdda hot3 sky130_fd_sc_hd__nor3b_1
xhot4 q5 q6 q4 vssa vssa vdda vdda hot4 sky130_fd_sc_hd__nor3b_1
xhot5 q6 q7 q5 vssa vssa vdda vdda hot5 sky130_fd_sc_hd__nor3b_1
xhot6 q7 q8 q6 vssa vssa vdda vdda hot6 sky130_fd_sc_hd__nor3b_1
xhot7 q8 q9 q7 vssa vssa vdda vdda hot7 sky130_fd_sc_hd__nor3b_1
xhot8 q9 q10 q8 vssa vssa vdda vdda hot8 sky130_fd_sc_hd__nor3b_1
xhot9 q10 q11 q9 vssa vssa vdda vdda hot9 sky130_fd_sc_hd__nor3b_1
xhot10 q11 q12 q10 vssa vssa vdda vdda hot10 sky130_fd_sc_hd__nor3b_1
xhot11 q12 q13 q11 vssa vssa vdda vdda hot11 sky130_fd_sc_hd__nor3b_1
xhot12 q13 q14 q12 vssa vssa vdda vdda hot12 sky130_fd_sc_hd__nor3b_1
xhot13 q14 q15 q13 vssa vssa vdda vdda hot13 sky130_fd_sc_hd__nor3b_1
xhot14 q15 q14 vssa vssa vdda vdda hot14 sky130_fd_sc_hd__nor2b_1

* or planes, each bit from two nor4 and a nand2
xlow0 hot1 hot3 hot5 hot7 vssa vssa vdda vdda none0a sky130_fd_sc_hd__nor4_1
xhigh0 hot9 hot11 hot13 q15 vssa vssa vdda vdda none0b sky130_fd_sc_hd__nor4_1
xbit0 none0a none0b vssa vssa vdda vdda bit0 sky130_fd_sc_hd__nand2_1
xlow1 hot2 hot3 hot6 hot7 vssa vssa vdda vdda none1a sky130_fd_sc_hd__nor4_1
xhigh1 hot10 hot11 hot14 q15 vssa vssa vdda vdda none1b sky130_fd_sc_hd__nor4_1
xbit1 none1a none1b vssa vssa vdda vdda bit1 sky130_fd_sc_hd__nand2_1
xlow2 hot4 hot5 hot6 hot7 vssa vssa vdda vdda none2a sky130_fd_sc_hd__nor4_1
xhigh2 hot12 hot13 hot14 q15 vssa vssa vdda vdda none2b sky130_fd_sc_hd__nor4_1
xbit2 none2a none2b vssa vssa vdda vdda bit2 sky130_fd_sc_hd__nand2_1
xlow3 hot8 hot9 hot10 hot11 vssa vssa vdda vdda none3a sky130_fd_sc_hd__nor4_1
xhigh3 hot12 hot13 hot14 q15 vssa vssa vdda vdda none3b sky130_fd_sc_hd__nor4_1
xbit3 none3a none3b vssa vssa vdda vdda bit3 sky130_fd_sc_hd__nand2_1

* output register
xoutput0 ck bit0 vssa vssa vdda vdda code0 sky130_fd_sc_hd__dfxtp_1
xoutput1 ck bit1 vssa vssa vdda vdda code1 sky130_fd_sc_hd__dfxtp_1
xoutput2 ck bit2 vssa vssa vdda vdda code2 sky130_fd_sc_hd__dfxtp_1
xoutput3 ck bit3 vssa vssa vdda vdda code3 sky130_fd_sc_hd__dfxtp_1
.ends encode

.subckt encoder vdda vssa ck c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15
+ code0 code1 code2 code3 k1 k8 k15
xcapture vdda vssa ck c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15
+ q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 k1 k8 k15 capture
xencode vdda vssa ck q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
+ code0 code1 code2 code3 encode
.ends encoder

.subckt outputs vdda vssa register0 register1 register2 register3 mvalid o0 o1 o2 o3 o4 o5 n0 n1 n2 n3 n4 s0 s1
+ code0 code1 code2 code3 valid
+ trim_offset0 trim_offset1 trim_offset2 trim_offset3 trim_offset4 trim_offset5
+ trim_rail0 trim_rail1 trim_rail2 trim_rail3 trim_rail4 trim_span0 trim_span1

xcode0 register0 vssa vssa vdda vdda code0 sky130_fd_sc_hd__buf_2
xcode1 register1 vssa vssa vdda vdda code1 sky130_fd_sc_hd__buf_2
xcode2 register2 vssa vssa vdda vdda code2 sky130_fd_sc_hd__buf_2
xcode3 register3 vssa vssa vdda vdda code3 sky130_fd_sc_hd__buf_2
xvalid mvalid vssa vssa vdda vdda valid sky130_fd_sc_hd__buf_2
xoffset0 o0 vssa vssa vdda vdda trim_offset0 sky130_fd_sc_hd__buf_2
xoffset1 o1 vssa vssa vdda vdda trim_offset1 sky130_fd_sc_hd__buf_2
xoffset2 o2 vssa vssa vdda vdda trim_offset2 sky130_fd_sc_hd__buf_2
xoffset3 o3 vssa vssa vdda vdda trim_offset3 sky130_fd_sc_hd__buf_2
xoffset4 o4 vssa vssa vdda vdda trim_offset4 sky130_fd_sc_hd__buf_2
xoffset5 o5 vssa vssa vdda vdda trim_offset5 sky130_fd_sc_hd__buf_2
xrail0 n0 vssa vssa vdda vdda trim_rail0 sky130_fd_sc_hd__buf_2
xrail1 n1 vssa vssa vdda vdda trim_rail1 sky130_fd_sc_hd__buf_2
xrail2 n2 vssa vssa vdda vdda trim_rail2 sky130_fd_sc_hd__buf_2
xrail3 n3 vssa vssa vdda vdda trim_rail3 sky130_fd_sc_hd__buf_2
xrail4 n4 vssa vssa vdda vdda trim_rail4 sky130_fd_sc_hd__buf_2
xspan0 s0 vssa vssa vdda vdda trim_span0 sky130_fd_sc_hd__buf_2
xspan1 s1 vssa vssa vdda vdda trim_span1 sky130_fd_sc_hd__buf_2
.ends outputs
