*ng_script
* Phase margin of lin_ota's CMFB loops as pm_deg: the smaller over the loops that cross unity.
* The deck sets lin_main_crosses and lin_aux_crosses to 0 or 1 from loopgain.ctl, and for a loop
* that crosses lin_main_pm or lin_aux_pm in degrees.

* crossing flags, which must read as 0 or 1
let lin_main_cross = -1
let lin_main_cross = $lin_main_crosses
if lin_main_cross ne 0 and lin_main_cross ne 1
  echo lin_ota error: lin_main_crosses is missing or not 0 or 1
  quit 1
end
let lin_aux_cross = -1
let lin_aux_cross = $lin_aux_crosses
if lin_aux_cross ne 0 and lin_aux_cross ne 1
  echo lin_ota error: lin_aux_crosses is missing or not 0 or 1
  quit 1
end

* margins of the loops that cross
if lin_main_cross eq 1
  let lin_margin_read = 0
  let lin_margin_read = 1 + 0 * $lin_main_pm
  if lin_margin_read eq 0
    echo lin_ota error: the main CMFB loop crosses unity but lin_main_pm is missing or no number
    quit 1
  end
  let lin_main_margin = $lin_main_pm
end
if lin_aux_cross eq 1
  let lin_margin_read = 0
  let lin_margin_read = 1 + 0 * $lin_aux_pm
  if lin_margin_read eq 0
    echo lin_ota error: the aux CMFB loop crosses unity but lin_aux_pm is missing or no number
    quit 1
  end
  let lin_aux_margin = $lin_aux_pm
end

* the smaller of them
if lin_main_cross eq 0 and lin_aux_cross eq 0
  echo lin_ota error: no CMFB loop crosses unity to give a phase margin
  quit 1
end
if lin_main_cross eq 1
  let pm_deg = lin_main_margin
  if lin_aux_cross eq 1
    if lin_aux_margin lt lin_main_margin
      let pm_deg = lin_aux_margin
    end
  end
else
  let pm_deg = lin_aux_margin
end
print pm_deg
