seq_gl_check -- synthesised sequencer against its RTL, cycle by cycle
* ==============================================================================
* seq_gl_check.sp -- gate-level sequencer against the RTL
* ==============================================================================

.include $ROOT/build/sequencer_gl.spice

* ------------------------------------------------------------------------------
* Supplies, clock and pins
* ------------------------------------------------------------------------------
* Clock rising edges t(n) = 25.5 ns + n x 50 ns. PD is released mid-cycle and
* row stays low through PRE, so the first read is accepted from IDLE. The
* second is requested in HOLD at the other gain and goes through SEL, and PD
* returns in its hold. row and g4 each make an edge during power-down, which
* d_cosim needs to reset the RTL.
vdd   vdd     0 {vdd}
vss   vss     0 0
vclk  clk_src 0 pulse(0 {vdd} 25.5n 0.5n 0.5n 22n 50n)
vpd   pd_src  0 pwl(0 0 2n 0 2.5n {vdd} 100n {vdd} 100.5n 0 2110n 0 2110.5n {vdd})
vrow  row_src 0 pwl(0 0 20n 0 20.5n {vdd} 60n {vdd} 60.5n 0 600n 0 600.5n {vdd}
+                   1200n {vdd} 1200.5n 0 1300n 0 1300.5n {vdd})
vg4   g4_src  0 pwl(0 0 20n 0 20.5n {vdd} 1280n {vdd} 1280.5n 0)
rclk  clk_src clk 100
rpd   pd_src  pd  100
rrow  row_src row 100
rg4   g4_src  g4  100

* ------------------------------------------------------------------------------
* Gate level
* ------------------------------------------------------------------------------
xseq  clk pd row g4 g_s_pre g_s_sel g_s_ota g_s_az g_s_rst g_s_col g_s_ped
+     g_s_crclk g_s_g4 g_valid vdd vss sequencer

* phase driver inputs, about 5 fF of gate and 5 fF of wire each
cl_pre   g_s_pre   0 10f
cl_sel   g_s_sel   0 10f
cl_ota   g_s_ota   0 10f
cl_az    g_s_az    0 10f
cl_rst   g_s_rst   0 10f
cl_col   g_s_col   0 10f
cl_ped   g_s_ped   0 10f
cl_crclk g_s_crclk 0 10f
cl_g4    g_s_g4    0 10f
cl_valid g_valid   0 10f

* ------------------------------------------------------------------------------
* RTL reference in d_cosim, as cells/sequencer_rtl.spice
* ------------------------------------------------------------------------------
* The RTL wrapper and the netlist both define the subcircuit sequencer, so the
* reference is written out here under its own model names.
aref_in  [clk pd row g4] [clk_d pd_d row_d g4_d] ref_adc
.model ref_adc adc_bridge(in_low={vdd/2} in_high={vdd/2}
+ rise_delay=0.2n fall_delay=0.2n)

aref     [clk_d pd_d row_d g4_d]
+ [s_pre_d s_sel_d s_ota_d s_az_d s_rst_d s_col_d s_ped_d s_crclk_d s_g4_d valid_d]
+ ref_vvp
.model ref_vvp d_cosim simulation="ivlng" sim_args=["$ROOT/build/sequencer.vvp"] delay=0.2n

aref_out [s_pre_d s_sel_d s_ota_d s_az_d s_rst_d s_col_d s_ped_d s_crclk_d s_g4_d valid_d]
+ [r_s_pre r_s_sel r_s_ota r_s_az r_s_rst r_s_col r_s_ped r_s_crclk r_s_g4 r_valid] ref_dac
.model ref_dac dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2}
+ input_load=1f t_rise=0.2n t_fall=0.2n)

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------
* Only logic levels are compared, so a relative tolerance of 1e-3 is enough;
* it takes the run from four and a half minutes to under two.
.option reltol=1e-3

.control
set num_threads=1
save v(vdd) v(g_s_pre) v(g_s_sel) v(g_s_ota) v(g_s_az) v(g_s_rst) v(g_s_col)
+ v(g_s_ped) v(g_s_crclk) v(g_s_g4) v(g_valid) v(r_s_pre) v(r_s_sel) v(r_s_ota)
+ v(r_s_az) v(r_s_rst) v(r_s_col) v(r_s_ped) v(r_s_crclk) v(r_s_g4) v(r_valid)
tran 1n 2.3u

* on a 1 ns grid, so that an instant is an index
linearize

* outputs that differ, or that sit between a quarter and three quarters of
* the supply, at each instant
let vsup = mean(v(vdd))
let low = 0.25 * vsup
let high = 0.75 * vsup
let bad = 0 * v(vdd)
foreach out s_pre s_sel s_ota s_az s_rst s_col s_ped s_crclk s_g4 valid
  let gate = v(g_$out)
  let model = v(r_$out)
  let bad = bad + (gate gt low) * (gate lt high) + (model gt low) * (model lt high)
  let bad = bad + (gate ge high) * (model le low) + (gate le low) * (model ge high)
end
let valid = v(r_valid)

* both reads must complete in the reference, or the stimulus has failed
let rises = mean((valid[1,2300] gt high) * (valid[0,2299] le high)) * 2300
if rises < 1.5
  echo "the reference completed $&rises reads, not 2"
  quit 1
end

* compared 12.5 ns and 37.5 ns after each clock edge from the release on
let mismatches = 0
let compared = 0
let k = 2
while k < 45
  let mismatches = mismatches + bad[38 + k * 50] + bad[63 + k * 50]
  let compared = compared + 20
  let k = k + 1
end

echo "mismatches = $&mismatches"
echo "compared = $&compared"
quit 0
.endc
.end
