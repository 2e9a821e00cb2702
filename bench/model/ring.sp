* sagtic model bench: ring frequency, held vctrl, vreg and ring current per band at the three preset levels
.include ../ring_path.spi

* cycles counts rising edges of i, settle of them are dropped before the frequency is read
* first_guess is a low bound for band 7 at vsel low, the first run, and sets only its stop time
.csparam cycles=12
.csparam settle=5
.csparam first_guess=0.8e9

.control
set num_threads=1
alterparam preset=1
let half = @vdd[dc]/2
* each guess extrapolates from the two slower bands at the same level, a little low
let next_low = 0
let next_mid = 0
let next_high = 0
let slow_low = 0
let slow_mid = 0
let slow_high = 0
let previous = first_guess
foreach band 7 6 5 4 3 2 1 0
  foreach level 0 1 2
    alterparam band = $band
    if $level = 0
      set tag = low
      alterparam select0 = 0
      alterparam select1 = 1
      let guess = first_guess
      if next_low > 0
        let guess = next_low*1.1
      end
      if slow_low > 0
        let guess = 0.97*next_low*next_low/slow_low
      end
    end
    if $level = 1
      set tag = mid
      alterparam select0 = 0
      alterparam select1 = 0
      let guess = previous*1.3
      if next_mid > 0
        let guess = next_mid*1.1
      end
      if slow_mid > 0
        let guess = 0.97*next_mid*next_mid/slow_mid
      end
    end
    if $level = 2
      set tag = high
      alterparam select0 = 1
      alterparam select1 = 0
      let guess = previous*1.15
      if next_high > 0
        let guess = next_high*1.1
      end
      if slow_high > 0
        let guess = 0.97*next_high*next_high/slow_high
      end
    end

    * stop after the cycle count, rerun longer if the guess was fast
    let stop = (cycles + 1)/guess
    let rises = 0
    while rises < cycles
      reset
      tran 1p $&stop 0 2.5p
      let points = length(time)
      let above = v(i) gt half
      let rises = mean(above[1,points-1] gt above[0,points-2])*(points-1)
      let stop = stop*1.5
    end

    * frequency and held levels over the settled cycles
    let first = -1
    let last = -1
    meas tran first when v(i)=$&half rise=$&settle
    meas tran last when v(i)=$&half rise=last
    let counted = rises - settle
    let frequency = counted/(last - first)
    * a failed meas leaves the old value, so the figure is spoiled to make the parser fail
    if first < 0 | last <= first
      set spoil = failed
    else
      set spoil = ""
    end
    meas tran held avg v(vctrl) from=$&first to=$&last
    meas tran drawn avg i(vring) from=$&first to=$&last
    meas tran supply avg v(vreg) from=$&first to=$&last
    echo "ring_hz_b{$band}_{$tag} = $&frequency$spoil"
    echo "vctrl_v_b{$band}_{$tag} = $&held"
    echo "ring_a_b{$band}_{$tag} = $&drawn"
    echo "vreg_v_b{$band}_{$tag} = $&supply"
    echo "cycles_b{$band}_{$tag} = $&counted"

    let previous = frequency
    if $level = 0
      let slow_low = next_low
      let next_low = frequency
    end
    if $level = 1
      let slow_mid = next_mid
      let next_mid = frequency
    end
    if $level = 2
      let slow_high = next_high
      let next_high = frequency
    end
  end
end
rusage time
.endc
