* ==============================================================================
* tgate.spice -- lvt transmission gate for mid-rail switches
* ==============================================================================
* Standard devices leave a dead band around 0.9 V at ss, 1.62 V, -20 C. The lvt
* pair is sized for 4.4 kohm there, worst mid-range where both devices are weak.

.subckt tgate a b en en_b vdd vss

xn        a      en     b      vss  sky130_fd_pr__nfet_01v8_lvt
+ w=2.5   l=0.15  ad=0.725  as=0.725  pd=5.58   ps=5.58
* minimum L of the lvt PMOS
xp        a      en_b   b      vdd  sky130_fd_pr__pfet_01v8_lvt
+ w=5.5   l=0.35  ad=1.595  as=1.595  pd=11.58  ps=11.58

.ends tgate
