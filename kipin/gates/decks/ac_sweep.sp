* window $window: $npoints bias points from $vstart V in steps of $vstep V
let ac_bias = vector($npoints) * $vstep + $vstart
let ac_n = 0
while ac_n < $npoints
  let ac_vb = ac_bias[ac_n]
  alter vbias dc = $$&ac_vb
  op
  wrdata $opfile $opvectors
  ac dec 1 $fstart $fstop
  wrdata $acfile $acvectors
  destroy all
  let ac_n = ac_n + 1
end
