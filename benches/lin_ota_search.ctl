*ng_script
* The search of the codes. Needs $lin_mode (0 runs the start pair alone, 1 the short form, 2 the
* full form's Rc search at the start's balance code, 3 the search over both codes), $lin_sweep (1
* to run every balance code and every Rc code after the search), $lin_bal_start, $lin_rc_start, the
* code counts and bits, $lin_ref_im3, the binding rows' $lin_im3_most and $lin_gain_least, and
* $lin_point, the script that runs one pair, with $lin_measure, which it calls. Leaves
* $lin_bal_best, $lin_rc_best and $lin_im3_best, and prints its own figures.

* the search's own plot
setplot new
set lin_home = $curplot
let lin_pairs = $lin_bal_codes * $lin_rc_codes
let lin_done = vector(lin_pairs) * 0
let lin_im3_table = vector(lin_pairs) * 0
let lin_lower_re = vector(lin_pairs) * 0
let lin_lower_im = vector(lin_pairs) * 0
let lin_upper_re = vector(lin_pairs) * 0
let lin_upper_im = vector(lin_pairs) * 0
let lin_transients = 0
let lin_best_im3 = 1e9
let lin_best_bal = -1
let lin_best_rc = -1
let lin_bal_first = $lin_bal_start
let lin_rc_first = $lin_rc_start
if (lin_bal_first lt 0) or (lin_bal_first ge $lin_bal_codes) or (lin_rc_first lt 0) or (lin_rc_first ge $lin_rc_codes)
  echo lin_ota search error: start codes $lin_bal_start and $lin_rc_start lie outside the ranges
  quit 1
end

* the start pair alone
if $lin_mode eq 0
  let lin_bal = lin_bal_first
  let lin_rc = lin_rc_first
  source $lin_point
end

* short form: the start pair, which stands where it meets every binding row, else its Rc
* neighbours and the bisection toward the falling side
if $lin_mode eq 1
  let lin_bal = lin_bal_first
  let lin_rc = lin_rc_first
  source $lin_point
  let lin_meets = (lin_best_im3 le ($lin_im3_most)) and ((($lin_ref_im3) - lin_best_im3) ge ($lin_gain_least))
  echo "recorded_pair_only = $&lin_meets"
  if lin_meets eq 1
    echo lin_ota search: the recorded pair meets every binding row, so its IM3 stands, an upper bound of the best Rc code's
  else
    let lin_line_centre = lin_rc_first
    let lin_line_bal = lin_bal_first
    source $lin_root/benches/lin_ota_rc_line.ctl
  end
end

* full form's Rc search at the start's balance code
if $lin_mode eq 2
  let lin_line_bal = lin_bal_first
  source $lin_root/benches/lin_ota_rc_full.ctl
end

* both codes: a step toward the null of the product phasors, every balance code at the best Rc
* code, then the Rc search at the best balance code
if $lin_mode eq 3
  source $lin_root/benches/lin_ota_newton.ctl
  let lin_line_rc = lin_best_rc
  let lin_bal = 0
  while lin_bal lt $lin_bal_codes
    let lin_rc = lin_line_rc
    source $lin_point
    let lin_bal = lin_bal + 1
  end
  let lin_line_bal = lin_best_bal
  source $lin_root/benches/lin_ota_rc_full.ctl
end

if lin_best_bal lt 0
  echo lin_ota search error: the search ran no transient
  quit 1
end
echo "search_transients = $&lin_transients"
echo "search_bal = $&lin_best_bal"
echo "search_rc = $&lin_best_rc"
echo "search_im3_dbc = $&lin_best_im3"

* every code on both lines through the search's pair
if $lin_sweep eq 1
  let lin_line_bal = lin_best_bal
  let lin_line_rc = lin_best_rc
  let lin_bal = 0
  while lin_bal lt $lin_bal_codes
    let lin_rc = lin_line_rc
    source $lin_point
    let lin_bal = lin_bal + 1
  end
  let lin_rc = 0
  while lin_rc lt $lin_rc_codes
    let lin_bal = lin_line_bal
    source $lin_point
    let lin_rc = lin_rc + 1
  end
end

* results, and a word where the best lies at a range's end
set lin_bal_best = "$&lin_best_bal"
set lin_rc_best = "$&lin_best_rc"
set lin_im3_best = "$&lin_best_im3"
let lin_bal_end = (lin_best_bal eq 0) or (lin_best_bal eq $lin_bal_codes - 1)
let lin_rc_end = (lin_best_rc eq 0) or (lin_best_rc eq $lin_rc_codes - 1)
echo "bal_at_end = $&lin_bal_end"
echo "rc_at_end = $&lin_rc_end"
if lin_bal_end eq 1
  echo lin_ota search: the best balance code $lin_bal_best is the end of its range
end
if lin_rc_end eq 1
  echo lin_ota search: the best Rc code $lin_rc_best is the end of its range
end
echo "transients = $&lin_transients"
