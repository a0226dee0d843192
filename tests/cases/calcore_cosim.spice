calcore through d_cosim with Icarus, fixed comparator levels

.param vdd=1.2

vsupply vdd 0 {vdd}

* Clock source behind 1 kOhm into 20 fF of gate load
vclock clock_source 0 pulse(0 {vdd} 5n 100p 100p 4.9n 10n)
rclock clock_source clk 1k
cclock clk 0 20f

* Reset released at 22 ns, BIAS_OK at 41 ns
vreset rst_n 0 pwl(0 0 22n 0 22.2n {vdd})
vbias bias_ok 0 pwl(0 0 41n 0 41.2n {vdd})

* I comparator says up, Q comparator says down
vcmpi cmpi 0 {vdd}
vcmpq cmpq 0 0

* Use one threshold at half VDD. A band between in_low and in_high gives an unknown state,
* and Icarus takes both 0-to-X and X-to-1 as rising edges, so every clock edge would count twice.
abridge_in [clk rst_n bias_ok cmpi cmpq] [clk_d rst_n_d bias_ok_d cmpi_d cmpq_d] logic_in
.model logic_in adc_bridge(in_low=0.6 in_high=0.6 rise_delay=10p fall_delay=10p)

acore [clk_d rst_n_d bias_ok_d cmpi_d cmpq_d]
+ [locked_d di6_d di5_d di4_d di3_d di2_d di1_d di0_d dq6_d dq5_d dq4_d dq3_d dq2_d dq1_d dq0_d] calcore_model
.model calcore_model d_cosim(simulation="ivlng" sim_args=["build/rtl/calcore_cosim"] delay=100p)

abridge_out [locked_d di6_d di5_d di4_d di3_d di2_d di1_d di0_d dq6_d dq5_d dq4_d dq3_d dq2_d dq1_d dq0_d]
+ [locked di6 di5 di4 di3 di2 di1 di0 dq6 dq5 dq4 dq3 dq2 dq1 dq0] logic_out
.model logic_out dac_bridge(out_low=0 out_high={vdd} out_undef=0.6 t_rise=50p t_fall=50p)

.options num_threads=1
.tran 10p 300n

.control
set noaskquit
run
let codei = (64*v(di6) + 32*v(di5) + 16*v(di4) + 8*v(di3) + 4*v(di2) + 2*v(di1) + v(di0)) / 1.2
let codeq = (64*v(dq6) + 32*v(dq5) + 16*v(dq4) + 8*v(dq3) + 4*v(dq2) + 2*v(dq1) + v(dq0)) / 1.2
let lockflag = v(locked) / 1.2
* Print the codes a quarter cycle after every rising edge from 40 ns
let t = 42.5n
while t < 300n
  meas tran code_i find codei at=$&t
  meas tran code_q find codeq at=$&t
  meas tran lock find lockflag at=$&t
  echo "t = $&t  CODEI = $&code_i  CODEQ = $&code_q  LOCKED = $&lock"
  let t = t + 10n
end
.endc
.end
