*ng_script
* Full form of the code search, at most 8 transients. Near the null both IM3 phasors (each product
* against the tones) move linearly with the codes, so one balance step and one Rc step from the
* start give their slopes, and a least-squares step on all four real parts points at the null.
* Two such steps are taken from the best pair so far, then its balance and Rc neighbours are run
* while transients remain.

let lin_most = 8
let lin_rc_step = 4

* start and the two slopes
let lin_bal = lin_bal_first
let lin_rc = lin_rc_first
source $lin_point
let lin_base = lin_bal_first * $lin_rc_codes + lin_rc_first

let lin_step_bal = 1
if lin_bal_first ge $lin_bal_codes - 1
  let lin_step_bal = -1
end
let lin_bal = lin_bal_first + lin_step_bal
let lin_rc = lin_rc_first
source $lin_point
let lin_index_bal = lin_bal * $lin_rc_codes + lin_rc

let lin_step_rc = lin_rc_step
if lin_rc_first + lin_rc_step ge $lin_rc_codes
  let lin_step_rc = -lin_rc_step
end
let lin_bal = lin_bal_first
let lin_rc = lin_rc_first + lin_step_rc
source $lin_point
let lin_index_rc = lin_bal * $lin_rc_codes + lin_rc

let lin_slope_bal = vector(4)
let lin_slope_rc = vector(4)
let lin_slope_bal[0] = (lin_lower_re[lin_index_bal] - lin_lower_re[lin_base]) / lin_step_bal
let lin_slope_bal[1] = (lin_lower_im[lin_index_bal] - lin_lower_im[lin_base]) / lin_step_bal
let lin_slope_bal[2] = (lin_upper_re[lin_index_bal] - lin_upper_re[lin_base]) / lin_step_bal
let lin_slope_bal[3] = (lin_upper_im[lin_index_bal] - lin_upper_im[lin_base]) / lin_step_bal
let lin_slope_rc[0] = (lin_lower_re[lin_index_rc] - lin_lower_re[lin_base]) / lin_step_rc
let lin_slope_rc[1] = (lin_lower_im[lin_index_rc] - lin_lower_im[lin_base]) / lin_step_rc
let lin_slope_rc[2] = (lin_upper_re[lin_index_rc] - lin_upper_re[lin_base]) / lin_step_rc
let lin_slope_rc[3] = (lin_upper_im[lin_index_rc] - lin_upper_im[lin_base]) / lin_step_rc
let lin_m11 = mean(lin_slope_bal * lin_slope_bal)
let lin_m12 = mean(lin_slope_bal * lin_slope_rc)
let lin_m22 = mean(lin_slope_rc * lin_slope_rc)
let lin_det = lin_m11 * lin_m22 - lin_m12 * lin_m12

* steps toward the null from the best pair so far
let lin_newton = 0
while (lin_newton lt 2) and (lin_det gt 1e-6 * lin_m11 * lin_m22) and (lin_transients lt lin_most)
  let lin_from = lin_best_bal * $lin_rc_codes + lin_best_rc
  let lin_residue = vector(4)
  let lin_residue[0] = lin_lower_re[lin_from]
  let lin_residue[1] = lin_lower_im[lin_from]
  let lin_residue[2] = lin_upper_re[lin_from]
  let lin_residue[3] = lin_upper_im[lin_from]
  let lin_v1 = -mean(lin_slope_bal * lin_residue)
  let lin_v2 = -mean(lin_slope_rc * lin_residue)
  let lin_move_bal = (lin_v1 * lin_m22 - lin_m12 * lin_v2) / lin_det
  let lin_move_rc = (lin_m11 * lin_v2 - lin_m12 * lin_v1) / lin_det

  let lin_bal = floor(lin_best_bal + lin_move_bal + 0.5)
  let lin_rc = floor(lin_best_rc + lin_move_rc + 0.5)
  if lin_bal lt 0
    let lin_bal = 0
  end
  if lin_bal gt $lin_bal_codes - 1
    let lin_bal = $lin_bal_codes - 1
  end
  if lin_rc lt 0
    let lin_rc = 0
  end
  if lin_rc gt $lin_rc_codes - 1
    let lin_rc = $lin_rc_codes - 1
  end
  if lin_done[lin_bal * $lin_rc_codes + lin_rc] eq 1
    break
  end
  source $lin_point
  let lin_newton = lin_newton + 1
end

* neighbours of the best pair, balance first
let lin_round = 0
while (lin_round lt 4) and (lin_transients lt lin_most)
  let lin_bal = lin_best_bal
  let lin_rc = lin_best_rc
  if lin_round eq 0
    let lin_bal = lin_best_bal - 1
  end
  if lin_round eq 1
    let lin_bal = lin_best_bal + 1
  end
  if lin_round eq 2
    let lin_rc = lin_best_rc - 1
  end
  if lin_round eq 3
    let lin_rc = lin_best_rc + 1
  end
  if (lin_bal ge 0) and (lin_bal lt $lin_bal_codes) and (lin_rc ge 0) and (lin_rc lt $lin_rc_codes)
    source $lin_point
  end
  let lin_round = lin_round + 1
end
