*ng_script
* Rc codes around lin_line_centre at the balance code lin_line_bal, from the search's own plot: the
* centre and its two neighbours, then, when the least lies at a neighbour, the range's end code on
* that side and at most three bisections of the bracket around the least. The end code is always
* run, because a search cut short of it would make a fault look caught. A later code must be
* strictly better to take the place of an earlier one, so the centre wins a tie.

let lin_line_best = lin_line_centre
let lin_line_best_im3 = 1e9

* centre, then the lower and the upper neighbour
foreach lin_offset 0 -1 1
  let lin_rc = lin_line_centre + $lin_offset
  let lin_bal = lin_line_bal
  if (lin_rc ge 0) and (lin_rc lt $lin_rc_codes)
    source $lin_point
    if lin_im3 lt lin_line_best_im3
      let lin_line_best_im3 = lin_im3
      let lin_line_best = lin_rc
    end
  end
end

* toward the falling side
let lin_falling = lin_line_best - lin_line_centre
let lin_far = $lin_rc_codes - 1
if lin_falling lt 0
  let lin_far = 0
end
if (lin_falling ne 0) and (lin_line_best ne lin_far)
  let lin_rc = lin_far
  let lin_bal = lin_line_bal
  source $lin_point
  if lin_im3 lt lin_line_best_im3
    let lin_line_best_im3 = lin_im3
    let lin_line_best = lin_rc
  end

  let lin_extra = 1
  while lin_extra lt 4
    * nearest codes already run on either side of the least
    let lin_left = -1
    let lin_code = lin_line_best - 1
    while lin_code ge 0
      if lin_done[lin_line_bal * $lin_rc_codes + lin_code] eq 1
        let lin_left = lin_code
        break
      end
      let lin_code = lin_code - 1
    end
    let lin_right = -1
    let lin_code = lin_line_best + 1
    while lin_code lt $lin_rc_codes
      if lin_done[lin_line_bal * $lin_rc_codes + lin_code] eq 1
        let lin_right = lin_code
        break
      end
      let lin_code = lin_code + 1
    end

    * the wider gap, the falling side on a tie
    let lin_gap_left = 0
    if lin_left ge 0
      let lin_gap_left = lin_line_best - lin_left
    end
    let lin_gap_right = 0
    if lin_right ge 0
      let lin_gap_right = lin_right - lin_line_best
    end
    if (lin_gap_left le 1) and (lin_gap_right le 1)
      break
    end
    let lin_rc = floor((lin_line_best + lin_right) / 2)
    if (lin_gap_left gt lin_gap_right) or ((lin_gap_left eq lin_gap_right) and (lin_falling lt 0))
      let lin_rc = floor((lin_line_best + lin_left + 1) / 2)
    end

    let lin_bal = lin_line_bal
    source $lin_point
    if lin_im3 lt lin_line_best_im3
      let lin_line_best_im3 = lin_im3
      let lin_line_best = lin_rc
    end
    let lin_extra = lin_extra + 1
  end
end
