*ng_script
* ----------------------------------------------------------------------
* ring_phase.ctl    ring periods between two instants from ph0
* ----------------------------------------------------------------------
* Expects: the tran run with v(ph0) saved, threshold, t_start, t_end.
* Leaves: periods, the ring's phase advance in periods from t_start to t_end.

if t_end <= t_start
  echo "ring_phase: the window ends before it starts"
  quit 1
end

let above = v(ph0) gt threshold
let points = length(above)
let last = points - 1
let before = points - 2
let rises = above[1,$&last] - above[0,$&before]
let later = time[1,$&last]
let counted = (later gt t_start) * (later le t_end) * (rises gt 0.5)
let whole = mean(counted) * length(counted)

* Fraction of a period since the last rise, from the next two rises
let t_next1_start = -1
let t_next2_start = -1
let t_next1_end = -1
let t_next2_end = -1
meas tran t_next1_start when v(ph0)=$&threshold rise=1 td=$&t_start
meas tran t_next2_start when v(ph0)=$&threshold rise=2 td=$&t_start
meas tran t_next1_end when v(ph0)=$&threshold rise=1 td=$&t_end
meas tran t_next2_end when v(ph0)=$&threshold rise=2 td=$&t_end
if t_next2_start < 0 or t_next2_end < 0
  echo "ring_phase: fewer than two ph0 rises after an instant"
  quit 1
end
let fraction_start = 1 - (t_next1_start - t_start) / (t_next2_start - t_next1_start)
let fraction_end   = 1 - (t_next1_end - t_end) / (t_next2_end - t_next1_end)
let periods = whole + fraction_end - fraction_start
