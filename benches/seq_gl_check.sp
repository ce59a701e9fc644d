seq_gl_check -- synthesised sequencer stepping through two reads
* ==============================================================================
* seq_gl_check.sp -- gate-level sequencer read sequence check
* ==============================================================================

.include $ROOT/build/sequencer_gl.spice

* ------------------------------------------------------------------------------
* Supplies and inputs
* ------------------------------------------------------------------------------
vdd   vdd  0  {vdd}
vss   vss  0  0

vclk  clk_src 0 pulse(0 {vdd} 25.5n 0.5n 0.5n 22n 50n)
vpd   pd_src  0 pwl(0 {vdd} 100n {vdd} 100.5n 0)
vrow  row_src 0 pwl(0 0 200n 0 200.5n {vdd} 1000n {vdd} 1000.5n 0
+                   1200n 0 1200.5n {vdd} 2000n {vdd} 2000.5n 0)
vg4   g4_src  0 pwl(0 {vdd} 1100n {vdd} 1100.5n 0)
rclk  clk_src clk 100
rpd   pd_src  pd  100
rrow  row_src row 100
rg4   g4_src  g4  100

xseq  clk pd row g4 s_pre s_sel s_ota s_az s_rst s_col s_ped s_crclk s_g4 valid
+     vdd vss sequencer

* phase driver inputs, about 5 fF of gate and 5 fF of wire each
cl_pre   s_pre   0 10f
cl_sel   s_sel   0 10f
cl_ota   s_ota   0 10f
cl_az    s_az    0 10f
cl_rst   s_rst   0 10f
cl_col   s_col   0 10f
cl_ped   s_ped   0 10f
cl_crclk s_crclk 0 10f
cl_g4    s_g4    0 10f
cl_valid valid   0 10f

.save v(vdd) v(s_pre) v(s_sel) v(s_ota) v(s_az) v(s_rst) v(s_col) v(s_ped) v(s_crclk)
+     v(s_g4) v(valid) i(vdd)

.control
set num_threads=1
tran 0.1n 2.03u

* expected outputs at each cycle: pre ota az rst col ped, then sel crclk g4 valid
let expect_a = vector(40)
let expect_b = vector(40)
let k = 0
while k < 40
  let expect_a[k] = 100000
  let expect_b[k] = 1000
  if k ge 8
    let expect_a[k] = 11000
    let expect_b[k] = 1110
  end
  if k ge 10
    let expect_a[k] = 10100
  end
  if k ge 12
    let expect_a[k] = 10111
    let expect_b[k] = 1010
  end
  if k ge 18
    let expect_a[k] = 10101
    let expect_b[k] = 1011
  end
  if k ge 19
    let expect_a[k] = 10001
  end
  if k ge 24
    let expect_b[k] = 1000
  end
  if k ge 26
    let expect_a[k] = 11000
    let expect_b[k] = 1100
  end
  if k ge 28
    let expect_a[k] = 10100
  end
  if k ge 30
    let expect_a[k] = 10111
    let expect_b[k] = 1000
  end
  if k ge 36
    let expect_a[k] = 10101
    let expect_b[k] = 1001
  end
  if k ge 37
    let expect_a[k] = 10001
  end
  let k = k + 1
end

let half = mean(v(vdd))/2
let code_a = (v(s_pre) gt half)*100000 + (v(s_ota) gt half)*10000 + (v(s_az) gt half)*1000
+          + (v(s_rst) gt half)*100 + (v(s_col) gt half)*10 + (v(s_ped) gt half)
let code_b = (v(s_sel) gt half)*1000 + (v(s_crclk) gt half)*100 + (v(s_g4) gt half)*10
+          + (v(valid) gt half)

let mismatches = 0
let k = 0
while k < 40
  let when = 26n + k*50n + 10n
  meas tran got_a find code_a at=$&when
  meas tran got_b find code_b at=$&when
  if abs(got_a - expect_a[k]) gt 0.5
    let mismatches = mismatches + 1
  end
  if abs(got_b - expect_b[k]) gt 0.5
    let mismatches = mismatches + 1
  end
  let k = k + 1
end

let idd_ua = -1e99
meas tran idd_mean avg i(vdd) from=226n to=2026n
let idd_ua = -idd_mean*1e6
if idd_ua le -1e98
  quit 1
end

echo "mismatches = $&mismatches"
echo "idd_ua = $&idd_ua"
.endc
.end
