*ng_script
* ----------------------------------------------------------------------
* ring_steps.ctl    ring steps between sample instants, all ten phases
* ----------------------------------------------------------------------
* Expects: the tran run with v(ph0) .. v(ph9) saved, threshold, and the
* vector instants (increasing sample times).
* Leaves: steps, the rising phase crossings from instants[0] to each
* instant, so steps[0] = 0.

let instant_count = 0
let instant_count = length(instants)
if instant_count < 2
  echo "ring_steps: fewer than two instants"
  quit 1
end
let k = 1
while k < instant_count
  if instants[k] <= instants[k - 1]
    echo "ring_steps: the instants do not increase"
    quit 1
  end
  let k = k + 1
end

let points = length(time)
let last = points - 1
let before = points - 2
let t_low = time[0,$&before]
let t_high = time[1,$&last]
if instants[0] < t_low[0] or instants[instant_count - 1] > t_high[length(t_high) - 1]
  echo "ring_steps: an instant lies outside the run"
  quit 1
end

* Crossing instants by linear interpolation; points without a rising
* crossing are parked at -1, before any instant. A phase that is missing
* or stuck shows as a phase with fewer rises than the others.
let steps = vector(instant_count) * 0
let rises = vector(10) * 0
foreach phase 0 1 2 3 4 5 6 7 8 9
  let level = time * 0 - 1
  let level = v(ph$phase)
  let v_low = level[0,$&before]
  let v_high = level[1,$&last]
  let rising = (v_low le threshold) * (v_high gt threshold)
  let slope = v_high - v_low + (1 - rising)
  let crossing = t_low + (threshold - v_low) / slope * (t_high - t_low)
  let crossing = rising * crossing - (1 - rising)
  let k = 1
  while k < instant_count
    let inside = (crossing gt instants[0]) * (crossing le instants[k])
    let steps[k] = steps[k] + mean(inside) * length(inside)
    let k = k + 1
  end
  let rises[$phase] = mean(inside) * length(inside)
end
let steps = floor(steps + 0.5)

let rises_least = vecmin(rises)
let rises_most = vecmax(rises)
if rises_least < 1 or rises_most - rises_least > 1.5
  echo "ring_steps: the phases do not rise alike ($&rises_least to $&rises_most rises)"
  quit 1
end
