* sagtic regulator-and-ring tuning per band at both ends of the vctrl window
.include ring_path.spi
* 100 Gohm from every node to ground, 7 pA at the rail. without it the operating point of band 2
* at tt and -40 C stops in gmin and source stepping, with the stage devices split for mismatch
.option rshunt=1e11

* each run pauses at every crossing of vdd/2 on v(i) and ends at the sixth rising edge, and the
* frequency is read over rising edges 3 to 6. The list caps each run at seven periods of 0.85 of the
* slowest frequency that its band reaches at that end of the window at any corner and temperature
* (ss and -40 C at the low end, ss and 125 C at the high end). A run that reaches its cap with fewer
* than six rising edges prints no frequency, and the post script fails on the missing band.
* The first pause waits for t > 0, because a pause at the operating point leaves time a scalar that
* the loop cannot index. resume must never follow a run that reached its cap, because with no run
* paused it starts the deck's own .tran afresh
.control
set num_threads=1
let half = @vdd[dc]/2
set half = $&half
set code = 0
foreach longest 5.99e-9 7.78e-9 9.65e-9 11.58e-9 13.54e-9 15.54e-9 17.56e-9 19.61e-9
  alterparam band = $code
  alterparam vtune = 0.28
  reset
  set rises = 0
  delete all
  stop when v(i) lt $half when time gt 0
  tran 1p $longest 0 2.5p
  while $rises < 6
    if time[length(time)-1] gt $longest*0.999999
      break
    end
    let above = v(i)[length(time)-1] gt half
    delete all
    if above
      stop when v(i) lt $half
    else
      stop when v(i) gt $half
    end
    resume
    if above = 0
      if time[length(time)-1] lt $longest*0.999999
        let next = $rises + 1
        set rises = $&next
      end
    end
  end
  delete all
  if $rises = 6
    meas tran first when v(i)=$half rise=3
    meas tran last when v(i)=$half rise=6
    let frequency = 3/(last-first)
    echo "flow$code = $&frequency"
  else
    echo "band $code at the low end gave $rises rising edges"
  end
  let next = $code + 1
  set code = $&next
end
set code = 0
foreach longest 1.73e-9 2.15e-9 2.62e-9 3.13e-9 3.65e-9 4.19e-9 4.73e-9 5.28e-9
  alterparam band = $code
  alterparam vtune = 0.46
  reset
  set rises = 0
  delete all
  stop when v(i) lt $half when time gt 0
  tran 1p $longest 0 2.5p
  while $rises < 6
    if time[length(time)-1] gt $longest*0.999999
      break
    end
    let above = v(i)[length(time)-1] gt half
    delete all
    if above
      stop when v(i) lt $half
    else
      stop when v(i) gt $half
    end
    resume
    if above = 0
      if time[length(time)-1] lt $longest*0.999999
        let next = $rises + 1
        set rises = $&next
      end
    end
  end
  delete all
  if $rises = 6
    meas tran first when v(i)=$half rise=3
    meas tran last when v(i)=$half rise=6
    let frequency = 3/(last-first)
    echo "fhigh$code = $&frequency"
  else
    echo "band $code at the high end gave $rises rising edges"
  end
  let next = $code + 1
  set code = $&next
end
.endc
