az_twice_late -- measure test: a latch that fails to hold in the second read
* Read 2's az opens at 250 ns, closes on ph1 at 275 ns and opens again at
* 300.6 ns; the cut read's az closes only at 420 ns, after its window starts.
vdd  vdd  0 1.8
vaz  az   0 pwl(0 0 1n 0 1.2n 1.8 100.3n 1.8 100.5n 0
+                 201n 0 201.2n 1.8 249.9n 1.8 250.1n 0 275n 0 275.2n 1.8 300.5n 1.8 300.7n 0
+                 420n 0 420.2n 1.8 450.5n 1.8 450.7n 0 501n 0 501.2n 1.8)
vazb az_b 0 pwl(0 1.8 1n 1.8 1.2n 0 100.3n 0 100.5n 1.8
+                 201n 1.8 201.2n 0 249.9n 0 250.1n 1.8 275n 1.8 275.2n 0 300.5n 0 300.7n 1.8
+                 420n 1.8 420.2n 0 450.5n 0 450.7n 1.8 501n 1.8 501.2n 0)
vcol col  0 pwl(0 0 2n 0 2.2n 1.8 101.1n 1.8 101.3n 0
+                 202n 0 202.2n 1.8 302.0n 1.8 302.2n 0
+                 402n 0 402.2n 1.8 451.5n 1.8 451.7n 0)
.control
set num_threads=1
tran 0.1n 520n
compose read_start  values 0    200n
compose read_closed values 5n   205n
compose read_open   values 100n 300n
compose read_end    values 200n 400n
let cut_closed = 405n
let pd_on      = 450n
let pd_open    = 455n
let pd_off     = 500n
.endc
.include benches/include/az_latch_measure.spice
.end
