* sagtic ring path at one band and preset level, for the spur bench's ring stand-in
.include ../ring_path.spi

* the run pauses at every crossing of vdd/2 on v(i) and ends at the eighth rising edge, and the
* frequency and the averages are read over rising edges 4 to 8. stop caps a ring that runs far
* slower than any band at any corner, which then fails its measurements
.csparam stop=48n

.control
set num_threads=1
let half = @vdd[dc]/2
set half = $&half
let cap = stop
set cap = $&cap
* the first pause waits for t > 0, because a pause at the operating point leaves time a scalar
* that the loop cannot index. resume must never follow a run that reached its cap, because with no
* run paused it starts the deck's own .tran afresh
set rises = 0
stop when v(i) lt $half when time gt 0
tran 1p $cap 0 2.5p
while $rises < 8
  if time[length(time)-1] gt $cap*0.999999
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
    if time[length(time)-1] lt $cap*0.999999
      let next = $rises + 1
      set rises = $&next
    end
  end
end
delete all
meas tran first when v(i)=$half rise=4
meas tran last when v(i)=$half rise=8
let frequency = 4/(last - first)
meas tran held avg v(vctrl) from=$&first to=$&last
meas tran drawn avg i(vring) from=$&first to=$&last
meas tran supply avg v(vreg) from=$&first to=$&last
echo "ring_hz = $&frequency"
echo "vctrl_v = $&held"
echo "ring_a = $&drawn"
echo "vreg_v = $&supply"
rusage time
.endc
