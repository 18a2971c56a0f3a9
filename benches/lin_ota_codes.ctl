*ng_script
* Sets the code sources vrc0... and vbal0... to the vectors lin_rc and lin_bal of the current plot,
* each bit at 0 or VDD. Sources are altered, not parameters, so no reset is needed between runs.

let lin_level_high = @vdd[dc]

let lin_bits_left = lin_rc
let lin_bit = 0
while lin_bit lt $lin_rc_bits
  let lin_level = (lin_bits_left - 2 * floor(lin_bits_left / 2)) * lin_level_high
  alter vrc$&lin_bit dc = $&lin_level
  let lin_bits_left = floor(lin_bits_left / 2)
  let lin_bit = lin_bit + 1
end

let lin_bits_left = lin_bal
let lin_bit = 0
while lin_bit lt $lin_bal_bits
  let lin_level = (lin_bits_left - 2 * floor(lin_bits_left / 2)) * lin_level_high
  alter vbal$&lin_bit dc = $&lin_level
  let lin_bits_left = floor(lin_bits_left / 2)
  let lin_bit = lin_bit + 1
end
