ota_gain_sym -- measure test: a tanh amplifier of known gain
* gain g (1 - (vod/A)^2) at the output difference vod, A = 1 above and 1
* below zero, g = 2000, balanced at vid = 1m
vid  vid 0 0
bvod vod 0 v = (v(vid) - 1m) >= 0 ? 1 * tanh(2000 * (v(vid) - 1m) / 1) : 1 * tanh(2000 * (v(vid) - 1m) / 1)
rvod vod 0 1meg
eoutp outp 0 vod 0 0.5
eoutn outn 0 vod 0 -0.5
.include benches/include/ota_gain_measure.spice
.end
