* sequencer harness cards, the logic delay unreadable
.model harness_in adc_bridge in_low=0.9 in_high=0.9 rise_delay=30p fall_delay=30p
.model harness_logic d_cosim simulation="ivlng" sim_args=["./seq.vvp"] delay=soon
.model harness_not d_inverter rise_delay=60p fall_delay=40p
.model harness_out dac_bridge out_low=0 out_high=1.8 out_undef=0.9 t_rise=0.3n t_fall=0.25n
