* bench with a garbled instance line
Vsupply a 0 0.7
Xload a 0 nocell
.control
set num_threads=1
op
echo "load_ma = 0.7"
.endc
