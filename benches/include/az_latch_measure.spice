* ==============================================================================
* az_latch_measure.spice -- auto-zero openings and early to late phase
* ==============================================================================
* The including deck saves v(vdd), v(az), v(az_b) and v(col), and after its
* transient composes one entry a read in read_start, read_closed, read_open
* (the last ph1 of AZ starts to fall) and read_end, and lets cut_closed, pd_on,
* pd_open and pd_off for a read cut by pd in AZ.

.control

* ------------------------------------------------------------------------------
* Switch state
* ------------------------------------------------------------------------------
* az counts as closed while az is above half the supply and az_b below it.
let half = -1
let half = mean(v(vdd))/2
if half le 0
  echo "ERROR: no supply v(vdd)"
  quit 1
end
let vdd_level = 2*half

let closed = -1
let closed = (v(az) gt half) * (v(az_b) lt half)
if length(closed) lt 2
  echo "ERROR: v(az) or v(az_b) missing"
  quit 1
end
let col_top = -1
let col_top = vecmax(v(col))
if col_top lt 0
  echo "ERROR: v(col) missing"
  quit 1
end

let reads = -1
let reads = length(read_start)
if reads lt 1
  echo "ERROR: no read windows"
  quit 1
end
if length(read_closed) ne reads or length(read_open) ne reads or length(read_end) ne reads
  echo "ERROR: read windows of unequal length"
  quit 1
end
let pd_check = -1
let pd_check = cut_closed + pd_on + pd_open + pd_off
if pd_check lt 0
  echo "ERROR: no pd window"
  quit 1
end

* Each closed to open change, at the later of its two samples
let points = length(closed)
let opens = closed[0,points-2] gt closed[1,points-1]
let after = time[1,points-1]
let changes = length(opens)

* ------------------------------------------------------------------------------
* Openings, early openings and early to late phase, read by read
* ------------------------------------------------------------------------------
let az_openings = 0
let az_early_openings = 0
let az_open_delay_ns = -1e99
let early_late_ns = 1e99
let early_late_max_ns = -1e99
let index = 0
while index lt reads
  let number = index + 1
  let t_start = read_start[index]
  let t_closed = read_closed[index]
  let t_open = read_open[index]
  let t_end = read_end[index]

  let inside = (after ge t_start) * (after lt t_end)
  let count = floor(mean(opens*inside)*changes + 0.5)
  if count eq 0
    if vecmax(closed*((time ge t_start) * (time lt t_end))) lt 1
      echo "ERROR: az never closes in read $&number"
    else
      echo "ERROR: az never opens in read $&number"
    end
    quit 1
  end
  if count gt az_openings
    let az_openings = count
  end

  * An az open where the window starts counts as one opening.
  let early = (after ge t_closed) * (after lt t_open)
  let early_count = floor(mean(opens*early)*changes + 0.5)
  let closed_then = -1
  meas tran closed_then find closed at=$&t_closed
  if closed_then lt 0
    echo "ERROR: read $&number starts outside the run"
    quit 1
  end
  if closed_then lt 0.5
    let early_count = early_count + 1
  end
  let az_early_openings = az_early_openings + early_count

  let az_fall = -1
  let col_fall = -1
  meas tran az_fall  when v(az)=$&half  fall=1 td=$&t_open
  meas tran col_fall when v(col)=$&half fall=1 td=$&t_open
  if az_fall lt 0 or az_fall ge t_end
    echo "ERROR: az does not open after the last ph1 of AZ in read $&number"
    quit 1
  end
  if col_fall lt 0 or col_fall ge t_end
    echo "ERROR: col does not open after the last ph1 of AZ in read $&number"
    quit 1
  end
  let delay = (az_fall - t_open)*1e9
  let phase = (col_fall - az_fall)*1e9
  if delay gt az_open_delay_ns
    let az_open_delay_ns = delay
  end
  if phase lt early_late_ns
    let early_late_ns = phase
  end
  if phase gt early_late_max_ns
    let early_late_max_ns = phase
  end
  let index = index + 1
end

* ------------------------------------------------------------------------------
* Read cut by pd
* ------------------------------------------------------------------------------
* az must hold from the precharge until pd, and be open once pd has settled,
* where the largest of az and vdd less az_b is printed.
let early = (after ge cut_closed) * (after lt pd_on)
let early_count = floor(mean(opens*early)*changes + 0.5)
let closed_then = -1
meas tran closed_then find closed at=$&cut_closed
if closed_then lt 0
  echo "ERROR: the cut read starts outside the run"
  quit 1
end
if closed_then lt 0.5
  let early_count = early_count + 1
end
let az_early_openings = az_early_openings + early_count

let az_pd_top = -1
let az_b_pd_low = 1e99
meas tran az_pd_top   max v(az)   from=$&pd_open to=$&pd_off
meas tran az_b_pd_low min v(az_b) from=$&pd_open to=$&pd_off
if az_pd_top lt -0.5 or az_b_pd_low gt 1e98
  echo "ERROR: pd window outside the run"
  quit 1
end
let az_pd_v = az_pd_top
if vdd_level - az_b_pd_low gt az_pd_v
  let az_pd_v = vdd_level - az_b_pd_low
end

echo "az_openings = $&az_openings"
echo "az_early_openings = $&az_early_openings"
echo "az_open_delay_ns = $&az_open_delay_ns"
echo "early_late_ns = $&early_late_ns"
echo "early_late_max_ns = $&early_late_max_ns"
echo "az_pd_v = $&az_pd_v"
.endc
