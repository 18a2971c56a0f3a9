*ng_script
* Test stand-in for the two-tone transient of the code search. $stub_shape picks the model of the
* IM3 against the codes, with its least at balance $stub_bal and Rc $stub_rc:
*   1  a V, -90 dBc at the least and 6 dB more per balance code, 2 dB per Rc code
*   2  falling toward Rc code 0, 0.5 dB per code, -90 dBc there
*   3  both product phasors linear in the codes, zero at the least
*   4  flat, -70 dBc at every pair
*   6  a V, $stub_level at the least and 6 dB more per balance code, 1 dB per Rc code

let stub_db = lin_bal - $stub_bal
let stub_dr = lin_rc - $stub_rc
let stub_lre = 0
let stub_lim = 0
let stub_ure = 0
let stub_uim = 0
if $stub_shape eq 1
  let stub_im3 = -90 + 6 * abs(stub_db) + 2 * abs(stub_dr)
end
if $stub_shape eq 2
  let stub_im3 = -90 + 0.5 * lin_rc
end
if $stub_shape eq 3
  let stub_lre = 3e-3 * stub_db + 1e-4 * stub_dr
  let stub_lim = -5e-4 * stub_db + 4e-4 * stub_dr
  let stub_ure = 2.8e-3 * stub_db + 1.2e-4 * stub_dr
  let stub_uim = -4e-4 * stub_db + 4.2e-4 * stub_dr
  let stub_im3 = 20 * log10(sqrt(stub_lre * stub_lre + stub_lim * stub_lim) + 1e-6)
end
if $stub_shape eq 4
  let stub_im3 = -70
end
if $stub_shape eq 6
  let stub_im3 = $stub_level + 6 * abs(stub_db) + abs(stub_dr)
end
set lin_point_im3 = "$&stub_im3"
set lin_point_lower_re = "$&stub_lre"
set lin_point_lower_im = "$&stub_lim"
set lin_point_upper_re = "$&stub_ure"
set lin_point_upper_im = "$&stub_uim"
