*ng_script
* ----------------------------------------------------------------------
* worst_error.ctl    signed error of largest magnitude in a vector
* ----------------------------------------------------------------------
* Expects: the vector errors. Leaves: worst (signed) and worst_index, the
* first of equal magnitudes.

let error_count = 0
let error_count = length(errors)
if error_count < 1
  echo "worst_error: no errors to judge"
  quit 1
end
let worst = errors[0]
let worst_index = 0
let k = 1
while k < error_count
  if abs(errors[k]) > abs(worst)
    let worst = errors[k]
    let worst_index = k
  end
  let k = k + 1
end
