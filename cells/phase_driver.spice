* ==============================================================================
* phase_driver.spice -- clock gating, state gating and switch phases
* ==============================================================================

* ------------------------------------------------------------------------------
* Gates
* ------------------------------------------------------------------------------
* Junction areas follow ad = as = 0.29 W and pd = ps = 2 (W + 0.29), W in um.

.subckt phd_inv a y vdd vss
xn  y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp  y a vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends phd_inv

* 40 fF of switch gates and wire in about 0.1 ns at tt
.subckt phd_drv a y vdd vss
xn  y a vss vss sky130_fd_pr__nfet_01v8 w=1.0  l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58
xp  y a vdd vdd sky130_fd_pr__pfet_01v8_hvt w=2.0  l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58
.ends phd_drv

* b is the upper NMOS, so a toggling a with b low moves no charge from vdd
.subckt phd_nand2 a b y vdd vss
xna y  b n1  vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnb n1 a vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpa y  a vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpb y  b vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends phd_nand2

.subckt phd_nand3 a b c y vdd vss
xna y  c n2  vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1  ps=3.1
xnb n2 b n1  vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1  ps=3.1
xnc n1 a vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1  ps=3.1
xpa y  a vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpb y  b vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpc y  c vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends phd_nand3

.subckt phd_nor2 a b y vdd vss
xna y  a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnb y  b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpa n1 a vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xpb y  b n1  vdd sky130_fd_pr__pfet_01v8_hvt w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
.ends phd_nor2

* long-channel stage of the late-phase delay
.subckt phd_slow a y vdd vss
xn  y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.4  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp  y a vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.4  ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends phd_slow

* True and complement from an active-low request. An always-on transmission
* gate stands in for the inverter of the other branch, so both outputs leave
* identical drivers after the same delay and a switch pair does not skew.
.subckt phd_pair xn y y_b vdd vss
xtn xn vdd t   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtp xn vss t   vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xi  xn x   vdd vss phd_inv
xdt t  y   vdd vss phd_drv
xdc x  y_b vdd vss phd_drv
.ends phd_pair

* ------------------------------------------------------------------------------
* Phase driver
* ------------------------------------------------------------------------------
.subckt phase_driver ph1 ph2 pd s_pre s_ota s_az s_col s_ped s_crclk s_g4 clk pre
+ pre_b en en_b az az_b col col_b g1 g1_b ped ped_b crs crs_b crr crr_b pdsw pdsw_b
+ vdd vss

* power-down gate, first on each phase
xpdn   pd     pdn    vdd vss phd_inv
xg1    ph1    pdn    p1_b   vdd vss phd_nand2
xg2    ph2    pdn    p2_b   vdd vss phd_nand2
xp1    p1_b   p1     vdd vss phd_inv
xp2    p2_b   p2     vdd vss phd_inv

* sequencer clock
xclk   p2_b   clk    vdd vss phd_drv

* precharge and OTA enable
xpre_n s_pre  pdn    pre_n  vdd vss phd_nand2
xpre   pre_n  pre    pre_b  vdd vss phd_pair
xen_n  s_ota  pdn    en_n   vdd vss phd_nand2
xen    en_n   en     en_b   vdd vss phd_pair

* Auto-zero, early phase. The switches also close through precharge, so the
* summing nodes sit at vcm and Cs follows the column before the first read.
* The latch azh, set by the precharge and cleared by ph1 of the last AZ cycle
* (s_az) or by pd, holds them closed through AZ, so they open once, on that
* ph1's fall. Reopened on every ph2, they kicked the columns 22 ns before
* the sample.
xaz_r  s_az   p1     az_r_n vdd vss phd_nand2
xazh   pre_n  azh_n  azh    vdd vss phd_nand2
xazh_n az_r_n azh    pdn    azh_n  vdd vss phd_nand3
xaz_o  az_r_n pre_n  azh_n  az_req vdd vss phd_nand3
xaz_i  az_req az_n   vdd vss phd_inv
xaz    az_n   az     az_b   vdd vss phd_pair

* Column switches, late phase. The delay senses the az switch gate itself, so
* the column switches can never open before the auto-zero switches have.
xd1    az     late1  vdd vss phd_slow
xd2    late1  late2  vdd vss phd_slow
xd3    late2  late3  vdd vss phd_slow
xd4    late3  late   vdd vss phd_slow
xcol_n late   s_col  col_n  vdd vss phd_nor2
xcol   col_n  col    col_b  vdd vss phd_pair

* gain and pedestal
xg1p   s_g4   g1     g1_b   vdd vss phd_pair
xped_n s_ped  ped_n  vdd vss phd_inv
xped   ped_n  ped    ped_b  vdd vss phd_pair

* With s_crclk high (AZ and RST), Cr senses on ph1 and is refreshed on ph2,
* so neither moves at the ph2 edge where s_crclk changes; with s_crclk low,
* Cr stays on its refresh levels and the CMFB is parked. Each request also
* waits for the other switch to be off at its own gate. Refresh is off in
* power-down, where the discharge switches hold the Cr plates.
xcrr_r s_crclk p2_b  crr_req vdd vss phd_nand2
xcrs_n s_crclk p1    crr_b   crs_n vdd vss phd_nand3
xcrr_n crr_req crs_b pdn    crr_n vdd vss phd_nand3
xcrs   crs_n  crs    crs_b  vdd vss phd_pair
xcrr   crr_n  crr    crr_b  vdd vss phd_pair

* power-down discharge switches
xpdsw  pdn    pdsw   pdsw_b vdd vss phd_pair

.ends phase_driver
