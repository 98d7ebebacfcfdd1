* zarwatt trim for the DC benches: the code that best nulls the offset read at zero input, as the start-up search would
.control
op
let offset = i(vmeas)
let trimmed = 32 - floor(offset/40e-9 + 0.5)
if trimmed > 63
  let trimmed = 63
end
if trimmed < 0
  let trimmed = 0
end
set trimmed = "$&trimmed"
echo "trim_code = $trimmed"
alterparam code=$trimmed
reset
.endc
