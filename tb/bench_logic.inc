* Calibration SAR in d_cosim, with the bench clock and reset; every logic output through a kit buffer
* clock and reset through a source impedance with real edges
vclk clk_src 0 pulse(0 {vddd} 0.5u 1n 1n 0.499u 1u)
rclk clk_src clk 1k
cclk clk 0 5f
vrst rst_src 0 pwl(0 0 {reset_release} 0 {reset_release+1n} {vddd})
rrst rst_src rst_n 1k
crst rst_n 0 5f

* bridges at the VDDD thresholds
.model to_digital adc_bridge(in_low={0.4*vddd} in_high={0.6*vddd} rise_delay=100p fall_delay=100p)
.model to_analog dac_bridge(out_low=0 out_high={vddd} out_undef={0.5*vddd} input_load=1e-12
+ t_rise=100p t_fall=100p)
.model sar d_cosim(simulation="$ROOT/build/cosim/ovarc_cal_cosim.so")

abridge_in [ready cmp rst_n clk] [d_ready d_cmp d_rst_n d_clk] to_digital
acal [d_ready d_cmp d_rst_n d_clk]
+ [d_range d_half d_done d_chop d_strobe d_integrate d_precharge d_code4 d_code3 d_code2 d_code1 d_code0] sar
abridge_out
+ [d_range d_half d_done d_chop d_strobe d_integrate d_precharge d_code4 d_code3 d_code2 d_code1 d_code0]
+ [a_range a_half a_done a_chop a_strobe a_integrate a_precharge a_code4 a_code3 a_code2 a_code1 a_code0] to_analog

* the logic's output cells
xbuf_done a_done 0 0 vddd vddd done sky130_fd_sc_hd__buf_2
xbuf_chop a_chop 0 0 vddd vddd chop sky130_fd_sc_hd__buf_2
xbuf_strobe a_strobe 0 0 vddd vddd strobe sky130_fd_sc_hd__buf_2
xbuf_integrate a_integrate 0 0 vddd vddd integ sky130_fd_sc_hd__buf_2
xbuf_precharge a_precharge 0 0 vddd vddd pre sky130_fd_sc_hd__buf_2
xbuf_code4 a_code4 0 0 vddd vddd code4 sky130_fd_sc_hd__buf_2
xbuf_code3 a_code3 0 0 vddd vddd code3 sky130_fd_sc_hd__buf_2
xbuf_code2 a_code2 0 0 vddd vddd code2 sky130_fd_sc_hd__buf_2
xbuf_code1 a_code1 0 0 vddd vddd code1 sky130_fd_sc_hd__buf_2
xbuf_code0 a_code0 0 0 vddd vddd code0 sky130_fd_sc_hd__buf_2
xbuf_half a_half 0 0 vddd vddd half sky130_fd_sc_hd__buf_2
xbuf_range a_range 0 0 vddd vddd range sky130_fd_sc_hd__buf_2
cdone done 0 0.5p

* the analog top
xdut vinp vinn voutp voutn vcm vrefp vrefn iref code0 code1 code2 code3 code4 half range pre integ strobe chop cmp ready
+ vdda vddd 0 ovarc_analog
