* sagtic regulator-and-ring tuning per band at both ends of the vctrl window
.include ring_path.spi
* 100 Gohm from every node to ground, 7 pA at the rail. without it the operating point of band 2
* at tt and -40 C stops in gmin and source stepping, with the stage devices split for mismatch
.option rshunt=1e11

* each run stops after eight periods of 0.8 of the frequency that the band before it reached, since
* each band runs 10 to 23% slower than the one before. The list gives the longest
* stop of each band, seven periods of 0.85 of the slowest frequency that it reaches at that end of the
* window at any corner and temperature (ss and -40 C at the low end, ss and 125 C at the high end); it
* serves the first band, caps the others, and reruns a band whose run gave fewer than seven rising
* edges. The frequency is read over periods 3 to 6
.control
set num_threads=1
let half = @vdd[dc]/2
set half = $&half
let halfway = @vdd[dc]/2
set code = 0
set previous = 0
foreach longest 5.99e-9 7.78e-9 9.65e-9 11.58e-9 13.54e-9 15.54e-9 17.56e-9 19.61e-9
  alterparam band = $code
  alterparam vtune = 0.28
  let stop = $longest
  if $previous > 0
    let stop = 8/(0.8*$previous)
  end
  if stop > $longest
    let stop = $longest
  end
  set stop = $&stop
  set tries = 0
  set rises = 0
  while $rises < 7
    if $tries > 1
      break
    end
    reset
    tran 1p $stop 0 2.5p
    let points = length(time)
    let above = v(i) gt halfway
    let rising = mean(above[1,points-1] gt above[0,points-2])*(points-1)
    set rises = $&rising
    set stop = $longest
    let next = $tries + 1
    set tries = $&next
  end
  meas tran first when v(i)=$half rise=3
  meas tran last when v(i)=$half rise=6
  let frequency = 3/(last-first)
  echo "flow$code = $&frequency"
  set previous = $&frequency
  let next = $code + 1
  set code = $&next
end
set code = 0
set previous = 0
foreach longest 1.73e-9 2.15e-9 2.62e-9 3.13e-9 3.65e-9 4.19e-9 4.73e-9 5.28e-9
  alterparam band = $code
  alterparam vtune = 0.46
  let stop = $longest
  if $previous > 0
    let stop = 8/(0.8*$previous)
  end
  if stop > $longest
    let stop = $longest
  end
  set stop = $&stop
  set tries = 0
  set rises = 0
  while $rises < 7
    if $tries > 1
      break
    end
    reset
    tran 1p $stop 0 2.5p
    let points = length(time)
    let above = v(i) gt halfway
    let rising = mean(above[1,points-1] gt above[0,points-2])*(points-1)
    set rises = $&rising
    set stop = $longest
    let next = $tries + 1
    set tries = $&next
  end
  meas tran first when v(i)=$half rise=3
  meas tran last when v(i)=$half rise=6
  let frequency = 3/(last-first)
  echo "fhigh$code = $&frequency"
  set previous = $&frequency
  let next = $code + 1
  set code = $&next
end
.endc
