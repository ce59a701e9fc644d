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
* Every line drives the gates of the channel's switches at their own sizes,
* pga_caps and cmfb through the project's tgate cell. Switched nodes sit at
* their operating levels, so each gate sees its channel charge when on.
vlvcm   lvcm    0  0.9
vlvcol  lvcol   0  1.2
vlvtail lvtail  0  0.65

* column switches
xlcolp  lvcol  lvcol  col    col_b  vdd 0 tgate
xlcoln  lvcol  lvcol  col    col_b  vdd 0 tgate

* auto-zero switches
xlazp   lvcm   lvcm   az     az_b   vdd 0 tgate
xlazn   lvcm   lvcm   az     az_b   vdd 0 tgate

* gain-1 section and its parking switches
xlg1p   lvcm   lvcm   g1     g1_b   vdd 0 tgate
xlg1n   lvcm   lvcm   g1     g1_b   vdd 0 tgate
xlgpp   lvcm   lvcm   g1_b   g1     vdd 0 tgate
xlgpn   lvcm   lvcm   g1_b   g1     vdd 0 tgate

* pedestal switches
xlqvp   lvcm   lvcm   ped_b  ped    vdd 0 tgate
xlqvn   lvcm   lvcm   ped    ped_b  vdd 0 tgate
xlqsp   0      ped    0      0      sky130_fd_pr__nfet_01v8
+ w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58
xlqsn   0      ped_b  0      0      sky130_fd_pr__nfet_01v8
+ w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58

* wake precharge
xlpop   lvcm   lvcm   pre    pre_b  vdd 0 tgate
xlpon   lvcm   lvcm   pre    pre_b  vdd 0 tgate
xlpcm   lvtail pre    lvtail 0      sky130_fd_pr__nfet_01v8_lvt
+ w=0.84  l=0.15  ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xlpcmd  lvtail pre_b  lvtail 0      sky130_fd_pr__nfet_01v8_lvt
+ w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42   ps=1.42

* Cr sense, output side and cmfb side with its dummies
xlsopn  lvcm   crs    lvcm   0      sky130_fd_pr__nfet_01v8_lvt
+ w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xlsonn  lvcm   crs    lvcm   0      sky130_fd_pr__nfet_01v8_lvt
+ w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xlsopp  lvcm   crs_b  lvcm   vdd    sky130_fd_pr__pfet_01v8_lvt
+ w=0.42  l=0.35  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xlsonp  lvcm   crs_b  lvcm   vdd    sky130_fd_pr__pfet_01v8_lvt
+ w=0.42  l=0.35  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xlscp   lvtail crs    lvtail 0      sky130_fd_pr__nfet_01v8_lvt
+ w=0.84  l=0.15  ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xlscn   lvtail crs    lvtail 0      sky130_fd_pr__nfet_01v8_lvt
+ w=0.84  l=0.15  ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xlscdp  lvtail crs_b  lvtail 0      sky130_fd_pr__nfet_01v8_lvt
+ w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xlscdn  lvtail crs_b  lvtail 0      sky130_fd_pr__nfet_01v8_lvt
+ w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42   ps=1.42

* Cr refresh, vcm side and vbtail side
xlrvpn  lvcm   crr    lvcm   0      sky130_fd_pr__nfet_01v8_lvt
+ w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xlrvnn  lvcm   crr    lvcm   0      sky130_fd_pr__nfet_01v8_lvt
+ w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xlrvpp  lvcm   crr_b  lvcm   vdd    sky130_fd_pr__pfet_01v8_lvt
+ w=0.42  l=0.35  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xlrvnp  lvcm   crr_b  lvcm   vdd    sky130_fd_pr__pfet_01v8_lvt
+ w=0.42  l=0.35  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xlrbp   lvtail crr    lvtail 0      sky130_fd_pr__nfet_01v8_lvt
+ w=0.84  l=0.15  ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xlrbn   lvtail crr    lvtail 0      sky130_fd_pr__nfet_01v8_lvt
+ w=0.84  l=0.15  ad=0.2436 as=0.2436 pd=2.26   ps=2.26

* OTA enable, tail and sink switches on en, PMOS drain switches on en_b
xltailg 0      en     0      0      sky130_fd_pr__nfet_01v8
+ w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58   nf=1
xltails 0      en     0      0      sky130_fd_pr__nfet_01v8
+ w=9     l=0.15  ad=2.61   as=2.61   pd=18.58  ps=18.58  nf=9
xlswnn  0      en     0      0      sky130_fd_pr__nfet_01v8
+ w=5     l=0.15  ad=1.45   as=1.45   pd=10.58  ps=10.58  nf=5
xlswnp  0      en     0      0      sky130_fd_pr__nfet_01v8
+ w=5     l=0.15  ad=1.45   as=1.45   pd=10.58  ps=10.58  nf=5
xlswpn  vdd    en_b   vdd    vdd    sky130_fd_pr__pfet_01v8
+ w=20    l=0.15  ad=5.8    as=5.8    pd=40.58  ps=40.58  nf=10
xlswpp  vdd    en_b   vdd    vdd    sky130_fd_pr__pfet_01v8
+ w=20    l=0.15  ad=5.8    as=5.8    pd=40.58  ps=40.58  nf=10

* Power-down discharge, four in pga_caps and seven in cmfb. pdsw_b is
* routed to both blocks but drives no gate in either.
xldsp   0      pdsw   0      0      sky130_fd_pr__nfet_01v8
+ w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58
xldcp   0      pdsw   0      0      sky130_fd_pr__nfet_01v8
+ w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58
xldsn   0      pdsw   0      0      sky130_fd_pr__nfet_01v8
+ w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58
xldcn   0      pdsw   0      0      sky130_fd_pr__nfet_01v8
+ w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58
xldop   0      pdsw   0      0      sky130_fd_pr__nfet_01v8
+ w=1.3   l=0.15  ad=0.377  as=0.377  pd=3.18   ps=3.18
xldon   0      pdsw   0      0      sky130_fd_pr__nfet_01v8
+ w=1.3   l=0.15  ad=0.377  as=0.377  pd=3.18   ps=3.18
xldcm   0      pdsw   0      0      sky130_fd_pr__nfet_01v8
+ w=1.3   l=0.15  ad=0.377  as=0.377  pd=3.18   ps=3.18
xldlp   0      pdsw   0      0      sky130_fd_pr__nfet_01v8
+ w=1.3   l=0.15  ad=0.377  as=0.377  pd=3.18   ps=3.18
xldln   0      pdsw   0      0      sky130_fd_pr__nfet_01v8
+ w=1.3   l=0.15  ad=0.377  as=0.377  pd=3.18   ps=3.18
xldtp   0      pdsw   0      0      sky130_fd_pr__nfet_01v8
+ w=1.3   l=0.15  ad=0.377  as=0.377  pd=3.18   ps=3.18
xldtn   0      pdsw   0      0      sky130_fd_pr__nfet_01v8
+ w=1.3   l=0.15  ad=0.377  as=0.377  pd=3.18   ps=3.18

* Sequencer clock, the input inverters of its 25 flip-flops at the
* standard cell's sizes, one finger each
xlclkn  clkin  clk    0      0      sky130_fd_pr__nfet_01v8
+ w=10.5  l=0.15  ad=3.045  as=3.045  pd=21.58  ps=21.58  nf=25
xlclkp  clkin  clk    vdd    vdd    sky130_fd_pr__pfet_01v8_hvt
+ w=16    l=0.15  ad=4.64   as=4.64   pd=32.58  ps=32.58  nf=25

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
