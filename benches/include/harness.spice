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
* follower gain. The difference is read from light_replica below. The
* channel's own columns would not do: they lag the diode by tens of
* millivolts under the light and do not follow it in power-down. Nothing here
* loads a channel node. The current falls over the last 20 mV, a time
* constant of about 1.5 ns. A 2 mV band was crossed within one 0.5 ns step
* and overshot by 3%.
.subckt bench_light diode_sig diode_ref light vrst vddpix
xreplica diode_sig diode_ref light photo difference vrst vddpix light_replica
bphoto photo 0 v = 0.3 * max(0, min(1, (v(light) - v(difference)) / 20m))
bphsig diode_sig 0 i = 1u * v(photo)
.ends bench_light

* ------------------------------------------------------------------------------
* Replica of both pixels for the light servo
* ------------------------------------------------------------------------------
* Each replica diode copies its channel diode between windows and, while a
* window is open, takes the same photocurrent (photo, in uA) on its own. Its
* pixel drives an ideal 10 uA sink with no capacitance, so its column never
* lags. The channel's diode does not stop where the light stops: its
* follower's gate carries the column's lag back onto it, and the diode moves
* on by that share of the lag as the column settles (48 mV at tt with the
* 10/1.2 follower). The replica diode is already at that settled level, so
* difference is the column difference that the charge given so far will
* leave. The replica diodes must match xdsig and xdref above.
.subckt light_replica diode_sig diode_ref window photo difference vrst vddpix
xdsig 0 dsig sky130_fd_pr__diode_pw2nd_05v5 area=25 perim=20
xdref 0 dref sky130_fd_pr__diode_pw2nd_05v5 area=25 perim=20

* held on the channel's diodes with 0.3 ns between windows
btrksig dsig 0 i = 100u * (1 - u(v(window))) * (v(dsig) - v(diode_sig))
btrkref dref 0 i = 100u * (1 - u(v(window))) * (v(dref) - v(diode_ref))

* the same light on the signal side
bphsig dsig 0 i = 1u * v(photo)

xpixsig vddpix vddpix csig dsig vrst vddpix 0 pixel
xpixref vddpix vddpix cref dref vrst vddpix 0 pixel
isig csig 0 10u
iref cref 0 10u
ediff difference 0 cref csig 1
.ends light_replica

* ------------------------------------------------------------------------------
* Light of one photocharge, repeated
* ------------------------------------------------------------------------------
* While `first` is high the signal diode is lit by the servo of bench_light.
* Every later window (v(light) positive) delivers exactly the charge of that
* first window again, so repeated reads see the same light whatever the
* channel's column does during it. The servo alone would not do: the replica
* starts each window where the channel's diode stands, and the coupling to
* the column moves that start with the channel's state. The charge of the
* open window is integrated on qwin (1 V a fC) and cleared between windows;
* qfirst holds the first window's.
* The replay current falls over the last 0.3 fC.
.subckt bench_light_repeat diode_sig diode_ref light first vrst vddpix
xreplica diode_sig diode_ref light now difference vrst vddpix light_replica

* photocurrent in uA
bservo servo 0 v = 0.3 * max(0, min(1, (v(light) - v(difference)) / 20m))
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
