* -----------------------------------------------------------------------------
* venrank_logic.sp  calibration engine in d_cosim behind bridges
* -----------------------------------------------------------------------------

.subckt venrank_logic
+ CLK RST_N TEST Q0 Q1 Q2 Q3 Q4 Q5 Q6
+ Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 Q16
+ Q17 Q18 Q19 Q20 Q21 Q22 Q23 Q24 Q25 Q26
+ Q27 Q28 Q29 Q30 Q31 Q32 Q33 Q34 Q35 Q36
+ Q37 Q38 Q39 Q40 Q41 Q42 Q43 Q44 Q45 Q46
+ Q47 Q48 Q49 Q50 Q51 Q52 Q53 Q54 Q55 Q56
+ Q57 Q58 Q59 Q60 Q61 Q62 Q63 EN0 EN1 EN2
+ EN3 EN4 EN5 EN6 EN7 EN8 EN9 EN10 EN11 EN12
+ EN13 EN14 EN15 EN16 EN17 EN18 EN19 EN20 EN21 EN22
+ EN23 EN24 EN25 EN26 EN27 EN28 EN29 EN30 EN31 EN32
+ EN33 EN34 EN35 EN36 EN37 EN38 EN39 EN40 EN41 EN42
+ EN43 EN44 EN45 EN46 EN47 EN48 EN49 EN50 EN51 EN52
+ EN53 EN54 EN55 EN56 EN57 EN58 EN59 EN60 EN61 EN62
+ EN63 CAL STB SELC0 SELC1 SELC2 SELC3 SELC4 SELC5 SELC6
+ SELC7 SELC8 SELF0 SELF1 SELF2 SELF3 SELF4 SELF5 SELF6 SELF7
+ SELF8 DOUT0 DOUT1 DOUT2 DOUT3 CAL_DONE CAL_FLAG SDO SDO_EN VDD
+ VSS

* =============================================================================
* Input bridges
* =============================================================================

* One threshold at mid-supply. A band between in_low and in_high would pass X
* to Icarus, and 0-x-1 counts as two clock edges.
a_inputs [
+ %vd(CLK VSS) %vd(RST_N VSS) %vd(TEST VSS) %vd(Q0 VSS) %vd(Q1 VSS) %vd(Q2 VSS)
+ %vd(Q3 VSS) %vd(Q4 VSS) %vd(Q5 VSS) %vd(Q6 VSS) %vd(Q7 VSS) %vd(Q8 VSS)
+ %vd(Q9 VSS) %vd(Q10 VSS) %vd(Q11 VSS) %vd(Q12 VSS) %vd(Q13 VSS) %vd(Q14 VSS)
+ %vd(Q15 VSS) %vd(Q16 VSS) %vd(Q17 VSS) %vd(Q18 VSS) %vd(Q19 VSS) %vd(Q20 VSS)
+ %vd(Q21 VSS) %vd(Q22 VSS) %vd(Q23 VSS) %vd(Q24 VSS) %vd(Q25 VSS) %vd(Q26 VSS)
+ %vd(Q27 VSS) %vd(Q28 VSS) %vd(Q29 VSS) %vd(Q30 VSS) %vd(Q31 VSS) %vd(Q32 VSS)
+ %vd(Q33 VSS) %vd(Q34 VSS) %vd(Q35 VSS) %vd(Q36 VSS) %vd(Q37 VSS) %vd(Q38 VSS)
+ %vd(Q39 VSS) %vd(Q40 VSS) %vd(Q41 VSS) %vd(Q42 VSS) %vd(Q43 VSS) %vd(Q44 VSS)
+ %vd(Q45 VSS) %vd(Q46 VSS) %vd(Q47 VSS) %vd(Q48 VSS) %vd(Q49 VSS) %vd(Q50 VSS)
+ %vd(Q51 VSS) %vd(Q52 VSS) %vd(Q53 VSS) %vd(Q54 VSS) %vd(Q55 VSS) %vd(Q56 VSS)
+ %vd(Q57 VSS) %vd(Q58 VSS) %vd(Q59 VSS) %vd(Q60 VSS) %vd(Q61 VSS) %vd(Q62 VSS)
+ %vd(Q63 VSS)
+ ] [
+ d_clk d_rst_n d_test d_q0 d_q1 d_q2 d_q3 d_q4
+ d_q5 d_q6 d_q7 d_q8 d_q9 d_q10 d_q11 d_q12
+ d_q13 d_q14 d_q15 d_q16 d_q17 d_q18 d_q19 d_q20
+ d_q21 d_q22 d_q23 d_q24 d_q25 d_q26 d_q27 d_q28
+ d_q29 d_q30 d_q31 d_q32 d_q33 d_q34 d_q35 d_q36
+ d_q37 d_q38 d_q39 d_q40 d_q41 d_q42 d_q43 d_q44
+ d_q45 d_q46 d_q47 d_q48 d_q49 d_q50 d_q51 d_q52
+ d_q53 d_q54 d_q55 d_q56 d_q57 d_q58 d_q59 d_q60
+ d_q61 d_q62 d_q63
+ ] input_bridge
.model input_bridge adc_bridge in_low={vdd/2} in_high={vdd/2}
+ rise_delay=10p fall_delay=10p

* =============================================================================
* Engine
* =============================================================================

* Node k of each list is bit k of the wrapper's in[] or out[]. The output
* delay stands for the flops' clock-to-output time, and it must not be shorter
* than the longest time step (50 ps in every bench). An output that Icarus
* makes further back than the delay makes d_cosim cut the step short, and when
* ngspice then cuts the step again below the output time, Icarus is asked to
* step back and stops the run with a time reversal.
a_engine [
+ d_clk d_rst_n d_test d_q0 d_q1 d_q2 d_q3 d_q4
+ d_q5 d_q6 d_q7 d_q8 d_q9 d_q10 d_q11 d_q12
+ d_q13 d_q14 d_q15 d_q16 d_q17 d_q18 d_q19 d_q20
+ d_q21 d_q22 d_q23 d_q24 d_q25 d_q26 d_q27 d_q28
+ d_q29 d_q30 d_q31 d_q32 d_q33 d_q34 d_q35 d_q36
+ d_q37 d_q38 d_q39 d_q40 d_q41 d_q42 d_q43 d_q44
+ d_q45 d_q46 d_q47 d_q48 d_q49 d_q50 d_q51 d_q52
+ d_q53 d_q54 d_q55 d_q56 d_q57 d_q58 d_q59 d_q60
+ d_q61 d_q62 d_q63
+ ] [
+ d_en0 d_en1 d_en2 d_en3 d_en4 d_en5 d_en6 d_en7
+ d_en8 d_en9 d_en10 d_en11 d_en12 d_en13 d_en14 d_en15
+ d_en16 d_en17 d_en18 d_en19 d_en20 d_en21 d_en22 d_en23
+ d_en24 d_en25 d_en26 d_en27 d_en28 d_en29 d_en30 d_en31
+ d_en32 d_en33 d_en34 d_en35 d_en36 d_en37 d_en38 d_en39
+ d_en40 d_en41 d_en42 d_en43 d_en44 d_en45 d_en46 d_en47
+ d_en48 d_en49 d_en50 d_en51 d_en52 d_en53 d_en54 d_en55
+ d_en56 d_en57 d_en58 d_en59 d_en60 d_en61 d_en62 d_en63
+ d_cal d_stb d_selc0 d_selc1 d_selc2 d_selc3 d_selc4 d_selc5
+ d_selc6 d_selc7 d_selc8 d_self0 d_self1 d_self2 d_self3 d_self4
+ d_self5 d_self6 d_self7 d_self8 d_dout0 d_dout1 d_dout2 d_dout3
+ d_cal_done d_cal_flag d_sdo d_sdo_en
+ ] venrank_engine
.model venrank_engine d_cosim simulation="ivlng"
+ sim_args=["$ROOT/build/rtl/venrank_cosim.vvp"] delay=200p queue_size=256

* =============================================================================
* Output bridges
* =============================================================================

* The high level is the vdd parameter, not the VDD pin, and every output is
* referred to node 0, so VSS must be ground at the top level.
a_outputs [
+ d_en0 d_en1 d_en2 d_en3 d_en4 d_en5 d_en6 d_en7
+ d_en8 d_en9 d_en10 d_en11 d_en12 d_en13 d_en14 d_en15
+ d_en16 d_en17 d_en18 d_en19 d_en20 d_en21 d_en22 d_en23
+ d_en24 d_en25 d_en26 d_en27 d_en28 d_en29 d_en30 d_en31
+ d_en32 d_en33 d_en34 d_en35 d_en36 d_en37 d_en38 d_en39
+ d_en40 d_en41 d_en42 d_en43 d_en44 d_en45 d_en46 d_en47
+ d_en48 d_en49 d_en50 d_en51 d_en52 d_en53 d_en54 d_en55
+ d_en56 d_en57 d_en58 d_en59 d_en60 d_en61 d_en62 d_en63
+ d_cal d_stb d_selc0 d_selc1 d_selc2 d_selc3 d_selc4 d_selc5
+ d_selc6 d_selc7 d_selc8 d_self0 d_self1 d_self2 d_self3 d_self4
+ d_self5 d_self6 d_self7 d_self8 d_dout0 d_dout1 d_dout2 d_dout3
+ d_cal_done d_cal_flag d_sdo d_sdo_en
+ ] [
+ EN0 EN1 EN2 EN3 EN4 EN5 EN6 EN7 EN8 EN9
+ EN10 EN11 EN12 EN13 EN14 EN15 EN16 EN17 EN18 EN19
+ EN20 EN21 EN22 EN23 EN24 EN25 EN26 EN27 EN28 EN29
+ EN30 EN31 EN32 EN33 EN34 EN35 EN36 EN37 EN38 EN39
+ EN40 EN41 EN42 EN43 EN44 EN45 EN46 EN47 EN48 EN49
+ EN50 EN51 EN52 EN53 EN54 EN55 EN56 EN57 EN58 EN59
+ EN60 EN61 EN62 EN63 CAL STB SELC0 SELC1 SELC2 SELC3
+ SELC4 SELC5 SELC6 SELC7 SELC8 SELF0 SELF1 SELF2 SELF3 SELF4
+ SELF5 SELF6 SELF7 SELF8 DOUT0 DOUT1 DOUT2 DOUT3 CAL_DONE CAL_FLAG
+ SDO SDO_EN
+ ] output_bridge
.model output_bridge dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+ t_rise=50p t_fall=50p

.ends venrank_logic
