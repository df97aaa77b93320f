* test controller in Icarus, as in the filter's top level, with the image path as a parameter
.model ctrl_in adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd})
.model ctrl_out dac_bridge(out_low=0 out_high={vdd})
.model ctrl_rtl d_cosim simulation="ivlng" sim_args=["@IMAGE@"]
actrl_in [sclk sdi rst_n] [sclk_d sdi_d rst_n_d] ctrl_in
actrl [sclk_d sdi_d rst_n_d] [test_en_d] ctrl_rtl
actrl_out [test_en_d] [test_en] ctrl_out
