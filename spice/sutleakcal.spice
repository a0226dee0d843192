* sutleakcal top level

.subckt sutleakcal RFIN REFL LOIP LOIN LOQP LOQN IFIP IFIN IFQP IFQN CLK RST_N LOCKED VCC VDD VSS
Xreceiver RFIN LOIP LOIN LOQP LOQN IFIP IFIN IFQP IFQN BIAS_OK VCC VDD VSS receiver

* comparators, I on the falling edge and Q on the rising edge
Xclock CLK CLKI CLKQ VDD VSS clkbuf
Xcomparator_i IFIP IFIN CLKI DECI DECIB VDD VSS strongarm
Xcomparator_q IFQP IFQN CLKQ DECQ DECQB VDD VSS strongarm

Xcanceller REFL DI0 DI1 DI2 DI3 DI4 DI5 DI6 DQ0 DQ1 DQ2 DQ3 DQ4 DQ5 DQ6 VDD VSS canceller

* calibration engine in Icarus
*
* One threshold at half VDD, because a band between in_low and in_high gives an unknown
* state that Icarus counts as a second clock edge.
Abridge_in [CLKQ RST_N BIAS_OK DECI DECQ] [clk_d rst_n_d bias_ok_d deci_d decq_d] calcore_in
.model calcore_in adc_bridge(in_low=0.6 in_high=0.6 rise_delay=10p fall_delay=10p)
Acore [clk_d rst_n_d bias_ok_d deci_d decq_d]
+ [locked_d di6_d di5_d di4_d di3_d di2_d di1_d di0_d dq6_d dq5_d dq4_d dq3_d dq2_d dq1_d dq0_d] calcore_image
.model calcore_image d_cosim(simulation="ivlng" sim_args=["$ROOT/build/rtl/calcore_cosim"] delay=100p)
Abridge_out [locked_d di6_d di5_d di4_d di3_d di2_d di1_d di0_d dq6_d dq5_d dq4_d dq3_d dq2_d dq1_d dq0_d]
+ [LOCKED DI6 DI5 DI4 DI3 DI2 DI1 DI0 DQ6 DQ5 DQ4 DQ3 DQ2 DQ1 DQ0] calcore_out
.model calcore_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p)

.ends sutleakcal
