*ng_script
* ----------------------------------------------------------------------
* readout.ctl    reads one conversion from the macro's output pins
* ----------------------------------------------------------------------
* Expects: the tran run, vdd_logic (logic high level), conversion (which done pulse).
* Leaves: t_done, code, temp_c, n1, n2, n3, error_flag.

let threshold = vdd_logic / 2
let cycle_ref = 62.5e-9

* A failed measure keeps its old value, so a missing pulse is caught by its sentinel.
let t_done = -1
meas tran t_done when v(done)=$&threshold rise=$conversion
let t_result = t_done + 0.5 * cycle_ref
let t_end = time[length(time) - 1]
if t_done < 0
  echo "readout: no done pulse number $conversion"
  quit 1
end
if t_result > t_end
  echo "readout: the run ends before conversion $conversion can be read"
  quit 1
end
if t_done - 84 * cycle_ref < 0
  echo "readout: conversion $conversion started before the run"
  quit 1
end

* Temperature code, two's complement in 1/16 C
let code = 0
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12
  meas tran temp_bit$k find v(temp$k) at=$&t_result
  let code = code + (temp_bit$k gt threshold) * 2^$k
end
let code = code - (temp_bit12 gt threshold) * 2^13
let temp_c = code / 16

meas tran error_level find v(error) at=$&t_result
let error_flag = error_level gt threshold

* Counts of the three windows, held on the count pins in turn
let t_n1 = t_done - 84 * cycle_ref
let t_n2 = t_done - 36 * cycle_ref
let n1 = 0
let n2 = 0
let n3 = 0
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13
  meas tran n1_bit$k find v(count$k) at=$&t_n1
  meas tran n2_bit$k find v(count$k) at=$&t_n2
  meas tran n3_bit$k find v(count$k) at=$&t_result
  let n1 = n1 + (n1_bit$k gt threshold) * 2^$k
  let n2 = n2 + (n2_bit$k gt threshold) * 2^$k
  let n3 = n3 + (n3_bit$k gt threshold) * 2^$k
end
