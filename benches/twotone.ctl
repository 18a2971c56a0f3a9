*ng_script
* Run `tran 0.9765625n 1.4990234375u 0.5u` with nodes outp and outn first, then source this file.
* It sets $twotone_im3_dbc (larger IM3 product over the smaller tone), $twotone_im3_sign (the
* product's sign against the tones) and returns to the caller's plot, or quits with status 1.
* Another output pair is measured by setting twotone_p and twotone_n, other tones by setting
* twotone_low_bin, twotone_high_bin and twotone_floor_bins (a list), and another floor limit by
* setting twotone_floor_db (dB below the smaller tone), all unset on return.

* output nodes
if $?twotone_p
  set twotone_pos = $twotone_p
  unset twotone_p
else
  set twotone_pos = outp
end
if $?twotone_n
  set twotone_neg = $twotone_n
  unset twotone_n
else
  set twotone_neg = outn
end

* tone bins, 10 and 11 MHz unless the caller moves them
if $?twotone_low_bin
  set twotone_at_low = $twotone_low_bin
  unset twotone_low_bin
else
  set twotone_at_low = 10
end
if $?twotone_high_bin
  set twotone_at_high = $twotone_high_bin
  unset twotone_high_bin
else
  set twotone_at_high = 11
end
if $?twotone_floor_bins
  set twotone_floors = ( $twotone_floor_bins )
  unset twotone_floor_bins
else
  if $twotone_at_low ne 10 or $twotone_at_high ne 11
    echo twotone error: tone bins $twotone_at_low and $twotone_at_high need floor bins in twotone_floor_bins
    quit 1
  end
  set twotone_floors = ( 5 6 15 16 )
end

* Both products must lie on bins of their own between DC and the last bin below Nyquist (511).
let twotone_low_k = $twotone_at_low
let twotone_high_k = $twotone_at_high
let twotone_lower_k = 2 * twotone_low_k - twotone_high_k
let twotone_upper_k = 2 * twotone_high_k - twotone_low_k
let twotone_bins_ok = 0
let twotone_bins_ok = floor(twotone_low_k) eq twotone_low_k and floor(twotone_high_k) eq twotone_high_k and twotone_low_k lt twotone_high_k
if twotone_bins_ok eq 0
  echo twotone error: tone bins $twotone_at_low and $twotone_at_high must be whole numbers with the lower one first
  quit 1
end
if twotone_lower_k lt 1
  echo twotone error: the lower product of tone bins $twotone_at_low and $twotone_at_high lies at bin $&twotone_lower_k and must lie at bin 1 or above
  quit 1
end
if twotone_upper_k gt 511
  echo twotone error: the upper product of tone bins $twotone_at_low and $twotone_at_high lies at bin $&twotone_upper_k and must lie at bin 511 or below
  quit 1
end
set twotone_at_lower = "$&twotone_lower_k"
set twotone_at_upper = "$&twotone_upper_k"
foreach twotone_bin $twotone_floors
  let twotone_floor_k = $twotone_bin
  let twotone_bins_ok = 0
  let twotone_bins_ok = floor(twotone_floor_k) eq twotone_floor_k and twotone_floor_k ge 1 and twotone_floor_k le 511
  if twotone_bins_ok eq 0
    echo twotone error: floor bin $twotone_bin is not a whole bin from 1 to 511
    quit 1
  end
  let twotone_bins_ok = twotone_floor_k ne twotone_lower_k and twotone_floor_k ne twotone_low_k and twotone_floor_k ne twotone_high_k and twotone_floor_k ne twotone_upper_k
  if twotone_bins_ok eq 0
    echo twotone error: floor bin $twotone_bin is a tone or product bin
    quit 1
  end
end
unlet twotone_bins_ok twotone_floor_k twotone_low_k twotone_high_k twotone_lower_k twotone_upper_k

* floor limit
if $?twotone_floor_db
  set twotone_floor_below = $twotone_floor_db
  unset twotone_floor_db
  let twotone_floor_most = 0
  let twotone_floor_most = $twotone_floor_below
  if twotone_floor_most lt 0
    echo twotone error: the floor limit of $twotone_floor_below dB below the tone is negative
    quit 1
  end
  let twotone_floor_most = 10^(-twotone_floor_most / 20)
  set twotone_floor_ratio = "$&twotone_floor_most"
  unlet twotone_floor_most
else
  set twotone_floor_below = 100
  set twotone_floor_ratio = 1e-5
end

* inputs present
let twotone_have = 0
let twotone_have = length(time) gt 1 and length(v($twotone_pos)) eq length(time) and length(v($twotone_neg)) eq length(time)
if twotone_have eq 0
  echo twotone error: the current plot holds no transient of v($twotone_pos) and v($twotone_neg)
  quit 1
end
unlet twotone_have
set twotone_caller = $curplot

* uniform window
linearize v($twotone_pos) v($twotone_neg)
set twotone_linear = $curplot
let twotone_samples = length(time)
let twotone_step = time[1] - time[0]

* Linearize extends an aborted run to tstop from its last point, so we check that the raw run
* reaches the end of the window.
let twotone_covered = 0
let twotone_covered = {$twotone_caller}.time[length({$twotone_caller}.time) - 1] gt time[length(time) - 1] - 1e-3 * twotone_step
if twotone_covered eq 0
  echo twotone error: the transient stops before the end of the sampling window
  quit 1
end

if twotone_samples ne 1024
  echo twotone error: the window holds $&twotone_samples samples where fft needs 1024 to run unpadded
  quit 1
end

* bin k of the 1024-point transform lies at k / (1024 * step), within 1 ppm of k MHz
foreach twotone_bin $twotone_at_lower $twotone_at_low $twotone_at_high $twotone_at_upper
  let twotone_on_bin = 0
  let twotone_on_bin = abs($twotone_bin / (1024 * twotone_step) - $twotone_bin * 1e6) lt 1e-6 * $twotone_bin * 1e6
  if twotone_on_bin eq 0
    let twotone_bin_mhz = $twotone_bin / (1024 * twotone_step) / 1e6
    echo twotone error: bin $twotone_bin lies at $&twotone_bin_mhz MHz instead of $twotone_bin MHz
    quit 1
  end
end

* spectrum
let twotone_diff = v($twotone_pos) - v($twotone_neg)
set specwindow = none
fft twotone_diff
set twotone_spectrum = $curplot
let twotone_bins = length(twotone_diff)
if twotone_bins ne 513
  echo twotone error: the transform has $&twotone_bins bins where 1024 samples give 513
  quit 1
end
let twotone_mag = mag(twotone_diff)

* tones and products
let twotone_tone10 = twotone_mag[$twotone_at_low]
let twotone_tone11 = twotone_mag[$twotone_at_high]
let twotone_lower = twotone_mag[$twotone_at_lower]
let twotone_upper = twotone_mag[$twotone_at_upper]

let twotone_tone = twotone_tone10
if twotone_tone11 lt twotone_tone10
  let twotone_tone = twotone_tone11
end
let twotone_product = twotone_lower
if twotone_upper gt twotone_lower
  let twotone_product = twotone_upper
end

* leakage floor
* No two-tone product below ninth order lands on 5, 6, 15 or 16 MHz, so these bins hold only leakage
* and settling. Leakage falls as 1/distance, and the product bins one bin from a tone pick up about
* 14 dB more than these. A floor 100 dB under the tone keeps a -58 dBc product within 0.4 dB.
* A caller that moves the tones picks floor bins by the same rule. A caller whose circuit fills
* these bins with products of its own may lower the limit, and must then show the window clean
* in another way.
let twotone_floor = 0
foreach twotone_bin $twotone_floors
  if twotone_mag[$twotone_bin] gt twotone_floor
    let twotone_floor = twotone_mag[$twotone_bin]
  end
end
let twotone_clean = 0
let twotone_clean = twotone_floor lt $twotone_floor_ratio * twotone_tone
if twotone_clean eq 0
  echo twotone error: leakage of $&twotone_floor V in an empty bin is not $twotone_floor_below dB below the $&twotone_tone V tone
  quit 1
end

* sign of the picked product against the tones
* For a memoryless path X9*X11/X10^2 and X12*X10/X11^2 (at the default bins) are real, with the
* sign of a3/a1 whatever the path's delay and polarity. The angle off the real axis tells how far
* memory blurs the sign.
let twotone_ratio_lower = twotone_diff[$twotone_at_lower] * twotone_diff[$twotone_at_high] / (twotone_diff[$twotone_at_low] * twotone_diff[$twotone_at_low])
let twotone_ratio_upper = twotone_diff[$twotone_at_upper] * twotone_diff[$twotone_at_low] / (twotone_diff[$twotone_at_high] * twotone_diff[$twotone_at_high])
let twotone_ratio = twotone_ratio_lower
if twotone_upper gt twotone_lower
  let twotone_ratio = twotone_ratio_upper
end
let twotone_sign = 1
if real(twotone_ratio) lt 0
  let twotone_sign = -1
end
let twotone_angle = abs(ph(twotone_ratio)) * 180 / pi
if twotone_angle gt 90
  let twotone_angle = 180 - twotone_angle
end

* results
* db() fails on an exact zero, which an ideal circuit can leave in a bin, so 1e-20 (-400 dB) is added.
let twotone_im3 = db(twotone_product / twotone_tone + 1e-20)
let twotone_lower_db = db(twotone_lower / twotone_tone + 1e-20)
let twotone_upper_db = db(twotone_upper / twotone_tone + 1e-20)
let twotone_floor_db = db(twotone_floor / twotone_tone + 1e-20)
set twotone_im3_dbc = "$&twotone_im3"
set twotone_lower_dbc = "$&twotone_lower_db"
set twotone_upper_dbc = "$&twotone_upper_db"
set twotone_floor_dbc = "$&twotone_floor_db"
set twotone_tone10_v = "$&twotone_tone10"
set twotone_tone11_v = "$&twotone_tone11"
set twotone_im3_sign = "$&twotone_sign"
set twotone_im3_angle_deg = "$&twotone_angle"

* both products as phasors against the tones, for a search that steps toward the null
let twotone_parts = real(twotone_ratio_lower)
set twotone_lower_re = "$&twotone_parts"
let twotone_parts = imag(twotone_ratio_lower)
set twotone_lower_im = "$&twotone_parts"
let twotone_parts = real(twotone_ratio_upper)
set twotone_upper_re = "$&twotone_parts"
let twotone_parts = imag(twotone_ratio_upper)
set twotone_upper_im = "$&twotone_parts"

* back to the caller
setplot $twotone_caller
destroy $twotone_linear $twotone_spectrum
