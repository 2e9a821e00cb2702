* sagtic model bench: ring frequency, held vctrl, vreg and ring current of one band at one preset level
.include ../ring_path.spi

* level 0, 1 and 2 are vsel low, mid and high
.param level=1
.param preset=1 select0={level > 1.5 ? 1 : 0} select1={level < 0.5 ? 1 : 0}

* autostop ends the run at the last rising edge of i that is counted, so the stop time is only a bound for a
* ring at 0.35 GHz. The quit below keeps batch mode from running the ring path's own .tran after the control block.
.option autostop
.meas tran first when v(i)={vdd/2} rise=5
.meas tran last when v(i)={vdd/2} rise=13

.control
set num_threads=1
tran 1p 40n 0 2.5p

* frequency and held levels over the settled cycles, measured again since batch .meas results are not vectors
let half = @vdd[dc]/2
meas tran first when v(i)=$&half rise=5
meas tran last when v(i)=$&half rise=13
let counted = 13 - 5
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
quit
.endc
