phase_driver -- early and late phase, Cr non-overlap and supply current
* ==============================================================================
* phase_driver.sp -- phase driver timing and current testbench
* ==============================================================================

* ------------------------------------------------------------------------------
* Supply and clock
* ------------------------------------------------------------------------------
vdd    vdd      0  {vdd}

vph1   ph1_src  0  pulse(0 {vdd} 0.5n  0.5n 0.5n 22n 50n)
vph2   ph2_src  0  pulse(0 {vdd} 25.5n 0.5n 0.5n 22n 50n)
rph1   ph1_src  ph1  100
rph2   ph2_src  ph2  100

* ------------------------------------------------------------------------------
* Sequencer outputs
* ------------------------------------------------------------------------------
* Cycles start on the rising edge of ph2 at 25.5 ns + k 50 ns. Power-down ends
* mid-cycle, two reads follow (PRE until k = 5, AZ 5-6, RST 7-8, AMP 9-14,
* HOLD 15-17, SEL 18-19, AZ 20-21, RST 22-23, AMP 24-29, HOLD 30-31) and
* power-down returns at 1636 ns. Each state input moves 0.5 ns after ph2 has
* risen, as the sequencer's outputs do.
vpd     pd_src     0  pwl(0 {vdd} 60n {vdd} 60.5n 0 1636n 0 1636.5n {vdd})
vpre    s_pre_src  0  pwl(0 {vdd} 276n {vdd} 276.5n 0 1637n 0 1637.5n {vdd})
vota    s_ota_src  0  pwl(0 0 276n 0 276.5n {vdd} 1637n {vdd} 1637.5n 0)
vaz     s_az_src   0  pwl(0 0 276n 0 276.5n {vdd} 376n {vdd} 376.5n 0
+                          1026n 0 1026.5n {vdd} 1126n {vdd} 1126.5n 0)
vcrclk  s_crclk_src 0 pwl(0 0 276n 0 276.5n {vdd} 476n {vdd} 476.5n 0
+                          1026n 0 1026.5n {vdd} 1226n {vdd} 1226.5n 0)
vcol    s_col_src  0  pwl(0 0 476n 0 476.5n {vdd} 776n {vdd} 776.5n 0
+                          1226n 0 1226.5n {vdd} 1526n {vdd} 1526.5n 0)
vped    s_ped_src  0  pwl(0 0 476n 0 476.5n {vdd} 1026n {vdd} 1026.5n 0
+                          1226n 0 1226.5n {vdd} 1637n {vdd} 1637.5n 0)
vg4     s_g4_src   0  pwl(0 0 926n 0 926.5n {vdd} 1637n {vdd} 1637.5n 0)

rpd     pd_src      pd      100
rpre    s_pre_src   s_pre   100
rota    s_ota_src   s_ota   100
raz     s_az_src    s_az    100
rcrclk  s_crclk_src s_crclk 100
rcol    s_col_src   s_col   100
rped    s_ped_src   s_ped   100
rg4     s_g4_src    s_g4    100

* ------------------------------------------------------------------------------
* Device under test
* ------------------------------------------------------------------------------
xdut ph1 ph2 pd s_pre s_ota s_az s_col s_ped s_crclk s_g4 clk pre pre_b en en_b
+    az az_b col col_b g1 g1_b ped ped_b crs crs_b crr crr_b pdsw pdsw_b
+    vdd 0 phase_driver

* ------------------------------------------------------------------------------
* Loads
* ------------------------------------------------------------------------------
* transmission-gate gates in pga_caps, cmfb and the OTA enable
cg_pre    pre    0  30f
cg_pre_b  pre_b  0  30f
cg_en     en     0  30f
cg_en_b   en_b   0  30f
cg_az     az     0  30f
cg_az_b   az_b   0  30f
cg_col    col    0  30f
cg_col_b  col_b  0  30f
cg_g1     g1     0  30f
cg_g1_b   g1_b   0  30f
cg_ped    ped    0  30f
cg_ped_b  ped_b  0  30f
cg_crs    crs    0  30f
cg_crs_b  crs_b  0  30f
cg_crr    crr    0  30f
cg_crr_b  crr_b  0  30f
cg_pdsw   pdsw   0  30f
cg_pdsw_b pdsw_b 0  30f

* synthesised sequencer clock pins, 25 flip-flops
cg_clk    clk    0  50f

* estimated wire, about 50 um of met1 to met2 across the channel
cw_pre    pre    0  10f
cw_pre_b  pre_b  0  10f
cw_en     en     0  10f
cw_en_b   en_b   0  10f
cw_az     az     0  10f
cw_az_b   az_b   0  10f
cw_col    col    0  10f
cw_col_b  col_b  0  10f
cw_g1     g1     0  10f
cw_g1_b   g1_b   0  10f
cw_ped    ped    0  10f
cw_ped_b  ped_b  0  10f
cw_crs    crs    0  10f
cw_crs_b  crs_b  0  10f
cw_crr    crr    0  10f
cw_crr_b  crr_b  0  10f
cw_pdsw   pdsw   0  10f
cw_pdsw_b pdsw_b 0  10f
cw_clk    clk    0  10f

.save v(vdd) v(az) v(az_b) v(col) v(col_b) v(crs) v(crr) i(vdd)

.control
set num_threads=1
tran 5p 1700n 0 20p

* ------------------------------------------------------------------------------
* Early to late phase at the last ph1 of the first AZ state
* ------------------------------------------------------------------------------
let half = mean(v(vdd))/2
let early_late_ns = -1e99
meas tran az_fall  when v(az)=$&half  fall=1 td=365n
meas tran col_fall when v(col)=$&half fall=1 td=365n
let early_late_ns = (col_fall - az_fall)*1e9
if early_late_ns le -1e98
  quit 1
end

* ------------------------------------------------------------------------------
* Smallest crs to crr non-overlap
* ------------------------------------------------------------------------------
* Every interval in which both gates are below half the supply is a gap. An
* overlap, where both are above it at once, is printed as a negative gap.
let upper = (v(crs) + v(crr) + abs(v(crs) - v(crr)))/2
let lower = (v(crs) + v(crr) - abs(v(crs) - v(crr)))/2
let both_low = upper lt half
let points = length(both_low)
let starts = (both_low[1,points-1] gt both_low[0,points-2])
let gaps = mean(starts)*length(starts)

let crs_crr_gap_ns = -1e99
if vecmax(lower) gt half
  meas tran overlap_start when lower=$&half rise=1
  meas tran overlap_end   when lower=$&half fall=1
  let crs_crr_gap_ns = (overlap_start - overlap_end)*1e9
else
  let smallest = 1
  let index = 1
  meas tran last_rise when upper=$&half rise=last
  while index le gaps
    meas tran gap_start when upper=$&half fall=$&index
    if gap_start lt last_rise
      meas tran gap_end when upper=$&half rise=1 td=$&gap_start
      if gap_end - gap_start lt smallest
        let smallest = gap_end - gap_start
      end
    end
    let index = index + 1
  end
  if gaps ge 1
    let crs_crr_gap_ns = smallest*1e9
  end
end
if crs_crr_gap_ns le -1e98
  quit 1
end

* ------------------------------------------------------------------------------
* Mean supply current over the two reads
* ------------------------------------------------------------------------------
let idd_ua = -1e99
meas tran idd_mean avg i(vdd) from=226n to=1626n
let idd_ua = -idd_mean*1e6
if idd_ua le -1e98
  quit 1
end

echo "early_late_ns = $&early_late_ns"
echo "crs_crr_gap_ns = $&crs_crr_gap_ns"
echo "idd_ua = $&idd_ua"
.endc
.end
