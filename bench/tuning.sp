* sagtic regulator-and-ring tuning per band at both ends of the vctrl window
.include ring_path.spi

.control
set num_threads=1
let half = @vdd[dc]/2
foreach code 0 1 2 3 4 5 6 7
  alterparam band = $code
  alterparam vtune = 0.28
  reset
  run
  meas tran first when v(i)=$&half rise=4
  meas tran last when v(i)=$&half rise=8
  let frequency = 4/(last-first)
  echo "flow$code = $&frequency"
  alterparam vtune = 0.46
  reset
  run
  meas tran first when v(i)=$&half rise=4
  meas tran last when v(i)=$&half rise=8
  let frequency = 4/(last-first)
  echo "fhigh$code = $&frequency"
end
.endc
