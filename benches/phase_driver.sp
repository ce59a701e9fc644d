phase_driver -- auto-zero latch, early and late phase, Cr non-overlap and supply current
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
* The outputs are those of rtl/sequencer.sv run in Icarus with this pd and
* with row dropped as valid rises and raised again in the third HOLD cycle,
* each moving 0.5 ns after ph2 (or pd) has started to rise. Cycle k starts on
* the ph2 edge at 25.5 ns + k 50 ns.
*
*   pd released at 60 ns, sync 1-2, PRE 3-6, read 1 at gain 1 accepted there
*   AZ 7-8, RST 9-10, AMP 11-16, HOLD 17-19
*   SEL 20-21, read 2 at gain 4: AZ 22-23, RST 24-25, AMP 26-31, HOLD 32-34
*   SEL 35-36, read 3 at gain 1: AZ 37-38, cut by pd from 1935.5 to 2060 ns
*   sync 41-42, PRE 43-46, read 3 again: AZ 47-48, RST 49-50, AMP from 51
vpd     pd_src      0  pwl(0 {vdd}  60n {vdd}  60.5n 0
+                          1935.5n 0  1936n {vdd}  2060n {vdd}  2060.5n 0)
vpre    s_pre_src   0  pwl(0 {vdd}  376n {vdd}  376.5n 0
+                          1026n 0  1026.5n {vdd}  1126n {vdd}  1126.5n 0
+                          1776n 0  1776.5n {vdd}  1876n {vdd}  1876.5n 0
+                          1936n 0  1936.5n {vdd}  2376n {vdd}  2376.5n 0)
vota    s_ota_src   0  pwl(0 0  226n 0  226.5n {vdd}
+                          1936n {vdd}  1936.5n 0  2226n 0  2226.5n {vdd})
vaz     s_az_src    0  pwl(0 0  426n 0  426.5n {vdd}  476n {vdd}  476.5n 0
+                          1176n 0  1176.5n {vdd}  1226n {vdd}  1226.5n 0
+                          1926n 0  1926.5n {vdd}  1936n {vdd}  1936.5n 0
+                          2426n 0  2426.5n {vdd}  2476n {vdd}  2476.5n 0)
vcrclk  s_crclk_src 0  pwl(0 0  376n 0  376.5n {vdd}  576n {vdd}  576.5n 0
+                          1126n 0  1126.5n {vdd}  1326n {vdd}  1326.5n 0
+                          1876n 0  1876.5n {vdd}  1936n {vdd}  1936.5n 0
+                          2376n 0  2376.5n {vdd}  2576n {vdd}  2576.5n 0)
vcol    s_col_src   0  pwl(0 0  576n 0  576.5n {vdd}  876n {vdd}  876.5n 0
+                          1026n 0  1026.5n {vdd}  1126n {vdd}  1126.5n 0
+                          1326n 0  1326.5n {vdd}  1626n {vdd}  1626.5n 0
+                          1776n 0  1776.5n {vdd}  1876n {vdd}  1876.5n 0
+                          2576n 0  2576.5n {vdd})
vped    s_ped_src   0  pwl(0 0  576n 0  576.5n {vdd}  1026n {vdd}  1026.5n 0
+                          1326n 0  1326.5n {vdd}  1776n {vdd}  1776.5n 0
+                          2576n 0  2576.5n {vdd})
vg4     s_g4_src    0  pwl(0 0  1026n 0  1026.5n {vdd}  1776n {vdd}  1776.5n 0)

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
tran 5p 2600n 0 20p

* ------------------------------------------------------------------------------
* Auto-zero windows
* ------------------------------------------------------------------------------
* A read runs from its precharge to the next one. az must be closed from 5 ns
* into the precharge until the last ph1 of AZ starts to fall, open once, and be
* open 5 ns into the pd that cuts read 3.
compose read_start  values 60n   1026n  2060n
compose read_closed values 65n   1031n  2065n
compose read_open   values 473n  1223n  2473n
compose read_end    values 1026n 1776n  2600n
let cut_closed = 1781n
let pd_on      = 1935.5n
let pd_open    = 1940.5n
let pd_off     = 2060n

* ------------------------------------------------------------------------------
* Smallest crs to crr non-overlap
* ------------------------------------------------------------------------------
* Every interval in which both gates are below half the supply is a gap. An
* overlap, where both are above it at once, is printed as a negative gap.
let half = mean(v(vdd))/2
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
* Mean supply current over reads 1 and 2
* ------------------------------------------------------------------------------
let idd_ua = -1e99
meas tran idd_mean avg i(vdd) from=326n to=1776n
let idd_ua = -idd_mean*1e6
if idd_ua le -1e98
  quit 1
end

echo "crs_crr_gap_ns = $&crs_crr_gap_ns"
echo "idd_ua = $&idd_ua"
.endc

.include benches/include/az_latch_measure.spice
.end
