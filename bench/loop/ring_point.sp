* sagtic ring path at one band and preset level, for the loop bench's band search
.include ../ring_path.spi

* the run doubles its length until the ring has given eight rising edges, the frequency is read over edges 4 to 8.
* the loop bench sets the first length from the runs it has made
.csparam stop=6n

.control
set num_threads=1
let half = @vdd[dc]/2
* set variables hold the length and the flag across runs, because vectors made by let are left behind in each
* analysis's own plot
let length = stop
set length = $&length
set found = 0
while $found = 0
  reset
  tran 1p $length 0 2.5p
  * edges are counted before meas is asked for them, because a failed meas prints an error that fails the run
  let points = length(time)
  let rises = mean((v(i)[0,points-2] lt $&half)*(v(i)[1,points-1] ge $&half))*(points-1)
  if rises ge 8
    set found = 1
  else
    let longer = 2*$length
    set length = $&longer
  end
end
meas tran first when v(i)=$&half rise=4
meas tran last when v(i)=$&half rise=8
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
