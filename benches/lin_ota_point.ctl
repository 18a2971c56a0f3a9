*ng_script
* One pair of the code search, from the search's own plot: the pair lin_bal, lin_rc is measured once
* by $lin_measure, tabled, printed under its own name, and kept as the best when it is strictly
* better than every pair before it.

let lin_index = lin_bal * $lin_rc_codes + lin_rc
if lin_done[lin_index] eq 0
  source $lin_measure
  let lin_transients = lin_transients + 1
  let lin_done[lin_index] = 1
  let lin_im3_table[lin_index] = $lin_point_im3
  let lin_lower_re[lin_index] = $lin_point_lower_re
  let lin_lower_im[lin_index] = $lin_point_lower_im
  let lin_upper_re[lin_index] = $lin_point_upper_re
  let lin_upper_im[lin_index] = $lin_point_upper_im
  echo "im3_b{$&lin_bal}_r{$&lin_rc} = $lin_point_im3"
end
let lin_im3 = lin_im3_table[lin_index]

if lin_im3 lt lin_best_im3
  let lin_best_im3 = lin_im3
  let lin_best_bal = lin_bal
  let lin_best_rc = lin_rc
end
