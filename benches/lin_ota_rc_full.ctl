*ng_script
* Rc search of the full form at the balance code lin_line_bal, from the search's own plot: every
* eighth code and the last, then the least's neighbours at four, two and one code. A later code must
* be strictly better to take the place of an earlier one.

let lin_line_best = -1
let lin_line_best_im3 = 1e9

* the grid
let lin_rc = 0
while lin_rc lt $lin_rc_codes + 7
  if lin_rc gt $lin_rc_codes - 1
    let lin_rc = $lin_rc_codes - 1
  end
  let lin_bal = lin_line_bal
  source $lin_point
  if lin_im3 lt lin_line_best_im3
    let lin_line_best_im3 = lin_im3
    let lin_line_best = lin_rc
  end
  let lin_rc = lin_rc + 8
end

* closer in around the least
foreach lin_span 4 2 1
  let lin_centre = lin_line_best
  foreach lin_side -1 1
    let lin_rc = lin_centre + $lin_side * $lin_span
    let lin_bal = lin_line_bal
    if (lin_rc ge 0) and (lin_rc lt $lin_rc_codes)
      source $lin_point
      if lin_im3 lt lin_line_best_im3
        let lin_line_best_im3 = lin_im3
        let lin_line_best = lin_rc
      end
    end
  end
end
