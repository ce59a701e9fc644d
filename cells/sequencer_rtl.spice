* ==============================================================================
* sequencer_rtl.spice -- row sequencer RTL in d_cosim under Icarus
* ==============================================================================

.subckt sequencer clk pd row g4 s_pre s_sel s_ota s_az s_rst s_col s_ped s_crclk
+ s_g4 valid vdd vss

* thresholds at half the readout supply
ainput  [clk pd row g4] [clk_d pd_d row_d g4_d] sequencer_adc
.model sequencer_adc adc_bridge(in_low={vdd/2} in_high={vdd/2}
+ rise_delay=0.2n fall_delay=0.2n)

* compiled RTL, built by make rtl
alogic  [clk_d pd_d row_d g4_d]
+ [s_pre_d s_sel_d s_ota_d s_az_d s_rst_d s_col_d s_ped_d s_crclk_d s_g4_d valid_d]
+ sequencer_vvp
.model sequencer_vvp d_cosim simulation="ivlng" sim_args=["$ROOT/build/sequencer.vvp"] delay=0.2n

aoutput [s_pre_d s_sel_d s_ota_d s_az_d s_rst_d s_col_d s_ped_d s_crclk_d s_g4_d valid_d]
+ [s_pre s_sel s_ota s_az s_rst s_col s_ped s_crclk s_g4 valid] sequencer_dac
.model sequencer_dac dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2}
+ input_load=1f t_rise=0.2n t_fall=0.2n)

.ends sequencer
