* HOST COMPARATOR
* A latch strobed at 989 ns that holds its decision through the next track,
* with a +0.1 mV threshold: it reports 1 when outp - outn is above +0.1 mV.
Vstrobe strobe 0 pulse(0 1 989n 10p 10p 5n 1u)
Athreshold [%vd(outp outn)] [above] comparator_input
.model comparator_input adc_bridge in_low=0.1m in_high=0.1m rise_delay=1p fall_delay=1p
Astrobe [strobe] [strobe_d] strobe_input
.model strobe_input adc_bridge in_low=0.5 in_high=0.5 rise_delay=1p fall_delay=1p
Alatch above strobe_d null null cmp null comparator_latch
.model comparator_latch d_dff clk_delay=1p set_delay=1p reset_delay=1p ic=0 rise_delay=1p fall_delay=1p

* HOST CONTROLS
* The deck sets channel2 to channel0, fixed and mask7 to mask0 from 0 to 1 V.
Vreset reset 0 pwl(0 0 200n 0 201n 1)
Ahost [channel2 channel1 channel0 fixed mask7 mask6 mask5 mask4 mask3 mask2 mask1 mask0 reset]
+ [channel2_d channel1_d channel0_d fixed_d mask7_d mask6_d mask5_d mask4_d mask3_d mask2_d mask1_d mask0_d reset_d] host_input
.model host_input adc_bridge in_low=0.5 in_high=0.5 rise_delay=1p fall_delay=1p
Aclocks [trk hld] [trk_d hld_d] clock_input
.model clock_input adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p

* LOGIC TOP
Alogic [channel2_d channel1_d channel0_d fixed_d mask7_d mask6_d mask5_d mask4_d mask3_d mask2_d mask1_d mask0_d hld_d cmp reset_d trk_d]
+ [valid_d held2_d held1_d held0_d short_d sel7_d sel6_d sel5_d sel4_d sel3_d sel2_d sel1_d sel0_d done_d busy_d quarter_d half_d t4_d t3_d t2_d t1_d t0_d] pilot_logic
.model pilot_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/pilot_logic_cosim.vvp"] delay=1p

* OUTPUTS TO THE CIRCUIT THROUGH 50 OHM
Adrive [short_d sel7_d sel6_d sel5_d sel4_d sel3_d sel2_d sel1_d sel0_d quarter_d half_d t4_d t3_d t2_d t1_d t0_d]
+ [short_drive sel7_drive sel6_drive sel5_drive sel4_drive sel3_drive sel2_drive sel1_drive sel0_drive quarter_drive half_drive trim4_drive trim3_drive trim2_drive trim1_drive trim0_drive] logic_output
.model logic_output dac_bridge out_low=0 out_high={vdd} t_rise=1n t_fall=1n
Rshort short_drive short 50
Rsel7 sel7_drive sel7 50
Rsel6 sel6_drive sel6 50
Rsel5 sel5_drive sel5 50
Rsel4 sel4_drive sel4 50
Rsel3 sel3_drive sel3 50
Rsel2 sel2_drive sel2 50
Rsel1 sel1_drive sel1 50
Rsel0 sel0_drive sel0 50
Rquarter quarter_drive quarter 50
Rhalf half_drive half 50
Rtrim4 trim4_drive trim4 50
Rtrim3 trim3_drive trim3 50
Rtrim2 trim2_drive trim2 50
Rtrim1 trim1_drive trim1 50
Rtrim0 trim0_drive trim0 50

* OUTPUTS TO THE HOST, 0 TO 1 V
Ahost_out [valid_d held2_d held1_d held0_d done_d busy_d] [held_valid held2 held1 held0 done cal_busy] host_output
.model host_output dac_bridge out_low=0 out_high=1 t_rise=1n t_fall=1n
