* ==============================================================================
* harness.spice -- channel bench supplies, clock, references, loads
* ==============================================================================
* The including deck defines the pins pd_src, row_src, g4_src and the
* photodiode light, either as current sources from diode_sig and diode_ref to
* ground or through the subcircuit bench_light below. d_cosim
* passes only input changes to the RTL, so pd must rise after time zero and
* row and g4 must each make an edge during power-down, or the RTL sees them
* unknown and is never reset.

* ------------------------------------------------------------------------------
* Supplies and references
* ------------------------------------------------------------------------------
vvdd    vdd      0  {vdd}
vvddpix vddpix   0  {vddpix}
vvcm    vcm_src  0  0.9
vvrst   vrst_src 0  2.5
rvcm    vcm_src  vcm  50
rvrst   vrst_src vrst 50

* ------------------------------------------------------------------------------
* Clock: 20 MHz, two phases, 2 ns apart, 0.5 ns edges
* ------------------------------------------------------------------------------
vph1 ph1_src 0 pulse(0 {vdd} 0.5n  0.5n 0.5n 22n 50n)
vph2 ph2_src 0 pulse(0 {vdd} 25.5n 0.5n 0.5n 22n 50n)
rph1 ph1_src ph1 100
rph2 ph2_src ph2 100

* ------------------------------------------------------------------------------
* Logic pins through their source resistance
* ------------------------------------------------------------------------------
rpd  pd_src  pd  100
rrow row_src row 100
rg4  g4_src  g4  100

* ------------------------------------------------------------------------------
* Photodiodes, 25 um2 n+ on p-well
* ------------------------------------------------------------------------------
xdsig 0 diode_sig sky130_fd_pr__diode_pw2nd_05v5 area=25 perim=20
xdref 0 diode_ref sky130_fd_pr__diode_pw2nd_05v5 area=25 perim=20

* ------------------------------------------------------------------------------
* Channel and its loads
* ------------------------------------------------------------------------------
xchan ph1 ph2 pd row g4 vcm vrst outp outn valid diode_sig diode_ref
+     col_sig col_ref vddpix vdd 0 channel

* next ADC's sampling network
coutp outp 0 1p
coutn outn 0 1p

* column wire
ccolsig col_sig 0 1p
ccolref col_ref 0 1p

.ic v(diode_sig)=2.5 v(diode_ref)=2.5

* ------------------------------------------------------------------------------
* Light, instantiated by the read decks
* ------------------------------------------------------------------------------
* The signal diode is lit until the column difference it makes reaches
* v(light), the wanted difference while a window is open and negative outside
* it, so every corner gets the same read whatever its diode capacitance and
* follower gain. The difference is read from two replica pixels whose gates
* copy the diodes and whose columns sink an ideal 10 uA. The channel's own
* columns would not do: they lag the diode by tens of millivolts under the
* light and do not follow it in power-down. Nothing here loads a channel node.
* The current falls over the last 20 mV, a time constant of about 1.5 ns. A
* 2 mV band was crossed within one 0.5 ns step and overshot by 3%.
.subckt bench_light diode_sig diode_ref light vrst vddpix
erepsig repdsig 0 diode_sig 0 1
erepref repdref 0 diode_ref 0 1
xrepsig vddpix vddpix repcsig repdsig vrst vddpix 0 pixel
xrepref vddpix vddpix repcref repdref vrst vddpix 0 pixel
irepsig repcsig 0 10u
irepref repcref 0 10u
bphsig diode_sig 0 i = 300n * max(0, min(1, (v(light) - v(repcref) + v(repcsig)) / 20m))
.ends bench_light

* ------------------------------------------------------------------------------
* Light of one photocharge, repeated
* ------------------------------------------------------------------------------
* While `first` is high the signal diode is lit by the servo of bench_light.
* Every later window (v(light) positive) delivers exactly the charge of that
* first window again, so repeated reads see the same light whatever the
* channel's column does during it. The servo alone would not do: it stops on
* the replica difference, and the diode's coupling to a lagging column gives
* another charge in another state. The charge of the open window is
* integrated on qwin (1 V a fC) and cleared between windows; qfirst holds the
* first window's. The replay current falls over the last 0.3 fC.
.subckt bench_light_repeat diode_sig diode_ref light first vrst vddpix
erepsig repdsig 0 diode_sig 0 1
erepref repdref 0 diode_ref 0 1
xrepsig vddpix vddpix repcsig repdsig vrst vddpix 0 pixel
xrepref vddpix vddpix repcref repdref vrst vddpix 0 pixel
irepsig repcsig 0 10u
irepref repcref 0 10u

* photocurrent in uA
bservo servo 0 v = 0.3 * max(0, min(1, (v(light) - v(repcref) + v(repcsig)) / 20m))
breplay replay 0 v = 0.3 * u(v(light)) * max(0, min(1, (v(qfirst) - v(qwin)) / 0.3))
bnow now 0 v = v(first) * v(servo) + (1 - v(first)) * v(replay)
bphsig diode_sig 0 i = 1u * v(now)

* window charge in fC, cleared with 1 ns outside the windows
bqwin 0 qwin i = 1f * (1e9 * v(now) - u(-v(light)) * 1e9 * v(qwin))
cqwin qwin 0 1f
* first window's charge, tracked with 1 ns while first is high
bqfirst 0 qfirst i = 1f * 1e9 * v(first) * (v(qwin) - v(qfirst))
cqfirst qfirst 0 1f
* a DC path only, 1 s of hold
rqfirst qfirst 0 1e15
.ends bench_light_repeat
