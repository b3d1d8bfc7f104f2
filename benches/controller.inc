* INPUT BRIDGES
.model controller_in adc_bridge in_low={vddd/2} in_high={vddd/2}
+ rise_delay=10p fall_delay=10p
acontroller_in [clk rst_n start fw_sel cmpi cmpq sat]
+ [d_clk d_rst_n d_start d_fw_sel d_cmpi d_cmpq d_sat] controller_in

* CONTROLLER
* Icarus opens the compiled controller relative to the working folder, so a
* deck that runs elsewhere gives controller_vvp as a full path,
* e.g. .param controller_vvp="$ROOT/build/rtl/sensor_ctrl.vvp".
* A missing file is only a warning in ngspice and leaves every output low.
.model controller d_cosim simulation="ivlng" sim_args=[{controller_vvp}] delay=20p
acontroller [d_clk d_rst_n d_start d_fw_sel d_cmpi d_cmpq d_sat]
+ [
+ d_t30 d_t29 d_t28 d_t27 d_t26 d_t25 d_t24 d_t23 d_t22 d_t21 d_t20 d_t19 d_t18 d_t17 d_t16
+ d_t15 d_t14 d_t13 d_t12 d_t11 d_t10 d_t9 d_t8 d_t7 d_t6 d_t5 d_t4 d_t3 d_t2 d_t1 d_t0
+ d_int d_inth d_chop d_rs_n d_en_n d_bif
+ d_di7 d_di6 d_di5 d_di4 d_di3 d_di2 d_di1 d_di0
+ d_dq7 d_dq6 d_dq5 d_dq4 d_dq3 d_dq2 d_dq1 d_dq0 d_clkc
+ d_code_i7 d_code_i6 d_code_i5 d_code_i4 d_code_i3 d_code_i2 d_code_i1 d_code_i0
+ d_code_q7 d_code_q6 d_code_q5 d_code_q4 d_code_q3 d_code_q2 d_code_q1 d_code_q0 d_valid d_ovf
+ ] controller

* OUTPUT BRIDGES
.model controller_out dac_bridge out_low=0 out_high={vddd} out_undef={vddd/2}
+ t_rise=80p t_fall=80p
acontroller_out [
+ d_t30 d_t29 d_t28 d_t27 d_t26 d_t25 d_t24 d_t23 d_t22 d_t21 d_t20 d_t19 d_t18 d_t17 d_t16
+ d_t15 d_t14 d_t13 d_t12 d_t11 d_t10 d_t9 d_t8 d_t7 d_t6 d_t5 d_t4 d_t3 d_t2 d_t1 d_t0
+ d_int d_inth d_chop d_rs_n d_en_n d_bif
+ d_di7 d_di6 d_di5 d_di4 d_di3 d_di2 d_di1 d_di0
+ d_dq7 d_dq6 d_dq5 d_dq4 d_dq3 d_dq2 d_dq1 d_dq0 d_clkc
+ d_code_i7 d_code_i6 d_code_i5 d_code_i4 d_code_i3 d_code_i2 d_code_i1 d_code_i0
+ d_code_q7 d_code_q6 d_code_q5 d_code_q4 d_code_q3 d_code_q2 d_code_q1 d_code_q0 d_valid d_ovf
+ ] [
+ t30 t29 t28 t27 t26 t25 t24 t23 t22 t21 t20 t19 t18 t17 t16
+ t15 t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 t0
+ int inth chop rs_n en_n bif
+ di7 di6 di5 di4 di3 di2 di1 di0
+ dq7 dq6 dq5 dq4 dq3 dq2 dq1 dq0 clkc
+ code_i7 code_i6 code_i5 code_i4 code_i3 code_i2 code_i1 code_i0
+ code_q7 code_q6 code_q5 code_q4 code_q3 code_q2 code_q1 code_q0 valid ovf
+ ] controller_out
