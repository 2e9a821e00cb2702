* sagtic regulator-and-ring tuning per band at both ends of the vctrl window
.include ring_path.spi

* each run stops after seven periods of the slowest frequency that its band reaches at that end of
* the window at any corner and temperature (0.55 of the typical figure), and the frequency is read
* over periods 3 to 6
.control
set num_threads=1
let half = @vdd[dc]/2
set half = $&half
set code = 0
foreach stop 3.94n 4.64n 5.41n 6.46n 7.72n 9.26n 10.94n 12.55n
  alterparam band = $code
  alterparam vtune = 0.28
  reset
  tran 1p $stop 0 2.5p
  meas tran first when v(i)=$half rise=3
  meas tran last when v(i)=$half rise=6
  let frequency = 3/(last-first)
  echo "flow$code = $&frequency"
  let next = $code + 1
  set code = $&next
end
set code = 0
foreach stop 2.26n 2.54n 2.96n 3.38n 3.94n 4.57n 5.20n 5.83n
  alterparam band = $code
  alterparam vtune = 0.46
  reset
  tran 1p $stop 0 2.5p
  meas tran first when v(i)=$half rise=3
  meas tran last when v(i)=$half rise=6
  let frequency = 3/(last-first)
  echo "fhigh$code = $&frequency"
  let next = $code + 1
  set code = $&next
end
.endc
