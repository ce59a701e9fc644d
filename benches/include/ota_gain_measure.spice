* ==============================================================================
* ota_gain_measure.spice -- OTA gain at the output swing ends
* ==============================================================================
* The including deck drives the differential input with the source vid and
* names the outputs outp and outn.

.control
set num_threads=1

* Find the input that balances the outputs on a coarse sweep.
dc vid -5m 5m 100u
let vod = v(outp) - v(outn)
let vbal = -1e99
meas dc vbal find v(vid) when vod=0
if vbal = -1e99
  echo "ERROR: the outputs never balance"
  quit 1
end

* ------------------------------------------------------------------------------
* Gain at the swing ends and at balance
* ------------------------------------------------------------------------------
* Each output level is reached by Newton steps on vid from the balance point,
* and the gain there is the small-signal transfer from vid. A fine DC sweep
* with deriv() gives the same figure, but HSPICE mode starts every sweep
* point again from gmin stepping, which took minutes a corner.
set vbal_s = $&vbal
foreach target -0.45 0 0.55
  set vid_s = $vbal_s
  set done = 0
  repeat 40
    alter vid dc = $vid_s
    op
    let vod_now = v(outp) - v(outn)
    let outn_now = v(outn)
    let outp_now = v(outp)
    set vod_s = $&vod_now
    set outn_s = $&outn_now
    set outp_s = $&outp_now
    tf v(outp,outn) vid
    let gain_now = transfer_function
    set gain_s = $&gain_now
    let miss = abs($target - $vod_s)
    if miss lt 10u
      set done = 1
      break
    end
    if gain_now le 0
      break
    end
    let vid_next = $vid_s + ($target - $vod_s) / $gain_s
    set vid_s = $&vid_next
  end
  if $done = 0
    echo "ERROR: the output never reaches $target V"
    quit 1
  end
  if $target < 0
    set low_gain = $gain_s
    set low_outn = $outn_s
  end
  if $target = 0
    set mid_gain = $gain_s
  end
  if $target > 0
    set high_gain = $gain_s
    set high_outp = $outp_s
  end
end

let low_db = db($low_gain)
let mid_db = db($mid_gain)
let high_db = db($high_gain)
let low_outn_v = $low_outn
let high_outp_v = $high_outp
let min_db = low_db
if high_db lt min_db
  let min_db = high_db
end
echo "low_db = $&low_db"
echo "mid_db = $&mid_db"
echo "high_db = $&high_db"
echo "min_db = $&min_db"
echo "low_outn_v = $&low_outn_v"
echo "high_outp_v = $&high_outp_v"
quit 0
.endc
