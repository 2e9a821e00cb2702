* sagtic model bench: ring frequency, held vctrl, vreg and ring current of one band at one preset level
.include ../ring_path.spi

* level 0, 1 and 2 are vsel low, mid and high
.param level=1
.param preset=1 select0={level > 1.5 ? 1 : 0} select1={level < 0.5 ? 1 : 0}

* with stop 0 autostop ends the run at rising edge 13 of i, so 40 ns is only a bound for a ring at 0.35 GHz.
* A stop time given runs to it, and to 1.5 times as long while fewer than 12 edges came. The measure that
* autostop waits for then asks for the first edge alone, so that it holds in any run
.param stop=0
.csparam stop=0
.param edges={stop > 0 ? 1 : 13}
.meas tran last when v(i)={vdd/2} rise={edges}

.control
set num_threads=1
let half = @vdd[dc]/2
if stop = 0
  option autostop
  tran 1p 40n 0 2.5p
else
  let rises = 0
  let length = stop
  while rises < 12
    reset
    tran 1p $&length 0 2.5p
    let points = length(time)
    let above = v(i) gt half
    let rises = mean(above[1,points-1] gt above[0,points-2])*(points-1)
    let length = length*1.5
  end
end

* frequency and held levels from edge 5 to the last edge
let points = length(time)
let above = v(i) gt half
let rises = mean(above[1,points-1] gt above[0,points-2])*(points-1)
meas tran first when v(i)=$&half rise=5
meas tran last when v(i)=$&half rise=last
let counted = rises - 5
let frequency = counted/(last - first)
meas tran held avg v(vctrl) from=$&first to=$&last
meas tran drawn avg i(vring) from=$&first to=$&last
meas tran supply avg v(vreg) from=$&first to=$&last
echo "ring_hz = $&frequency"
echo "vctrl_v = $&held"
echo "ring_a = $&drawn"
echo "vreg_v = $&supply"
echo "cycles = $&counted"
rusage time

* batch mode would run the ring path's own .tran once more after this block, because the deck holds a .meas
quit
.endc
