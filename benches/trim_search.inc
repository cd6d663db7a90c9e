* dc trim search
* the logic's msb-first steps, each bit decided from the operating point of n2 against vref,
* then calibration is released for the bench's own analysis
.control
set trim_code = 0
set weight = 32
foreach bit 5 4 3 2 1 0
  alterparam d$bit = 1
  reset
  op
  if v(xdut.xcore.n2) > v(vref)
    let sum = $trim_code + $weight
    set trim_code = "$&sum"
  else
    alterparam d$bit = 0
  end
  let half = $weight / 2
  set weight = "$&half"
end
alterparam calv = 0
reset
.endc
