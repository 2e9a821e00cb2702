* sagtic ring frequency per band over the vctrl window, for the tuning plot
.include ring_path.spi
* 100 Gohm from every node to ground, 7 pA at the rail. without it the operating point of band 2
* at tt and -40 C stops in gmin and source stepping, with the stage devices split for mismatch
.option rshunt=1e11

.control
set num_threads=1
let half = @vdd[dc]/2
foreach code 0 1 2 3 4 5 6 7
  foreach level 0.28 0.325 0.37 0.415 0.46
    alterparam band = $code
    alterparam vtune = $level
    reset
    run
    meas tran first when v(i)=$&half rise=4
    meas tran last when v(i)=$&half rise=8
    let frequency = 4/(last-first)
    echo "curve $code $level $&frequency"
  end
end
.endc
