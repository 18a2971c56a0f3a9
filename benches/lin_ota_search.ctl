*ng_script
* The search of the balance and Rc codes. Needs $lin_full (0 for the short form, 1 for the full),
* $lin_fixed (1 to run the start pair alone, as the short form's mismatch samples do), $lin_sweep
* (1 to run every balance code and every Rc code after the search), $lin_bal_start, $lin_rc_start,
* the code counts and bits, $lin_point, the script that runs one pair, and $lin_measure, which it
* calls. Leaves $lin_bal_best, $lin_rc_best and $lin_im3_best, and prints its own figures.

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
set lin_ref_done = 0

let lin_bal_first = $lin_bal_start
let lin_rc_first = $lin_rc_start
if (lin_bal_first lt 0) or (lin_bal_first ge $lin_bal_codes) or (lin_rc_first lt 0) or (lin_rc_first ge $lin_rc_codes)
  echo lin_ota search error: start codes $lin_bal_start and $lin_rc_start lie outside the ranges
  quit 1
end

* a mismatch sample of the short form keeps the recorded pair
if $lin_fixed eq 1
  let lin_bal = lin_bal_first
  let lin_rc = lin_rc_first
  source $lin_point
end

* short form: the recorded pair and its balance neighbours
if ($lin_full eq 0) and ($lin_fixed eq 0)
  let lin_line_centre = lin_bal_first
  let lin_line_rc = lin_rc_first
  source $lin_root/benches/lin_ota_balance.ctl
end

* full form: a step toward the null of the product phasors, taken from two code steps
if $lin_full eq 1
  source $lin_root/benches/lin_ota_newton.ctl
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
